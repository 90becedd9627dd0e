# Drawn core: capacitor array and OTA

import os
import re

import pya

PITCH = 24.0
UNIT = 20.0
FEEDBACK = 25.76
OFFSET = 6.0          # bottom-plate strap left of each top-plate strap, dummy strap right of it

# layers as (number, datatype)
METAL3, VIA3, METAL4, VIA4, METAL5 = (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)

# P, T and N each about the centre, (row, column) of a 4 x 5 grid with a ring of dummies
UNITS = {(2, 1): 3, (2, 2): 1, (2, 3): 5, (1, 1): 6, (1, 2): 2, (1, 3): 4}
BOTTOMS = {1: "b1", 2: "b2", 3: "vref2", 4: "vref2", 5: "b5", 6: "b6"}

# heights above the array's centre line, mirrored for the lower half
PLATE_VIA = 19.5      # top-plate and bottom-plate vias, inside the unit's outer edge
DUMMY_VIA = 28.5      # dummy's top-plate via, inside the ring unit's inner edge
STRAP_END = 52.0      # top and bottom plate pins
VREF2_RAIL = (55.0, 58.0)
VSS_RAIL = (55.0, 59.0)
RIGHT_END = 100.0


def column_x(column):
    return (column - 2) * PITCH


def row_y(row):
    return (row - 1.5) * PITCH


class DrawError(Exception):
    pass


class Drawing:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, net, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect((layer[0], 2), x1, y1, x2, y2)
        label = self.layout.layer(layer[0], 25)
        self.cell.shapes(label).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))

    def via_array(self, layer, x, y, size, space, count):
        pitch = size + space
        start = -(count - 1) * pitch / 2
        for i in range(count):
            for j in range(count):
                self.square(layer, x + start + i * pitch, y + start + j * pitch, size)

    # TopMetal2 to TopMetal1
    def topvia2(self, x, y):
        self.square(TOPVIA2, x, y, 0.9)

    # TopMetal2 down to Metal5 outside every MIM; TopMetal1 must stay 0.6 um off MIM
    def stack_to_metal5(self, x, y):
        self.rect(TOPMETAL1, x - 3.0, y - 2.0, x + 3.0, y + 2.0)
        self.rect(METAL5, x - 3.0, y - 2.0, x + 3.0, y + 2.0)
        self.via_array(TOPVIA1, x - 1.5, y, 0.42, 0.42, 2)
        self.topvia2(x + 1.5, y)

    # cap_cmim with its MIM's lower left corner at (x, y)
    def capacitor(self, size, x, y):
        text = f"{size:g}u"
        pcell = self.layout.create_cell("cmim", "SG13_dev", {"w": text, "l": text})
        if pcell is None:
            raise DrawError("draw_core: SG13_dev has no cmim, check KLAYOUT_PATH")
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))


