# Drawn core: capacitor array, bank, OTA and reset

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

# P, T and N each about the centre, (row, column) of a 4 x 5 grid with a ring of dummies. T sits in
# the middle column, so that the plate it shares with lies between P and N in each switch row.
UNITS = {(2, 1): 1, (2, 2): 3, (2, 3): 5, (1, 1): 6, (1, 2): 4, (1, 3): 2}
BOTTOMS = {1: "b1", 2: "b2", 3: "vref2", 4: "vref2", 5: "b5", 6: "b6"}

# heights above the array's centre line, mirrored for the lower half
PLATE_VIA = 19.5      # top-plate and bottom-plate vias, inside the unit's outer edge
DUMMY_VIA = 28.5      # dummy's top-plate via, inside the ring unit's inner edge
STRAP_END = 52.0      # top and bottom plate pins
VREF2_RAIL = (55.0, 58.0)
VSS_RAIL = (55.0, 59.0)
RIGHT_END = 100.0
TIE_PAD = 52.0        # gap-line shields tied together beyond the ring's plates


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
        self.pins = {}
        self.places = {}

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pin(self, layer, net, x1, y1, x2, y2):
        self.pins[net] = (layer, x1, y1, x2, y2)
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

    # Enclose each gap line in vss, Metal4 beside it and Metal5 over it, clear of its riser, tied at the array's ends
    reach = CHANNEL_BASE - 2.6
    for x, to in GAP_LINES.values():
        drawing.rect(METAL5, x - 0.5, -reach, x + 0.5, reach)
        for side in (1, -1):
            drawing.rect(METAL5, x - 0.9, side * TIE_PAD - 0.5, x + 0.9, side * TIE_PAD + 0.5)
        for edge in (-1, 1):
            drawing.rect(METAL4, x + edge * 0.6 - TRACK / 2, -reach, x + edge * 0.6 + TRACK / 2, reach)
            for side in (1, -1):
                drawing.square(VIA4, x + edge * 0.6, side * TIE_PAD, CUT)

        # Tie a line outside the side columns to their bottoms, since no gap join crosses it
        inner = column_x(4) + UNIT / 2
        if abs(x) > inner:
            near = inner if x > 0 else -inner
            for row in (0, 3):
                drawing.rect(METAL5, min(near, x), row_y(row) - 2.0, max(near, x), row_y(row) + 2.0)

    # Shield the gap between the two unit rows the same way
    edge = column_x(4) + UNIT / 2
    drawing.rect(METAL5, -edge, -0.5, edge, 0.5)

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
CORE_SPICE = "spice/core.spice"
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
def renamed(lines, old, new):
    for line in lines:
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", old]:
            line = line.replace(old, new, 1)
        elif words[:2] == [".ends", old]:
            line = f".ends {new}"
        yield line


