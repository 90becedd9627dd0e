"""Tests of the plate parasitics bench."""
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "plate_caps.py"
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("plate_caps", SCRIPT)
plate_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plate_caps)


def run(*args, netlist=None):
    environment = {"PATH": "/usr/bin:/bin"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    done = subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True, env=environment)
    print(done.stdout, done.stderr)
    return done


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_known_answer():
    # own bottoms left out, rc pieces and c= values summed, 0.25 fF not 0.5 or 0.125
    caps, bottoms, tied = plate_caps.read_cell((CASES / "plate_caps_known.spice").read_text(), "core_caps")
    assert plate_caps.floating_nets(caps, tied) == []
    totals = plate_caps.plate_totals(caps, bottoms)
    expected = {"t1": 2.25, "t2": 1.5, "t3": 1.0, "t4": 1.0, "t5": 2.0, "t6": 2.0}
    assert totals == pytest.approx(expected, abs=1e-9)
    assert plate_caps.spread(totals) == pytest.approx(1.25, abs=1e-9)


def test_prints_figures():
    done = run(CASES / "plate_caps_known.spice")
    assert done.returncode == 0
    found = figures(done.stdout)
    assert found["plate_t1_ff"] == pytest.approx(2.25)
    assert found["plate_t3_ff"] == pytest.approx(1.0)
    assert found["plate_spread_ff"] == pytest.approx(1.25)


@pytest.mark.parametrize("case", ["plate_caps_t1_high.spice", "plate_caps_t6_high.spice"])
def test_spread_in_both_orders(case):
    # The spread is positive whichever plate is largest.
    done = run(netlist=CASES / case)
    assert done.returncode == 0
    assert figures(done.stdout)["plate_spread_ff"] == pytest.approx(0.4, abs=1e-6)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "missing.spice")
    assert done.returncode != 0
    assert "plate_spread_ff" not in done.stdout


def test_no_netlist_fails():
    done = run()
    assert done.returncode != 0


@pytest.mark.parametrize("case", ["plate_caps_garbled.spice", "plate_caps_bad_value.spice"])
def test_garbled_line_fails(case):
    done = run(CASES / case)
    assert done.returncode != 0
    assert "line" in done.stderr
    assert "plate_spread_ff" not in done.stdout


def test_wrong_cell_fails():
    done = run(CASES / "plate_caps_known.spice", "--cell", "core")
    assert done.returncode != 0


def test_plate_without_its_capacitor_fails(tmp_path):
    text = (CASES / "plate_caps_t1_high.spice").read_text().replace("X5 t6 b6 cap_cmim l=20u w=20u\n", "")
    netlist = tmp_path / "no_c6.spice"
    netlist.write_text(text)
    done = run(netlist)
    assert done.returncode != 0
    assert "t6" in done.stderr


def test_core_known_answer():
    # flat core: plates under xbank_, Cf, CL and Cos are not plates
    caps, bottoms, tied = plate_caps.read_cell((CASES / "core_plates_known.spice").read_text(), "core")
    totals = plate_caps.plate_totals(caps, bottoms, plate_caps.plate_nets("xbank_"))
    expected = {"xbank_t1": 0.6, "xbank_t2": 0.65, "xbank_t3": 0.55, "xbank_t4": 0.6, "xbank_t5": 0.6, "xbank_t6": 0.6}
    assert totals == pytest.approx(expected, abs=1e-9)
    assert plate_caps.spread(totals) == pytest.approx(0.1, abs=1e-9)


def test_core_prints_figures():
    done = run(CASES / "core_plates_known.spice", "--cell", "core", "--prefix", "xbank_")
    assert done.returncode == 0
    found = figures(done.stdout)
    assert found["plate_t2_ff"] == pytest.approx(0.65)
    assert found["plate_t3_ff"] == pytest.approx(0.55)
    assert found["plate_spread_ff"] == pytest.approx(0.1)


@pytest.mark.parametrize("case, high", [("core_plates_t1_high.spice", "t1"), ("core_plates_t6_high.spice", "t6")])
def test_core_spread_in_both_orders(case, high):
    done = run("--cell", "core", "--prefix", "xbank_", netlist=CASES / case)
    assert done.returncode == 0
    found = figures(done.stdout)
    assert found[f"plate_{high}_ff"] == pytest.approx(1.3)
    assert found["plate_spread_ff"] == pytest.approx(0.3, abs=1e-6)


