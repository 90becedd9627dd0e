#!/usr/bin/env python3
"""Sequencer OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "sequencer"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
CORES = 2

CORNERS = ("slow", "fast")
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def say(message):
    print(f"sequencer_flow: {message}", flush=True)


# Read the reports

def route_violations(text):
    """Count the violations in a detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise FlowError(f"unexpected line in the DRC report: {line.strip()!r}")
    return count


def route_errors(metrics_text):
    """Read the router's own count of DRC errors from its metrics."""
    found = re.findall(r'"detailedroute__route__drc_errors"\s*:\s*(\d+)', metrics_text)
    if len(found) != 1:
        raise FlowError("the route metrics hold no single DRC error count")
    return int(found[0])


def worst_path(text):
    """Return the worst slack in ns of an OpenSTA path report, with its start and end."""
    if "No paths found" in text:
        raise FlowError("the timing report has no paths")
    worst = None
    start = end = ""
    for line in text.splitlines():
        point = re.match(r"(Startpoint|Endpoint): (\S+)", line)
        if point:
            if point.group(1) == "Startpoint":
                start = point.group(2)
            else:
                end = point.group(2)
        elif "slack" in line:
            match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
            if not match:
                raise FlowError(f"unparsed slack line: {line.strip()!r}")
            slack = float(match.group(1))
            if (slack < 0 and match.group(2) == "MET") or (slack > 0 and match.group(2) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree: {line.strip()!r}")
            if not start or not end:
                raise FlowError("a slack in the timing report has no start or end point")
            if worst is None or slack < worst[0]:
                worst = (slack, start, end)
            start = end = ""
    if worst is None:
        raise FlowError("the timing report has no slack")
    return worst


def worst_slack(text):
    return worst_path(text)[0]


def setup_warnings(text):
    """Fail on any warning of check_setup, whose clean report is empty."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"check_setup: {lines[0]}")


def worst_over_corners(texts):
    """Return the worst slack of several reports, keyed by corner."""
    if not texts:
        raise FlowError("no corner to read")
    return min(worst_slack(text) for text in texts.values())


def total_power_mw(text):
    """Read the total power in mW from an OpenSTA power report."""
    if not re.search(r"Power \(Watts\)", text):
        raise FlowError("the power report gives no unit")
    totals = [line for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise FlowError("the power report has no single Total line")
    fields = totals[0].split()
    if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
        raise FlowError(f"unparsed Total line: {totals[0].strip()!r}")
    internal, switching, leakage, total = (float(field) for field in fields[1:5])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"the power report's parts do not add up: {totals[0].strip()!r}")
    return total * 1e3


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


# Run the flow

def run(command, log, **options):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = read(log).splitlines()[-30:]
        print("\n".join("  " + line for line in tail), file=sys.stderr)
        raise FlowError(f"{command[0]} failed, see {log}")


def run_flow(flow_home, environment):
    make = ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}"]
    for target in ("synth", "floorplan", "place", "cts", "route", "finish"):
        say(f"make {target}")
        run(make + [target], WORK / f"make_{target}.log", cwd=WORK, env=environment)


def run_figures(flow_home, environment, results, figures):
    platform = Path(flow_home) / "platforms" / PLATFORM
    environment = dict(environment)
    environment.update({
        "SEQUENCER_RESULTS": str(results),
        "SEQUENCER_FIGURES": str(figures),
        "SEQUENCER_SDC": str(FLOW / "constraint.sdc"),
        "RCX_RULES": str(platform / "rcx_patterns.rules"),
    })
    for corner, library in LIBRARIES.items():
        environment[f"{corner.upper()}_LIB_FILES"] = str(platform / "lib" / library)
    say("timing and power of 6_final.odb in openroad")
    log = figures / "figures.log"
    run(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(FLOW / "figures.tcl")],
        log, cwd=figures, env=environment)
    return read(log)


def main():
    began = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        say("FLOW_HOME does not name the OpenROAD flow")
        return 1
    for tool in ("make", "openroad", "yosys", "klayout"):
        if not shutil.which(tool):
            say(f"{tool} not found")
            return 1

    # Start from an empty work folder, so that no figure comes from an earlier run
    shutil.rmtree(WORK, ignore_errors=True)
    figures = WORK / "figures"
    figures.mkdir(parents=True)
    results = WORK / "results" / PLATFORM / "sequencer" / "base"
    reports = WORK / "reports" / PLATFORM / "sequencer" / "base"
    logs = WORK / "logs" / PLATFORM / "sequencer" / "base"

    environment = dict(os.environ)
    environment["FLOW_HOME"] = flow_home
    try:
        run_flow(flow_home, environment)
        summary = run_figures(flow_home, environment, results, figures)

        violations = route_violations(read(reports / "5_route_drc.rpt"))
        counted = route_errors(read(logs / "5_2_route.json"))
        if violations != counted:
            raise FlowError(f"the DRC report lists {violations} violations, "
                            f"the router counted {counted}")
        setup_warnings(read(figures / "check_setup.rpt"))
        setup = {corner: read(figures / f"{corner}_setup.rpt") for corner in CORNERS}
        hold = {corner: read(figures / f"{corner}_hold.rpt") for corner in CORNERS}
        for corner in CORNERS:
            for check, texts in (("setup", setup), ("hold", hold)):
                slack, source, sink = worst_path(texts[corner])
                say(f"{corner} {check}: {slack:.4f} ns from {source} to {sink}")
        values = {
            "route_violations": violations,
            "setup_slack_ns": worst_over_corners(setup),
            "hold_slack_ns": worst_over_corners(hold),
            "logic_power_mw": total_power_mw(read(figures / "typ_power.rpt")),
        }
        die = re.search(rf"^die_um ({NUMBER}) ({NUMBER})$", summary, re.M)
        cells = re.search(r"^cells (\d+)$", summary, re.M)
        if not die or not cells:
            raise FlowError("the final design's size was not reported")
    except FlowError as error:
        say(str(error))
        return 1

    say(f"die {die.group(1)} x {die.group(2)} um, {cells.group(1)} cells")
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"logic_power_mw = {values['logic_power_mw']:.4f}")
    print(f"flow_seconds = {time.monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
