"""Sequencer flow report readers"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_flow as flow  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / f"sequencer_flow_{name}").read_text()


# Route violations

def test_violations_are_counted():
    assert flow.route_violations(case("drc.rpt")) == 3


def test_clean_route_has_an_empty_report():
    assert flow.route_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.route_violations(case("drc_garbled.rpt"))


def test_router_count_is_read():
    assert flow.route_errors(case("route.json")) == 3


def test_metrics_without_the_count_fail():
    text = case("route.json").replace('"detailedroute__route__drc_errors": 3,\n', "")
    with pytest.raises(FlowError):
        flow.route_errors(text)


# Slack

def test_known_slack_and_path():
    slack, start, end = flow.worst_path(case("setup_slow.rpt"))
    assert slack == pytest.approx(-0.6368, abs=1e-6)
    assert start == "dec"
    assert end == "parity_n$_DFFE_PN0P_"


def test_hold_slack_is_read():
    assert flow.worst_slack(case("hold_slow.rpt")) == pytest.approx(0.2585, abs=1e-6)
    assert flow.worst_slack(case("hold_fast.rpt")) == pytest.approx(0.1032, abs=1e-6)


def test_slow_worse_than_fast():
    reports = {"slow": case("setup_slow.rpt"), "fast": case("setup_fast.rpt")}
    assert flow.worst_over_corners(reports) == pytest.approx(-0.6368, abs=1e-6)
    reversed_order = dict(reversed(list(reports.items())))
    assert flow.worst_over_corners(reversed_order) == pytest.approx(-0.6368, abs=1e-6)


def test_fast_worse_than_slow():
    reports = {"slow": case("hold_slow.rpt"), "fast": case("hold_fast.rpt")}
    assert flow.worst_over_corners(reports) == pytest.approx(0.1032, abs=1e-6)
    reversed_order = dict(reversed(list(reports.items())))
    assert flow.worst_over_corners(reversed_order) == pytest.approx(0.1032, abs=1e-6)


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(case("slack_garbled.rpt"))


def test_verdict_against_sign_fails():
    text = case("setup_slow.rpt").replace("-0.6368   slack (VIOLATED)", "-0.6368   slack (MET)")
    with pytest.raises(FlowError):
        flow.worst_slack(text)


def test_report_without_paths_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(case("no_paths.rpt"))
    with pytest.raises(FlowError):
        flow.worst_slack("")
    with pytest.raises(FlowError):
        flow.worst_over_corners({})


def test_setup_warning_fails():
    flow.setup_warnings("")
    with pytest.raises(FlowError):
        flow.setup_warnings(case("check_setup.rpt"))


# Power

def test_known_power():
    assert flow.total_power_mw(case("power.rpt")) == pytest.approx(1.365145, rel=1e-6)


def test_garbled_power_fails():
    with pytest.raises(FlowError):
        flow.total_power_mw(case("power_garbled.rpt"))


def test_parts_that_miss_the_total_fail():
    text = case("power.rpt").replace("3.391188e-04 1.148947e-07 1.365145e-03", "3.391188e-04 1.148947e-07 2.730290e-03")
    with pytest.raises(FlowError):
        flow.total_power_mw(text)


# Missing inputs

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "6_final.rpt")


def test_script_without_the_flow_fails():
    environment = dict(os.environ, FLOW_HOME=str(ROOT / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sequencer_flow.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