def test_core_without_prefix_fails():
    done = run(CASES / "core_plates_known.spice", "--cell", "core")
    assert done.returncode != 0
    assert "t1" in done.stderr


@pytest.mark.parametrize("prefix", ["xcaps_", "xbank-", "xbank_t"])
def test_core_wrong_prefix_fails(prefix):
    done = run(CASES / "core_plates_known.spice", "--cell", "core", "--prefix", prefix)
    assert done.returncode != 0
    assert "plate_spread_ff" not in done.stdout


def test_core_garbled_line_fails():
    done = run(CASES / "core_plates_garbled.spice", "--cell", "core", "--prefix", "xbank_")
    assert done.returncode != 0
    assert "line 10" in done.stderr
    assert "plate_spread_ff" not in done.stdout


def test_core_missing_netlist_fails(tmp_path):
    done = run("--cell", "core", "--prefix", "xbank_", netlist=tmp_path / "core.spice")
    assert done.returncode != 0
    assert "plate_spread_ff" not in done.stdout


def test_core_with_bottom_known_answer():
    # The own-bottom capacitors of the case file add 1.0, 2.0, 0.5 and 0.7 fF to t1, t3, t5 and t6
    done = run(CASES / "core_plates_known.spice", "--cell", "core", "--prefix", "xbank_", "--with-bottom")
    assert done.returncode == 0
    found = figures(done.stdout)
    assert found["plate_t1_ff"] == pytest.approx(1.6)
    assert found["plate_t3_ff"] == pytest.approx(2.55)
    assert found["plate_t4_ff"] == pytest.approx(0.6)
    assert found["plate_spread_ff"] == pytest.approx(2.55 - 0.6)


def test_floating_shield_counts_in_series():
    # xbank_t4 reaches vss through net_a (0.3 fF) and xbank_t1 through net_a and net_b (0.4 and 0.4 in
    # series), so net_a adds 0.6 in series with 0.5 fF; counted directly it would add 0.6
    caps, bottoms, tied = plate_caps.read_cell((CASES / "core_plates_floating.spice").read_text(), "core")
    assert plate_caps.floating_nets(caps, tied) == ["net_a", "net_b"]
    totals = plate_caps.plate_totals(caps, bottoms, plate_caps.plate_nets("xbank_"), tied=tied)
    assert totals["xbank_t4"] == pytest.approx(0.6 + 1 / (1 / 0.6 + 1 / 0.5), abs=1e-9)
    assert totals["xbank_t1"] == pytest.approx(0.6 + 1 / (1 / 0.4 + 1 / 0.4 + 1 / 0.9), abs=1e-9)
    assert totals["xbank_t2"] == pytest.approx(0.65, abs=1e-9)


def test_floating_shield_printed():
    done = run(CASES / "core_plates_floating.spice", "--cell", "core", "--prefix", "xbank_")
    assert done.returncode == 0
    assert "xbank_t4 couples 0.60 fF to net_a" in done.stdout
    found = figures(done.stdout)
    assert found["plate_t4_ff"] == pytest.approx(0.6 + 1 / (1 / 0.6 + 1 / 0.5), abs=1e-4)


def test_lone_floating_piece_adds_nothing(tmp_path):
    # A piece of metal that couples to the plate alone follows it and draws no charge
    text = (CASES / "core_plates_known.spice").read_text().replace(".ends core", "Cw30 xbank_t2 net_c 0.2f\n.ends core")
    netlist = tmp_path / "lone.spice"
    netlist.write_text(text)
    done = run(netlist, "--cell", "core", "--prefix", "xbank_")
    assert done.returncode == 0
    assert figures(done.stdout)["plate_t2_ff"] == pytest.approx(0.65, abs=1e-4)


def test_extraction_dc_path_ties_nothing(tmp_path):
    # An untied net keeps its series reading with the extraction's 1e15 ohm to ground, not with 1 ohm
    text = (CASES / "core_plates_floating.spice").read_text()
    for ohms, expected in (("1e15", 0.6 + 1 / (1 / 0.6 + 1 / 0.5)), ("1", 1.2)):
        netlist = tmp_path / f"rfloat_{ohms}.spice"
        netlist.write_text(text.replace(".ends core", f"Rfloat0 net_a 0 {ohms}\n.ends core"))
        done = run(netlist, "--cell", "core", "--prefix", "xbank_")
        assert done.returncode == 0
        assert figures(done.stdout)["plate_t4_ff"] == pytest.approx(expected, abs=1e-4)
