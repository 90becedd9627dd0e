#!/usr/bin/env python3
"""Overload bench figures"""

import os
import sys
from pathlib import Path

from channel_measure import MeasureError, frame_codes, read_figures

FRAMES = 4
ZERO_FRAMES = (1, 4)
FULL_FRAME = 2
OVERLOAD_FRAME = 3


def measure(log_text):
    figures = read_figures(log_text)
    codes = dict(zip(range(1, FRAMES + 1), frame_codes(figures, FRAMES)))
    return {
        "zero_code_min": min(codes[frame] for frame in ZERO_FRAMES),
        "full_code": codes[FULL_FRAME],
        "overload_code": codes[OVERLOAD_FRAME],
        "overload_shift_lsb": abs(codes[ZERO_FRAMES[1]] - codes[ZERO_FRAMES[0]]),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("overload_measure: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    print(f"overload_measure: reading {log}", file=sys.stderr)
    try:
        results = measure(log.read_text())
    except (OSError, MeasureError) as error:
        print(f"overload_measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