def draw_array(drawing):
    # Place units and dummies
    for row in range(4):
        for column in range(5):
            drawing.capacitor(UNIT, column_x(column) - UNIT / 2, row_y(row) - UNIT / 2)

    # Route each unit outwards, upper row north and lower row south, so all six plates see one geometry
    for (row, column), number in UNITS.items():
        side = 1 if row == 2 else -1
        x = column_x(column)
        bottom_x = x - OFFSET
        drawing.topvia2(x, side * PLATE_VIA)
        drawing.rect(TOPMETAL2, x - 1.0, side * (PLATE_VIA - 1.0), x + 1.0, side * STRAP_END)
        drawing.pin(TOPMETAL2, f"t{number}", x - 1.0, side * (STRAP_END - 2.0), x + 1.0, side * STRAP_END)

        drawing.via_array(VIA4, bottom_x, side * PLATE_VIA, 0.19, 0.29, 2)
        net = BOTTOMS[number]
        if net == "vref2":
            drawing.rect(METAL4, bottom_x - 1.0, side * (PLATE_VIA - 1.0), bottom_x + 1.0, side * VREF2_RAIL[1])
            drawing.via_array(VIA3, bottom_x, side * sum(VREF2_RAIL) / 2, 0.19, 0.29, 3)
        else:
            drawing.rect(METAL4, bottom_x - 1.0, side * (PLATE_VIA - 1.0), bottom_x + 1.0, side * STRAP_END)
            drawing.pin(METAL4, net, bottom_x - 1.0, side * (STRAP_END - 2.0), bottom_x + 1.0, side * STRAP_END)

    # Strap each end-row dummy's top plate out beside the unit straps
    for side in (1, -1):
        for column in range(5):
            x = column_x(column) + OFFSET
            drawing.topvia2(x, side * DUMMY_VIA)
            drawing.rect(TOPMETAL2, x - 1.0, side * (DUMMY_VIA - 1.0), x + 1.0, side * VSS_RAIL[1])

    # Tie side-column dummies' top plates from outside the array
    for x in (column_x(0) - OFFSET, column_x(4) + OFFSET):
        drawing.rect(TOPMETAL2, x - 1.0, -VSS_RAIL[1], x + 1.0, VSS_RAIL[1])
        for row in (1, 2):
            drawing.topvia2(x, row_y(row))
    for side in (1, -1):
        drawing.topvia2(column_x(0) - OFFSET, side * row_y(3))

    # Join the ring's bottom plates across the gaps
    half = UNIT / 2
    for row in (0, 3):
        for column in range(4):
            drawing.rect(METAL5, column_x(column) + half, row_y(row) - 2.0, column_x(column + 1) - half, row_y(row) + 2.0)
    for x in (column_x(0) - OFFSET, column_x(4) + OFFSET):
        for row in range(3):
            drawing.rect(METAL5, x - 2.0, row_y(row) + half, x + 2.0, row_y(row + 1) - half)

    # Tie the ring's bottom plates to the vss rails at the four corners
    for side in (1, -1):
        for x in (column_x(0) - 3.0, column_x(4) + 3.0):
            drawing.rect(METAL5, x - 3.0, side * (row_y(3) + half), x + 3.0, side * (sum(VSS_RAIL) / 2))
            drawing.stack_to_metal5(x, side * sum(VSS_RAIL) / 2)

    # Draw the vss rails and the vref2 rail that joins C3 and C4 bottoms
    left = column_x(0) - 18.0
    for side in (1, -1):
        drawing.rect(TOPMETAL2, column_x(0) - OFFSET - 3.0, side * VSS_RAIL[0], RIGHT_END, side * VSS_RAIL[1])
        drawing.rect(METAL3, left, side * VREF2_RAIL[0], column_x(3) + 16.0, side * VREF2_RAIL[1])
    drawing.rect(METAL3, left, -VREF2_RAIL[1], left + 3.0, VREF2_RAIL[1])
    drawing.pin(METAL3, "vref2", left, -2.0, left + 3.0, 2.0)
    drawing.pin(TOPMETAL2, "vss", column_x(0) - 9.0, VSS_RAIL[0], column_x(0) - 5.0, VSS_RAIL[1])


def draw_feedback(drawing):
    x = column_x(4) + 20.0
    gap = 3.0
    centre = x + FEEDBACK / 2

    # Place Cf above CL, tops joined as outf
    drawing.capacitor(FEEDBACK, x, gap)
    drawing.capacitor(FEEDBACK, x, -gap - FEEDBACK)
    drawing.topvia2(centre, gap + 2.5)
    drawing.topvia2(centre, -gap - 2.5)
    drawing.rect(TOPMETAL2, centre - 1.0, -gap - 3.5, centre + 1.0, gap + 3.5)
    drawing.pin(TOPMETAL2, "outf", centre - 1.0, -1.0, centre + 1.0, 1.0)

    # Bring Cf's bottom out as sum
    edge = x + FEEDBACK + 0.6
    drawing.rect(METAL5, edge - 0.5, gap + 8.0, RIGHT_END, gap + 18.0)
    drawing.pin(METAL5, "sum", RIGHT_END - 4.0, gap + 8.0, RIGHT_END, gap + 18.0)

    # Tie CL's bottom to the lower vss rail
    drawing.rect(METAL5, centre - 3.0, -gap - FEEDBACK - 0.5, centre + 3.0, -sum(VSS_RAIL) / 2)
    drawing.stack_to_metal5(centre, -sum(VSS_RAIL) / 2)


