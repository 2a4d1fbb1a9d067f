"""Tests of the timing budget reader"""

from pathlib import Path

import pytest

from measure import budget

CASES = Path(__file__).resolve().parent / "cases"


def test_sums_in_both_orders():
    values = budget.read(CASES / "budget_sums.inc")
    assert values["budget_ab"] == pytest.approx(2.5e-9, rel=1e-12)
    assert values["budget_ba"] == pytest.approx(-1.5e-9, rel=1e-12)


def test_project_budget_adds_up():
    values = budget.read()
    assert values["budget_resolve"] == pytest.approx(values["budget_need"] - values["budget_deadline"])
    assert values["budget_dac_guard"] > 0
    assert values["budget_need"] < values["budget_fall"] + values["budget_latency"]


def test_garbled_line_fails():
    with pytest.raises(budget.BudgetError, match="line 4"):
        budget.read(CASES / "budget_garbled.inc")


def test_name_defined_later_fails():
    with pytest.raises(budget.BudgetError, match="not defined above"):
        budget.read(CASES / "budget_undefined.inc")


def test_missing_file_fails():
    with pytest.raises(budget.BudgetError, match="no budget file"):
        budget.read(CASES / "no_such_budget.inc")


def test_missing_name_fails():
    with pytest.raises(budget.BudgetError, match="budget_missing"):
        budget.get(budget.read(CASES / "budget_sums.inc"), "budget_missing")
