"""MSB-transition sweep arithmetic"""

import csv
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import msb_sweep as ms  # noqa: E402

SLOPE = 1024 / 600
OFFSET = 34.0
LSB = 1 / SLOPE
STEP = LSB / 4


def staircase(charge, skip=()):
    """An ideal converter; a skipped code reads as the one above it."""
    code = math.floor(OFFSET + charge * SLOPE)
    while code in skip:
        code += 1
    return code


def grid(first_code, last_code):
    # Sample mid-step, a quarter LSB apart, so that each code is read exactly four times
    start = (first_code - OFFSET) / SLOPE + STEP / 2
    count = (last_code - first_code + 1) * 4
    return [start + index * STEP for index in range(count)]


def test_line_fit_known_answer():
    points = [(q, OFFSET + q * SLOPE) for q in (230, 255, 280, 305, 330)]
    slope, offset = ms.line_fit(points)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert offset == pytest.approx(OFFSET, abs=1e-6)
    assert ms.charge_at(511.5, slope, offset) == pytest.approx(279.79, abs=0.01)


def test_line_fit_rejects_falling_and_flat_codes():
    with pytest.raises(ms.SweepError):
        ms.line_fit([(230, 600), (330, 400)])
    with pytest.raises(ms.SweepError):
        ms.line_fit([(280, 500), (280, 510)])
    with pytest.raises(ms.SweepError):
        ms.line_fit([(280, 500)])


def test_fine_pass_is_quarter_lsb_and_covers_the_codes():
    charges, step = ms.fine_charges(SLOPE, OFFSET)
    assert step == pytest.approx(LSB / 4, rel=1e-9)
    codes = [staircase(q) for q in charges]
    assert min(codes) < 509 and max(codes) > 514
    assert 30 <= len(charges) <= 40


def test_ideal_codes_are_one_lsb_wide():
    frames = [(q, staircase(q)) for q in grid(505, 518)]
    result = ms.widths(frames, LSB, STEP)
    assert set(result) == set(range(509, 515))
    for width, _, _ in result.values():
        assert width == pytest.approx(1.0, abs=1e-9)


def test_missing_code_has_width_zero_and_its_neighbour_doubles():
    frames = [(q, staircase(q, skip={511})) for q in grid(505, 518)]
    result = ms.widths(frames, LSB, STEP)
    assert result[511] == (0.0, None, None)
    assert result[512][0] == pytest.approx(2.0, abs=1e-9)
    assert result[510][0] == pytest.approx(1.0, abs=1e-9)


def test_order_of_frames_does_not_matter():
    frames = [(q, staircase(q, skip={511})) for q in grid(505, 518)]
    shuffled = list(frames)
    random.Random(3).shuffle(shuffled)
    assert ms.widths(shuffled, LSB, STEP) == ms.widths(frames, LSB, STEP)
    assert ms.widths(frames[::-1], LSB, STEP) == ms.widths(frames, LSB, STEP)


def test_code_read_again_higher_up_spans_both():
    frames = [(q, staircase(q)) for q in grid(505, 518)]
    # One frame inside 513 reads 510: 510 then spans from its own start to that frame
    index = next(i for i, (_, code) in enumerate(frames) if code == 513)
    frames[index] = (frames[index][0], 510)
    result = ms.widths(frames, LSB, STEP)
    assert result[510][0] == pytest.approx((frames[index][0] - result[510][1] + STEP) / LSB)
    assert result[510][0] == pytest.approx(3.25, abs=1e-9)
    assert result[513][0] == pytest.approx(0.75, abs=1e-9)


def test_failed_and_garbled_frames_fail():
    frames = [(q, staircase(q)) for q in grid(505, 518)]
    for bad in (None, 1500, -1, 511.5):
        broken = list(frames)
        broken[7] = (broken[7][0], bad)
        with pytest.raises(ms.SweepError):
            ms.widths(broken, LSB, STEP)