# OTA: SPICE reading

OTA_SPICE = "spice/ota.spice"
SWITCH_SPICE = "spice/bootswitch.spice"
SWITCH = "bootswitch"
MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class Mos:

    def __init__(self, name, kind, drain, gate, source, body, width, length, fingers):
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source, self.body = drain, gate, source, body
        self.width, self.length, self.fingers = width, length, fingers


class Cap:

    def __init__(self, name, top, bottom, width, length):
        self.name, self.top, self.bottom = name, top, bottom
        self.width, self.length = width, length


def microns(word, scope, line):
    # Read a size in um: 4u, 4e-6 or {w/2} over the subcircuit's parameters
    word = word.strip()
    if word.startswith("{") and word.endswith("}"):
        expression = word[1:-1]
        for name in re.findall(r"[a-z_]\w*", expression):
            if name not in scope:
                raise DrawError(f"draw_core: no parameter {name}: {line}")
        return float(eval(expression, {"__builtins__": {}}, dict(scope)))
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(u?)", word)
    if not match:
        raise DrawError(f"draw_core: '{word}' is not a size: {line}")
    return float(match[1]) * (1.0 if match[2] else 1e6)


def read_subcircuits(paths):
    parts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].strip().lower()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        part = None
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                part = parts[words[1]] = {"ports": [word for word in words[2:] if "=" not in word], "defaults": defaults, "elements": []}
            elif words[0].startswith(".ends"):
                part = None
            elif part is not None and words[0].startswith("x"):
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                part["elements"].append((words[0], nodes[:-1], nodes[-1], values, line))
    return parts


def flatten(parts, name, nets, given, prefix, devices, caps, instances=None):
    part = parts[name]
    if len(part["ports"]) != len(nets):
        raise DrawError(f"draw_core: {prefix or name} has {len(nets)} nodes for {len(part['ports'])} ports")
    mapping = dict(zip(part["ports"], nets))
    scope = {key: microns(value, {}, f".subckt {name}") for key, value in part["defaults"].items()}
    scope.update(given)

    def net(node):
        return mapping.get(node) or prefix + node

    for instance, nodes, model, values, line in part["elements"]:
        if model == "cparasitic":
            continue
        if model in MOS_MODELS:
            drain, gate, source, body = map(net, nodes)
            fingers = int(values.get("ng", "1"))
            devices.append(Mos(prefix + instance, MOS_MODELS[model], drain, gate, source, body,
                               microns(values["w"], scope, line), microns(values["l"], scope, line), fingers))
        elif model == "cap_cmim":
            caps.append(Cap(prefix + instance, net(nodes[0]), net(nodes[1]),
                            microns(values["w"], scope, line), microns(values["l"], scope, line)))
        elif model in parts:
            given = {key: microns(value, scope, line) for key, value in values.items()}
            if instances is not None and model == SWITCH:
                instances.append((prefix + instance, [net(node) for node in nodes], given))
            else:
                flatten(parts, model, [net(node) for node in nodes], given, prefix + instance + ".", devices, caps, instances)
        else:
            raise DrawError(f"draw_core: no subcircuit {model} for {prefix}{instance}")


def without_loads(source):
    for number, raw in enumerate(open(source)):
        words = raw.split("$")[0].lower().split()
        if number == 0 and words and not raw.startswith(("*", ".")):
            yield "* " + raw.rstrip("\n")
        elif "cparasitic" not in words:
            yield raw.rstrip("\n")


