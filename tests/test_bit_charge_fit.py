"""Bit-charge bench fit"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bit_charge_fit as bcf  # noqa: E402
from channel_measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def levels(slope, settling=0.0, alternating=0.0, offset=19000.0):
    return [offset + slope * k + settling * 0.5**k + alternating * (-1) ** k for k in range(9)]


def log_text(high, low, cf_ff=1000.0):
    lines = [f"cf_ff = {cf_ff}"]
    for bit, (h, l) in enumerate(zip(high, low), start=2):
        lines.append(f"bit_out_high_uv_{bit} = {h:.8g}")
        lines.append(f"bit_out_low_uv_{bit} = {l:.8g}")
    return "\n".join(lines) + "\n"


def test_known_answer():
    # OUT falls 6 uV and 2 uV a cycle on 1 pF: +6 aC and +2 aC onto SUM
    result = bcf.measure(log_text(levels(-6.0, 800.0, 60.0), levels(-2.0, -500.0, -40.0)))
    assert result["bit_charge_high_ac"] == pytest.approx(6.0, abs=0.05)
    assert result["bit_charge_low_ac"] == pytest.approx(2.0, abs=0.05)
    assert result["bit_charge_constant_ac"] == pytest.approx(4.0, abs=0.05)
    assert result["bit_charge_decision_ac"] == pytest.approx(2.0, abs=0.05)
    assert result["bit_charge_ac"] == pytest.approx(4.0, abs=0.05)
    assert result["bit_charge_residual_uv"] < 0.01


def test_residual_reads_a_stray_level():
    high = levels(-6.0)
    high[4] += 9.0
    result = bcf.measure(log_text(high, levels(-6.0)))
    assert 1.0 < result["bit_charge_residual_uv"] < 9.0


def test_cf_scales_the_charge():
    result = bcf.measure(log_text(levels(-6.0), levels(-6.0), cf_ff=1100.0))
    assert result["bit_charge_high_ac"] == pytest.approx(6.6, abs=0.05)


def test_larger_part_is_picked_in_both_orders():
    constant_larger = bcf.measure(log_text(levels(-5.0), levels(-3.0)))
    decision_larger = bcf.measure(log_text(levels(-5.0), levels(3.0)))
    assert constant_larger["bit_charge_ac"] == pytest.approx(4.0, abs=0.05)
    assert decision_larger["bit_charge_ac"] == pytest.approx(4.0, abs=0.05)
    assert constant_larger["bit_charge_decision_ac"] == pytest.approx(1.0, abs=0.05)
    assert decision_larger["bit_charge_decision_ac"] == pytest.approx(4.0, abs=0.05)
    assert decision_larger["bit_charge_constant_ac"] == pytest.approx(1.0, abs=0.05)


def test_recorded_log_reads():
    result = bcf.measure((CASES / "bit_charge_run.log").read_text())
    assert set(result) == {
        "bit_charge_high_ac", "bit_charge_low_ac", "bit_charge_constant_ac",
        "bit_charge_decision_ac", "bit_charge_ac", "bit_charge_residual_uv",
    }
    assert result["bit_charge_ac"] == pytest.approx(5.74, abs=0.01)
    assert result["bit_charge_decision_ac"] == pytest.approx(-2.86, abs=0.01)


def test_missing_level_fails():
    text = log_text(levels(-1.0), levels(-1.0)).replace("bit_out_low_uv_7", "bit_out_low_uv_x")
    with pytest.raises(MeasureError):
        bcf.measure(text)


def test_missing_cf_fails():
    text = log_text(levels(-1.0), levels(-1.0)).replace("cf_ff", "cf_xx")
    with pytest.raises(MeasureError):
        bcf.measure(text)


def test_implausible_cf_fails():
    with pytest.raises(MeasureError):
        bcf.measure(log_text(levels(-1.0), levels(-1.0), cf_ff=1e-12))


def test_script_fails_on_garbled_log(tmp_path):
    (tmp_path / "run.log").write_text("cf_ff = 1000\nbit_out_high_uv_2 = 1.2.3\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "bit_charge_fit.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "bit_charge_ac" not in run.stdout


def test_script_fails_without_log(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "bit_charge_fit.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
