#!/usr/bin/env python3
"""Code widths across the MSB transition"""

import argparse
import csv
import glob
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from channel_measure import MeasureError, read_figures

CODES = range(509, 515)
TRANSITION = 511.5
# Nominal charge scale at tt (nep-monitor-adc architecture, Charge scale), only to place the coarse pass
NOMINAL_OFFSET = 34
NOMINAL_CODES_PER_FC = 1024 / 600
COARSE_SPAN_FC = 50
COARSE_FRAMES = 5
STEPS_PER_LSB = 4
MARGIN_CODES = 1.5
EXTEND_FRAMES = 8
EXTENSIONS = 2


class SweepError(Exception):
    pass


def line_fit(points):
    """Least-squares line through (charge, code): codes per fC and the code at zero charge."""
    if len(points) < 2:
        raise SweepError(f"a line needs two frames, got {len(points)}")
    count = len(points)
    mean_q = sum(q for q, _ in points) / count
    mean_code = sum(code for _, code in points) / count
    spread = sum((q - mean_q) ** 2 for q, _ in points)
    if spread == 0:
        raise SweepError("every frame has the same charge")
    slope = sum((q - mean_q) * (code - mean_code) for q, code in points) / spread
    if slope <= 0:
        raise SweepError(f"codes do not rise with charge (slope {slope:.4g} codes/fC)")
    return slope, mean_code - slope * mean_q


def charge_at(code, slope, offset):
    return (code - offset) / slope


def fine_charges(slope, offset):
    """Quarter-LSB grid from below the first code of interest to above the last."""
    start = charge_at(CODES[0] - MARGIN_CODES, slope, offset)
    stop = charge_at(CODES[-1] + 1 + MARGIN_CODES, slope, offset)
    step = 1 / slope / STEPS_PER_LSB
    count = int((stop - start) / step) + 1
    return [round(start + index * step, 4) for index in range(count)], step


def check_codes(frames):
    """Every frame must have read a 10-bit code; a failed or garbled frame leaves a hole."""
    bad = [q for q, code in frames if code is None or code != int(code) or not 0 <= code <= 1023]
    if bad:
        raise SweepError(f"no valid code at {', '.join(f'{q:g}' for q in sorted(bad))} fC")


def widths(frames, lsb_fc, step_fc):
    """{code: (width in LSB, first charge, last charge)} for CODES. A missing code has width 0."""
    check_codes(frames)
    if lsb_fc <= 0 or step_fc <= 0:
        raise SweepError(f"LSB {lsb_fc} fC and step {step_fc} fC must be positive")
    ordered = sorted(frames)
    result = {}
    for code in CODES:
        seen = [q for q, read in ordered if read == code]
        if not seen:
            result[code] = (0.0, None, None)
            continue
        # A code read once spans one step of the sweep
        result[code] = ((seen[-1] - seen[0] + step_fc) / lsb_fc, seen[0], seen[-1])
    # Require a code on each side, or the end codes' widths would be cut at the sweep's ends
    low, high = min(read for _, read in ordered), max(read for _, read in ordered)
    if low >= CODES[0] or high <= CODES[-1]:
        raise SweepError(f"the frames read {low:g} to {high:g}, not from below {CODES[0]} to above {CODES[-1]}")
    return result


def frame_result(folder, charge):
    """The code of one finished frame from its run log; None if it failed or printed nothing usable."""
    logs = glob.glob(str(folder / "spec" / "*" / "*" / "run.log"))
    if len(logs) != 1:
        return None
    try:
        figures = read_figures(Path(logs[0]).read_text())
    except (OSError, MeasureError):
        return None
    if "code" not in figures or not abs(figures.get("charge_fc", float("nan")) - charge) <= 0.01:
        return None
    return figures["code"]


class Runner:
    def __init__(self, config, bench, out, jobs, name="msb_sweep"):
        self.config, self.bench, self.out, self.jobs, self.name = config, bench, Path(out), jobs, name

    def frame(self, corner, charge):
        folder = self.out / corner / f"q{charge:.4f}"
        folder.parent.mkdir(parents=True, exist_ok=True)
        command = ["signoff", "sim", self.config, self.bench, "--corner", corner,
                   "--at", f"qburst={charge:.4f}", "--out", str(folder), "-j", "1"]
        with open(f"{folder}.log", "w") as log:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        code = frame_result(folder, charge) if done.returncode == 0 else None
        print(f"{self.name}: {corner} {charge:.3f} fC reads {'nothing' if code is None else int(code)}", flush=True)
        return charge, code

    def frames(self, corner, charges):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(lambda charge: self.frame(corner, charge), charges))


