"""Tests of the CPU time script."""
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "cputime.py"
spec = importlib.util.spec_from_file_location("cputime", SCRIPT)
cputime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cputime)


def test_per_frame_known_answer():
    # 7.32 us simulated: 73.2 s of CPU is 10 s a frame, not 5 or 20
    assert cputime.per_frame(73.2) == pytest.approx(10.0, rel=1e-9)


def test_per_frame_rejects_missing_time():
    with pytest.raises(ValueError):
        cputime.per_frame(0.0)
    with pytest.raises(ValueError):
        cputime.per_frame(-3.0)


def test_simulated_finds_the_corner_figures(tmp_path):
    log = tmp_path / "tt.log"
    log.write_text("channel tt: code_1=862, fit_error_lsb=0.6, power_mw=0.58\nrow linearity, met\n")
    assert cputime.simulated("tt", log)
    # the slow corner's line is not the typical one
    assert not cputime.simulated("slow", log)


def test_simulated_rejects_a_run_without_figures(tmp_path):
    log = tmp_path / "crash.log"
    log.write_text("ngspice: error: timestep too small\nchannel tt: code_1=\n")
    assert not cputime.simulated("tt", log)
    with pytest.raises(FileNotFoundError):
        cputime.simulated("tt", tmp_path / "missing.log")