# Write the schematics that LVS compares, the SPICE files without their wire loads
def write_lvs_schematics(folder):
    with open(os.path.join(folder, f"{SWITCH}.spice"), "w") as handle:
        handle.write(f"* {SWITCH} for LVS, {SWITCH_SPICE} without wire loads\n")
        handle.write("\n".join(without_loads(SWITCH_SPICE)) + "\n")
    lines = [f"* core_ota for LVS, {OTA_SPICE} without wire loads", f".include {SWITCH}.spice"]
    for line in without_loads(OTA_SPICE):
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", "ota"]:
            line = line.replace("ota", "core_ota", 1)
        elif words[:2] == [".ends", "ota"]:
            line = ".ends core_ota"
        lines.append(line)
    with open(os.path.join(folder, "core_ota.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# OTA: geometry

METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)

CUT = 0.19
PAD = 0.4
TRACK = 0.3
TRACK_PITCH = 0.6
SLOT_GAP = 2.6         # active to active, leaves room for the next device's three columns
DRAIN_COLUMN, SOURCE_COLUMN, GATE_COLUMN = -1.95, -1.25, -0.55
SOURCE_PAD = -1.05     # below the active
GATE_PAD = -0.4
DRAIN_LIFT = 0.45      # drain pads above the active
TAP = (-2.8, -1.8)     # tap active, outer side of each row
ISLAND_GAP = 3.0

# OTA placement from left to right, by name; the input pair and the calibrate switches sit next to the switch cells
OTA_ORDER = ["xbp.", "xbn.", "xmn3", "xmn4", "xmn5", "xmn6", "xmt", "xmp3", "xmp4", "xmi", "xmp1", "xmp2", "xd", "xs"]

# matched pairs, fingers per unit; each pair is split into units and interleaved ABBA
MATCHED = [("xmi1", "xmi2", 2), ("xmp1", "xmp2", 2), ("xmp3", "xmp4", 2), ("xmn3", "xmn4", 1), ("xmn5", "xmn6", 1)]


class Frame:

    def __init__(self, drawing, x, y, flip):
        self.drawing, self.x, self.y, self.sign = drawing, x, y, -1 if flip else 1

    def point(self, x, y):
        return self.x + x, self.y + self.sign * y

    def rect(self, layer, x1, y1, x2, y2):
        self.drawing.rect(layer, *self.point(x1, y1), *self.point(x2, y2))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, parameters):
        cell = self.drawing.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise DrawError(f"draw_core: SG13_dev has no {name}, check KLAYOUT_PATH")
        rotation = pya.DTrans.M0 if self.sign < 0 else pya.DTrans.R0
        self.drawing.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, self.x, self.y)))


def pattern(count):
    # ABBA repeated, AB for an odd count
    order = []
    for index in range(count):
        order += ["a", "b"] if index % 2 == 0 else ["b", "a"]
    return order


