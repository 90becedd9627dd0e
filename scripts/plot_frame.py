#!/usr/bin/env python3
"""Frame waveforms for the datasheet"""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("benches/frame_line.toml")
BENCH = "channel_frame"
DECK = Path("benches/channel_frame.sp")
WORK = Path("build/plots")
RAW = "frame.raw"
FRAME_TICKS = 200
ANALOG = [("v(xch.out)", "OUT"), ("v(xch.v0)", "V0")]
PHASES = ["cal", "rst", "samp", "intg", "shp", "shn", "park", "cmp", "dec"]


class PlotError(Exception):
    pass


def say(text):
    print(f"plot_frame: {text}", flush=True)


def working_deck(text):
    """The frame deck with its include from build/plots, the plotted nodes saved and a raw file written."""
    if not re.search(r"^\.include \.\./spice/channel\.spice$", text, re.MULTILINE):
        raise PlotError(f"{DECK} does not include ../spice/channel.spice")
    text = text.replace(".include ../spice/channel.spice", ".include ../../spice/channel.spice")
    nodes = " ".join([name for name, _ in ANALOG] + [f"v({phase})" for phase in PHASES])
    text, saves = re.subn(r"^(save .*)$", lambda match: f"{match.group(1)} {nodes}", text, count=1, flags=re.MULTILINE)
    text, trans = re.subn(r"^(tran .*)$", lambda match: f"{match.group(1)}\nwrite {RAW}", text, count=1, flags=re.MULTILINE)
    if saves != 1 or trans != 1:
        raise PlotError(f"{DECK} has no save or tran line in its control block")
    return text


def working_config(text, deck):
    text, count = re.subn(r'^deck = "benches/channel_frame\.sp"$', f'deck = "{deck}"', text, flags=re.MULTILINE)
    if count != 1:
        raise PlotError(f"{CONFIG} names no deck {DECK}")
    return text


def clock_period(text):
    match = re.search(r"^\.param .*\btclk=([0-9.]+)n\b", text, re.MULTILINE)
    if not match:
        raise PlotError(f"no tclk in ns in {DECK}")
    return float(match.group(1)) * 1e-9


def read_raw(path):
    """Vectors of a binary ngspice raw file, by name."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PlotError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in header[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise PlotError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise PlotError(f"{path} does not hold {count} real vectors")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + len(b"Binary:\n"))
    table = values.reshape(points, count)
    vectors = {}
    for column, name in enumerate(names):
        name = name.lower()
        vectors[name] = table[:, column]
        # Name a bare node as v(node) too, as ngspice writes either
        if "(" not in name and name != "time":
            vectors[f"v({name})"] = table[:, column]
    return vectors


def vector(vectors, name):
    if name not in vectors:
        raise PlotError(f"{name} is not in the raw file")
    return vectors[name]


def frame_code(log):
    match = re.search(r"^code = (\d+)$", log.read_text(), re.MULTILINE) if log.exists() else None
    if not match:
        raise PlotError(f"no code in {log}")
    return int(match.group(1))


def draw(vectors, tclk, title, code, out):
    time = vector(vectors, "time")
    tick = (time - vector(vectors, "v(tfr_v)")[0] * 1e-9) / tclk
    inside = (tick >= 0) & (tick <= FRAME_TICKS)
    if inside.sum() < 100:
        raise PlotError("the raw file does not cover the frame")
    tick = tick[inside]
    supply = 1.2

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(9, 6), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 3]})
    figure.suptitle(title, fontsize=10)

    # Draw OUT and V0
    for name, label in ANALOG:
        upper.plot(tick, vector(vectors, name)[inside], linewidth=0.8, label=label)
    upper.set_ylabel("voltage (V)")
    upper.legend(loc="lower right", fontsize=8, title=f"code {code}", title_fontsize=8)
    upper.grid(alpha=0.3)

    # Stack the phases, top to bottom in frame order
    for row, phase in enumerate(PHASES):
        base = len(PHASES) - 1 - row
        level = np.clip(vector(vectors, f"v({phase})")[inside] / supply, 0, 1)
        lower.plot(tick, base + 0.8 * level, linewidth=0.8, color="C2" if phase == "dec" else "C0")
    lower.set_yticks([len(PHASES) - 1 - row + 0.4 for row in range(len(PHASES))], PHASES)
    lower.set_ylim(-0.3, len(PHASES))
    lower.set_xlim(0, FRAME_TICKS)
    lower.set_xticks(range(0, FRAME_TICKS + 1, 20))
    lower.set_xlabel(f"tick ({tclk * 1e9:g} ns)")
    lower.set_ylabel("phase (high = asserted)")
    lower.grid(axis="x", alpha=0.3)

    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Plot one frame's OUT, V0 and phases")
    parser.add_argument("--charge", type=float, default=298.0, help="burst charge in fC")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--png", default="doc/frame.png")
    args = parser.parse_args(argv)

    # Name the run
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        print("plot_frame: git rev-parse failed", file=sys.stderr)
        return 1
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    name = f"{BENCH} at {args.corner}, {args.charge:g} fC, {date}, commit {commit.stdout.strip()}"
    say(f"bench {name}")

    try:
        # Write the working deck and configuration
        deck_text = (ROOT / DECK).read_text()
        tclk = clock_period(deck_text)
        work = ROOT / WORK
        work.mkdir(parents=True, exist_ok=True)
        deck = WORK / DECK.name
        config = WORK / CONFIG.name
        (ROOT / deck).write_text(working_deck(deck_text))
        (ROOT / config).write_text(working_config((ROOT / CONFIG).read_text(), deck))
        say(f"wrote {deck} and {config}")

        # Run the frame
        out = WORK / "frame"
        command = ["signoff", "sim", str(config), BENCH, "--corner", args.corner,
                   "--at", f"qburst={args.charge:g}", "--out", str(out), "-j", "1"]
        say(f"running {' '.join(command)}, several minutes on one thread")
        log = work / "frame.log"
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise PlotError(f"signoff sim exited with {done.returncode}, see {log}")

        # Read the raw file and the code
        raws = sorted((ROOT / out).rglob(RAW))
        if len(raws) != 1:
            raise PlotError(f"expected one {RAW} under {out}, found {len(raws)}")
        vectors = read_raw(raws[0])
        code = frame_code(raws[0].parent / "run.log")
        say(f"read {raws[0].relative_to(ROOT)}, {len(vectors['time'])} points, code {code}")

        # Draw the figure
        png = ROOT / args.png
        draw(vectors, tclk, name, code, png)
    except (OSError, PlotError) as error:
        print(f"plot_frame: {error}", file=sys.stderr)
        return 1
    say(f"wrote {args.png}, {png.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
