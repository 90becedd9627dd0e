#!/usr/bin/env python3
# Top-plate parasitics of the capacitor array

import argparse
import os
import re
import sys

PLATES = ["t1", "t2", "t3", "t4", "t5", "t6"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
OPEN_OHMS = 1e12
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(word):
    match = NUMBER.match(word)
    if not match:
        raise NetlistError(f"not a number: {word}")
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def net(node):
    # With rc extraction a net's other pieces are NAME__N.
    return node.split("__")[0].lower()


def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def element_nodes(words):
    """Nodes of a device or instance line, for the nets that something other than a capacitor ties."""
    key = words[0].lower()
    plain = [word for word in words[1:] if "=" not in word]
    if key.startswith("x"):
        return plain[:-1]
    if key.startswith("m"):
        return plain[:4]
    if key.startswith("q"):
        return plain[:3]
    return plain[:2]


def read_cell(text, cell):
    """(capacitances {(net, net): F}, bottom plate of each cap_cmim's top plate, nets tied to a port
    or a device) of one subcircuit."""
    caps, bottoms, tied, inside, found = {}, {}, set(), False, False
    for number, line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            if inside:
                tied.update(net(word) for word in words[2:] if "=" not in word)
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue

        if key.startswith("c"):
            # Read a capacitor as NAME A B VALUE or NAME A B c=VALUE
            if len(words) != 4:
                raise NetlistError(f"line {number}: a capacitor needs two nodes and a value: {line}")
            try:
                farads = value(words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3])
            except NetlistError as error:
                raise NetlistError(f"line {number}: {error}") from None
            if farads < 0:
                raise NetlistError(f"line {number}: negative capacitance: {line}")
            first, second = net(words[1]), net(words[2])
            if first != second:
                pair = tuple(sorted((first, second)))
                caps[pair] = caps.get(pair, 0.0) + farads
        elif key.startswith("r") and len(words) >= 4 and value(words[3].split("=", 1)[-1]) >= OPEN_OHMS:
            # The extraction gives every untied net a DC path through 1e15 ohm, which ties nothing
            continue
        else:
            tied.update(net(node) for node in element_nodes(words))
            if key.startswith("x") and any(word.lower() == "cap_cmim" for word in words):
                # Note each MIM's bottom plate, the net that its own top plate leaves out
                if len(words) < 4:
                    raise NetlistError(f"line {number}: a cap_cmim needs two nodes: {line}")
                bottoms.setdefault(net(words[1]), set()).add(net(words[2]))

    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    return caps, bottoms, tied


def floating_nets(caps, tied):
    """Nets that only capacitors touch, such as a piece of shield metal left without its tie."""
    return sorted({node for pair in caps for node in pair} - set(tied))


def solve(matrix, vector):
    """x of matrix x = vector, by Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0.0:
            raise NetlistError("a floating net has no capacitance to any other net")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def floating_share(caps, floating, plate):
    """Part of a plate's capacitance to its floating neighbours that a charge on them cancels.

    The plate is raised by 1 V with every tied net held, the floating nets settle with no net
    charge, and their coupling counts only for the charge that it still draws from the plate."""
    near = [node for node in floating if tuple(sorted((plate, node))) in caps]
    if not near:
        return 0.0
    index = {node: number for number, node in enumerate(floating)}
    matrix = [[0.0] * len(floating) for _ in floating]
    drive = [0.0] * len(floating)
    for (first, second), farads in caps.items():
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            matrix[index[here]][index[here]] += farads
            if there in index:
                matrix[index[here]][index[there]] -= farads
            elif there == plate:
                drive[index[here]] += farads
    levels = solve(matrix, drive)
    return sum(caps[tuple(sorted((plate, node)))] * levels[index[node]] for node in near)


def plate_nets(prefix=""):
    """Net names of the six plates, as a flat netlist writes them under an instance (xbank_t1)."""
    if not re.fullmatch(r"\w*", prefix):
        raise NetlistError(f"not a net name prefix: {prefix!r}")
    return [prefix.lower() + plate for plate in PLATES]


def plate_totals(caps, bottoms, plates=PLATES, with_bottom=False, tied=None):
    """Each plate's capacitance in fF to every net but its own unit's bottom plate, or to every net.

    Given the tied nets, a floating net counts in series with its own capacitance to the rest."""
    floating = floating_nets(caps, tied) if tied is not None else []
    totals = {}
    for plate in plates:
        own = bottoms.get(plate)
        if not own or len(own) != 1:
            raise NetlistError(f"{plate} is the top plate of {len(own or ())} cap_cmim devices, not one")
        touching = [(pair, farads) for pair, farads in caps.items() if plate in pair]
        if not touching:
            raise NetlistError(f"{plate} has no parasitic capacitance in the netlist")
        direct = sum(farads for pair, farads in touching if with_bottom or not own & set(pair))
        totals[plate] = (direct - floating_share(caps, floating, plate)) * 1e15
    return totals


def spread(totals):
    return max(totals.values()) - min(totals.values())


def main():
    parser = argparse.ArgumentParser(description="top-plate parasitics of an extracted capacitor array")
    parser.add_argument("netlist", nargs="?", help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="core_caps", help="subcircuit that holds the plates")
    parser.add_argument("--prefix", default="", help="prefix of the plate nets, xbank_ for xbank_t1 in the flat core")
    # In a share every bottom plate sits at VREF2, so wiring to a plate's own bottom net loads it
    # as wiring to vss does. The bottom of T is VREF2 itself, which carries most of T's wiring.
    parser.add_argument("--with-bottom", action="store_true", help="count the wiring to each plate's own bottom net too")
    args = parser.parse_args()

    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("plate_caps: give a netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    try:
        with open(path) as file:
            text = file.read()
        plates = plate_nets(args.prefix)
        caps, bottoms, tied = read_cell(text, args.cell.lower())
        totals = plate_totals(caps, bottoms, plates, args.with_bottom, tied)
        floating = floating_nets(caps, tied)
    except (OSError, NetlistError) as error:
        print(f"plate_caps: {path}: {error}", file=sys.stderr)
        return 1

    print(f"plate_caps: {len(caps)} capacitances in {args.cell} of {path}")
    for plate in plates:
        for node in floating:
            farads = caps.get(tuple(sorted((plate, node))), 0.0)
            if farads:
                print(f"plate_caps: {plate} couples {farads * 1e15:.2f} fF to {node}, which no device ties")
    for plate, name in zip(PLATES, plates):
        print(f"plate_{plate}_ff = {totals[name]:.4f}")
    print(f"plate_spread_ff = {spread(totals):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
