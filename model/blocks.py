"""Block benches of the converter model"""

import argparse
import bisect
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
CHANNEL = ROOT / "spice" / "channel.spice"
SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
sys.path.insert(0, str(ROOT / "scripts"))

import plate_caps  # noqa: E402

# Reference levels of the channel bench
VREF2_V = 0.6
VREFP_V = 1.1
VREFN_V = 0.1

GAIN_LEVELS_V = (0.30, 0.45, 0.60, 0.75, 0.86)
NOISE_BAND_HZ = (1e5, 1e10)
JOBS = 2
MOST_JOBS = 4

TICK_NS = 5.0
EDGE_NS = 0.05
PINS = ("cal", "rst", "chg", "bottom", "eq", "park", "shp", "shn", "jp", "jn", "dp", "dn", "alt")
IDLE = frozenset({"cal", "chg", "bottom", "park"})
PLATE_PREFIX = "xbank_"
CORE = "xcore"

# Bootstrapped switches of the flat core, by the pin that turns them on
BOOSTED = {
    "cal": ("xota_xsb1", "xota_xsb2"),
    "park": ("xbank_xp3", "xbank_xp4"),
    "eq": ("xbank_xbe1", "xbank_xbe2", "xbank_xbe5", "xbank_xbe6"),
}
# Gate lift of a 10 um boost capacitor above its reference, as a fraction of vdd
BOOST = 0.72

# Starting levels of the OTA's inner nets, between those of tt and slow
OTA_NODESET = {"xota_f1": 1.05, "xota_f2": 1.03, "xota_md": 0.36, "xota_gp": 0.52, "xota_gn": 0.5,
               "xota_n1": 0.14, "xota_n2": 0.14, "xota_tail": 0.2}

HOLD_BRANCH = ("xrhold", "xsampb1", "xsampb2", "xsamp", "xsamph", "xchold", "xwsum", "xwout", "xwv0", "xwhr")

BIT_CYCLES = 8
BIT_AVERAGED = 4
# T and the reservoir that it shares with, by decision: 1 shares with P, 0 with N
BIT_PLATES = {1: (2, 3, 0, 1), 0: (2, 3, 4, 5)}
KICK_STROBES = 3
# OUT stands about 18 mV above VREF2 in the bit-charge decks' cycles
PREAMP_REFERENCE_MV = 18.0
FIGURE = re.compile(r"^figure_(\w+) = (\S+)\s*$")
TOTAL = re.compile(r"^onoise_total\s+=\s+(?P<value>\S+)\s*$")
CONTRIBUTION = re.compile(r"^onoise_total_(?P<name>\S.*?)\s+=\s+(?P<value>\S+)\s*$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|failed!|transient op started|not available"
                     r"|no such vector|singular matrix", re.IGNORECASE)


class BlockError(Exception):
    pass


@dataclass
class Run:
    name: str
    figures: dict
    log: str
    wall_s: float
    cpu_s: float


# Netlist

def core_instances(text):
    """(name, nodes, model) of every X line in the core subcircuit."""
    instances, inside, found = [], False, False
    try:
        lines = plate_caps.logical_lines(text)
    except plate_caps.NetlistError as error:
        raise BlockError(f"netlist: {error}") from None
    for _, line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "core"
            found = found or inside
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if inside and key.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            instances.append((key, [plate_caps.net(node) for node in plain[:-1]], plain[-1]))
    if not found:
        raise BlockError("netlist: no subcircuit core")
    return instances


def core_nets(text):
    return {node for _, nodes, _ in core_instances(text) for node in nodes}


def find_capacitors(text):
    """Instance names of the six units, Cf, CL and Cos, and the OTA's inverting input.

    A unit is the cap_cmim whose top plate is a bank plate net, Cf joins outf to sum, CL joins
    outf to vss, and Cos is the other cap_cmim on sum, whose top plate is the OTA's input."""
    mims = [(name, nodes) for name, nodes, model in core_instances(text) if model == "cap_cmim"]

    def one(what, matches):
        if len(matches) != 1:
            raise BlockError(f"netlist: expected one {what} in the core, found {len(matches)}")
        return matches[0]

    units = [one(f"unit on {plate}", [name for name, nodes in mims if nodes[0] == plate])
             for plate in plate_caps.plate_nets(PLATE_PREFIX)]
    cf = one("Cf (outf to sum)", [name for name, nodes in mims if set(nodes) == {"outf", "sum"}])
    cl = one("CL (outf to vss)", [name for name, nodes in mims if set(nodes) == {"outf", "vss"}])
    cos, inm = one("Cos (on sum beside Cf)",
                   [(name, nodes[0]) for name, nodes in mims if nodes[1] == "sum" and nodes[0] != "outf"])
    return {"units": units, "cf": cf, "cl": cl, "cos": cos, "inm": inm}


