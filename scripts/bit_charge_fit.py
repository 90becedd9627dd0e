#!/usr/bin/env python3
"""Net charge per bit cycle from the bit_charge bench"""

import os
import sys
from pathlib import Path

from channel_measure import MeasureError, need, read_figures

BITS = range(2, 11)


def basis(cycle):
    """Offset, charge per cycle, reservoir settling and alternating halves."""
    return [1.0, float(cycle), 0.5 ** cycle, (-1.0) ** cycle]


def solve(matrix, vector):
    """Gauss-Jordan elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[row][size] / rows[row][row] for row in range(size)]


def fit(levels):
    """Least-squares OUT change per cycle and the rms residual, both in uV.

    The charge left by the switches adds the same step at every cycle. The chosen reservoir
    also starts off its own fixed point and halves towards it at every share, and the
    discharged half alternates, so both terms are fitted beside the slope.
    """
    if len(levels) != len(BITS):
        raise MeasureError(f"expected {len(BITS)} OUT levels, got {len(levels)}")
    rows = [basis(cycle) for cycle in range(len(levels))]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(4)] for i in range(4)]
    right = [sum(r[i] * y for r, y in zip(rows, levels)) for i in range(4)]
    terms = solve(normal, right)
    residuals = [y - sum(t * b for t, b in zip(terms, r)) for r, y in zip(rows, levels)]
    rms = (sum(e * e for e in residuals) / len(residuals)) ** 0.5
    return terms[1], rms


def measure(log_text):
    figures = read_figures(log_text)
    cf_ff = need(figures, "cf_ff")
    if not 500 < cf_ff < 2000:
        raise MeasureError(f"Cf of {cf_ff} fF is not near 1 pF")
    charge = {}
    residual = 0.0
    for pattern in ("high", "low"):
        levels = [need(figures, f"bit_out_{pattern}_uv_{bit}") for bit in BITS]
        slope, rms = fit(levels)
        # A positive charge on SUM lowers OUT; uV x fF is 1e-3 aC.
        charge[pattern] = -cf_ff * slope * 1e-3
        residual = max(residual, rms)
    constant = (charge["high"] + charge["low"]) / 2
    decision = (charge["high"] - charge["low"]) / 2
    return {
        "bit_charge_high_ac": charge["high"],
        "bit_charge_low_ac": charge["low"],
        "bit_charge_constant_ac": constant,
        "bit_charge_decision_ac": decision,
        "bit_charge_ac": max(abs(constant), abs(decision)),
        "bit_charge_residual_uv": residual,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("bit_charge_fit: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    print(f"bit_charge_fit: reading {log}", file=sys.stderr)
    try:
        results = measure(log.read_text())
    except (OSError, MeasureError) as error:
        print(f"bit_charge_fit: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