def test_sweep_short_of_the_codes_fails():
    with pytest.raises(ms.SweepError):
        ms.widths([(q, staircase(q)) for q in grid(509, 518)], LSB, STEP)
    with pytest.raises(ms.SweepError):
        ms.widths([(q, staircase(q)) for q in grid(505, 514)], LSB, STEP)
    with pytest.raises(ms.SweepError):
        ms.widths([(q, staircase(q)) for q in grid(505, 518)], 0, STEP)


def test_frame_result_reads_the_log(tmp_path):
    folder = tmp_path / "q283.0000"
    log = folder / "spec" / "channel_frame" / "tt_qburst_283.0" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("vbit = 1.2\ncode = 511\ncharge_fc = 283\n")
    assert ms.frame_result(folder, 283.0) == 511
    # a charge other than the one asked for means the parameter did not reach the deck
    assert ms.frame_result(folder, 284.0) is None
    log.write_text("Error: simulation interrupted\ncode = \ncharge_fc = 283\n")
    assert ms.frame_result(folder, 283.0) is None
    assert ms.frame_result(tmp_path / "absent", 283.0) is None


class FakeRunner:
    def __init__(self, skip=()):
        self.skip, self.count = skip, 0

    def frames(self, corner, charges):
        self.count += len(charges)
        return [(q, staircase(q, self.skip)) for q in charges]


def test_sweep_finds_a_missing_code():
    runner = FakeRunner(skip={511})
    _, frames, lsb, step = ms.sweep(runner, "tt", 60)
    assert lsb == pytest.approx(LSB, rel=0.02)
    assert step == pytest.approx(LSB / 4, rel=0.02)
    result = ms.widths(frames, lsb, step)
    assert result[511][0] == 0
    assert 1.5 < result[512][0] < 2.5
    assert runner.count <= 60


def test_lsb_comes_from_the_coarse_pass():
    # Three codes missing at the MSB would make a line through the fine pass 30% steeper
    _, frames, lsb, _ = ms.sweep(FakeRunner(skip={511, 512, 513}), "tt", 60)
    assert lsb == pytest.approx(LSB, rel=0.02)
    assert ms.widths(frames, lsb, lsb / 4)[514][0] == pytest.approx(4.0, abs=0.3)


def test_sweep_stops_at_its_frame_limit():
    with pytest.raises(ms.SweepError):
        ms.sweep(FakeRunner(), "tt", 20)


FAKE_SIGNOFF = """#!{python}
import math, sys
from pathlib import Path
args = sys.argv[1:]
charge = float(args[args.index("--at") + 1].split("=")[1])
out = Path(args[args.index("--out") + 1])
code = math.floor(34 + charge * 1024 / 600)
code = code + 1 if code == 511 else code
if {fail_above} and charge > {fail_above}:
    sys.exit(1)
log = out / "spec" / "channel_frame" / "tt" / "run.log"
log.parent.mkdir(parents=True)
log.write_text(f"code = {{code}}\\ncharge_fc = {{charge}}\\n")
print(f"channel_frame tt: code={{code}}")
"""


def run_script(tmp_path, fail_above=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "signoff"
    fake.write_text(FAKE_SIGNOFF.format(python=sys.executable, fail_above=fail_above))
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
    out = tmp_path / "sweep"
    command = [sys.executable, str(ROOT / "scripts" / "msb_sweep.py"), "--corners", "tt", "-j", "2", "--out", str(out)]
    return subprocess.run(command, env=env, capture_output=True, text=True), out


def test_script_writes_widths(tmp_path):
    run, out = run_script(tmp_path)
    assert run.returncode == 0, run.stderr
    assert "width_lsb_tt_511 = 0.00" in run.stdout
    with open(out / "widths.csv") as stream:
        rows = {int(row["code"]): float(row["width_lsb"]) for row in csv.DictReader(stream)}
    assert sorted(rows) == list(range(509, 515))
    assert rows[511] == 0
    assert rows[512] == pytest.approx(2.0, abs=0.3)


def test_script_fails_on_a_failed_frame(tmp_path):
    run, out = run_script(tmp_path, fail_above=281)
    assert run.returncode != 0
    assert "width_lsb_tt" not in run.stdout