def units_of(devices):
    # Split matched pairs into interleaved units, keep the rest whole
    byname = {device.name: device for device in devices}
    units, done = [], set()
    for device in devices:
        if device.name in done:
            continue
        pair = next((entry for entry in MATCHED if device.name in entry[:2]), None)
        if pair is None:
            units.append((device, device.fingers))
            continue
        first, second = byname[pair[0]], byname[pair[1]]
        step = pair[2]
        if first.fingers != second.fingers or first.fingers % step:
            raise DrawError(f"draw_core: {pair[0]} and {pair[1]} can't be split into units of {step} fingers")
        for letter in pattern(first.fingers // step):
            units.append((first if letter == "a" else second, step))
        done.update(pair[:2])
    return units


def strip_x(index, length):
    return 0.15 + index * (length + 0.38)


def draw_unit(frame, device, fingers):
    """One PCell of fingers; returns its ports as (net, x, y) in the frame and its active width."""
    finger = device.width / device.fingers
    length = device.length
    frame.pcell("nmos" if device.kind == "n" else "pmos",
                {"w": f"{finger * fingers:.4g}u", "l": f"{length:g}u", "ng": fingers})
    active = strip_x(fingers, length) + 0.15

    # Bring sources down and drains up on Metal1, to a Metal2 bar on each side
    top = finger + DRAIN_LIFT
    for index in range(fingers + 1):
        x = strip_x(index, length)
        if index % 2 == 0:
            frame.rect(METAL1, x - 0.08, SOURCE_PAD - 0.15, x + 0.08, 0.3)
            frame.square(METAL1, x, SOURCE_PAD, 0.3)
            frame.square(VIA1, x, SOURCE_PAD, CUT)
        else:
            frame.rect(METAL1, x - 0.08, finger - 0.3, x + 0.08, top + 0.15)
            frame.square(METAL1, x, top, 0.3)
            frame.square(VIA1, x, top, CUT)
    last_source = strip_x(fingers - fingers % 2, length)
    last_drain = strip_x(fingers - 1 + fingers % 2, length)
    frame.rect(METAL2, SOURCE_COLUMN - 0.15, SOURCE_PAD - 0.15, last_source + 0.15, SOURCE_PAD + 0.15)
    frame.rect(METAL2, DRAIN_COLUMN - 0.15, top - 0.15, last_drain + 0.15, top + 0.15)

    # Join the gates below the active and contact them at the gate column
    last_gate = strip_x(fingers - 1, length) + 0.19 + length
    frame.rect(GATPOLY, GATE_COLUMN - 0.2, -0.55, last_gate, -0.18)
    frame.square(CONT, GATE_COLUMN, GATE_PAD, 0.16)
    frame.square(METAL1, GATE_COLUMN, GATE_PAD, PAD)
    frame.square(VIA1, GATE_COLUMN, GATE_PAD, CUT)
    frame.square(METAL2, GATE_COLUMN, GATE_PAD, PAD)

    ports = [(device.drain, DRAIN_COLUMN, top), (device.source, SOURCE_COLUMN, SOURCE_PAD), (device.gate, GATE_COLUMN, GATE_PAD)]
    return ports, active


def draw_tap(frame, kind, start, end, net):
    """A tap strip along a row's outer side; returns its port."""
    middle = sum(TAP) / 2
    frame.rect(ACTIV, start, TAP[0], end, TAP[1])
    if kind == "n":
        frame.rect(PSD, start - 0.03, TAP[0] - 0.03, end + 0.03, TAP[1] + 0.03)
    frame.rect(METAL1, start, middle - 0.2, end, middle + 0.2)
    count = int((end - start - 0.14 - 0.16) / 0.36) + 1
    for index in range(count):
        frame.square(CONT, start + 0.15 + index * 0.36, middle, 0.16)
    x = start + 0.6
    frame.square(VIA1, x, middle, CUT)
    frame.square(METAL2, x, middle, PAD)
    return (net, x, middle)


def draw_row(drawing, units, kind, y, flip, x):
    """Place a row of units, with a tap strip for each body net; returns the ports in global coordinates and the row's end."""
    ports = []
    groups = {}
    for device, fingers in units:
        groups.setdefault(device.body, []).append((device, fingers))
    for body, members in groups.items():
        start = x
        x += 3.6
        tallest = 0.0

        # Place the units side by side, each with its own three columns on the left
        for device, fingers in members:
            frame = Frame(drawing, x, y, flip)
            found, active = draw_unit(frame, device, fingers)
            ports += [(net, *frame.point(px, py), flip) for net, px, py in found]
            tallest = max(tallest, device.width / device.fingers)
            x += active + SLOT_GAP
        end = x - SLOT_GAP + 0.4

        # Tap the body along the outer side, in a well of its own for PMOS
        frame = Frame(drawing, start, y, flip)
        net, px, py = draw_tap(frame, kind, 0.3, end - start, body)
        ports.append((net, *frame.point(px, py), flip))
        if kind == "p":
            frame.rect(NWELL, 0.0, TAP[0] - 0.3, end - start + 0.35, tallest + 0.35)
            x += ISLAND_GAP
    return ports, x


def draw_via_stack(drawing, x, y):
    # Metal2 to Metal5 at a PMOS port
    drawing.square(VIA2, x, y, CUT)
    drawing.square(METAL3, x, y, PAD)
    drawing.square(VIA3, x, y, CUT)
    drawing.square(METAL4, x, y, PAD)
    drawing.square(VIA4, x, y, CUT)


def draw_block(drawing, devices, caps, ports_of_cell, switches=(), order=(), edge=True):
    """Rows, channel and capacitors of one cell; returns the y of each pin, at the left end of its track."""
    devices = sorted(devices, key=lambda device: next((index for index, start in enumerate(order) if device.name.startswith(start)), 0))
    for device in devices:
        if device.kind == "n" and device.body != "vss":
            raise DrawError(f"draw_core: {device.name} has its body on {device.body}, not the substrate")
    nmos = [device for device in devices if device.kind == "n"]
    pmos = [device for device in devices if device.kind == "p"]
    print(f"draw_core: {drawing.cell.name} has {len(nmos)} NMOS, {len(pmos)} PMOS, {len(caps)} MIM capacitors"
          f" and {len(switches)} switch cells")

    # Find every net that needs a track
    plated = [net for cap in caps for net in (cap.top, cap.bottom)]
    nets = []
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in nets and net not in plated:
                nets.append(net)
    nets = [net for net in ports_of_cell if net in nets] + [net for net in nets if net not in ports_of_cell]
    nets += [net for net in plated if net not in nets]

    # Place the NMOS row, the channel above it and the mirrored PMOS row
    tall_n = max(device.width / device.fingers for device in nmos)
    tall_p = max(device.width / device.fingers for device in pmos)
    channel = tall_n + DRAIN_LIFT + 1.2
    channel_top = channel + len(nets) * TRACK_PITCH
    pmos_base = channel_top + 1.2 + tall_p + DRAIN_LIFT
    units = units_of(nmos), units_of(pmos)
    ports, end_n = draw_row(drawing, units[0], "n", 0.0, False, 0.0)
    more, end_p = draw_row(drawing, units[1], "p", pmos_base, True, 0.0)
    print(f"draw_core: {drawing.cell.name} rows hold {len(units[0])} NMOS and {len(units[1])} PMOS units")
    ports += more
    right = max(end_n, end_p)

    # Order the tracks from NMOS nets up to PMOS and switch nets, each capacitor's two nets side by side
    lean = {net: [0, 0] for net in nets}
    for net, x, y, flip in ports:
        lean[net][flip] += 1
    for instance, nets_of, child, pins in switches:
        for net in nets_of:
            lean.setdefault(net, [0, 0])[1] += 1
    groups = [[net] for net in nets if net not in plated] + [[cap.top, cap.bottom] for cap in caps]
    groups.sort(key=lambda group: sum(lean[net][1] - lean[net][0] for net in group) / max(1, sum(map(sum, (lean[net] for net in group)))))
    track = {}
    for index, net in enumerate(net for group in groups for net in group):
        track[net] = channel + TRACK_PITCH / 2 + index * TRACK_PITCH

    # Run each port to its track, Metal3 up from the NMOS row and Metal5 down from the PMOS row
    for net, x, y, flip in ports:
        if net not in track:
            raise DrawError(f"draw_core: no track for {net}")
        target = track[net]
        if flip:
            draw_via_stack(drawing, x, y)
            drawing.rect(METAL5, x - TRACK / 2, target - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
            drawing.square(VIA4, x, target, CUT)
        else:
            drawing.square(VIA2, x, y, CUT)
            drawing.rect(METAL3, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, target + TRACK / 2)
            drawing.square(VIA3, x, target, CUT)

    # Keep each track between the outermost points that it joins
    spans = {}

    def reach(net, x):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    for net, x, y, flip in ports:
        reach(net, x)
    x = right + 4.0

    # Place the switches right of the rows and above the channel, each pin joined by its own Metal5 column
    for instance, nets_of, child, pins in switches:
        box = child.dbbox()
        y = channel_top + 2.0 - box.bottom
        place = x + 1.0 + len(pins) * 0.8
        for index, ((port, pin_y), net) in enumerate(zip(pins.items(), nets_of)):
            if net not in track:
                raise DrawError(f"draw_core: no track for {net} at {instance}")
            column = x + 0.8 * (index + 1)
            target = y + pin_y
            drawing.square(VIA4, column, track[net], CUT)
            drawing.rect(METAL5, column - TRACK / 2, track[net] - TRACK / 2, column + TRACK / 2, target + TRACK / 2)
            drawing.square(VIA4, column, target, CUT)
            drawing.rect(METAL4, column - 0.25, target - TRACK / 2, place + 0.5, target + TRACK / 2)
            reach(net, column)
        drawing.cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(place - box.left, y)))
        x = place + box.width() + 4.0

    # Place the capacitors at the right end, each plate reached from its own track
    middle = (channel + channel_top) / 2
    for cap in caps:
        if cap.width != cap.length:
            raise DrawError(f"draw_core: {cap.name} is not square")
        left = x + 4.0

        # Centre a large plate on the channel and a small one on its own two tracks
        bottom = middle - cap.length / 2 if cap.length > 20 else (track[cap.top] + track[cap.bottom]) / 2 - cap.length / 2
        drawing.capacitor(cap.width, left, bottom)
        plate_y = track[cap.bottom]
        drawing.rect(METAL5, x - 1.0, plate_y - 1.0, left, plate_y + 1.0)
        drawing.square(VIA4, x, plate_y, CUT)
        reach(cap.bottom, x)
        top_y = track[cap.top]
        stack = left + cap.width + 5.5
        drawing.topvia2(left + cap.width - 1.5, top_y)
        drawing.rect(TOPMETAL2, left + cap.width - 2.5, top_y - 1.0, stack + 2.5, top_y + 1.0)
        drawing.stack_to_metal5(stack, top_y)
        drawing.square(VIA4, stack, top_y, CUT)
        reach(cap.top, stack)
        x = stack + 5.0

    # Draw the tracks, with the cell's pins at their left ends, lined up on the cell's edge where asked
    start = -3.0
    for net in nets:
        y = track[net]
        if net in ports_of_cell and edge:
            reach(net, start + 0.25)
        low, high = spans[net][0] - 0.25, spans[net][1] + 0.25
        drawing.rect(METAL4, low, y - TRACK / 2, high, y + TRACK / 2)
        if net in ports_of_cell:
            drawing.pin(METAL4, net, low, y - TRACK / 2, low + 1.0, y + TRACK / 2)
    missing = [port for port in ports_of_cell if port not in track]
    if missing:
        raise DrawError(f"draw_core: {drawing.cell.name} has no track for its ports {' '.join(missing)}")
    return {port: track[port] for port in ports_of_cell}


