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
sys.path.insert(0, str(ROOT))

from measure import budget  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
BUDGET = ROOT / "benches" / "budget.inc"
REPORT = ROOT / "flow" / "report.tcl"

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")
POWER_TOTAL = re.compile(r"^Total((?:\s+\S+){4})", re.MULTILINE)
PATH_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(?:[v^]\s+)?(.*?)\s*$")
CLOCK_EDGE = re.compile(r"clock \S+ \((rise|fall) edge\)")
TIME_LINE = re.compile(r"^\s+(-?\d+\.\d+)\s+(data arrival time|data required time)\s*$")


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


def section(text, name):
    """The lines between "NAME begin" and "NAME end" of a report."""
    begin, end = f"{name} begin", f"{name} end"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise FlowError(f"no single {name} section in the timing report")
    return text.split(begin, 1)[1].split(end, 1)[0]


def paths(text):
    """Each full_clock_expanded path of a report as its endpoint and timed lines.

    A path's lines are (delay, time, description) in order, and its arrival
    and required times are taken from their own lines.
    """
    found = []
    for block in re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]:
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        if not endpoint or "Path Type: max" not in block:
            raise FlowError(f"unreadable path from {block.split()[0]}")
        lines, times = [], {}
        for line in block.splitlines():
            timed = TIME_LINE.match(line)
            if timed:
                times.setdefault(timed.group(2), number(timed.group(1), timed.group(2)))
                continue
            step = PATH_LINE.match(line)
            if step:
                lines.append((number(step.group(1), "delay"), number(step.group(2), "time"), step.group(3)))
        if len(times) != 2:
            raise FlowError(f"the path to {endpoint.group(1)} lacks its arrival or required time")
        found.append({"endpoint": endpoint.group(1), "lines": lines, **times})
    if not found:
        raise FlowError("no path in the report section")
    return found


def one_line(path, predicate, what):
    """The single line of a path that predicate picks."""
    picked = [line for line in path["lines"] if predicate(line[2])]
    if len(picked) != 1:
        raise FlowError(f"the path to {path['endpoint']} has {len(picked)} {what} lines")
    return picked[0]


def edges(path):
    """Launch and capture clock edges of a path, as (delay, time, description)."""
    found = [line for line in path["lines"] if CLOCK_EDGE.fullmatch(line[2])]
    if len(found) != 2:
        raise FlowError(f"the path to {path['endpoint']} has {len(found)} clock edges, not two")
    return found


def decision_timing(text):
    """Capture latency, setup and input path of the worst path to each flip-flop from dp, dn and md.

    Returns the least latency, the largest setup time and the largest input
    path in ns, and the latest input delay that every path would meet.
    """
    latencies, setups, inputs, allowed = [], [], [], []
    for path in paths(section(text, "decision paths")):
        external = one_line(path, lambda text: text == "input external delay", "input delay")[1]
        capture = edges(path)[1][1]
        clock_pin = one_line(path, lambda text: "/CLK (" in text, "clock pin")[1]
        setup = -one_line(path, lambda text: text == "library setup time", "setup")[0]
        latencies.append(clock_pin - capture)
        setups.append(setup)
        inputs.append(path["data arrival time"] - external)
        allowed.append(external + path["data required time"] - path["data arrival time"])
    return min(latencies), max(setups), max(inputs), min(allowed)


def control_leave(text, fall):
    """Latest time after the falling edge at which a DAC control output moves, in ns."""
    leaves = []
    for path in paths(section(text, "control paths")):
        launch = edges(path)[0][1]
        if abs(launch - fall) > 1e-6:
            raise FlowError(f"the path to {path['endpoint']} starts at {launch} ns, not at the falling edge")
        leaves.append(path["data arrival time"] - fall)
    return max(leaves)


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
                       SEQ_FLOW_SDC=str(SDC), AMBIT_BUDGET=str(BUDGET))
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
        try:
            fall = budget.get(budget.read(BUDGET), "budget_fall") * 1e9
        except budget.BudgetError as error:
            raise FlowError(str(error)) from None
        setup, hold, need, leave = {}, {}, {}, {}
        for corner in corners:
            libraries = flow[f"{corner.upper()}_LIB_FILES"].split()
            if len(libraries) != 1:
                raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, expected one")
            log(f"timing the {corner} corner ({Path(libraries[0]).name})")
            text = report(work, results, libraries[0], corner)
            setup[corner], hold[corner] = slacks(text)
            latency, flop_setup, input_path, need[corner] = decision_timing(text)
            leave[corner] = control_leave(text, fall)
            print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
            print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
            print(f"decision_latency_{corner}_ns = {latency:.3f}")
            print(f"decision_setup_{corner}_ns = {flop_setup:.3f}")
            print(f"decision_input_path_{corner}_ns = {input_path:.3f}")
            print(f"decision_need_{corner}_ns = {need[corner]:.3f}")
            print(f"control_leave_{corner}_ns = {leave[corner]:.3f}")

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
        need_ns, need_corner = worst(need)
        leave_ns, leave_corner = worst({corner: -value for corner, value in leave.items()})
    except FlowError as error:
        log(str(error))
        return 1

    log(f"worst setup at {setup_corner}, worst hold at {hold_corner}, earliest decision "
        f"needed at {need_corner}, latest DAC control at {leave_corner}")
    print(f"setup_slack_ns = {setup_ns:.4f}")
    print(f"hold_slack_ns = {hold_ns:.4f}")
    print(f"decision_need_ns = {need_ns:.3f}")
    print(f"control_leave_ns = {-leave_ns:.3f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
