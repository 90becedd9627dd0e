"""Tests of the CPU time script."""
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "cputime.py"
spec = importlib.util.spec_from_file_location("cputime", SCRIPT)
cputime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cputime)


def test_per_frame_known_answer():
    # 7.12 us simulated: 71.2 s of CPU is 10 s a frame, not 5 or 20
    assert cputime.per_frame(71.2) == pytest.approx(10.0, rel=1e-9)


def test_per_frame_rejects_missing_time():
    with pytest.raises(ValueError):
        cputime.per_frame(0.0)
    with pytest.raises(ValueError):
        cputime.per_frame(-3.0)
