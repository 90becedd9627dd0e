#!/usr/bin/env python3
"""Linearity from single-burst frames"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from channel_measure import MeasureError, fit_error, two_point_fit
from msb_sweep import Runner

# Burst charges of the channel bench's six linearity frames, in fC
CHARGES = [490.0, 10.0, 298.0, 106.0, 394.0, 202.0]


class LineError(Exception):
    pass


def corner_line(frames):
    """Codes in charge order, the worst distance from the two-point fit and each frame's distance."""
    bad = [q for q, code in frames if code is None]
    if bad:
        raise LineError(f"no code at {', '.join(f'{q:g}' for q in sorted(bad))} fC")
    charges = [q for q, _ in frames]
    codes = [code for _, code in frames]
    try:
        slope, offset = two_point_fit(charges, codes)
        worst = fit_error(charges, codes)
    except MeasureError as error:
        raise LineError(str(error)) from None
    distances = {q: code - (offset + slope * q) for q, code in frames}
    return worst, distances


def main(argv):
    parser = argparse.ArgumentParser(description="Two-point fit error of single-burst frames on transistors")
    parser.add_argument("--config", default="benches/frame_line.toml")
    parser.add_argument("--bench", default="channel_frame")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--charges", default=",".join(f"{q:g}" for q in CHARGES), help="burst charges in fC")
    parser.add_argument("--out", default="build/frame_line")
    parser.add_argument("-j", dest="jobs", type=int, default=os.cpu_count(), help="parallel one-thread frames")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j takes 1 or more")
    try:
        charges = [float(word) for word in args.charges.split(",")]
    except ValueError:
        parser.error(f"not a list of charges: {args.charges}")

    # Run every corner's frames in one pool, so that the slowest corner does not hold the rest
    runner = Runner(args.config, args.bench, args.out, args.jobs, name="frame_line")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    corners = args.corners.split(",")
    jobs = [(corner, q) for corner in corners for q in charges]
    print(f"frame_line: {len(jobs)} frames, {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: (job[0],) + runner.frame(*job), jobs))

    failed = False
    for corner in corners:
        frames = [(q, code) for where, q, code in results if where == corner]
        try:
            worst, distances = corner_line(frames)
        except LineError as error:
            print(f"frame_line: {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        for q, code in sorted(frames):
            print(f"{corner}: {q:g} fC reads {int(code)}, {distances[q]:+.2f} LSB from the line")
        print(f"fit_error_lsb_{corner} = {worst:.2f}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