def plate_parasitics(text):
    """Each top plate's wiring in fF to every net, its own bottom included, without its unit."""
    try:
        caps, bottoms, tied = plate_caps.read_cell(text, "core")
        plates = plate_caps.plate_nets(PLATE_PREFIX)
        totals = plate_caps.plate_totals(caps, bottoms, plates, with_bottom=True, tied=tied)
    except plate_caps.NetlistError as error:
        raise BlockError(f"netlist: {error}") from None
    return [totals[plate] for plate in plates]


def channel_lines(names):
    """Instance lines of the channel subcircuit, in its own order."""
    found = {}
    inside = False
    for _, line in plate_caps.logical_lines(CHANNEL.read_text()):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1].lower() == "channel"
        elif key.startswith(".ends"):
            inside = False
        elif inside and key in names:
            if key in found:
                raise BlockError(f"{CHANNEL}: {key} appears twice")
            found[key] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{CHANNEL}: no {', '.join(missing)} in the channel")
    return [found[name] for name in names]


# Decks

def render(template, values):
    text = (DECKS / template).read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise BlockError(f"{template}: nothing given for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)


def core_line(ground="0"):
    return f"{CORE} vdd {ground} vref2 vrefp vrefn vbn vbp vcn vcp sum out out {' '.join(PINS)} core"


def flat(net):
    return f"{CORE}.{net}"


def nanoseconds(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


def wrapped(words, width=96):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def pwl_source(name, node, levels, resistor="1k"):
    """A source stepping between levels at tick boundaries with 50 ps edges, through a resistor."""
    words = [f"v{name}", f"{name}_s", "0"]
    if all(level == levels[0] for level in levels):
        words.append(str(levels[0]))
    else:
        points = ["pwl(0", str(levels[0])]
        for tick in range(1, len(levels)):
            if levels[tick] != levels[tick - 1]:
                start = tick * TICK_NS
                points += [nanoseconds(start), str(levels[tick - 1]), nanoseconds(start + EDGE_NS), str(levels[tick])]
        points[-1] += ")"
        words += points
    return wrapped(words) + f"\nr{name} {name}_s {node} {resistor}"


def pin_sources(ticks):
    """Phase pins of the core from a list of ticks, each the set of pins that are high."""
    return "\n".join(pwl_source(pin, pin, ["{vdd}" if pin in tick else 0 for tick in ticks]) for pin in PINS)


def boosted_nets(pins, text):
    nets = core_nets(text)
    found = []
    for pin in sorted(pins):
        for switch in BOOSTED.get(pin, ()):
            for node in (f"{switch}_g", f"{switch}_ct"):
                if node not in nets:
                    raise BlockError(f"netlist: no net {node} of the boosted {pin} switch in the core")
                found.append(node)
    return found


def boost_ic(pins, text):
    """Start levels of the gates held on at time zero, which have no DC level of their own."""
    return "\n".join(f".ic v({flat(node)})={{{VREF2_V}+{BOOST}*vdd}}" for node in boosted_nets(pins, text))


def boost_ties(pins, text):
    """DC-only ties of the held-on gates to the level that their boost sets."""
    lines = [f"vgate gate 0 {{{VREF2_V}+{BOOST}*vdd}}"]
    lines += [f"lgate{index} {flat(node)} gate 1e12"
              for index, node in enumerate(boosted_nets(pins, text)) if node.endswith("_g")]
    return "\n".join(lines)


def plate_ties(kind):
    """Top plates held at VREF2: by 1 TH for DC only, by sources, or as a start level."""
    plates = plate_caps.plate_nets(PLATE_PREFIX)
    if kind == "dc":
        return "\n".join(f"lplate{k} {flat(p)} vref2 1e12" for k, p in enumerate(plates, 1))
    if kind == "held":
        return "\n".join(f"vplate{k} {flat(p)} 0 dc {VREF2_V}" for k, p in enumerate(plates, 1))
    return "\n".join(f".ic v({flat(p)})={VREF2_V}" for p in plates)


def ota_nodeset(text):
    nets = core_nets(text)
    missing = [net for net in OTA_NODESET if net not in nets]
    if missing:
        raise BlockError(f"netlist: no OTA net {', '.join(missing)} in the core")
    return ".nodeset " + " ".join(f"v({flat(net)})={level}" for net, level in OTA_NODESET.items())


def figure_lines(name, expression):
    return f"let figure_{name} = {expression}\nprint figure_{name}"


def capacitor_deck(common, found):
    hold = channel_lines(("xchold",))[0]
    names = {f"unit_{k}": found["units"][k - 1] for k in range(1, 7)}
    names.update(cf=found["cf"], cl=found["cl"], cos=found["cos"])
    measure = []
    for figure, instance in names.items():
        measure += [f"let {figure} = @c.{flat(instance)}.c1[capacitance] * 1e15", figure_lines(f"{figure}_ff", figure)]
    measure += ["let hold = @c.xchold.c1[capacitance] * 1e15", figure_lines("hold_ff", "hold")]
    values = dict(common, hold=hold, pins=pin_sources([{"bottom"}]), plates=plate_ties("held"),
                  measure="\n".join(measure))
    expected = [f"{name}_ff" for name in names] + ["hold_ff", "sum_ff", "sum_loss_ff"]
    return render("capacitors.sp", values), expected


def gain_deck(common, text):
    measure, expected = [], []
    for index, level in enumerate(GAIN_LEVELS_V, 1):
        measure += [
            f"* OUT near {level} V",
            f"alterparam shift={level - VREF2_V:.4f}",
            "reset",
            "op",
            f"let out_{index} = v(out)",
            figure_lines(f"out_v_{index}", f"out_{index}"),
            "ac lin 1 1 1",
            f"let gain_{index} = db(mag(v(out) / v({common['inm']})))",
            figure_lines(f"gain_db_{index}", f"gain_{index}"),
        ]
        expected += [f"out_v_{index}", f"gain_db_{index}"]
    values = dict(common, pins=pin_sources([{"bottom"}]), plates=plate_ties("dc"), nodeset=ota_nodeset(text),
                  measure="\n".join(measure))
    return render("gain.sp", values), expected


def offset_deck(common, text):
    # idle, tick 199 for 100 ns, the frame's CAL of 8 ticks, then tick 8 held
    ticks = [IDLE] + [set()] * 20 + [IDLE] * 8 + [IDLE - {"cal"}] * 10
    stop = len(ticks) * TICK_NS
    values = dict(common, pins=pin_sources(ticks), ic=boost_ic(IDLE, text),
                  ramp_start=nanoseconds(5 * TICK_NS), ramp_end=nanoseconds(5 * TICK_NS + 1),
                  ramp_low=f"{VREF2_V - 0.03:.3f}", stop=nanoseconds(stop),
                  idle=nanoseconds(TICK_NS - 0.1), entry=nanoseconds(21 * TICK_NS - 0.1))
    return render("offset.sp", values), ["residual_offset_mv", "entry_step_mv"]


def bit_ticks(choice, alt):
    """One 8-tick bit cycle of bits 6 to 10 as the sequencer drives it."""
    ticks = []
    for step in range(8):
        high = {"eq"} | ({"alt"} if alt else set())
        if step == 0:
            high.add("shp" if choice else "shn")
        if 2 <= step <= 5:
            high.add("park")
        if 2 <= step <= 4:
            high.add("dn" if choice else "dp")
        if step == 6:
            high.add("jn" if choice else "jp")
        ticks.append(high)
    return ticks


def bit_charge_deck(common, text, choice):
    # idle, CAL open, tops released, bottoms let go, equalize, then the bit cycles
    ticks = [IDLE, IDLE - {"cal"}, {"bottom", "park"}, set(), {"eq"}]
    lead = len(ticks)
    # The discharged half alternates from bit to bit, starting from the parity that FORCE leaves.
    parity = 1 if choice else 0
    for _ in range(BIT_CYCLES):
        ticks += bit_ticks(choice, parity)
        parity = 1 - parity

    # Read the island's nodes in the third transfer tick, the quietest of the cycle
    nodes = {"out": "out", "sum": "sum"}
    plates = plate_caps.plate_nets(PLATE_PREFIX)
    for index in BIT_PLATES[choice]:
        nodes[f"t{index + 1}"] = flat(plates[index])
    measure = [f"let {name}_uv = (v({node}) - v(vref2)) * 1e6" for name, node in nodes.items()]
    expected = []
    for cycle in range(BIT_CYCLES):
        start = (lead + 8 * cycle + 4) * TICK_NS
        for name in nodes:
            figure = f"{name}_uv_{cycle}"
            measure += [f"meas tran {figure} avg {name}_uv from={nanoseconds(start)} to={nanoseconds(start + TICK_NS - 0.1)}",
                        figure_lines(figure, figure)]
            expected.append(figure)

    # The preamplifier's output in the first half nanosecond of each strobe tick, where the
    # StrongARM integrates it, against its level at the end of the tick. The join opens on the
    # strobe's edge and kicks OUT, and the next share's edges kick it again after the tick.
    measure += ["let pre_uv = (v(pre_p) - v(pre_n)) * 1e6",
                "meas tran gain_high find v(high_p) at=10n", "meas tran gain_high_n find v(high_n) at=10n",
                "meas tran gain_low find v(low_p) at=10n", "meas tran gain_low_n find v(low_n) at=10n",
                figure_lines("preamp_gain", "(gain_high - gain_high_n - gain_low + gain_low_n) / (2 * 5e-3)")]
    expected.append("preamp_gain")
    for cycle in range(BIT_CYCLES - 1):
        strobe = (lead + 8 * cycle + 7) * TICK_NS
        settled = (lead + 8 * cycle + 8) * TICK_NS
        points = [f"strobe_{cycle}_{index}" for index in range(3)]
        for index, name in enumerate(points):
            measure.append(f"meas tran {name} find pre_uv at={nanoseconds(strobe + 0.1 + 0.2 * index)}")
        measure += [figure_lines(f"strobe_uv_{cycle}", "(" + " + ".join(points) + ") / 3"),
                    f"meas tran settled_uv_{cycle} find pre_uv at={nanoseconds(settled - 0.3)}",
                    figure_lines(f"settled_uv_{cycle}", f"settled_uv_{cycle}")]
        expected += [f"strobe_uv_{cycle}", f"settled_uv_{cycle}"]
    reference = VREF2_V + PREAMP_REFERENCE_MV * 1e-3
    values = dict(common, pins=pin_sources(ticks), ic=boost_ic(IDLE, text), stop=nanoseconds(len(ticks) * TICK_NS),
                  save=" ".join(f"v({node})" for node in nodes.values()), measure="\n".join(measure),
                  pref=f"{reference:.4f}", pref_high=f"{reference + 5e-3:.4f}", pref_low=f"{reference - 5e-3:.4f}")
    return render("bit_charge.sp", values), expected


def strobe_offset_mv(bench):
    """The preamplifier's output at the strobe less its level at the end of the strobe tick,
    referred to its input, mean of the last three cycles."""
    gain = bench["preamp_gain"]
    if not 1.0 <= gain <= 1000.0:
        raise BlockError(f"bit_charge: the preamplifier's gain reads {gain:.3g}")
    cycles = range(BIT_CYCLES - 4, BIT_CYCLES - 1)
    moved = sum(bench[f"strobe_uv_{cycle}"] - bench[f"settled_uv_{cycle}"] for cycle in cycles) / len(cycles)
    return moved / gain * 1e-3


def kickback_deck(common, text):
    strobes_high = [8 + 8 * k for k in range(KICK_STROBES)]
    swap = strobes_high[-1] + 7
    strobes_low = [swap + 9 + 8 * k for k in range(KICK_STROBES)]
    length = strobes_low[-1] + 8
    ticks = [{"cal", "eq"}] + [{"eq"}] * (length - 1)
    samp = ["{vdd}" if tick < 4 else 0 for tick in range(length)]
    cmp = ["{vdd}" if tick in strobes_high + strobes_low else 0 for tick in range(length)]
    pins = "\n".join([pin_sources(ticks), pwl_source("samp", "samp", samp), pwl_source("cmp", "cmp", cmp)])
    force = (f"0 {VREF2_V} {nanoseconds(5 * TICK_NS)} {VREF2_V} {nanoseconds(5 * TICK_NS + 1)} {VREF2_V - 0.5} "
             f"{nanoseconds(swap * TICK_NS)} {VREF2_V - 0.5} {nanoseconds(swap * TICK_NS + 1)} {VREF2_V + 0.5}")
    ic = "\n".join([boost_ic({"cal", "eq"}, text), plate_ties("start"),
                    f".ic v(xsamp.g)={{{VREF2_V}+{BOOST}*vdd}} v(xsamp.ct)={{{VREF2_V}+{BOOST}*vdd}}"])

    # V0 over whole bit cycles, each span ending where the next begins
    high_from, high_to = (strobes_high[0] - 1) * TICK_NS, (strobes_high[-1] + 7) * TICK_NS
    low_from, low_to = (strobes_low[0] - 1) * TICK_NS, (strobes_low[-1] + 7) * TICK_NS
    measure = [
        f"meas tran v0_start find v(v0) at={nanoseconds(high_from)}",
        "let v0_uv = (v(v0) - v0_start) * 1e6",
        f"meas tran high_end find v0_uv at={nanoseconds(high_to - 0.1)}",
        f"meas tran low_start find v0_uv at={nanoseconds(low_from)}",
        f"meas tran low_end find v0_uv at={nanoseconds(low_to)}",
        "let high_uv = high_end",
        "let low_uv = low_end - low_start",
        figure_lines("high_uv", "high_uv"),
        figure_lines("low_uv", "low_uv"),
        f"meas tran gap_high find v(out) at={nanoseconds(high_from)}",
        f"meas tran gap_low find v(out) at={nanoseconds(low_from)}",
        "let gap_high_mv = (gap_high - v0_start) * 1e3",
        "let gap_low_mv = (gap_low - v0_start) * 1e3",
        figure_lines("gap_high_mv", "gap_high_mv"),
        figure_lines("gap_low_mv", "gap_low_mv"),
    ]
    expected = ["high_uv", "low_uv", "gap_high_mv", "gap_low_mv"]
    for index, strobe in enumerate(strobes_high + strobes_low):
        measure += [f"meas tran dec_{index} find v(dec) at={nanoseconds((strobe + 1.5) * TICK_NS)}",
                    figure_lines(f"dec_{index}", f"dec_{index}")]
        expected.append(f"dec_{index}")
    lines = channel_lines(("xcomp",) + HOLD_BRANCH)
    values = dict(common, core=core_line("vss"), channel_lines="\n".join(lines), pins=pins, force=force, ic=ic,
                  stop=nanoseconds(low_to + 0.5), measure="\n".join(measure))
    return render("kickback.sp", values), expected


def ota_noise_deck(common, text):
    values = dict(common, core=core_line("vss"), channel_lines="\n".join(channel_lines(HOLD_BRANCH)),
                  pins=pin_sources([{"eq"}]), plates=plate_ties("dc"), gates=boost_ties({"eq"}, text),
                  boost=BOOST, nodeset=ota_nodeset(text), fstart=f"{NOISE_BAND_HZ[0]:g}",
                  fstop=f"{NOISE_BAND_HZ[1]:g}")
    expected = ["decision_out_v", "decision_mv", "decision_unweighted_mv", "sample_v0_v"]
    return render("ota_noise.sp", values), expected


def comparator_noise_deck(common):
    values = dict(common, in_level=f"{VREF2_V + 50e-6:.6f}")
    return render("comparator_noise.sp", values), ["window_ns", "comparator_mv"]


# Runs

def spice_environment():
    environment = dict(os.environ)
    environment["PDK"] = "ihp-sg13g2"
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def read_figures(name, log, expected):
    """Every 'figure_NAME = VALUE' line of a deck's log, each expected name exactly once."""
    figures = {}
    for line in log.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BlockError(f"{name}: unparsed line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise BlockError(f"{name}: unparsed line: {line!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{name}: {match[1]} is {value}")
        if match[1] in figures:
            raise BlockError(f"{name}: {match[1]} printed twice")
        figures[match[1]] = value
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise BlockError(f"{name}: no {', '.join(missing)} in the log")
    return figures


def check_log(name, log, returncode):
    if returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {returncode}")
    for line in log.splitlines():
        if line.startswith(("figure_", "onoise_total_", "inoise_total_")):
            continue
        if FAILURE.search(line):
            raise BlockError(f"{name}: {line.strip()}")


def run_deck(folder, name, deck, expected):
    """One deck as its own one-thread ngspice job in its own folder."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(spice_environment()["PDK_ROOT"])
    try:
        shutil.copy(pdk_root / SPICEINIT, work / ".spiceinit")
    except OSError as error:
        raise BlockError(f"{name}: no .spiceinit of the kit: {error}") from None
    (work / "deck.sp").write_text(deck)
    start = time.monotonic()
    with open(work / "deck.log", "w") as out:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=work, stdout=out,
                                       stderr=subprocess.STDOUT, env=spice_environment())
        except OSError as error:
            raise BlockError(f"{name}: ngspice did not start: {error}") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (work / "deck.log").read_text(errors="replace")
    check_log(name, log, process.returncode)
    run = Run(name, read_figures(name, log, expected), log, time.monotonic() - start,
              usage.ru_utime + usage.ru_stime)
    print(f"blocks: {name} done, {run.wall_s:.0f} s wall, {run.cpu_s:.0f} s CPU", file=sys.stderr, flush=True)
    return run


def run_all(folder, decks, jobs):
    """Run every deck, longest first, at most jobs at once; the first failure stops the set."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name, deck, expected)
                   for name, (deck, expected) in decks.items()}
        try:
            return {name: future.result() for name, future in futures.items()}
        except BlockError:
            for future in futures.values():
                future.cancel()
            raise


# Figures

def cycle_charge(levels, capacitances, cf_ff, sum_ff):
    """Charge in aC that reaches the SUM island in each bit cycle, from its nodes' levels (uV).

    The island is SUM with Cf, T on SUM and the reservoir that T shares with. Reading the
    reservoir too removes the charge that it still gives up on its way to its own fixed point,
    which OUT alone would count for several cycles."""
    counts = {len(values) for values in levels.values()}
    if len(counts) != 1:
        raise BlockError("bit charge: the nodes have unequal numbers of cycles")
    cycles = counts.pop()
    charges = []
    for cycle in range(1, cycles):
        step = {name: values[cycle] - values[cycle - 1] for name, values in levels.items()}
        charge = -cf_ff * (step["out"] - step["sum"]) + sum_ff * step["sum"]
        charge += sum(farads * step[name] for name, farads in capacitances.items())
        charges.append(charge * 1e-3)
    return charges


def bit_charge(high, low):
    """Constant and decision-dependent parts from the charges of each pattern's later cycles.

    The discharged half alternates from cycle to cycle, so an even number of cycles is averaged."""
    charge = {}
    for pattern, charges in (("high", high), ("low", low)):
        if len(charges) < BIT_AVERAGED:
            raise BlockError(f"bit charge: {len(charges)} cycles of {pattern} decisions are too few")
        charge[pattern] = sum(charges[-BIT_AVERAGED:]) / BIT_AVERAGED
    return {"constant": (charge["high"] + charge["low"]) / 2, "decision": (charge["high"] - charge["low"]) / 2}


def sample_noise_mv(log, prefixes=(f"{CORE}.", "xbias.")):
    """rms on V0 from the devices under the given instances, from the per-device list of .noise.

    Each device has a total line and one line per noise source; only the sources are summed,
    and the sum over every device must give the analysis's own total."""
    parts = log.split("contributions begin", 1)
    if len(parts) != 2 or "contributions end" not in parts[1]:
        raise BlockError("ota_noise: no list of noise contributions in the log")
    total, listed = None, {}
    for line in parts[1].split("contributions end", 1)[0].splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = TOTAL.match(line) or CONTRIBUTION.match(line)
        if not match:
            raise BlockError(f"ota_noise: unparsed line: {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise BlockError(f"ota_noise: unparsed line: {line!r}") from None
        if match.re is TOTAL:
            total = value
        else:
            listed.setdefault(match["name"], []).append(value)
    if total is None:
        raise BlockError("ota_noise: no onoise_total in the list")

    # A device's own line is the prefix of its sources' lines, so only the longer names count
    names = sorted(listed)

    def has_sources(name):
        index = bisect.bisect_left(names, name + "_")
        return index < len(names) and names[index].startswith(name + "_")

    leaves = [name for name in names if not has_sources(name)]
    power = {name: sum(value ** 2 for value in listed[name]) for name in leaves}
    everything = math.sqrt(sum(power.values()))
    if not math.isclose(everything, total, rel_tol=0.02):
        raise BlockError(f"ota_noise: the listed sources give {everything:.4g} V against the total {total:.4g} V")

    # Device paths start with the model letter (n.xcore.x12.nsg13_lv_nmos, r.xbias.r1)
    chosen = [name for name in leaves if name.split(".", 1)[-1].startswith(prefixes)]
    if not chosen:
        raise BlockError("ota_noise: no noise source of the core or the bias in the list")
    return math.sqrt(sum(power[name] for name in chosen)) * 1e3


def corner_values(corner_env):
    try:
        seed = corner_env.get("seed") or ""
        return (corner_env["corner"], int(seed) if seed.strip() else None, float(corner_env["temp"]),
                float(corner_env["vdd"]))
    except (KeyError, ValueError, AttributeError) as error:
        raise BlockError(f"corner: incomplete or unreadable {error}") from None


def plausible(name, value, low, high):
    if not low <= value <= high:
        raise BlockError(f"{name} = {value:.6g} lies outside {low} to {high}; the deck did not measure it")
    return value


def run(folder, header, netlist, corner_env, jobs=JOBS):
    """Every block parameter of the model at one corner and seed, from the listed cells."""
    if not 1 <= jobs <= MOST_JOBS:
        raise BlockError(f"jobs must be 1 to {MOST_JOBS}, not {jobs}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner, seed, temp_c, vdd_v = corner_values(corner_env)
    try:
        text = Path(netlist).read_text()
        Path(header).read_text()
    except OSError as error:
        raise BlockError(f"cannot read {error.filename}: {error.strerror}") from None

    # Find the capacitors and the plate wiring
    found = find_capacitors(text)
    plates = plate_parasitics(text)
    common = dict(header=Path(header).resolve(), netlist=Path(netlist).resolve(), channel=CHANNEL, core=core_line(),
                  vref2=VREF2_V, vrefp=VREFP_V, vrefn=VREFN_V, inm=flat(found["inm"]))

    # Write and run the decks
    decks = {
        "bit_charge_high": bit_charge_deck(common, text, 1),
        "bit_charge_low": bit_charge_deck(common, text, 0),
        "kickback": kickback_deck(common, text),
        "offset": offset_deck(common, text),
        "ota_noise": ota_noise_deck(common, text),
        "gain": gain_deck(common, text),
        "capacitors": capacitor_deck(common, found),
        "comparator_noise": comparator_noise_deck(common),
    }
    print(f"blocks: {len(decks)} decks in {folder}, {jobs} at once", file=sys.stderr, flush=True)
    runs = run_all(folder, decks, jobs)
    figures = {name: result.figures for name, result in runs.items()}
    capacitors = figures["capacitors"]

    # Gather the figures
    units = [plausible(f"unit_{k}_ff", capacitors[f"unit_{k}_ff"], 400, 800) for k in range(1, 7)]
    cf_ff = plausible("cf_ff", capacitors["cf_ff"], 700, 1400)
    gain = []
    for index, level in enumerate(GAIN_LEVELS_V, 1):
        out_v = figures["gain"][f"out_v_{index}"]
        if abs(out_v - level) > 0.02:
            raise BlockError(f"gain: OUT stands at {out_v:.4f} V, not near {level} V")
        gain.append([round(out_v, 6), plausible(f"gain_db_{index}", figures["gain"][f"gain_db_{index}"], 20, 200)])
    kick = figures["kickback"]
    decisions = [kick[f"dec_{index}"] > vdd_v / 2 for index in range(2 * KICK_STROBES)]
    if decisions != [True] * KICK_STROBES + [False] * KICK_STROBES:
        raise BlockError(f"kickback: the forced decisions went {decisions}")
    sum_ff = plausible("sum_ff", capacitors["sum_ff"], 1, 2000)
    if abs(capacitors["sum_loss_ff"]) > 0.01 * sum_ff:
        raise BlockError(f"capacitors: SUM's current is {capacitors['sum_loss_ff']:.3g} fF out of phase, not a capacitance")
    charges = {}
    for choice, pattern in ((1, "high"), (0, "low")):
        bench = figures[f"bit_charge_{pattern}"]
        names = ["out", "sum"] + [f"t{index + 1}" for index in BIT_PLATES[choice]]
        levels = {name: [bench[f"{name}_uv_{cycle}"] for cycle in range(BIT_CYCLES)] for name in names}
        farads = {f"t{index + 1}": units[index] + plates[index] for index in BIT_PLATES[choice]}
        charges[pattern] = cycle_charge(levels, farads, cf_ff, sum_ff)
        print(f"blocks: bit charge per cycle, {pattern} decisions: "
              + " ".join(f"{charge:.2f}" for charge in charges[pattern]) + " aC", file=sys.stderr, flush=True)
    comparator = figures["comparator_noise"]
    noise = figures["ota_noise"]
    plausible("decision_out_v", noise["decision_out_v"], 0.4, 0.8)
    plausible("sample_v0_v", noise["sample_v0_v"], 0.4, 0.8)
    plausible("entry_step_mv", figures["offset"]["entry_step_mv"], 10, 200)

    params = {
        "corner": corner,
        "seed": seed,
        "temp_c": temp_c,
        "vdd_v": vdd_v,
        "vref2_v": VREF2_V,
        "vrefp_v": VREFP_V,
        "vrefn_v": VREFN_V,
        "unit_ff": units,
        "plate_ff": plates,
        "cf_ff": cf_ff,
        "cl_ff": plausible("cl_ff", capacitors["cl_ff"], 700, 1400),
        "cos_ff": plausible("cos_ff", capacitors["cos_ff"], 3000, 5000),
        "sum_ff": sum_ff,
        "hold_ff": plausible("hold_ff", capacitors["hold_ff"], 1000, 3000),
        "gain_db": gain,
        "residual_offset_mv": plausible("residual_offset_mv", figures["offset"]["residual_offset_mv"], -5, 5),
        "bit_charge_ac": bit_charge(charges["high"], charges["low"]),
        "kickback_mv": {"high": kick["high_uv"] / KICK_STROBES * 1e-3, "low": kick["low_uv"] / KICK_STROBES * 1e-3},
        "bit_offset_mv": {"high": strobe_offset_mv(figures["bit_charge_high"]),
                          "low": strobe_offset_mv(figures["bit_charge_low"])},
        "noise": {
            "comparator_mv": plausible("comparator_mv", comparator["comparator_mv"], 1e-3, 10),
            "ota_decision_mv": plausible("ota_decision_mv", noise["decision_mv"], 1e-3, 10),
            "ota_sample_mv": plausible("ota_sample_mv", sample_noise_mv(runs["ota_noise"].log), 1e-3, 10),
        },
    }
    params["sources"] = sources(found, figures)
    cpu = sum(result.cpu_s for result in runs.values())
    print(f"blocks: {cpu:.0f} s of CPU in all decks", file=sys.stderr, flush=True)
    return params


def sources(found, figures):
    units = ", ".join(found["units"])
    low, high = NOISE_BAND_HZ
    entry = figures["offset"]["entry_step_mv"]
    window = figures["comparator_noise"]["window_ns"]
    return {
        "unit_ff": f"capacitors deck: capacitance of the cap_cmim on each bank top plate ({units}) as ngspice set it for the run",
        "plate_ff": "netlist: wiring of each top plate to every other net, its own bottom included, summed by scripts/plate_caps.py",
        "cf_ff": f"capacitors deck: the cap_cmim from outf to sum ({found['cf']})",
        "cl_ff": f"capacitors deck: the cap_cmim from outf to vss ({found['cl']})",
        "cos_ff": f"capacitors deck: the other cap_cmim on sum ({found['cos']}, top plate {found['inm']})",
        "sum_ff": "capacitors deck: current into SUM at 1 MHz with OUT and INM driven alike, every switch open, plates held",
        "hold_ff": "capacitors deck: a copy of the channel's xchold, read as the units are",
        "gain_db": "gain deck: |v(out)/v(inm)| at 1 Hz, OUT set by a DC-only loop from OUT to INM, every switch open",
        "residual_offset_mv": (f"offset deck: V(SUM) - V(VREF2) 50 ns after the channel's CAL of 8 ticks, entered from idle "
                               f"and tick 199 with OUT moved by {entry:.1f} mV"),
        "bit_charge_ac": (f"bit_charge decks: {BIT_CYCLES} bit cycles of 8 ticks with each decision, references at VREF2; "
                          f"charge reaching SUM, Cf, T and the shared reservoir, mean of the last {BIT_AVERAGED} cycles"),
        "kickback_mv": f"kickback deck: V0 change over {KICK_STROBES} strobes, one per 8 ticks, leakage included, per strobe",
        "bit_offset_mv": "bit_charge decks: the comparator preamplifier's output on OUT, mean of 0.1, 0.3 and 0.5 ns into each strobe tick, less its level 0.3 ns before the tick ends, over its gain from two copies at +-5 mV; mean of the last 3 cycles of each decision",
        "noise": (f"comparator_noise deck: preamplifier and input pair weighted by the {window:.3g} ns window; "
                  f"ota_noise deck: OUT from {low / 1e6:g} MHz to {high / 1e9:g} GHz weighted by the preamplifier's "
                  f"response, and V0 in the CDS sample from the core and bias alone; estimates from .noise"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches of the converter model, printed as JSON")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice jobs at once, 1 to {MOST_JOBS}")
    args = parser.parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        print("blocks: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/blocks")
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "SEED", "CAP", "RES")
    corner_env = {name.lower(): os.environ.get(f"SIGNOFF_{name}", "") for name in names}
    try:
        params = run(folder, header, netlist, corner_env, jobs=args.jobs)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    print(json.dumps(params, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
