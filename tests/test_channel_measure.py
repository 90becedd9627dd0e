"""Channel bench measurement"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import channel_measure as cm  # noqa: E402

CHARGES = [490, 10, 298, 106, 394, 202]
INJECTOR = "* test injector\nxcinj sum plate cap_cmim w=12.86u l=12.86u\n"


def ideal_code(charge):
    return round(34 + charge * 1024 / 600)


def log_text(codes, test_code, carea=1.5, step=1.0):
    lines = [f"code_{frame} = {code}" for frame, code in enumerate(codes + [test_code], start=1)]
    lines += [f"charge_fc_{frame} = {charge}" for frame, charge in enumerate(CHARGES, start=1)]
    lines += [f"carea_ff            =  {carea:.6e}", f"inj_step_v = {step}"]
    return "\n".join(lines) + "\n"


def expected_test_charge():
    return 12.86 * 12.86 * 1.5 + 4 * 12.86 * 0.040


def test_ideal_codes_fit_within_rounding():
    codes = [ideal_code(charge) for charge in CHARGES]
    test_code = ideal_code(expected_test_charge())
    result = cm.measure(log_text(codes, test_code), INJECTOR)
    assert result["fit_error_lsb"] <= 1.0
    assert result["test_error_lsb"] <= 1.0


def test_one_code_off_by_two_reads_two():
    codes = [ideal_code(charge) for charge in CHARGES]
    exact = cm.fit_error(CHARGES, codes)
    codes[2] += 2
    error = cm.fit_error(CHARGES, codes)
    assert abs(error - 2.0) <= exact + 1e-9
    assert 1.4 < error < 2.6


def test_worst_is_picked_in_both_orders():
    codes = [ideal_code(charge) for charge in CHARGES]
    first = list(codes)
    first[2] += 3
    first[4] -= 1
    second = list(codes)
    second[2] += 1
    second[4] -= 3
    assert cm.fit_error(CHARGES, first) == pytest.approx(cm.fit_error(CHARGES, second), abs=0.7)
    assert cm.fit_error(CHARGES, first) > 2.3
    assert cm.fit_error(CHARGES, second) > 2.3


def test_test_error_sign_and_size():
    codes = [ideal_code(charge) for charge in CHARGES]
    test_code = ideal_code(expected_test_charge())
    high = cm.measure(log_text(codes, test_code + 6), INJECTOR)["test_error_lsb"]
    low = cm.measure(log_text(codes, test_code - 6), INJECTOR)["test_error_lsb"]
    assert 5.4 < high < 6.6
    assert 5.4 < low < 6.6


def test_expected_charge_follows_corner_density():
    assert cm.mim_charge_fc(12.86, 12.86, 1.5, 1.0) == pytest.approx(250.1, abs=0.2)
    assert cm.mim_charge_fc(12.86, 12.86, 1.35, 1.0) == pytest.approx(225.3, abs=0.2)
    assert cm.mim_charge_fc(12.86, 12.86, 1.5, 0.5) == pytest.approx(125.0, abs=0.2)


def test_wrong_density_moves_test_error():
    codes = [ideal_code(charge) for charge in CHARGES]
    test_code = ideal_code(expected_test_charge())
    result = cm.measure(log_text(codes, test_code, carea=1.65), INJECTOR)
    assert result["test_error_lsb"] > 35


def test_falling_codes_fail():
    codes = [ideal_code(600 - charge) for charge in CHARGES]
    with pytest.raises(cm.MeasureError):
        cm.measure(log_text(codes, 500), INJECTOR)


def test_missing_code_fails():
    codes = [ideal_code(charge) for charge in CHARGES]
    text = log_text(codes, 460).replace("code_4 = ", "code4 = ")
    with pytest.raises(cm.MeasureError):
        cm.measure(text, INJECTOR)


def test_out_of_range_code_fails():
    codes = [ideal_code(charge) for charge in CHARGES]
    codes[0] = 1500
    with pytest.raises(cm.MeasureError):
        cm.measure(log_text(codes, 460), INJECTOR)


def test_injector_without_capacitor_fails():
    codes = [ideal_code(charge) for charge in CHARGES]
    with pytest.raises(cm.MeasureError):
        cm.measure(log_text(codes, 460), "* nothing here\n")


def test_script_fails_on_missing_and_garbled_logs(tmp_path):
    script = ROOT / "scripts" / "channel_measure.py"
    injector = tmp_path / "injector.spice"
    injector.write_text(INJECTOR)
    env = {"INJECTOR_SPICE": str(injector), "PATH": "/usr/bin:/bin"}
    missing = subprocess.run([sys.executable, str(script), str(tmp_path)], env=env, capture_output=True, text=True)
    assert missing.returncode != 0
    (tmp_path / "run.log").write_text("Error: simulation interrupted\ncode_1 = \n")
    garbled = subprocess.run([sys.executable, str(script), str(tmp_path)], env=env, capture_output=True, text=True)
    assert garbled.returncode != 0
    assert "fit_error_lsb" not in garbled.stdout


def test_script_prints_figures(tmp_path):
    script = ROOT / "scripts" / "channel_measure.py"
    injector = tmp_path / "injector.spice"
    injector.write_text(INJECTOR)
    codes = [ideal_code(charge) for charge in CHARGES]
    (tmp_path / "run.log").write_text(log_text(codes, ideal_code(expected_test_charge())))
    env = {"INJECTOR_SPICE": str(injector), "PATH": "/usr/bin:/bin"}
    run = subprocess.run([sys.executable, str(script), str(tmp_path)], env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "fit_error_lsb = " in run.stdout
    assert "test_error_lsb = " in run.stdout
