"""Linearity from single-burst frames"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import frame_line as fl  # noqa: E402
import msb_sweep  # noqa: E402


def on_line(q):
    return 44 + 1.5 * (q - 10)


def test_known_answer():
    # 298 fC reads 2 codes above the line through 10 and 490 fC
    frames = [(q, on_line(q) + (2 if q == 298 else 0)) for q in fl.CHARGES]
    worst, distances = fl.corner_line(frames)
    assert worst == pytest.approx(2.0)
    assert distances[298.0] == pytest.approx(2.0)
    assert distances[106.0] == pytest.approx(0.0)


@pytest.mark.parametrize("low, high", [(-3, 2), (2, -3)])
def test_worst_in_both_orders(low, high):
    frames = [(q, on_line(q) + {106.0: low, 394.0: high}.get(q, 0)) for q in fl.CHARGES]
    worst, _ = fl.corner_line(frames)
    assert worst == pytest.approx(3.0)


def test_missing_frame_fails():
    frames = [(q, None if q == 202 else on_line(q)) for q in fl.CHARGES]
    with pytest.raises(fl.LineError, match="202"):
        fl.corner_line(frames)


def test_falling_codes_fail():
    frames = [(q, 1000 - on_line(q)) for q in fl.CHARGES]
    with pytest.raises(fl.LineError):
        fl.corner_line(frames)


def fake_frame(self, corner, charge):
    if corner == "slow" and charge == 10:
        return charge, None
    return charge, on_line(charge) + (1.25 if corner == "fast" and charge == 298 else 0)


def test_main_prints_each_corner(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(msb_sweep.Runner, "frame", fake_frame)
    assert fl.main(["--corners", "tt,fast", "--out", str(tmp_path), "-j", "2"]) == 0
    out = capsys.readouterr().out
    assert "fit_error_lsb_tt = 0.00" in out
    assert "fit_error_lsb_fast = 1.25" in out


def test_main_fails_on_a_lost_frame(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(msb_sweep.Runner, "frame", fake_frame)
    assert fl.main(["--corners", "tt,slow", "--out", str(tmp_path), "-j", "2"]) == 1
    captured = capsys.readouterr()
    assert "fit_error_lsb_slow" not in captured.out
    assert "no code at 10 fC" in captured.err
