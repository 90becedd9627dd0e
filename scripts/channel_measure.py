#!/usr/bin/env python3
"""Channel bench figures: linearity fit, test-charge error."""

import os
import re
import sys
from pathlib import Path

FRAMES = 7
LINEARITY_FRAMES = 6
PERIMETER_FF_PER_UM = 0.040
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
CAP_LINE = re.compile(r"^\s*x\S*\s+\S+\s+\S+\s+cap_cmim\b(.*)$", re.IGNORECASE)


class MeasureError(Exception):
    pass


def read_figures(text):
    """Last value of every 'name = number' line."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unparsed figure line: {line!r}") from error
    return figures


def need(figures, name):
    if name not in figures:
        raise MeasureError(f"missing figure {name} in the bench log")
    return figures[name]


def frame_codes(figures, count):
    """code_1 to code_COUNT from the bench log, each a 10-bit code."""
    codes = [need(figures, f"code_{frame}") for frame in range(1, count + 1)]
    for code in codes:
        if code != int(code) or not 0 <= code <= 1023:
            raise MeasureError(f"code {code} is not a 10-bit code")
    return codes


def injector_geometry(spice_text):
    """Width and length in um of the injector's one cap_cmim."""
    found = []
    for line in spice_text.splitlines():
        match = CAP_LINE.match(line)
        if match:
            params = dict(re.findall(r"(\w+)\s*=\s*([0-9.]+)u\b", match.group(1)))
            if "w" not in params or "l" not in params:
                raise MeasureError(f"cap_cmim without w and l in um: {line!r}")
            found.append((float(params["w"]), float(params["l"])))
    if len(found) != 1:
        raise MeasureError(f"expected one cap_cmim in the injector, found {len(found)}")
    return found[0]


def mim_charge_fc(width_um, length_um, area_ff_per_um2, step_v):
    """Kit formula: area and perimeter terms, times the plate step."""
    capacitance_ff = width_um * length_um * area_ff_per_um2 + 2 * (width_um + length_um) * PERIMETER_FF_PER_UM
    return capacitance_ff * step_v


def two_point_fit(charges, codes):
    """Line through the codes of the lowest and the highest charge."""
    low = min(range(len(charges)), key=lambda index: charges[index])
    high = max(range(len(charges)), key=lambda index: charges[index])
    if charges[high] == charges[low]:
        raise MeasureError("the linearity charges are all equal")
    slope = (codes[high] - codes[low]) / (charges[high] - charges[low])
    if slope <= 0:
        raise MeasureError(f"codes do not rise with charge (slope {slope:.4g} codes/fC)")
    return slope, codes[low] - slope * charges[low]


def fit_error(charges, codes):
    """Worst distance of the codes from their two-point fit, in LSB."""
    slope, offset = two_point_fit(charges, codes)
    return max(abs(code - (slope * charge + offset)) for charge, code in zip(charges, codes))


def test_error(charges, codes, test_code, test_charge):
    slope, offset = two_point_fit(charges, codes)
    return abs(test_code - (slope * test_charge + offset))


def measure(log_text, injector_text):
    figures = read_figures(log_text)
    codes = frame_codes(figures, FRAMES)
    charges = [need(figures, f"charge_fc_{frame}") for frame in range(1, LINEARITY_FRAMES + 1)]
    width, length = injector_geometry(injector_text)
    expected = mim_charge_fc(width, length, need(figures, "carea_ff"), need(figures, "inj_step_v"))
    linear = codes[:LINEARITY_FRAMES]
    return {
        "fit_error_lsb": fit_error(charges, linear),
        "test_expected_fc": expected,
        "test_error_lsb": test_error(charges, linear, codes[-1], expected),
    }


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    injector = Path(os.environ.get("INJECTOR_SPICE", "spice/injector.spice"))
    print(f"channel_measure: reading {log} and {injector}", file=sys.stderr)
    try:
        results = measure(log.read_text(), injector.read_text())
    except (OSError, MeasureError) as error:
        print(f"channel_measure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
