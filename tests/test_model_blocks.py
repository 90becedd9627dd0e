"""Block benches of the model: netlist, deck and log handling"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
CAPACITOR_FIGURES = ["sum_ff", "unit_1_ff", "unit_5_ff", "unit_6_ff", "cf_ff", "cl_ff", "cos_ff", "hold_ff"]


def case(name):
    return (CASES / f"model_blocks_{name}").read_text()


# Netlist

def test_capacitors_found_by_their_nodes():
    # the units follow their plates, not the order of the lines
    found = blocks.find_capacitors(case("core.spice"))
    assert found["units"] == ["x6", "x2", "x8", "x4", "x10", "x0"]
    assert (found["cf"], found["cl"], found["cos"], found["inm"]) == ("x1", "x9", "x5", "xota_inm")


def test_plate_sum_picks_the_plate_nets():
    # own bottom and other bottoms counted, the unit itself and SUM's own wiring not
    plates = blocks.plate_parasitics(case("core.spice"))
    assert plates == pytest.approx([105.0, 104.0, 101.0, 101.0, 103.25, 103.25], abs=1e-9)


def test_a_plate_with_two_units_fails():
    text = case("core.spice").replace("X3 vss vss cap_cmim", "X3 xbank_t2 vss cap_cmim")
    with pytest.raises(blocks.BlockError, match="unit on xbank_t2"):
        blocks.find_capacitors(text)


def test_a_core_without_cos_fails():
    text = case("core.spice").replace("X5 xota_inm sum cap_cmim", "X5 xota_inm vss cap_cmim")
    with pytest.raises(blocks.BlockError, match="Cos"):
        blocks.find_capacitors(text)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(blocks.BlockError, match="no subcircuit core"):
        blocks.find_capacitors(case("core.spice").replace(".subckt core", ".subckt other"))


# Decks

def test_pwl_steps_at_tick_boundaries():
    text = blocks.pwl_source("park", "park", [0, "{vdd}", "{vdd}", 0])
    assert text.splitlines() == ["vpark park_s 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0)", "rpark park_s park 1k"]
    assert blocks.pwl_source("cal", "cal", [0, 0]).splitlines()[0] == "vcal cal_s 0 0"


def test_bit_cycle_follows_the_sequencer():
    ticks = blocks.bit_ticks(choice=1, alt=1)
    assert len(ticks) == 8
    assert [step for step, tick in enumerate(ticks) if "shp" in tick] == [0]
    assert [step for step, tick in enumerate(ticks) if "park" in tick] == [2, 3, 4, 5]
    assert [step for step, tick in enumerate(ticks) if "dn" in tick] == [2, 3, 4]
    assert [step for step, tick in enumerate(ticks) if "jn" in tick] == [6]
    assert all("eq" in tick and "alt" in tick for tick in ticks)
    low = blocks.bit_ticks(choice=0, alt=0)
    assert not any(pin in tick for tick in low for pin in ("shp", "dn", "jn", "alt"))
    assert [step for step, tick in enumerate(low) if "dp" in tick] == [2, 3, 4]


def test_every_pin_has_its_source():
    text = blocks.pin_sources([{"cal", "park"}, {"park"}])
    assert len(text.splitlines()) == 2 * len(blocks.PINS)
    assert "vcal cal_s 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)" in text
    assert "vpark park_s 0 {vdd}" in text and "vshp shp_s 0 0" in text


def test_a_core_without_the_boosted_gates_fails():
    with pytest.raises(blocks.BlockError, match="xota_xsb1_g"):
        blocks.boost_ic({"cal"}, case("core.spice"))


def test_a_missing_placeholder_fails():
    with pytest.raises(blocks.BlockError, match="nothing given for"):
        blocks.render("offset.sp", {"header": "h", "netlist": "n"})


# Logs

def test_figures_known_answer():
    figures = blocks.read_figures("capacitors", case("capacitors.log"), CAPACITOR_FIGURES)
    # a mismatch sample: every unit drawn apart
    assert figures["cf_ff"] == pytest.approx(999.17928235)
    assert figures["cos_ff"] == pytest.approx(4001.5596981)
    assert figures["sum_ff"] == pytest.approx(379.02412979)
    assert figures["unit_5_ff"] == pytest.approx(602.68066923)
    assert figures["unit_6_ff"] == pytest.approx(603.61048377)


def test_a_garbled_figure_fails():
    text = case("capacitors.log").replace("figure_cf_ff = 9.9917928235e+02", "figure_cf_ff = 9.99179.28235e+02")
    with pytest.raises(blocks.BlockError, match="unparsed line"):
        blocks.read_figures("capacitors", text, CAPACITOR_FIGURES)


def test_a_missing_figure_fails():
    text = case("capacitors.log").replace("figure_hold_ff = 1.9996848342e+03\n", "")
    with pytest.raises(blocks.BlockError, match="no hold_ff"):
        blocks.read_figures("capacitors", text, CAPACITOR_FIGURES)


def test_a_figure_printed_twice_fails():
    text = case("capacitors.log") + "figure_cf_ff = 1.0e+03\n"
    with pytest.raises(blocks.BlockError, match="twice"):
        blocks.read_figures("capacitors", text, CAPACITOR_FIGURES)


def test_an_empty_log_fails():
    with pytest.raises(blocks.BlockError, match="no sum_ff"):
        blocks.read_figures("capacitors", "", CAPACITOR_FIGURES)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-11, timestep = 1.25e-21: trouble with node \"vbn\"",
    "tran simulation(s) aborted",
    "Error: measure  vs  find(AT) : out of interval",
    " meas tran vs find v(sum) at=290n failed!",
    "Warning from checkvalid: vector vs is not available or has zero length.",
    "Note: Transient op started",
])
def test_a_simulator_failure_fails(line):
    with pytest.raises(blocks.BlockError):
        blocks.check_log("deck", case("capacitors.log") + line + "\n", 0)


def test_a_clean_log_passes_and_a_bad_exit_fails():
    blocks.check_log("deck", case("capacitors.log"), 0)
    with pytest.raises(blocks.BlockError, match="exited with 1"):
        blocks.check_log("deck", case("capacitors.log"), 1)


# Bit charge

def island_levels(charge_ac, cycles=8, cf_ff=1000.0, plate_ff=800.0, start_uv=1500.0):
    """OUT and the shared plates while the reservoir halves towards zero and the switches add charge_ac."""
    plates = [start_uv * 0.5 ** cycle for cycle in range(cycles)]
    given = [2 * plate_ff * (start_uv - level) for level in plates]
    out = [5000.0 - (charge_ac * 1e3 * cycle + given[cycle]) / cf_ff for cycle in range(cycles)]
    return {"out": out, "sum": [40.0] * cycles, "t1": plates, "t2": plates}


def test_cycle_charge_removes_the_reservoir():
    charges = blocks.cycle_charge(island_levels(3.0), {"t1": 800.0, "t2": 800.0}, 1000.0, 380.0)
    assert charges == pytest.approx([3.0] * 7, abs=1e-9)
    charges = blocks.cycle_charge(island_levels(-2.0), {"t1": 800.0, "t2": 800.0}, 1000.0, 380.0)
    assert charges == pytest.approx([-2.0] * 7, abs=1e-9)


def test_bit_charge_parts():
    # 5 aC a cycle with decisions high, 1 aC low: constant 3, decision 2
    result = blocks.bit_charge([9.0, 5.0, 5.0, 5.0, 5.0], [0.0, 1.0, 1.0, 1.0, 1.0])
    assert result == pytest.approx({"constant": 3.0, "decision": 2.0})
    with pytest.raises(blocks.BlockError, match="too few"):
        blocks.bit_charge([5.0, 5.0], [1.0, 1.0])


def test_bit_charge_from_a_saved_log():
    names = ["out", "sum", "t3", "t4", "t1", "t2"]
    expected = [f"{name}_uv_{cycle}" for cycle in range(8) for name in names]
    figures = blocks.read_figures("bit_charge_high", case("bit_charge.log"), expected)
    levels = {name: [figures[f"{name}_uv_{cycle}"] for cycle in range(8)] for name in names}
    charges = blocks.cycle_charge(levels, {name: 780.0 for name in names[2:]}, 1000.0, 380.0)
    assert charges[0] == pytest.approx(78.933, abs=0.01)
    assert sum(charges[-4:]) / 4 == pytest.approx(0.5703, abs=0.01)


# Noise

def test_sample_noise_counts_the_listed_instances():
    log = case("noise.log")
    assert blocks.sample_noise_mv(log) == pytest.approx(0.281480, rel=1e-4)
    assert blocks.sample_noise_mv(log, prefixes=("xbias.",)) == pytest.approx(0.182175, rel=1e-4)
    assert blocks.sample_noise_mv(log, prefixes=("xcore.",)) == pytest.approx(0.214577, rel=1e-4)


def test_sample_noise_with_a_missing_source_fails():
    log = case("noise.log").replace("onoise_total_r.xbias.r1_thermal = 1.288168e-04\n", "")
    with pytest.raises(blocks.BlockError, match="against the total"):
        blocks.sample_noise_mv(log)


@pytest.mark.parametrize("line, garbled", [
    ("onoise_total_rhold = 1.073842e-05", "onoise_total_rhold = 1.07x"),
    ("onoise_total = 2.816846e-04", "onoise_total = 2.81.6846e-04"),
    ("onoise_total_r.xcore.r1 = 4.004744e-05", "onoise_total_r.xcore.r1 4.004744e-05"),
])
def test_sample_noise_with_a_garbled_line_fails(line, garbled):
    log = case("noise.log").replace(line, garbled)
    with pytest.raises(blocks.BlockError, match="unparsed line"):
        blocks.sample_noise_mv(log)


def test_sample_noise_without_its_list_fails():
    log = case("noise.log").replace("contributions end", "")
    with pytest.raises(blocks.BlockError, match="no list"):
        blocks.sample_noise_mv(log)


# Corner and limits

def test_corner_values():
    assert blocks.corner_values({"corner": "tt", "seed": "", "temp": "27", "vdd": "1.2"}) == ("tt", None, 27.0, 1.2)
    assert blocks.corner_values({"corner": "tt", "seed": "3", "temp": "27", "vdd": "1.2"})[1] == 3
    with pytest.raises(blocks.BlockError):
        blocks.corner_values({"corner": "tt", "seed": "", "temp": "warm", "vdd": "1.2"})


def test_too_many_jobs_fail(tmp_path):
    with pytest.raises(blocks.BlockError, match="jobs"):
        blocks.run(tmp_path, tmp_path / "h", tmp_path / "n", {}, jobs=blocks.MOST_JOBS + 1)


def test_a_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.run(tmp_path, header, tmp_path / "missing.spice", {"corner": "tt", "seed": "", "temp": "27", "vdd": "1.2"})


def test_strobe_offset_known_answer_and_sign():
    from model.blocks import BIT_CYCLES, BlockError, strobe_offset_mv
    bench = {"preamp_gain": 10.0}
    for cycle in range(BIT_CYCLES - 1):
        bench[f"strobe_uv_{cycle}"] = 9000.0 if cycle < BIT_CYCLES - 4 else 4000.0
        bench[f"settled_uv_{cycle}"] = 1000.0
    assert strobe_offset_mv(bench) == pytest.approx(0.3)
    flipped = {name: (1000.0 if name.startswith("strobe") else value + 3000.0) for name, value in bench.items()}
    flipped["preamp_gain"] = 10.0
    assert strobe_offset_mv(flipped) == pytest.approx(-0.3)
    with pytest.raises(BlockError):
        strobe_offset_mv(dict(bench, preamp_gain=0.0))
    del bench[f"strobe_uv_{BIT_CYCLES - 2}"]
    with pytest.raises(KeyError):
        strobe_offset_mv(bench)
