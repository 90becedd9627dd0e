"""Code transitions and DNL of the model"""

import numpy as np
from scipy.optimize import elementwise

from .search import convert

GRID_PER_LSB = 16
TOLERANCE_LSB = 1e-6


class LinearityError(Exception):
    pass


def transitions(bank, bits=10, margin_lsb=64.0):
    """Input charge (fC) at which the code first reaches each of 1 .. 2**bits - 1."""
    lsb = bank.range_fc / 2 ** bits
    full = 2 ** bits
    grid = np.arange(-margin_lsb, full + margin_lsb, 1.0 / GRID_PER_LSB) * lsb
    codes, _, _ = convert(bank, grid, bits=bits)
    reached = np.maximum.accumulate(codes)
    targets = np.arange(1, full)
    above = np.searchsorted(reached, targets, side="left")
    if np.any(above <= 0) or np.any(above >= grid.size):
        raise LinearityError("the code range does not fit the swept input range")

    # Find each code edge between its two grid points
    def above_target(charge, target):
        codes, _, _ = convert(bank, charge, bits=bits)
        return codes - target + 0.5

    result = elementwise.find_root(above_target, (grid[above - 1], grid[above]), args=(targets,),
                                   tolerances=dict(xatol=TOLERANCE_LSB * lsb, xrtol=0.0))
    if not np.all(result.success):
        raise LinearityError("a code edge was not found between its grid points")
    return result.x


def dnl(levels):
    """DNL of codes 1 .. 2**bits - 2 against the mean code width; missing codes read -1."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise LinearityError("need at least three transitions")
    widths = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (levels.size - 1)
    if mean <= 0:
        raise LinearityError("transitions do not rise with the input")
    return np.maximum(widths, 0.0) / mean - 1.0


def worst_dnl(bank, bits=10):
    """Worst |DNL| over all codes, the count of missing codes, and the code where it lies."""
    return worst(dnl(transitions(bank, bits=bits)))


def worst(values):
    """Largest |DNL| of codes 1, 2, ..., the missing codes counted, and the worst code."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    missing = int(np.sum(values <= -1.0 + 1e-9))
    return float(abs(values[index])), missing, index + 1
