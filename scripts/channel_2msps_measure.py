#!/usr/bin/env python3
"""Channel figures at 2 MS/s"""

import os
import sys
from pathlib import Path

from channel_measure import MeasureError, fit_error, frame_codes, need, read_figures

FRAMES = 6


def measure(log_text):
    figures = read_figures(log_text)
    codes = frame_codes(figures, FRAMES)
    charges = [need(figures, f"charge_fc_{frame}") for frame in range(1, FRAMES + 1)]
    return {"fit_error_lsb": fit_error(charges, codes)}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("channel_2msps_measure: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    print(f"channel_2msps_measure: reading {log}", file=sys.stderr)
    try:
        results = measure(log.read_text())
    except (OSError, MeasureError) as error:
        print(f"channel_2msps_measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
