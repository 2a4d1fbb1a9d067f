"""Tests of the core timing and band measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import boundary as bd

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def ramp_waves(cycles, inputs, decisions, verdicts):
    """Waveforms of cycles with a known clkc edge, input, decision and detector output."""
    step = 5e-12
    time = np.arange(0, cycles * bd.PERIOD, step)
    waves = {name: np.zeros_like(time) for name in bd.WAVE_NAMES}
    waves["time"] = time
    for k in range(cycles):
        start = k * bd.PERIOD
        edge = start + 1.2e-9
        high = (time >= edge - 50e-12) & (time < start + 6.2e-9)
        rising = (time >= edge - 50e-12) & (time < edge + 50e-12)
        waves["clkc"][high] = VDD
        waves["clkc"][rising] = VDD * (time[rising] - (edge - 50e-12)) / 100e-12
        span = (time >= start) & (time < start + bd.PERIOD)
        waves["inp"][span] = 0.9 + inputs[k] / 2
        waves["inn"][span] = 0.9 - inputs[k] / 2
        if decisions[k] is not None:
            side, delay = decisions[k]
            out = waves["outp" if side == "p" else "outn"]
            at = edge + delay
            window = span & (time < start + 6.5e-9)
            out[window] = np.clip((time[window] - (at - 20e-12)) / 40e-12, 0, 1) * VDD
        mark = verdicts[k]
        level = {"p": (VDD, 0, 0), "n": (0, VDD, 0), "t": (0, 0, VDD)}[mark]
        for name, value in zip(("dp", "dn", "md"), level):
            waves[name][span] = value
    return waves


def test_wrdata_reads_columns():
    waves = bd.read_wrdata(CASES / "boundary_waves.txt", bd.WAVE_NAMES)
    assert waves["time"][1] == pytest.approx(1e-10)
    assert waves["inp"][0] - waves["inn"][0] == pytest.approx(1e-3)
    assert waves["md"][3] == pytest.approx(1.8)


@pytest.mark.parametrize("name", ["boundary_garbled.txt", "boundary_columns.txt", "no_such_file.txt"])
def test_wrdata_rejects_bad_files(name):
    with pytest.raises(bd.MeasureError):
        bd.read_wrdata(CASES / name, bd.WAVE_NAMES)


def test_crossing_time_and_sense():
    time = np.linspace(0, 1e-9, 101)
    value = np.where(time < 0.5e-9, time / 0.5e-9, 2 - time / 0.5e-9) * VDD
    assert bd.crossing(time, value, 0.9, 0, 1e-9) == pytest.approx(0.25e-9, abs=1e-15)
    assert bd.crossing(time, value, 0.9, 0, 1e-9, rising=False) == pytest.approx(0.75e-9, abs=1e-15)
    assert math.isnan(bd.crossing(time, value, 2.0, 0, 1e-9))


def test_verdict_reads_like_the_sequencer():
    assert bd.verdict(1.8, 0, 0, VDD) == "p"
    assert bd.verdict(0, 1.8, 0, VDD) == "n"
    assert bd.verdict(0, 0, 1.8, VDD) == "t"
    assert bd.verdict(1.8, 1.8, 0, VDD) == "t"
    assert bd.verdict(0, 0, 0, VDD) == "t"
    assert bd.verdict(1.8, 0, 1.8, VDD) == "t"


def test_cycles_give_decision_time_side_and_input():
    waves = ramp_waves(3, [2e-3, -4e-3, 0.1e-3], [("p", 300e-12), ("n", 150e-12), None], ["p", "n", "t"])
    cycles = bd.analyse_cycles(waves, 3, VDD)
    assert [c.side for c in cycles] == ["p", "n", ""]
    assert cycles[0].decision_time == pytest.approx(300e-12, abs=3e-12)
    assert cycles[1].decision_time == pytest.approx(150e-12, abs=3e-12)
    assert math.isnan(cycles[2].decision_time)
    assert cycles[0].vdiff == pytest.approx(2e-3)
    assert cycles[1].vdiff == pytest.approx(-4e-3)
    assert [c.verdict for c in cycles] == ["p", "n", "t"]


def test_cycles_without_clock_fail():
    waves = ramp_waves(2, [1e-3, 1e-3], [None, None], ["t", "t"])
    waves["clkc"][:] = 0
    with pytest.raises(bd.MeasureError):
        bd.analyse_cycles(waves, 2, VDD)


def test_decision_fit_recovers_known_curve():
    tau, voff, td = 50e-12, 1.2e-3, 300e-12
    v = voff + np.array([-30, -10, -4, -1.5, -0.6, 0.6, 1.5, 4, 10, 30]) * 1e-3
    t = -tau * np.log(np.abs(v - voff)) + td
    fit_tau, fit_voff, fit_td = bd.fit_decision_time(v, t)
    assert fit_tau == pytest.approx(tau, rel=0.02)
    assert fit_voff == pytest.approx(voff, abs=0.05e-3)
    assert fit_td == pytest.approx(td, rel=0.02)


def test_decision_fit_sees_sign_of_offset():
    v = np.array([-30, -10, -4, -1.5, 1.5, 4, 10, 30]) * 1e-3 - 2e-3
    t = -40e-12 * np.log(np.abs(v + 2e-3)) + 200e-12
    assert bd.fit_decision_time(v, t)[1] == pytest.approx(-2e-3, abs=0.05e-3)


def test_decision_fit_needs_points():
    with pytest.raises(bd.MeasureError):
        bd.fit_decision_time([1e-3, 2e-3], [1e-10, 2e-10])


def test_trip_bracket_and_swapped_verdicts():
    points = [(-2e-3, "n"), (-1e-3, "n"), (0.5e-3, "t"), (1e-3, "p"), (3e-3, "p")]
    assert bd.trip_bracket(points) == (-1e-3, 1e-3)
    with pytest.raises(bd.MeasureError):
        bd.trip_bracket([(-1e-3, "p"), (1e-3, "n")])
    with pytest.raises(bd.MeasureError):
        bd.trip_bracket([(-1e-3, "n"), (1e-3, "t")])


def test_refine_spacing():
    assert bd.refine((0.0, 1.0), 4) == pytest.approx([0.2, 0.4, 0.6, 0.8])
    with pytest.raises(bd.MeasureError):
        bd.refine((1.0, 1.0), 3)


def test_pick_code_closest_width_in_both_orders():
    target = 2 * bd.TARGET_MV * 1e-3
    assert bd.pick_code({8: target * 1.3, 9: target * 0.9}) == 9
    assert bd.pick_code({8: target * 0.9, 9: target * 1.3}) == 8
    with pytest.raises(bd.MeasureError):
        bd.pick_code({})
    with pytest.raises(bd.MeasureError):
        bd.pick_code({3: -1e-3})


def test_step_figures():
    delays = {code: code * 20e-12 for code in range(32)}
    assert bd.step_figures(delays, 50e-12) == (pytest.approx(0.4), 0)
    delays[8] = delays[7]
    ratio, flat = bd.step_figures(delays, 50e-12)
    assert ratio == pytest.approx(0.8)
    assert flat == 1
    with pytest.raises(bd.MeasureError):
        bd.step_figures({0: 0.0, 2: 1e-12}, 50e-12)


def test_pwl_holds_each_value_for_its_cycle():
    text = bd.pwl([0.1, 0.2, 0.3], 0.1)
    numbers = [float(x) for x in text.split()]
    times, values = numbers[0::2], numbers[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert np.interp(0.5 * bd.PERIOD, times, values) == pytest.approx(0.1)
    assert np.interp(1.5 * bd.PERIOD, times, values) == pytest.approx(0.2)
    assert np.interp(2.5 * bd.PERIOD, times, values) == pytest.approx(0.3)
    assert np.interp(1.0 * bd.PERIOD + 2e-9, times, values) == pytest.approx(0.2)


def test_edge_bracket_sides_and_gaps():
    points = [(-6e-3, "n"), (-4e-3, "t"), (-1e-3, "t"), (1e-3, "t"), (5e-3, "t"), (7e-3, "p"), (9e-3, "p")]
    assert bd.edge_bracket(points, 0.0, "below") == pytest.approx((4e-3, 6e-3))
    assert bd.edge_bracket(points, 0.0, "above") == pytest.approx((5e-3, 7e-3))
    assert bd.edge_bracket([(1e-3, "t"), (2e-3, "t")], 0.0, "above") == (pytest.approx(2e-3), None)
    assert bd.edge_bracket([(3e-3, "p")], 0.0, "above") == (None, pytest.approx(3e-3))
    with pytest.raises(bd.MeasureError):
        bd.edge_bracket([(1e-3, "n"), (3e-3, "p")], 0.0, "above")


def test_pwl_emphasis_settles_an_rc_node():
    settle = bd.LEG_RESISTANCE * bd.TOP_PLATE
    text = bd.pwl([0.0, 0.01], 0.0, settle=settle)
    numbers = [float(word) for word in text.split()]
    times, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    step = 1e-12
    grid = np.arange(0, 2 * bd.PERIOD, step)
    source = np.interp(grid, times, values)
    node = np.zeros_like(grid)
    for k in range(1, grid.size):
        node[k] = node[k - 1] + (source[k - 1] - node[k - 1]) * step / settle
    edge = bd.PERIOD + bd.CLOCK_DELAY
    assert np.interp(edge, grid, node) == pytest.approx(0.01, rel=0.01)


def test_default_step_follows_the_bench_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TRAN_STEP", raising=False)
    assert bd.default_step_ps() == pytest.approx(200.0)
    monkeypatch.setenv("SIGNOFF_TRAN_STEP", "1e-10")
    assert bd.default_step_ps() == pytest.approx(100.0)


def flip_at(trip):
    """A staircase stand-in whose comparator decides p above trip and n below it."""
    def staircase(conditions, name, inputs, code, common=0.9, warmup=0):
        return [bd.Cycle(0.0, v, 1e-10, "p" if v > trip else "n", "p" if v > trip else "n") for v in inputs]
    return staircase


@pytest.mark.parametrize("span", [48e-3, 32e-3])
@pytest.mark.parametrize("trip", [-13.3e-3, 4.1e-3, 0.02e-3])
def test_find_trip_brackets_a_known_flip(monkeypatch, trip, span):
    print(f"bisecting a flip at {trip * 1e3:.2f} mV within {span * 1e3:.0f} mV")
    monkeypatch.setattr(bd, "staircase", flip_at(trip))
    found, history = bd.find_trip(None, span=span, points=7, passes=3)
    assert len(history) == 21
    assert abs(found - trip) <= span / 3 / 64 / 2


def test_find_trip_fails_outside_its_span(monkeypatch):
    print("bisecting a flip beyond the span")
    monkeypatch.setattr(bd, "staircase", flip_at(60e-3))
    with pytest.raises(bd.MeasureError):
        bd.find_trip(None, span=48e-3, points=7, passes=3)