def sweep(runner, corner, limit):
    """Coarse pass for the charge scale, then the quarter-LSB pass, at most limit frames in all.

    Returns the coarse frames, the fine frames, 1 LSB in fC and the fine step in fC.
    """
    centre = charge_at(TRANSITION, NOMINAL_CODES_PER_FC, NOMINAL_OFFSET)
    coarse = [round(centre - COARSE_SPAN_FC + index * 2 * COARSE_SPAN_FC / (COARSE_FRAMES - 1), 4) for index in range(COARSE_FRAMES)]
    print(f"msb_sweep: {corner} coarse pass, {len(coarse)} frames", flush=True)
    found = runner.frames(corner, coarse)
    check_codes(found)
    slope, offset = line_fit(found)
    print(f"msb_sweep: {corner} scale {1 / slope:.4f} fC/LSB, 511/512 near {charge_at(TRANSITION, slope, offset):.2f} fC", flush=True)

    fine, step = fine_charges(slope, offset)
    if len(coarse) + len(fine) > limit:
        raise SweepError(f"{len(fine)} fine frames exceed the limit of {limit} frames at {corner}")
    print(f"msb_sweep: {corner} fine pass, {len(fine)} frames of {step:.4f} fC", flush=True)
    frames = runner.frames(corner, fine)
    check_codes(frames)

    # Extend the fine pass where the codes of interest run past its ends
    for _ in range(EXTENSIONS):
        low, high = min(code for _, code in frames), max(code for _, code in frames)
        first, last = min(q for q, _ in frames), max(q for q, _ in frames)
        more = []
        if low >= CODES[0]:
            more += [round(first - (index + 1) * step, 4) for index in range(EXTEND_FRAMES)]
        if high <= CODES[-1]:
            more += [round(last + (index + 1) * step, 4) for index in range(EXTEND_FRAMES)]
        if not more:
            break
        if len(coarse) + len(frames) + len(more) > limit:
            raise SweepError(f"extending the fine pass at {corner} would exceed {limit} frames")
        print(f"msb_sweep: {corner} extending the fine pass by {len(more)} frames", flush=True)
        frames += runner.frames(corner, more)
        check_codes(frames)

    # Take the LSB from the coarse pass: a jump at the MSB would tilt a line through the fine pass
    return found, frames, 1 / slope, step


def report(corner, result, lsb_fc):
    lines = [f"{corner}: 1 LSB = {lsb_fc:.4f} fC"]
    for code, (width, first, last) in result.items():
        where = f"{first:.3f} to {last:.3f} fC" if first is not None else "missing"
        lines.append(f"width_lsb_{corner}_{code} = {width:.2f}    ({where})")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="Widths of codes 509 to 514 from single-burst frames on transistors")
    parser.add_argument("--config", default="benches/sweep.toml")
    parser.add_argument("--bench", default="channel_frame")
    parser.add_argument("--corners", default="tt,slow")
    parser.add_argument("--out", default="build/msb_sweep")
    parser.add_argument("-j", dest="jobs", type=int, default=os.cpu_count(), help="parallel one-thread frames")
    parser.add_argument("--max-frames", type=int, default=60, help="frames at each corner, coarse and fine together")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j takes 1 or more")

    runner = Runner(args.config, args.bench, args.out, args.jobs)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    rows, frame_rows, failed = [], [], False
    for corner in args.corners.split(","):
        try:
            coarse, frames, lsb_fc, step = sweep(runner, corner, args.max_frames)
            result = widths(frames, lsb_fc, step)
        except SweepError as error:
            print(f"msb_sweep: {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        frame_rows += [(corner, "coarse", f"{q:.4f}", int(code)) for q, code in sorted(coarse)]
        frame_rows += [(corner, "fine", f"{q:.4f}", int(code)) for q, code in sorted(frames)]
        for line in report(corner, result, lsb_fc):
            print(line, flush=True)
        rows += [(corner, code, f"{width:.3f}", "" if first is None else f"{first:.4f}", "" if last is None else f"{last:.4f}", f"{lsb_fc:.5f}")
                 for code, (width, first, last) in result.items()]

    with open(Path(args.out) / "widths.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "code", "width_lsb", "first_fc", "last_fc", "lsb_fc"])
        table.writerows(rows)
    with open(Path(args.out) / "frames.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "pass", "charge_fc", "code"])
        table.writerows(frame_rows)
    print(f"msb_sweep: wrote {Path(args.out) / 'widths.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
