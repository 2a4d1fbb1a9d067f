#!/usr/bin/env python3
"""Stock OpenROAD flow of the sequencer"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
REPORT = ROOT / "flow" / "report.tcl"

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})", re.MULTILINE)


class FlowError(Exception):
    pass


def log(message):
    print(f"seq_flow: {message}", file=sys.stderr, flush=True)


def number(text, what):
    """A finite float, or FlowError."""
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"unreadable {what}: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text}")
    return value


def count(text, what):
    """A whole count, or FlowError."""
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"unreadable {what}: {text!r}")
    return int(text)


def slacks(text):
    """Setup and hold slack in ns from one corner's report."""
    begin, end = "check_setup begin", "check_setup end"
    if begin not in text or end not in text:
        raise FlowError("no check_setup section in the timing report")
    problems = text.split(begin, 1)[1].split(end, 1)[0].strip()
    if problems:
        raise FlowError(f"check_setup: {problems.splitlines()[0]}")
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        found[kind] = number(value, f"worst {kind} slack")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack in the timing report")
    return found["max"], found["min"]


def worst(values):
    """The least of a corner-to-value map, and its corner."""
    if not values:
        raise FlowError("no corner to compare")
    corner = min(values, key=values.get)
    return values[corner], corner


def route_violations(route_log, drc_report):
    """Detailed-route DRC and antenna net violations of the routed design."""
    drc = ROUTE_DRC.findall(route_log)
    if not drc:
        raise FlowError("no violation count from the detailed router")
    antenna = ANTENNA.findall(route_log)
    if not antenna:
        raise FlowError("no antenna check after detailed routing")
    drc_count = count(drc[-1], "detailed-route violations")
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != drc_count:
        raise FlowError(f"the DRC report lists {listed} violations, the router counted {drc_count}")
    return drc_count + count(antenna[-1], "antenna violations")


def total_power_uw(text):
    """Total power in uW from report_power."""
    totals = POWER_TOTAL.findall(text)
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} Total rows in the power report, expected one")
    internal, switching, leakage, total = (number(word, "power") for word in totals[0].split())
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-2, abs_tol=1e-9):
        raise FlowError("the power report's total is not the sum of its parts")
    return total * 1e6


def make_variables(work, names):
    """Values of the flow's make variables, read through its print target."""
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
                f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def run_flow(work):
    """Synthesis to the routed and extracted design, logged to flow.log."""
    # Start afresh, because make would keep results that predate a change of settings
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    with open(work / "flow.log", "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'flow.log'}")


def report(work, results, liberty, name):
    """Run report.tcl at one Liberty corner; its output is also left in report_NAME.log."""
    environment = dict(os.environ, SEQ_FLOW_RESULTS=str(results), SEQ_FLOW_LIBERTY=liberty,
                       SEQ_FLOW_SDC=str(SDC))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(REPORT)], cwd=work,
                            env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"report_{name}.log").write_text(text)
    if result.returncode or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"the {name} report failed, see {work / f'report_{name}.log'}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        log("no run folder: give --out or set SIGNOFF_DIR")
        return 1
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            log(f"{name} is not set")
            return 1
    work = Path(out).resolve()
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        log(f"refusing to run in the source tree: {work}")
        return 1
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Run the flow
        log(f"running the flow in {work}")
        start = time.monotonic()
        run_flow(work)
        log(f"flow done in {time.monotonic() - start:.0f} s")

        # Find its corners and results
        corners = make_variables(work, ["CORNERS"])["CORNERS"].split()
        if len(corners) < 2:
            raise FlowError(f"the flow names {len(corners)} corner, a slow and a fast one are needed")
        names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
        names += ["LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
        flow = make_variables(work, names)
        results = Path(flow["RESULTS_DIR"])

        # Time each corner alone
        setup, hold = {}, {}
        for corner in corners:
            libraries = flow[f"{corner.upper()}_LIB_FILES"].split()
            if len(libraries) != 1:
                raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, expected one")
            log(f"timing the {corner} corner ({Path(libraries[0]).name})")
            setup[corner], hold[corner] = slacks(report(work, results, libraries[0], corner))
            print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
            print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")

        # Power at the typical corner
        typical = flow["LIB_FILES"].split()
        if len(typical) != 1:
            raise FlowError(f"{len(typical)} typical Liberty files, expected one")
        log(f"power at the typical corner ({Path(typical[0]).name})")
        power = total_power_uw(report(work, results, typical[0], "typical"))

        # Read the router's counts
        route_log = Path(flow["LOG_DIR"]) / "5_2_route.log"
        drc_report = Path(flow["REPORTS_DIR"]) / "5_route_drc.rpt"
        for path in (route_log, drc_report):
            if not path.is_file():
                raise FlowError(f"missing {path}")
        violations = route_violations(route_log.read_text(), drc_report.read_text())

        # Take the worse corner
        setup_ns, setup_corner = worst(setup)
        hold_ns, hold_corner = worst(hold)
    except FlowError as error:
        log(str(error))
        return 1

    log(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup_ns:.4f}")
    print(f"hold_slack_ns = {hold_ns:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
