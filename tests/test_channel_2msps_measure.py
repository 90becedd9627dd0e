"""Channel measurement at 2 MS/s"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import channel_2msps_measure as rate  # noqa: E402
from channel_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "channel_2msps_measure.py"
CHARGES = [490, 10, 298, 106, 394, 202]


def log_text(codes):
    lines = [f"code_{frame} = {code}" for frame, code in enumerate(codes, start=1)]
    lines += [f"charge_fc_{frame} = {charge}" for frame, charge in enumerate(CHARGES, start=1)]
    return "\n".join(lines) + "\n"


def line_codes():
    return [30 + 2 * charge for charge in CHARGES]


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_known_answer_from_recorded_log():
    # 298 fC reads 3 codes above the line through 10 and 490 fC, 106 fC reads 2 below
    result = rate.measure((CASES / "channel_2msps_run.log").read_text())
    assert result["fit_error_lsb"] == pytest.approx(3.0, abs=1e-9)


def test_codes_on_a_line_read_zero():
    assert rate.measure(log_text(line_codes()))["fit_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_worst_is_picked_in_both_orders():
    first = line_codes()
    first[2] += 3
    first[4] -= 1
    second = line_codes()
    second[2] += 1
    second[4] -= 3
    assert rate.measure(log_text(first))["fit_error_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert rate.measure(log_text(second))["fit_error_lsb"] == pytest.approx(3.0, abs=1e-9)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        rate.measure((CASES / "channel_2msps_missing.log").read_text())


def test_garbled_log_fails():
    with pytest.raises(MeasureError):
        rate.measure((CASES / "channel_2msps_garbled.log").read_text())


def test_missing_charge_fails():
    with pytest.raises(MeasureError):
        rate.measure(log_text(line_codes()).replace("charge_fc_6 = ", "charge_fc6 = "))


def test_script_prints_figure_and_fails_on_bad_logs(tmp_path):
    missing = run_script(tmp_path)
    assert missing.returncode != 0
    for case, good in (("channel_2msps_garbled.log", False), ("channel_2msps_missing.log", False),
                       ("channel_2msps_run.log", True)):
        shutil.copy(CASES / case, tmp_path / "run.log")
        run = run_script(tmp_path)
        if good:
            assert run.returncode == 0, run.stderr
            assert "fit_error_lsb = 3.0000\n" in run.stdout
        else:
            assert run.returncode != 0, case
            assert "fit_error_lsb" not in run.stdout