def write_lvs_schematics(folder):
    with open(os.path.join(folder, f"{SWITCH}.spice"), "w") as handle:
        handle.write(f"* {SWITCH} for LVS, {SWITCH_SPICE} without wire loads\n")
        handle.write("\n".join(without_loads(SWITCH_SPICE)) + "\n")
    lines = [f"* core_ota for LVS, {OTA_SPICE} without wire loads", f".include {SWITCH}.spice"]
    lines += renamed(without_loads(OTA_SPICE), "ota", "core_ota")
    with open(os.path.join(folder, "core_ota.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # Bank without its unit capacitors, which core_caps holds
    lines = [f"* {BANK} for LVS, {CAPBANK_SPICE} without wire loads and unit capacitors", f".include {SWITCH}.spice"]
    for line in renamed(without_loads(CAPBANK_SPICE), "capbank", BANK):
        words = line.split("$")[0].split()
        if words[:2] == [".subckt", BANK]:
            line = line.rstrip() + " " + " ".join(BANK_PLATES)
        elif "cap_cmim" in words:
            continue
        lines.append(line)
    with open(os.path.join(folder, f"{BANK}.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # Whole core in one file, each block without its wire loads
    lines = [f"* core for LVS and simulation, {CORE_SPICE} and the blocks it uses without wire loads"]
    for source in (CORE_SPICE, OTA_SPICE, CAPBANK_SPICE, SWITCH_SPICE):
        lines += ["", f"* from {source}"] + list(without_loads(source))
    with open(os.path.join(folder, "core.spice"), "w") as handle:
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


def draw_unit(frame, device, fingers, drain_column=DRAIN_COLUMN):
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
    frame.rect(METAL2, drain_column - 0.15, top - 0.15, last_drain + 0.15, top + 0.15)

    # Join the gates below the active and contact them at the gate column
    last_gate = strip_x(fingers - 1, length) + 0.19 + length
    frame.rect(GATPOLY, GATE_COLUMN - 0.2, -0.55, last_gate, -0.18)
    frame.square(CONT, GATE_COLUMN, GATE_PAD, 0.16)
    frame.square(METAL1, GATE_COLUMN, GATE_PAD, PAD)
    frame.square(VIA1, GATE_COLUMN, GATE_PAD, CUT)
    frame.square(METAL2, GATE_COLUMN, GATE_PAD, PAD)

    ports = [(device.drain, drain_column, top), (device.source, SOURCE_COLUMN, SOURCE_PAD), (device.gate, GATE_COLUMN, GATE_PAD)]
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


def draw_row(drawing, units, kind, y, flip, x, shielded=()):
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
            # Move a switch between two shielded nets right, so a vss column fits between its drain and source columns
            if device.drain in shielded and device.source in shielded:
                x += TRACK_PITCH
                frame = Frame(drawing, x, y, flip)
                found, active = draw_unit(frame, device, fingers, DRAIN_COLUMN - TRACK_PITCH)
                top = device.width / device.fingers + DRAIN_LIFT
                ports.append(((device.drain, device.source), *frame.point(DRAIN_COLUMN, top), flip))
            else:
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


def draw_block(drawing, devices, caps, ports_of_cell, switches=(), order=(), edge=True, east=(), spaced=(), shielded=()):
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
    for instance, nets_of, child, pins in switches:
        nets += [net for net in nets_of if net not in nets and net not in plated]
    nets = [net for net in ports_of_cell if net in nets] + [net for net in nets if net not in ports_of_cell]
    nets += [net for net in plated if net not in nets]

    # Place the NMOS row, the channel above it and the mirrored PMOS row
    tall_n = max(device.width / device.fingers for device in nmos)
    tall_p = max(device.width / device.fingers for device in pmos)
    channel = tall_n + DRAIN_LIFT + 1.2
    channel_top = channel + (len(nets) + 2 * len(set(spaced) & set(nets))) * TRACK_PITCH
    pmos_base = channel_top + 1.2 + tall_p + DRAIN_LIFT
    units = units_of(nmos), units_of(pmos)
    ports, end_n = draw_row(drawing, units[0], "n", 0.0, False, 0.0, shielded)
    more, end_p = draw_row(drawing, units[1], "p", pmos_base, True, 0.0, shielded)
    print(f"draw_core: {drawing.cell.name} rows hold {len(units[0])} NMOS and {len(units[1])} PMOS units")
    ports += more
    right = max(end_n, end_p)
    between = [port for port in ports if isinstance(port[0], tuple)]
    ports = [port for port in ports if not isinstance(port[0], tuple)]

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
    shields = []
    slot, previous = 0, None
    for net in (net for group in groups for net in group):
        # Leave an empty track beside each spaced net, a vss shield beside each shielded net
        if previous is not None and (net in spaced or previous in spaced):
            if net in shielded or previous in shielded:
                shields.append(channel + TRACK_PITCH / 2 + slot * TRACK_PITCH)
            slot += 1
        track[net] = channel + TRACK_PITCH / 2 + slot * TRACK_PITCH
        slot += 1
        previous = net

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
        drawing.places[cap.name] = (left, bottom, left + cap.width, bottom + cap.length)
        plate_y = track[cap.bottom]
        drawing.rect(METAL5, x - 1.0, plate_y - 1.0, left, plate_y + 1.0)
        drawing.square(VIA4, x, plate_y, CUT)
        reach(cap.bottom, x)
        top_y = track[cap.top]
        stack = left + cap.width + 5.5
        drawing.topvia2(left + cap.width - 1.6, top_y)
        drawing.rect(TOPMETAL2, left + cap.width - 2.6, top_y - 1.0, stack + 2.5, top_y + 1.0)
        drawing.stack_to_metal5(stack, top_y)
        drawing.square(VIA4, stack, top_y, CUT)
        reach(cap.top, stack)
        x = stack + 5.0

    # Draw the tracks, with the cell's pins at their left ends, lined up on the cell's edge where asked
    start = -3.0
    for net in nets:
        y = track[net]
        if net in east:
            reach(net, x)
        west = net in ports_of_cell and (net not in east or (edge is not True and net in edge))
        if net in ports_of_cell and (edge is True or (edge and net in edge)):
            reach(net, start + 0.25)
        low, high = spans[net][0] - 0.25, spans[net][1] + 0.25
        drawing.rect(METAL4, low, y - TRACK / 2, high, y + TRACK / 2)
        if net in east:
            drawing.pin(METAL4, net, high - 1.0, y - TRACK / 2, high, y + TRACK / 2)
            drawing.pins[net + ">"] = drawing.pins.pop(net)
        if west:
            drawing.pin(METAL4, net, low, y - TRACK / 2, low + 1.0, y + TRACK / 2)

    # Run the shields from the cell's edge and tie them to the vss track just inside it
    if shields:
        far = max(spans[net][1] for net in shielded if net in spans) + 0.25
        drawing.shields = []
        for y in shields:
            drawing.rect(METAL4, start, y - TRACK / 2, far, y + TRACK / 2)
            drawing.square(VIA4, SHIELD_TIE, y, CUT)
            drawing.shields.append((start, y - TRACK / 2, start + 1.0, y + TRACK / 2))
        ends = shields + [track["vss"]]
        drawing.square(VIA4, SHIELD_TIE, track["vss"], CUT)
        drawing.rect(METAL5, SHIELD_TIE - TRACK / 2, min(ends) - TRACK / 2, SHIELD_TIE + TRACK / 2, max(ends) + TRACK / 2)

    # Run a vss column between each shielded switch's drain and source columns, up to the shield past the nearer track
    for (drain, source), x, y, flip in between:
        if flip:
            target = max(shield for shield in shields if shield < max(track[drain], track[source]))
            drawing.rect(METAL5, x - TRACK / 2, target - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
            drawing.square(VIA4, x, target, CUT)
        else:
            target = min(shield for shield in shields if shield > min(track[drain], track[source]))
            drawing.rect(METAL3, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, target + TRACK / 2)
            drawing.square(VIA3, x, target, CUT)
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
    return draw_block(drawing, devices, caps, parts[SWITCH]["ports"], spaced=("a", "b"), shielded=("a", "b"))


def switch_cell(layout, parts, given):
    # Draw one switch cell for each set of parameters, shared within a layout
    name = switch_name(parts, given)
    if not layout.has_cell(name):
        drawing = Drawing(layout, layout.create_cell(name))
        draw_switch(drawing, parts, given)
        SWITCH_PINS[name] = drawing.pins
        SWITCH_SHIELDS[name] = getattr(drawing, "shields", [])
    return layout.cell(name), SWITCH_PINS[name]


SWITCH_PINS = {}
SWITCH_SHIELDS = {}
SHIELD_TIE = -1.0      # x of the Metal5 that ties a cell's shield tracks to its vss track

# OTA ports carried to the cell's ends: supplies on both, the output on the right beside the reset
OTA_WEST = ("vdd", "vss", "vref2")
OTA_EAST = ("vdd", "vss", "vref2", "out")

# nets kept away from their neighbours: the summing node, the input and the folds
OTA_SPACED = ("sum", "inm", "f1", "f2", "out", "md")


def draw_ota(drawing):
    parts = read_subcircuits([OTA_SPICE, SWITCH_SPICE])
    devices, caps, instances = [], [], []
    flatten(parts, "ota", parts["ota"]["ports"], {}, "", devices, caps, instances)
    switches = []
    for instance, nets, given in instances:
        child, pins = switch_cell(drawing.layout, parts, given)
        switches.append((instance, nets, child, {port: (pins[port][2] + pins[port][4]) / 2 for port in parts[SWITCH]["ports"]}))
    return draw_block(drawing, devices, caps, parts["ota"]["ports"], switches, OTA_ORDER, edge=OTA_WEST, east=OTA_EAST,
                      spaced=OTA_SPACED)


# Capacitor bank

CAPBANK_SPICE = "spice/capbank.spice"
BANK = "core_bank"
BANK_PLATES = ["t1", "t2", "t3", "t4", "t5", "t6", "b1", "b2", "b5", "b6"]
CHANNEL_BASE = 61.0    # lower edge of each half's channel, clear of the array's rails
CELL_GAP = 3.0
RISER = 1.0            # width of a Metal5 riser from the array
RISER_CLEAR = 1.0      # riser centre to a pin column centre
PLATE_PITCH = 1.8      # plate tracks sit 1.5 um apart to keep their coupling low

# array straps: plates and driven bottoms at the ends of the array's straps
PLATE_X = {"t1": -24.0, "t3": 0.0, "t5": 24.0, "t6": -24.0, "t4": 0.0, "t2": 24.0}
BOTTOM_X = {"b1": -30.0, "b5": 18.0, "b6": -30.0, "b2": 18.0}

# Each join switch sits beside one plate of its pair, and the other plate crosses the array
# on Metal4 in a gap between unit columns: t2 up to xj12 and t5 down to xj56. Every other
# plate carries a dummy line of the same shape in a gap of its own, so that all six match.
GAP_LINES = {"t2": (36.0, 1), "t5": (12.0, -1), "t1": (-36.0, 0), "t6": (-60.0, 0), "t3": (-12.0, 0), "t4": (60.0, 0)}

# sum line east of Cf
SUM_X = 104.0

# Slots of each half from west to east, each plate's cells together and the shared switches between
ROWS = {1: ["xd1", "gates:t1", "xj12", "xs13", "gates:t3", "xp3", "xs53", "gates:t5", "xd5", "gap",
            "bottom:b1", "xbe1", "bottom:b5", "xbe5"],
        -1: ["xd6", "gates:t6", "xj56", "xs64", "gates:t4", "xp4", "xs24", "gates:t2", "xd2", "gap",
             "bottom:b6", "xbe6", "bottom:b2", "xbe2"]}
SUM_GAP = 4.0          # empty slot; in the south row sum drops through it to the OTA
ROW_SEARCH = (-160.0, 0.0)
CONTROL_RIGHT = -72.0

# Extra plate track, in um, that evens out each plate's capacitance to all other nets, its own
# bottom net included: T's wiring to vref2 loads it in a share just as P's wiring to vss does.
# The lengths were fitted to Magic's extraction of the whole core; refit them after any change.
PLATE_TRIM = {"t1": 32.0, "t2": 42.8, "t3": 26.3, "t4": 30.5, "t5": 52.1, "t6": 20.0}


def place(drawing, child, transform):
    drawing.cell.insert(pya.DCellInstArray(child.cell_index(), transform))


def gate_cells(layout, parts):
    # Draw one plate-gate cell (charge or dummy gate and hold gate) and one bottom-gate cell for every plate
    cells = {}
    for name, pieces, ports in (
            ("bank_plate", [("capbank_switch", ["p", "s", "e", "eb", "vdd", "vss"]),
                            ("capbank_hold", ["p", "h", "he", "heb", "vdd", "vss"])],
             ["p", "s", "e", "eb", "h", "he", "heb", "vdd", "vss"]),
            ("bank_bottom", [("capbank_bottom", ["p", "s", "e", "eb", "vdd", "vss"])],
             ["p", "s", "e", "eb", "vdd", "vss"])):
        child = layout.create_cell(name)
        devices, caps = [], []
        for index, (model, nets) in enumerate(pieces):
            flatten(parts, model, nets, {}, f"x{index}.", devices, caps)
        drawing = Drawing(layout, child)
        draw_block(drawing, devices, caps, ports, spaced=("p", "s", "h"), shielded=("p", "s", "h"))
        cells[name] = (child, drawing.pins)
        SWITCH_SHIELDS[name] = getattr(drawing, "shields", [])
    return cells


def bank_slots(parts, layout):
    """Cell, pins and nets of every slot in the two rows, and the control block's devices."""
    elements = {instance: (nodes, model, values, line) for instance, nodes, model, values, line in parts["capbank"]["elements"]}
    gates = gate_cells(layout, parts)
    plates, bottoms, used = {}, {}, set()
    for instance, (nodes, model, values, line) in elements.items():
        if model == "capbank_switch":
            plates.setdefault(nodes[0], {}).update(p=nodes[0], s=nodes[1], e=nodes[2], eb=nodes[3], vdd=nodes[4], vss=nodes[5])
        elif model == "capbank_hold":
            plates.setdefault(nodes[0], {}).update(p=nodes[0], h=nodes[1], he=nodes[2], heb=nodes[3], vdd=nodes[4], vss=nodes[5])
        elif model == "capbank_bottom":
            bottoms[nodes[0]] = dict(zip(["p", "s", "e", "eb", "vdd", "vss"], nodes))
        else:
            continue
        used.add(instance)

    rows = {}
    for side, names in ROWS.items():
        row = []
        for name in names:
            if name == "gap":
                row.append((name, None, {}, {}))
            elif name.startswith("gates:"):
                row.append((name, *gates["bank_plate"], plates[name[6:]]))
            elif name.startswith("bottom:"):
                row.append((name, *gates["bank_bottom"], bottoms[name[7:]]))
            else:
                nodes, model, values, line = elements[name]
                if model != SWITCH:
                    raise DrawError(f"draw_core: {name} is a {model}, not a {SWITCH}")
                given = {key: microns(value, {}, line) for key, value in values.items()}
                child, pins = switch_cell(layout, parts, given)
                row.append((name, child, pins, dict(zip(parts[SWITCH]["ports"], nodes))))
            used.add(name)
        rows[side] = row

    # Everything else but the unit capacitors goes to the control block
    devices, caps = [], []
    for instance, (nodes, model, values, line) in elements.items():
        if instance in used or model in ("cap_cmim", "cparasitic"):
            continue
        flatten(parts, model, nodes, {}, instance + ".", devices, caps)
    missing = [instance for instance, (nodes, model, values, line) in elements.items()
               if model == SWITCH and instance not in used]
    if missing or caps:
        raise DrawError(f"draw_core: {BANK} places no {' '.join(missing)}")
    return rows, devices


def row_layout(row, start):
    """x of each slot's left edge, west to east."""
    places, x = {}, start
    for name, child, pins, nets in row:
        places[name] = x
        x += (child.dbbox().height() if child else SUM_GAP) + CELL_GAP
    return places


def pin_columns(row, places):
    """(net, x, slot) of each pin of a half's row, cells turned so that their pins face the array."""
    columns = []
    for name, child, pins, nets in row:
        for port, net in nets.items():
            layer, x1, y1, x2, y2 = pins[port]
            columns.append((net, places[name] + child.dbbox().top - (y1 + y2) / 2, name))
    return columns


def half_plates(side):
    """Plates of a half's array row, the plate that crosses in for a join, and the dummy lines that end here."""
    local = [net for net in ("t1", "t3", "t5") if side > 0] + [net for net in ("t6", "t4", "t2") if side < 0]
    remote = [net for net, (x, to) in GAP_LINES.items() if to == side]
    ends = [net for net, (x, to) in GAP_LINES.items() if to == 0 and net not in local]
    return local, remote, ends


def plate_spans(columns, risers, nets):
    spans = {}
    for net in nets:
        xs = [x for other, x, name in columns if other == net] + [x for other, x, kind in risers if other == net]
        spans[net] = (min(xs), max(xs))
    return spans


def draw_bank(drawing):
    parts = read_subcircuits([CAPBANK_SPICE, SWITCH_SPICE])
    layout = drawing.layout
    ports = parts["capbank"]["ports"] + BANK_PLATES
    rows, devices = bank_slots(parts, layout)

    # Draw the control block: drivers, decode and their inverters
    control = layout.create_cell("bank_control")
    control_drawing = Drawing(layout, control)
    control_nets = sorted({net for device in devices for net in (device.drain, device.gate, device.source, device.body)})
    outer = [net for net in control_nets if "." not in net]
    draw_block(control_drawing, devices, [], outer)
    box = control.dbbox()
    control_x, control_y = CONTROL_RIGHT - box.right, -(box.top + box.bottom) / 2
    if box.height() > 2 * CHANNEL_BASE - 4.0:
        raise DrawError(f"draw_core: bank_control is {box.height():.1f} um tall, more than the array")
    place(drawing, control, pya.DTrans(control_x, control_y))

    # Order each channel: plates nearest the array and 1.5 um apart, then bottoms and the rest
    tracks, risers, used, plates, charged, shields = {}, {}, {}, {}, {}, {}
    for side in (1, -1):
        used[side] = {net for net, x, name in pin_columns(rows[side], row_layout(rows[side], 0.0))}
        local, remote, ends = half_plates(side)
        plates[side] = (local, remote, ends)
        order = local + remote + ends + ["sum"] + [net for net in BOTTOM_X if net in used[side]]
        order += [net for net in ("vref2", "vss") if net in used[side]]
        order += sorted(net for net in used[side] if net not in order and net != "vdd") + ["vdd"]

        # Put a vss shield on both sides of every charge-node track, 0.6 um off it
        charged[side] = set(local + remote + ends + ["sum"] + [net for net in BOTTOM_X if net in used[side]])
        slots = []
        for net in order:
            if net in charged[side] and (not slots or slots[-1] is not None):
                slots.append(None)
            slots.append(net)
            if net in charged[side]:
                slots.append(None)
        y, previous, tracks[side], shields[side] = CHANNEL_BASE, False, {}, []
        for net in slots:
            if previous is not False:
                y += PLATE_PITCH / 2 if net in charged[side] or previous in charged[side] else TRACK_PITCH
            if net is None:
                shields[side].append(side * (y + TRACK_PITCH / 2))
            else:
                tracks[side][net] = side * (y + TRACK_PITCH / 2)
            previous = net
        y += TRACK_PITCH

        # Risers from the array's straps, the gap lines and the sum line
        risers[side] = [(net, x, "plate") for net, x in PLATE_X.items() if net in local]
        risers[side] += [(net, x, "bottom") for net, x in BOTTOM_X.items() if net in used[side]]
        risers[side] += [(net, x, "gap") for net, (x, to) in GAP_LINES.items()]
        risers[side] += [("sum", SUM_X, "sum")]

    # Slide both rows together, so that they mirror, to the shortest plate tracks where no pin column
    # crosses another net's riser
    best = None
    steps = int((ROW_SEARCH[1] - ROW_SEARCH[0]) / TRACK_PITCH)
    for step in range(steps + 1):
        start = ROW_SEARCH[0] + step * TRACK_PITCH
        trial, spans, score = {}, {}, 0.0
        for side in (1, -1):
            trial[side] = row_layout(rows[side], start)
            columns = pin_columns(rows[side], trial[side])
            if any(abs(x - riser_x) < RISER_CLEAR and abs(tracks[side][net]) < abs(tracks[side][other]) + 1.0
                   for net, x, name in columns for other, riser_x, kind in risers[side]):
                break
            local, remote, ends = plates[side]
            spans[side] = plate_spans(columns, risers[side], local + remote)
            score = max(score, max(spans[side][net][1] - spans[side][net][0] for net in local)
                        + sum(spans[side][net][1] - spans[side][net][0] for net in remote))
        else:
            if best is None or score < best[0]:
                best = (score, start, trial, spans)
    if best is None:
        raise DrawError("draw_core: no place for the rows clear of the risers")
    score, start, places, lengths = best
    for side in (1, -1):
        print(f"draw_core: {BANK} {'north' if side > 0 else 'south'} row starts at x = {start:.1f}, plates "
              + ", ".join(f"{net} {low:.1f} to {high:.1f}" for net, (low, high) in lengths[side].items()))

    cell_base = max(abs(y) for side in (1, -1) for y in tracks[side].values()) + TRACK_PITCH + 2.0
    spans = {}
    uprights = []

    def reach(side, net, x):
        low, high = spans.get((side, net), (x, x))
        spans[(side, net)] = (min(low, x), max(high, x))

    # Place the cells, north turned a quarter, south mirrored, and drop each pin to its track
    for side in (1, -1):
        for name, child, pins, nets in rows[side]:
            if child is None:
                continue
            box = child.dbbox()
            x = places[side][name]
            if side > 0:
                transform = pya.DTrans(pya.DTrans.R90, x + box.top, cell_base - box.left)
            else:
                transform = pya.DTrans(pya.DTrans.M135, x + box.top, -cell_base + box.left)
            place(drawing, child, transform)
            for port, net in nets.items():
                layer, x1, y1, x2, y2 = pins[port]
                column = x + box.top - (y1 + y2) / 2
                pin_y = side * (cell_base - box.left + x1 + 0.5)
                target = tracks[side][net]
                drawing.square(VIA4, column, pin_y, CUT)
                drawing.rect(METAL5, column - TRACK / 2, target - side * TRACK / 2, column + TRACK / 2, pin_y + side * TRACK / 2)
                drawing.square(VIA4, column, target, CUT)
                reach(side, net, column)
                uprights.append((side, net, column, TRACK / 2, target, pin_y))

            # Drop each switch shield to the channel shield just outside the cell's outermost charge-node track
            inner = [abs(tracks[side][net]) for net in nets.values() if net in charged[side]]
            for x1, y1, x2, y2 in SWITCH_SHIELDS.get(child.name, []) if inner else []:
                column = x + box.top - (y1 + y2) / 2
                pin_y = side * (cell_base - box.left + x1 + 0.5)
                target = side * (max(inner) + PLATE_PITCH / 2)
                clash = [net for net, riser_x, kind in risers[side]
                         if abs(column - riser_x) < RISER / 2 + 0.6 and abs(tracks[side][net]) > abs(target) - 0.5]
                if clash:
                    print(f"draw_core: {name} shield at x = {column:.1f} left off, it meets the {clash[0]} riser")
                    continue
                drawing.square(VIA4, column, pin_y, CUT)
                drawing.rect(METAL5, column - TRACK / 2, target - side * TRACK / 2, column + TRACK / 2, pin_y + side * TRACK / 2)
                drawing.square(VIA4, column, target, CUT)

        # Bring the plates up from the array's straps through a via stack beside the rails
        for net, x, kind in risers[side]:
            if kind == "sum":
                continue
            target = tracks[side][net]
            if kind == "plate":
                drawing.rect(TOPMETAL2, x - 1.0, side * 48.5, x + 2.5, side * 52.0)
                drawing.stack_to_metal5(x, side * 50.0)
                bottom = side * 48.0
                drawing.pin(TOPMETAL2, net, x - 1.0, side * 50.5, x + 1.0, side * 52.0)
            elif kind == "bottom":
                drawing.rect(METAL4, x - 1.0, side * 50.0, x + 1.0, side * (CHANNEL_BASE - 0.5))
                drawing.via_array(VIA4, x, side * (CHANNEL_BASE - 1.2), 0.19, 0.29, 2)
                drawing.pin(METAL4, net, x - 1.0, side * 50.0, x + 1.0, side * 52.0)
                bottom = side * (CHANNEL_BASE - 2.0)
            elif kind == "gap":
                drawing.rect(METAL4, x - 0.5, side * (CHANNEL_BASE - 2.0), x + 0.5, side * (CHANNEL_BASE - 0.5))
                drawing.via_array(VIA4, x, side * (CHANNEL_BASE - 1.2), 0.19, 0.29, 2)
                bottom = side * (CHANNEL_BASE - 2.0)
            drawing.rect(METAL5, x - RISER / 2, bottom, x + RISER / 2, target + side * TRACK / 2)
            drawing.square(VIA4, x, target, CUT)
            reach(side, net, x)
            uprights.append((side, net, x, RISER / 2, bottom, target))

    # Cross the array in the gaps between unit columns
    for net, (x, to) in GAP_LINES.items():
        drawing.rect(METAL4, x - TRACK / 2, -(CHANNEL_BASE - 0.7), x + TRACK / 2, CHANNEL_BASE - 0.7)

    # Join sum across the halves beside Cf
    drawing.rect(METAL5, SUM_X - TRACK / 2, tracks[-1]["sum"] - TRACK / 2, SUM_X + TRACK / 2, tracks[1]["sum"] + TRACK / 2)
    for side in (1, -1):
        drawing.square(VIA4, SUM_X, tracks[side]["sum"], CUT)
        reach(side, "sum", SUM_X)
        uprights.append((side, "sum", SUM_X, TRACK / 2, 0.0, tracks[side]["sum"]))
    drawing.pin(METAL5, "sum", SUM_X - TRACK / 2, -1.0, SUM_X + TRACK / 2, 1.0)

    # Join the halves and the control block on the spine, west of everything
    spine = [net for net in outer if net in used[1] or net in used[-1]]
    spine += [net for net in ("vdd", "vss", "vref2", "vrefp", "vrefn") if net not in spine]
    spine += sorted(net for net in used[1] & used[-1] if net not in spine and net != "sum" and net not in PLATE_X)
    spine = [net for net in spine if net not in ("vref2", "vss")] + ["vref2", "vss"]
    west = control_x + box.left - 2.0
    lines = {}
    for index, net in enumerate(spine):
        x = west - index * TRACK_PITCH
        points = []
        for side in (1, -1):
            if net in tracks[side]:
                reach(side, net, x)
                drawing.square(VIA4, x, tracks[side][net], CUT)
                points.append(tracks[side][net])
        if net in control_drawing.pins:
            layer, x1, y1, x2, y2 = control_drawing.pins[net]
            y = control_y + (y1 + y2) / 2
            drawing.rect(METAL4, x - TRACK / 2, y - TRACK / 2, control_x + x1 + 0.5, y + TRACK / 2)
            drawing.square(VIA4, x, y, CUT)
            points.append(y)
        if not points:
            raise DrawError(f"draw_core: {net} is on the spine with nothing to join")
        low, high = min(points), max(points)
        if high - low < 1.0:
            high = low + 1.0
        drawing.rect(METAL5, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
        lines[net] = (x, low, high)
        if net in ports:
            drawing.pin(METAL5, net, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, low + 1.0)

    # Label the control inputs at the control block's pins
    for net in ports:
        if net in control_drawing.pins and net not in spine:
            layer, x1, y1, x2, y2 = control_drawing.pins[net]
            drawing.pin(METAL4, net, control_x + x1, control_y + y1, control_x + x2, control_y + y2)

    # Drop sum through the south row's gap towards the OTA
    drop = places[-1]["gap"] + SUM_GAP / 2
    depth = max(child.dbbox().width() for side in (1, -1) for name, child, pins, nets in rows[side] if child)
    drawing.square(VIA4, drop, tracks[-1]["sum"], CUT)
    drawing.rect(METAL5, drop - TRACK / 2, -(cell_base + depth), drop + TRACK / 2, tracks[-1]["sum"] + TRACK / 2)
    drawing.sum_drop = (drop, -(cell_base + depth))
    reach(-1, "sum", drop)
    uprights.append((-1, "sum", drop, TRACK / 2, tracks[-1]["sum"], -(cell_base + depth)))

    # Draw the tracks: plates as long as the longest, and the joins' crossings and the dummy ends as long as the longer crossing
    longest = max(high - low for side in (1, -1) for net, (low, high) in lengths[side].items() if net in plates[side][0])
    crossing = max(spans[(side, net)][1] - spans[(side, net)][0] for side in (1, -1) for net in plates[side][1])
    extent = {}
    for side in (1, -1):
        local, remote, ends = plates[side]
        for net, y in tracks[side].items():
            low, high = spans[(side, net)]
            if net in local:
                high = low + longest + PLATE_TRIM.get(net, 0.0)
            elif net in remote:
                low, high = (high - crossing, high) if low < GAP_LINES[net][0] else (low, low + crossing)
            elif net in ends:
                low, high = (low, low + crossing) if low < 0 else (low - crossing, low)
            extent[(side, net)] = (low - 0.25, high + 0.25)

    # Pass each charge-node track under a vss patch where another charge node's upright crosses it,
    # on a Metal3 bridge between vss Metal3 strips, so that the crossing sees only vss
    for side in (1, -1):
        for net, y in tracks[side].items():
            low, high = extent[(side, net)]
            cuts = []
            if net in charged[side]:
                landings = [x for other, x, half, y1, y2 in ((u[1], u[2], u[3], u[4], u[5]) for u in uprights if u[0] == side)
                            if other == net]
                spots = sorted((x - half, x + half) for upright_side, other, x, half, y1, y2 in uprights
                               if upright_side == side and other != net and min(y1, y2) < y - 0.5 and max(y1, y2) > y + 0.5
                               and low + 1.5 < x < high - 1.5)
                for left, right in spots:
                    if cuts and left - cuts[-1][1] < 2.5:
                        cuts[-1][1] = max(cuts[-1][1], right)
                    else:
                        cuts.append([left, right])
                kept = []
                for left, right in cuts:
                    if any(left - 1.2 < x < right + 1.2 for x in landings) or left - 1.0 < low or right + 1.0 > high:
                        print(f"draw_core: {net} crosses unshielded at x = {left:.1f} to {right:.1f}")
                        continue
                    kept.append((left, right))
                cuts = kept
            start = low
            for left, right in cuts:
                drawing.rect(METAL4, start, y - TRACK / 2, left - 0.6, y + TRACK / 2)
                drawing.rect(METAL4, left - 0.3, y - PLATE_PITCH / 2, right + 0.3, y + PLATE_PITCH / 2)
                drawing.square(VIA3, left - 0.8, y, CUT)
                drawing.square(VIA3, right + 0.8, y, CUT)
                drawing.rect(METAL3, left - 0.95, y - TRACK / 2, right + 0.95, y + TRACK / 2)
                for edge in (-1, 1):
                    shield_y = y + edge * PLATE_PITCH / 2
                    drawing.rect(METAL3, left - 0.95, shield_y - TRACK / 2, right + 0.95, shield_y + TRACK / 2)
                    drawing.square(VIA3, (left + right) / 2, shield_y, CUT)
                start = right + 0.6
            drawing.rect(METAL4, start, y - TRACK / 2, high, y + TRACK / 2)
    print(f"draw_core: {BANK} plate tracks are {longest:.1f} um long, crossings {crossing:.1f} um")

    # Draw the channel shields and tie them to the vss track west of every pin column
    for side in (1, -1):
        west = min(places[side].values()) - 1.5
        east = max(extent[(side, net)][1] for net in charged[side]) + 1.0
        for y in shields[side]:
            drawing.rect(METAL4, west - 0.5, y - TRACK / 2, east, y + TRACK / 2)
            drawing.square(VIA4, west, y, CUT)
        ends = shields[side] + [tracks[side]["vss"]]
        drawing.square(VIA4, west, tracks[side]["vss"], CUT)
        drawing.rect(METAL5, west - TRACK / 2, min(ends) - TRACK / 2, west + TRACK / 2, max(ends) + TRACK / 2)
    missing = [port for port in ports if port not in drawing.pins]
    if missing:
        raise DrawError(f"draw_core: {BANK} has no pin for {' '.join(missing)}")
    drawing.spine = lines


# Core: array, bank, OTA and reset

RESET_GAP = 4.0        # bank's south row to the OTA
TIE_Y = 40.0           # array's vss and vref2 joined to the spine above and below the control block
SUM_STUB = 40.0        # height in the OTA of the sum stub to the reset, above its channel and switch stubs


def draw_reset(drawing):
    parts = read_subcircuits([CORE_SPICE, SWITCH_SPICE])
    devices, caps, switches = [], [], []
    for instance, nodes, model, values, line in parts["core"]["elements"]:
        if model == "core_inverter":
            flatten(parts, model, nodes, {}, instance + ".", devices, caps)
        elif model == SWITCH and "rst_d" in nodes:
            given = {key: microns(value, {}, line) for key, value in values.items()}
            child, pins = switch_cell(drawing.layout, parts, given)
            switches.append((instance, nodes, child, {port: (pins[port][2] + pins[port][4]) / 2 for port in parts[SWITCH]["ports"]}))
    return draw_block(drawing, devices, caps, ["out", "sum", "vref2", "rst", "vdd", "vss"], switches, spaced=("sum", "out"))


def child_of(drawing, name, draw):
    cell = drawing.layout.create_cell(name)
    child = Drawing(drawing.layout, cell)
    draw(child)
    return cell, child


def copy_pin(drawing, pins, port, x, y, net=None):
    layer, x1, y1, x2, y2 = pins[port]
    drawing.pin(layer, net or port, x + x1, y + y1, x + x2, y + y2)


def draw_core(drawing):
    caps_cell, caps = child_of(drawing, "core_caps", lambda child: (draw_array(child), draw_feedback(child)))
    bank_cell, bank = child_of(drawing, BANK, draw_bank)
    ota_cell, ota = child_of(drawing, "core_ota", draw_ota)
    reset_cell, reset = child_of(drawing, "core_reset", draw_reset)
    spine = bank.spine

    # Place the array and the bank about the origin
    place(drawing, caps_cell, pya.DTrans(0.0, 0.0))
    place(drawing, bank_cell, pya.DTrans(0.0, 0.0))

    # Place the OTA under the bank, Cos under the sum drop
    left, bottom, right, top = ota.places["xcos"]
    ota_box = ota_cell.dbbox()
    drop, drop_y = bank.sum_drop
    ota_x = drop - left - 8.0
    if ota_x + ota_box.left < max(x for x, low, high in spine.values()) + 2.0:
        raise DrawError("draw_core: the OTA reaches under the bank's spine")
    ota_y = bank_cell.dbbox().bottom - RESET_GAP - ota_box.top
    place(drawing, ota_cell, pya.DTrans(ota_x, ota_y))

    # Join Cf's plate to the sum line and run the drop onto Cos's lower plate
    drawing.rect(METAL5, RIGHT_END - 1.0, 15.5, SUM_X + TRACK / 2, 16.5)
    drawing.rect(METAL5, drop - TRACK / 2, ota_y + top - 2.0, drop + TRACK / 2, drop_y)
    drawing.pin(METAL5, "sum", RIGHT_END - 1.0, 11.0, RIGHT_END + 1.0, 21.0)

    # Tie the array's vss strap and vref2 rail to the spine, clear of the control block
    x, low, high = spine["vss"]
    drawing.rect(TOPMETAL2, x - 5.85, TIE_Y - 2.0, column_x(0) - OFFSET, TIE_Y + 2.0)
    drawing.stack_to_metal5(x - 2.85, TIE_Y)
    x, low, high = spine["vref2"]
    drawing.rect(METAL3, x - TRACK / 2, -TIE_Y - TRACK / 2, column_x(0) - 16.5, -TIE_Y + TRACK / 2)
    drawing.square(VIA3, x, -TIE_Y, CUT)
    drawing.rect(METAL4, x - TRACK / 2, -TIE_Y - TRACK, x + TRACK / 2, -TIE_Y + TRACK)
    drawing.square(VIA4, x, -TIE_Y, CUT)

    # Feed the OTA's supplies and vref2 from the bank's spine
    for net in OTA_WEST:
        x, low, high = spine[net]
        layer, x1, y1, x2, y2 = ota.pins[net]
        y = ota_y + (y1 + y2) / 2
        drawing.rect(METAL5, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, low)
        drawing.square(VIA4, x, y, CUT)
        drawing.rect(METAL4, x - TRACK / 2, y - TRACK / 2, ota_x + x1 + 0.5, y + TRACK / 2)

    # Place the reset beside the OTA's east end, its sum pin level with a stub above the OTA's channel
    east = ota_x + ota_box.right
    reset_box = reset_cell.dbbox()
    nets = ["out", "vref2", "vdd", "vss"]
    reset_x = east + 1.0 + len(nets) * TRACK_PITCH + 1.0 - reset_box.left
    layer, x1, y1, x2, y2 = reset.pins["sum"]
    reset_y = ota_y + SUM_STUB - (y1 + y2) / 2
    lowest = min((pin[2] + pin[4]) / 2 for pin in reset.pins.values()) + reset_y
    highest = max((pin[2] + pin[4]) / 2 for name, pin in ota.pins.items() if name.endswith(">")) + ota_y
    if lowest < highest + 1.0:
        raise DrawError("draw_core: the reset's pins reach down to the OTA's east pins")
    place(drawing, reset_cell, pya.DTrans(reset_x, reset_y))
    drawing.square(VIA4, drop, ota_y + SUM_STUB, CUT)
    drawing.rect(METAL4, drop - TRACK / 2, ota_y + SUM_STUB - TRACK / 2, reset_x + x1 + 0.5, ota_y + SUM_STUB + TRACK / 2)

    # Jog the OTA's east pins up to the reset's pins
    for index, net in enumerate(nets):
        column = east + 1.0 + index * TRACK_PITCH
        layer, x1, y1, x2, y2 = ota.pins[net + ">"]
        start = ota_y + (y1 + y2) / 2
        layer, x1, y1, x2, y2 = reset.pins[net]
        end = reset_y + (y1 + y2) / 2
        drawing.rect(METAL4, ota_x + x2 - 0.5, start - TRACK / 2, column + TRACK / 2, start + TRACK / 2)
        drawing.square(VIA4, column, start, CUT)
        drawing.rect(METAL5, column - TRACK / 2, start - TRACK / 2, column + TRACK / 2, end + TRACK / 2)
        drawing.square(VIA4, column, end, CUT)
        drawing.rect(METAL4, column - TRACK / 2, end - TRACK / 2, reset_x + x1 + 0.5, end + TRACK / 2)

    # Label every port in the top cell
    for port in ("vdd", "vss", "vref2", "vrefp", "vrefn", "chg", "bottom", "eq", "park", "shp", "shn", "jp", "jn", "dp", "dn", "alt"):
        copy_pin(drawing, bank.pins, port, 0.0, 0.0)
    for port in ("vbn", "vbp", "vcn", "vcp", "cal"):
        copy_pin(drawing, ota.pins, port, ota_x, ota_y)
    copy_pin(drawing, ota.pins, "out>", ota_x, ota_y, "out")
    copy_pin(drawing, reset.pins, "rst", reset_x, reset_y)
    copy_pin(drawing, caps.pins, "outf", 0.0, 0.0)


# Bias block and test injector

BIAS_SPICE = "spice/bias.spice"
INJECTOR_SPICE = "spice/injector.spice"
RESISTOR_MODELS = ("rppd",)
RESISTOR_PAD = 2.0     # second terminal's Metal4 above the resistor's centre line


def unmatched(devices, cell):
    # Prefix the names so that the OTA's matched pairs (xmp1 and xmp2 and the rest) do not apply here
    for device in devices:
        device.name = f"{cell}.{device.name}"


# Test injector, every device and wire placed here by hand. SUM is the capacitor's top plate and a
# TopMetal2 pin over it, nothing else: no track of SUM runs beside the plate, inj_d or inj_b, whose
# steps would add their coupling to the test charge. The plate is the capacitor's Metal5 bottom.
INJ_X = (3.6, 7.2, 10.8)          # device columns; the NMOS below and the PMOS above share them
INJ_NMOS = [Mos("xn1", "n", "inj_b", "inj", "vss", "vss", 0.5, 0.13, 1),
            Mos("xn2", "n", "inj_d", "inj_b", "vss", "vss", 0.5, 0.13, 1),
            Mos("xnr", "n", "plate", "inj_d", "vrefn", "vss", 0.3, 1.0, 1)]
INJ_PMOS = [Mos("xp1", "p", "inj_b", "inj", "vdd", "vdd", 1.0, 0.13, 1),
            Mos("xp2", "p", "inj_d", "inj_b", "vdd", "vdd", 1.0, 0.13, 1),
            Mos("xpt", "p", "plate", "inj_d", "tpin", "vdd", 0.6, 1.0, 1)]
INJ_TRACKS = ["vss", "vrefn", "inj", "inj_b", "inj_d", "tpin", "vdd", "plate"]   # Metal4, upwards
INJ_CHANNEL = 2.15                # first track's lower edge, above the NMOS drains
INJ_ROW_END = 12.5                # east end of both rows' taps
INJ_CAP_X = 17.0                  # capacitor's MIM west edge, 4 um clear of every other net
INJ_CAP = 12.86                   # 250.1 fF, as spice/injector.spice
INJ_PORTS = ("vdd", "vss", "tpin", "vrefn", "inj")


def draw_injector(drawing):
    track = {net: INJ_CHANNEL + TRACK_PITCH / 2 + index * TRACK_PITCH for index, net in enumerate(INJ_TRACKS)}
    pmos_base = INJ_CHANNEL + len(INJ_TRACKS) * TRACK_PITCH + 1.2 + 1.0 + DRAIN_LIFT
    spans = {net: [-3.0, -3.0] for net in INJ_PORTS}

    def riser(net, x, y, upward):
        # NMOS ports rise on Metal3 to their track, PMOS ports fall on Metal5
        target = track[net]
        if upward:
            drawing.square(VIA2, x, y, CUT)
            drawing.rect(METAL3, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, target + TRACK / 2)
            drawing.square(VIA3, x, target, CUT)
        else:
            draw_via_stack(drawing, x, y)
            drawing.rect(METAL5, x - TRACK / 2, target - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
            drawing.square(VIA4, x, target, CUT)
        low, high = spans.setdefault(net, [x, x])
        spans[net] = [min(low, x), max(high, x)]

    # NMOS row on y = 0, PMOS row turned over above the channel, one device in each column
    for devices, y, flip in ((INJ_NMOS, 0.0, False), (INJ_PMOS, pmos_base, True)):
        for device, x in zip(devices, INJ_X):
            frame = Frame(drawing, x, y, flip)
            ports, _ = draw_unit(frame, device, 1)
            for net, px, py in ports:
                riser(net, *frame.point(px, py), not flip)

        # Body tap along the row's outer side, the PMOS in its own well
        frame = Frame(drawing, 0.0, y, flip)
        net, px, py = draw_tap(frame, "p" if flip else "n", 0.3, INJ_ROW_END, devices[0].body)
        riser(net, *frame.point(px, py), not flip)
        if flip:
            frame.rect(NWELL, 0.0, TAP[0] - 0.3, INJ_ROW_END + 0.35, max(device.width for device in devices) + 0.35)

    # Capacitor east of the rows, centred on the channel; the plate track ends on its Metal5 bottom
    middle = INJ_CHANNEL + len(INJ_TRACKS) * TRACK_PITCH / 2
    bottom = middle - INJ_CAP / 2
    drawing.capacitor(INJ_CAP, INJ_CAP_X, bottom)
    via_x = INJ_CAP_X - 2.0
    drawing.square(VIA4, via_x, track["plate"], CUT)
    drawing.rect(METAL5, via_x - 1.0, track["plate"] - 1.0, INJ_CAP_X, track["plate"] + 1.0)
    spans["plate"][1] = max(spans["plate"][1], via_x)

    # SUM: one TopMetal2 pin on the capacitor's top plate
    centre_x, centre_y = INJ_CAP_X + INJ_CAP / 2, middle
    drawing.topvia2(centre_x, centre_y)
    drawing.pin(TOPMETAL2, "sum", centre_x - 1.5, centre_y - 1.5, centre_x + 1.5, centre_y + 1.5)

    # Tracks between the outermost points that they join, each port pinned at the west edge
    for net in INJ_TRACKS:
        low, high = spans[net]
        y = track[net]
        drawing.rect(METAL4, low - 0.25, y - TRACK / 2, high + 0.25, y + TRACK / 2)
        if net in INJ_PORTS:
            drawing.pin(METAL4, net, low - 0.25, y - TRACK / 2, low + 0.75, y + TRACK / 2)


def resistor_cell(layout, name, width, length):
    """One straight rppd laid east to west, both terminals brought to Metal4 at the cell's west edge."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    pcell = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"})
    if pcell is None:
        raise DrawError("draw_core: SG13_dev has no rppd, check KLAYOUT_PATH")

    # Lay the resistor flat with its first terminal west and its centre line on y = 0
    turned = pya.DTrans(pya.DTrans.R270, 0.0, 0.0)
    box = pcell.dbbox().transformed(turned)
    shift = pya.DTrans(-box.left, -(box.bottom + box.top) / 2) * turned
    cell.insert(pya.DCellInstArray(pcell.cell_index(), shift))
    ends = sorted((shape.dbbox().transformed(shift) for shape in pcell.shapes(layout.layer(*METAL1)).each()),
                  key=lambda end: end.left)
    if len(ends) != 2:
        raise DrawError(f"draw_core: {name} has {len(ends)} Metal1 terminals")

    # Stack each terminal up to Metal4 and run both to the west edge
    for end in ends:
        x, y = end.center().x, end.center().y
        drawing.square(VIA1, x, y, CUT)
        drawing.square(METAL2, x, y, PAD)
        draw_terminal_stack(drawing, x, y)
    first, second = ends[0].center(), ends[1].center()
    drawing.rect(METAL4, 0.0, first.y - TRACK / 2, first.x + PAD / 2, first.y + TRACK / 2)
    drawing.rect(METAL4, second.x - TRACK / 2, second.y - TRACK / 2, second.x + TRACK / 2, RESISTOR_PAD + TRACK / 2)
    drawing.rect(METAL4, 0.0, RESISTOR_PAD - TRACK / 2, second.x + TRACK / 2, RESISTOR_PAD + TRACK / 2)
    return cell, {"1": first.y, "2": RESISTOR_PAD}


def draw_terminal_stack(drawing, x, y):
    # Metal2 to Metal4 at a resistor terminal
    drawing.square(VIA2, x, y, CUT)
    drawing.square(METAL3, x, y, PAD)
    drawing.square(VIA3, x, y, CUT)
    drawing.square(METAL4, x, y, PAD)


def draw_bias(drawing):
    parts = read_subcircuits([BIAS_SPICE])

    # Take the resistors out before flattening and place each as a cell beside the rows
    resistors = [element for element in parts["bias"]["elements"] if element[2] in RESISTOR_MODELS]
    parts["bias"]["elements"] = [element for element in parts["bias"]["elements"] if element[2] not in RESISTOR_MODELS]
    devices, caps = [], []
    flatten(parts, "bias", parts["bias"]["ports"], {}, "", devices, caps)
    unmatched(devices, "bias")
    switches = []
    for instance, nodes, model, values, line in resistors:
        if nodes[2] != "vss":
            raise DrawError(f"draw_core: {instance} has its body on {nodes[2]}, not the substrate")
        child, pins = resistor_cell(drawing.layout, f"bias_{instance}", microns(values["w"], {}, line), microns(values["l"], {}, line))
        switches.append((instance, nodes[:2], child, pins))
    return draw_block(drawing, devices, caps, parts["bias"]["ports"], switches)


def write_block_schematics(folder):
    # Write the bias schematic for LVS, without its wire loads; the injector's is spice/injector.spice
    with open(os.path.join(folder, "bias.spice"), "w") as handle:
        handle.write(f"* bias for LVS, {BIAS_SPICE} without wire loads\n")
        handle.write("\n".join(without_loads(BIAS_SPICE)) + "\n")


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
    print(f"draw_core: reading {CAPBANK_SPICE}")
    write_cell(BANK, draw_bank, os.path.join(folder, f"{BANK}.gds"))
    print(f"draw_core: placing the bank, the OTA and the reset around the array, from {CORE_SPICE}")
    write_cell("core", draw_core, os.path.join(folder, "core.gds"))
    write_lvs_schematics(folder)
    print(f"draw_core: wrote the schematics for LVS, {SWITCH}.spice, core_ota.spice, {BANK}.spice and core.spice in {folder}")

    print(f"draw_core: reading {BIAS_SPICE}; drawing the injector of {INJECTOR_SPICE}")
    write_cell("bias", draw_bias, os.path.join(folder, "bias.gds"))
    write_cell("injector", draw_injector, os.path.join(folder, "injector.gds"))
    write_block_schematics(folder)
    print(f"draw_core: wrote the schematic for LVS, bias.spice, in {folder}")


main()
