"""Tests of the sequencer flow's report readers"""

import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from measure import budget

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "seq_flow.py"
spec = importlib.util.spec_from_file_location("seq_flow", SCRIPT)
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)

CLEAN_SETUP = "check_setup begin\ncheck_setup end\n"

TIMING = CLEAN_SETUP + """\
worst slack max -0.9416
worst slack min 0.1949
Startpoint: dp (input port clocked by clk)
"""

ROUTE_LOG = """\
    Completing 70% with 34 violations.
[INFO DRT-0199]   Number of violations = 34.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """\
violation type: Short
    srcs: net12 net13
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: EOL
    srcs: net40
    bbox = ( 30.1, 20.2 ) - ( 30.3, 20.4) on Layer met2
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.3563e-04 1.3604e-05 4.4494e-10 2.4923e-04  41.7%
Clock                1.2892e-04 8.8699e-05 2.0101e-10 2.1762e-04  36.4%
----------------------------------------------------------------
Total                4.2215e-04 1.7572e-04 1.4017e-09 5.9788e-04 100.0%
                          70.6%      29.4%       0.0%
"""


def test_setup_and_hold_come_from_max_and_min():
    print("reading a corner's slacks")
    setup, hold = seq_flow.slacks(TIMING)
    assert setup == pytest.approx(-0.9416)
    assert hold == pytest.approx(0.1949)


def test_slack_order_does_not_matter():
    print("reading slacks in the other order")
    text = CLEAN_SETUP + "worst slack min 0.30\nworst slack max 1.25\n"
    assert seq_flow.slacks(text) == (pytest.approx(1.25), pytest.approx(0.30))


@pytest.mark.parametrize("values, least, corner", [
    ({"slow": -0.94, "fast": 0.08}, -0.94, "slow"),
    ({"slow": 0.66, "fast": 0.19}, 0.19, "fast"),
])
def test_worst_corner_in_both_orders(values, least, corner):
    print(f"worst of {values}")
    assert seq_flow.worst(values) == (least, corner)
    assert seq_flow.worst(dict(reversed(values.items()))) == (least, corner)


@pytest.mark.parametrize("text", [
    CLEAN_SETUP + "worst slack max -0.9416\n",
    CLEAN_SETUP + "worst slack max -0.9416\nworst slack min abc\n",
    CLEAN_SETUP + "worst slack max INF\nworst slack min 0.1\n",
    CLEAN_SETUP + "worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n",
    "worst slack max 0.1\nworst slack min 0.1\n",
    "check_setup begin\nWarning: There are 3 unconstrained endpoints.\ncheck_setup end\n"
    "worst slack max 0.1\nworst slack min 0.1\n",
    "",
])
def test_missing_or_garbled_timing_fails(text):
    print("reading a broken timing report")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.slacks(text)


def test_route_violations_add_the_last_counts():
    print("counting route and antenna violations")
    assert seq_flow.route_violations(ROUTE_LOG, DRC_REPORT) == 3


def test_clean_route_counts_zero():
    print("counting a clean route")
    log = "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert seq_flow.route_violations(log, "") == 0


@pytest.mark.parametrize("log, report", [
    ("[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", ""),
    ("[INFO DRT-0199]   Number of violations = x.\n[INFO ANT-0002] Found 0 net violations.\n", ""),
    (ROUTE_LOG, ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0002] Found 0 net violations.\n", DRC_REPORT),
])
def test_missing_or_inconsistent_route_counts_fail(log, report):
    print("reading a broken route log")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(log, report)


def test_total_power_in_microwatts():
    print("reading the power report")
    assert seq_flow.total_power_uw(POWER) == pytest.approx(597.88)


@pytest.mark.parametrize("text", [
    POWER.replace("Total ", "Sum "),
    POWER.replace("5.9788e-04", "1.1958e-03"),
    POWER.replace("4.2215e-04", "four"),
    POWER + POWER,
])
def test_missing_or_garbled_power_fails(text):
    print("reading a broken power report")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.total_power_uw(text)


# Constraint file with the timing commands stubbed out
SDC = Path(__file__).resolve().parent.parent / "flow" / "constraint.sdc"
STUBS = """\
foreach command {create_clock set_input_transition set_timing_derate set_input_delay
                 set_driving_cell set_output_delay set_load} {
    proc $command {args} "puts \\"$command \\$args\\""
}
proc get_ports {names} { return $names }
source [lindex $argv 0]
"""

BUDGET = """\
* budget with unequal terms in both orders
.param budget_period = 10e-9
.param budget_fall = 5e-9
.param budget_late = 0.8e-9
.param budget_early = 0.3e-9 $ a comment
.param budget_need = {budget_fall + budget_late - budget_early - 0.1e-9}
.param budget_hold = {- budget_early + budget_late}
.param budget_control = {budget_early + 1.5e-9}
"""


def read_sdc(tmp_path, budget_text=None, budget_path=None):
    """The commands that constraint.sdc gives with a budget, or its error."""
    stubs = tmp_path / "stubs.tcl"
    stubs.write_text(STUBS)
    environment = dict(os.environ)
    environment.pop("AMBIT_BUDGET", None)
    if budget_text is not None:
        budget_path = tmp_path / "budget.inc"
        budget_path.write_text(budget_text)
    if budget_path is not None:
        environment["AMBIT_BUDGET"] = str(budget_path)
    result = subprocess.run(["tclsh", str(stubs), str(SDC)], capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout, result.stderr


def delay(stdout, command, kind, ports):
    """The delay of one set_input_delay or set_output_delay line."""
    for line in stdout.splitlines():
        words = line.split()
        if words[0] == command and words[2] == kind and line.endswith(ports):
            return float(words[1])
    raise AssertionError(f"no {command} {kind} on {ports}")


def test_sdc_takes_the_decision_and_control_times_from_the_budget(tmp_path):
    print("reading the constraints with a made-up budget")
    code, stdout, stderr = read_sdc(tmp_path, BUDGET)
    assert code == 0, stderr
    assert delay(stdout, "set_input_delay", "-max", "{dp dn md}") == pytest.approx(5.4)
    assert delay(stdout, "set_input_delay", "-min", "{dp dn md}") == pytest.approx(0.5)
    assert delay(stdout, "set_output_delay", "-max", "{sp[*] sn[*] trk cmp_en}") == pytest.approx(8.2)
    assert "-clock_fall -add_delay {dp dn md}" in stdout
    assert "-max -clock clk -clock_fall {sp[*] sn[*] trk cmp_en}" in stdout


def test_sdc_follows_the_project_budget(tmp_path):
    print("reading the constraints with the project's budget")
    values = budget.read()
    code, stdout, stderr = read_sdc(tmp_path, budget_path=budget.PATH)
    assert code == 0, stderr
    assert delay(stdout, "set_input_delay", "-max", "{dp dn md}") == pytest.approx(values["budget_need"] * 1e9)
    assert delay(stdout, "set_input_delay", "-min", "{dp dn md}") == pytest.approx(values["budget_hold"] * 1e9)
    assert delay(stdout, "set_output_delay", "-max", "{sp[*] sn[*] trk cmp_en}") == pytest.approx(
        10.0 - values["budget_control"] * 1e9)


@pytest.mark.parametrize("text, message", [
    (BUDGET.replace(".param budget_hold", "set budget_hold"), "not a budget parameter"),
    (BUDGET.replace("{- budget_early", "{- budget_later"), "budget_later is not defined above"),
    (BUDGET.replace("budget_late - budget_early", "budget_late budget_early"), "cannot read the sum"),
    (BUDGET.replace(".param budget_control", "* .param budget_control"), "has no budget_control"),
    (BUDGET.replace("10e-9", "12e-9"), "clock differs"),
    (BUDGET + ".param budget_fall = 5e-9\n", "defined twice"),
])
def test_garbled_budget_stops_the_sdc(tmp_path, text, message):
    print(f"reading a budget that should fail with: {message}")
    code, _, stderr = read_sdc(tmp_path, text)
    assert code != 0 and message in stderr


def test_missing_budget_stops_the_sdc(tmp_path):
    print("reading the constraints without a budget")
    code, _, stderr = read_sdc(tmp_path, budget_path=tmp_path / "none.inc")
    assert code != 0 and "cannot read the budget" in stderr
    code, _, stderr = read_sdc(tmp_path)
    assert code != 0 and "AMBIT_BUDGET" in stderr


# Decision and control paths from a routed run at the slow corner, two of each
PATHS = (Path(__file__).resolve().parent / "cases" / "seq_flow_paths.log").read_text()


def reverse_paths(text):
    """The same report with the paths of each section in the other order."""
    for name in ("decision paths", "control paths"):
        body = text.split(f"{name} begin\n", 1)[1].split(f"{name} end", 1)[0]
        blocks = ["Startpoint: " + block for block in body.split("Startpoint: ")[1:]]
        text = text.replace(body, "".join(reversed(blocks)))
    return text


@pytest.mark.parametrize("text", [PATHS, reverse_paths(PATHS)])
def test_decision_timing_takes_the_worst_of_each(text):
    print("reading the decision paths in both orders")
    latency, setup, input_path, need = seq_flow.decision_timing(text)
    assert latency == pytest.approx(5.786 - 5.000)
    assert setup == pytest.approx(0.679)
    assert input_path == pytest.approx(5.557 - 4.700)
    assert need == pytest.approx(4.700 + 5.425 - 5.557)


@pytest.mark.parametrize("text", [PATHS, reverse_paths(PATHS)])
def test_control_leave_takes_the_latest(text):
    print("reading the control paths in both orders")
    assert seq_flow.control_leave(text, 5.0) == pytest.approx(2.206)


def test_control_launched_off_the_falling_edge_fails():
    print("reading control paths against a wrong falling edge")
    with pytest.raises(seq_flow.FlowError, match="not at the falling edge"):
        seq_flow.control_leave(PATHS, 0.0)


@pytest.mark.parametrize("text", [
    PATHS.replace("decision paths begin", "decision begin"),
    PATHS.replace("control paths end", ""),
    PATHS.replace("library setup time", "setup"),
    PATHS.replace("input external delay", "external delay"),
    PATHS.replace("  data arrival time", "  arrival"),
    PATHS.replace("Path Type: max", "Path Type: min"),
    PATHS.replace("clock clk' (rise edge)", "clock clk'"),
])
def test_missing_or_garbled_paths_fail(text):
    print("reading broken decision or control paths")
    with pytest.raises(seq_flow.FlowError):
        seq_flow.decision_timing(text)
        seq_flow.control_leave(text, 5.0)


def test_empty_sections_fail():
    print("reading empty path sections")
    text = "decision paths begin\ndecision paths end\ncontrol paths begin\ncontrol paths end\n"
    with pytest.raises(seq_flow.FlowError, match="no path"):
        seq_flow.decision_timing(text)
    with pytest.raises(seq_flow.FlowError, match="no path"):
        seq_flow.control_leave(text, 5.0)
