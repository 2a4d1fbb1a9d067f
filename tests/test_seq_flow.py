"""Tests of the sequencer flow's report readers"""

import importlib.util
from pathlib import Path

import pytest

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