def switch_name(parts, given):
    # Name a switch cell by the parameters that differ from the defaults
    defaults = {key: microns(value, {}, SWITCH) for key, value in parts[SWITCH]["defaults"].items()}
    changed = {key: value for key, value in given.items() if defaults.get(key) != value}
    return SWITCH + "".join(f"_{key}{value:g}u" for key, value in sorted(changed.items()))


def draw_switch(drawing, parts=None, given=None):
    parts = parts or read_subcircuits([SWITCH_SPICE])
    devices, caps = [], []
    flatten(parts, SWITCH, parts[SWITCH]["ports"], given or {}, "", devices, caps)
    return draw_block(drawing, devices, caps, parts[SWITCH]["ports"])


def draw_ota(drawing):
    parts = read_subcircuits([OTA_SPICE, SWITCH_SPICE])
    devices, caps, instances = [], [], []
    flatten(parts, "ota", parts["ota"]["ports"], {}, "", devices, caps, instances)

    # Draw one switch cell for each set of parameters
    switches, cells = [], {}
    for instance, nets, given in instances:
        name = switch_name(parts, given)
        if name not in cells:
            child = drawing.layout.create_cell(name)
            cells[name] = (child, draw_switch(Drawing(drawing.layout, child), parts, given))
        switches.append((instance, nets, *cells[name]))
    return draw_block(drawing, devices, caps, parts["ota"]["ports"], switches, OTA_ORDER, edge=False)


def write_cell(name, draw, path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    draw(Drawing(layout, cell))
    layout.write(path)
    box = cell.dbbox()
    print(f"draw_core: wrote {path}, {box.width():.2f} x {box.height():.2f} um")


def main():
    # Take the output folder from klayout -rd folder=PATH
    folder = globals().get("folder") or "build/layout"
    os.makedirs(folder, exist_ok=True)

    print("draw_core: placing 20 units, Cf and CL")
    write_cell("core_caps", lambda drawing: (draw_array(drawing), draw_feedback(drawing)), os.path.join(folder, "core_caps.gds"))

    print(f"draw_core: reading {OTA_SPICE} and {SWITCH_SPICE}")
    write_cell(SWITCH, draw_switch, os.path.join(folder, f"{SWITCH}.gds"))
    write_cell("core_ota", draw_ota, os.path.join(folder, "core_ota.gds"))
    write_lvs_schematics(folder)
    print(f"draw_core: wrote the schematics for LVS, {SWITCH}.spice and core_ota.spice in {folder}")


main()
