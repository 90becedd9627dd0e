"""Overload bench measurement"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import overload_measure as om  # noqa: E402
from channel_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def log_text(codes):
    lines = [f"code_{frame} = {code}" for frame, code in enumerate(codes, start=1)]
    lines += [f"charge_fc_{frame} = {charge}" for frame, charge in enumerate((0, 500, 1000, 0), start=1)]
    return "\n".join(lines) + "\n"


def test_known_answer():
    result = om.measure(log_text([34, 887, 1023, 31]))
    assert result["zero_code_min"] == 31
    assert result["full_code"] == 887
    assert result["overload_code"] == 1023
    assert result["overload_shift_lsb"] == 3


def test_lower_zero_code_is_picked_in_both_orders():
    assert om.measure(log_text([30, 887, 1023, 36]))["zero_code_min"] == 30
    assert om.measure(log_text([36, 887, 1023, 30]))["zero_code_min"] == 30
    assert om.measure(log_text([30, 887, 1023, 36]))["overload_shift_lsb"] == 6
    assert om.measure(log_text([36, 887, 1023, 30]))["overload_shift_lsb"] == 6


def test_recorded_log_reads():
    result = om.measure((CASES / "overload_run.log").read_text())
    assert result["full_code"] > result["zero_code_min"] + 800
    assert result["overload_code"] >= result["full_code"]


def test_missing_or_garbled_codes_fail():
    with pytest.raises(MeasureError):
        om.measure(log_text([34, 887, 1023, 31]).replace("code_4 = ", "code4 = "))
    with pytest.raises(MeasureError):
        om.measure(log_text([34, 887, 1023, 31]).replace("code_2 = 887", "code_2 = nan"))
    with pytest.raises(MeasureError):
        om.measure(log_text([34, 887, 2047, 31]))
    with pytest.raises(MeasureError):
        om.measure(log_text([34.5, 887, 1023, 31]))


def test_script_prints_figures_and_fails_without_a_log(tmp_path):
    script = ROOT / "scripts" / "overload_measure.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert missing.returncode != 0
    assert "zero_code_min" not in missing.stdout
    (tmp_path / "run.log").write_text("Error: simulation interrupted\ncode_1 = \n")
    garbled = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert garbled.returncode != 0
    (tmp_path / "run.log").write_text(log_text([34, 887, 1023, 33]))
    good = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "zero_code_min = 33\n" in good.stdout
    assert "overload_shift_lsb = 1\n" in good.stdout
    unset = subprocess.run([sys.executable, str(script)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert unset.returncode != 0
