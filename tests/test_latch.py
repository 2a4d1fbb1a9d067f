"""Tests of the detector hold, wrong-side and clear measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import boundary as bd
from measure import latch

CASES = Path(__file__).parent / "cases"
VDD = 1.8
STEP = 2e-12
PERIOD = 10e-9
RISE = 1e-9
FALL = 6e-9
CLEAR = (1.1e-9, 1.4e-9)


def pulse(time, start, stop, edge=50e-12):
    """0 to 1 between start and stop with linear edges centred on them."""
    up = np.clip((time - start) / edge + 0.5, 0, 1)
    down = np.clip((time - stop) / edge + 0.5, 0, 1)
    return up - down


def cycle_waves(sides, back=None):
    """Waveforms of cycles whose decision is p, n or t, held to the next clear pulse.

    A captured node returns at the start of the next clear pulse, or, where
    back maps the next cycle to a time, crosses 90 % of vdd that long after
    that cycle's rising clock edge.
    """
    cycles = len(sides)
    time = np.arange(0, cycles * PERIOD, STEP)
    waves = {name: np.zeros_like(time) for name in latch.NAMES}
    waves["time"] = time
    waves["qp"][:] = VDD
    waves["qn"][:] = VDD
    waves["clrb"][:] = VDD
    for k, side in enumerate(sides):
        start = k * PERIOD
        waves["clkc"] += VDD * pulse(time, start + RISE, start + FALL)
        waves["clrb"] -= VDD * pulse(time, start + CLEAR[0], start + CLEAR[1])
        held = pulse(time, start + 2e-9, start + PERIOD + 1.2e-9)
        if side == "t":
            waves["md"] += VDD * held
            continue
        node = "qp" if side == "p" else "qn"
        waves["dp" if side == "p" else "dn"] += VDD * held
        waves[node] -= VDD * pulse(time, start + 2e-9, start + PERIOD + CLEAR[0])
        if back and k + 1 in back:
            t90 = start + PERIOD + RISE + back[k + 1]
            late = (time > start + 2e-9) & (time < t90 + 1e-9)
            ramp = np.clip(0.9 + (time[late] - t90) / 100e-12, 0, 1)
            waves[node][late] = np.minimum(waves[node][late], VDD * ramp)
    return waves


def test_clock_edges_known():
    waves = cycle_waves("ttt")
    edges = latch.clock_edges(waves, VDD)
    assert len(edges) == 3
    assert edges[1][0] == pytest.approx(PERIOD + RISE, abs=2e-12)
    assert edges[1][1] == pytest.approx(PERIOD + FALL, abs=2e-12)


def test_clock_edges_need_two_pulses():
    waves = cycle_waves("t")
    with pytest.raises(bd.MeasureError):
        latch.clock_edges(waves, VDD)


def test_hold_counts_timeouts_that_hold():
    waves = cycle_waves("tptt")
    assert latch.hold_violations(waves, VDD, [0, 2]) == 0

    # a decided cycle is not a held timeout
    assert latch.hold_violations(waves, VDD, [1]) == 1


def test_hold_sees_a_glitch_of_either_output():
    for name, level in (("dp", 0.3), ("dn", 0.3), ("md", 1.3)):
        waves = cycle_waves("ttt")
        at = (waves["time"] > PERIOD + 7e-9) & (waves["time"] < PERIOD + 7.2e-9)
        waves[name][at] = level
        assert latch.hold_violations(waves, VDD, [0, 1]) == 1, name


def test_hold_ignores_the_time_before_the_sampling_edge():
    for name, level in (("dp", 0.5), ("md", 0.5)):
        waves = cycle_waves("ttt")
        at = (waves["time"] > PERIOD + 3e-9) & (waves["time"] < PERIOD + 3.2e-9)
        waves[name][at] = level
        assert latch.hold_violations(waves, VDD, [1]) == 0, name


def test_hold_ends_at_the_next_rising_edge():
    waves = cycle_waves("ttt")
    time = waves["time"]
    for offset, count in ((100e-12, 0), (-100e-12, 1)):
        md = waves["md"].copy()
        waves["md"] = np.where(time > 2 * PERIOD + RISE + offset, 0.0, md)
        assert latch.hold_violations(waves, VDD, [1]) == count, offset
        waves["md"] = md


def test_hold_needs_a_following_pulse():
    waves = cycle_waves("ttt")
    with pytest.raises(bd.MeasureError):
        latch.hold_violations(waves, VDD, [2])


def test_wrong_side_follows_the_sign():
    waves = cycle_waves("tpttnt")
    assert latch.wrong_side_cycles(waves, VDD, {1: 1, 4: -1}) == 0
    assert latch.wrong_side_cycles(waves, VDD, {1: -1, 4: 1}) == 2
    assert latch.wrong_side_cycles(waves, VDD, {1: -1, 4: -1}) == 1


def test_wrong_side_needs_that_side_low_at_the_start():
    waves = cycle_waves("tpnt")
    with pytest.raises(bd.MeasureError):
        latch.wrong_side_cycles(waves, VDD, {2: -1})


def test_wrong_side_catches_a_small_rise():
    waves = cycle_waves("ttt")
    at = (waves["time"] > PERIOD + 2e-9) & (waves["time"] < PERIOD + 2.1e-9)
    waves["dn"][at] = 0.2
    assert latch.wrong_side_cycles(waves, VDD, {1: 1}) == 1
    waves["dn"][at] = 0.15
    assert latch.wrong_side_cycles(waves, VDD, {1: 1}) == 0


def test_wrong_side_rejects_a_bad_sign():
    waves = cycle_waves("ttt")
    with pytest.raises(bd.MeasureError):
        latch.wrong_side_cycles(waves, VDD, {1: 0})


def test_reset_margin_known():
    waves = cycle_waves("ptt", back={1: 200e-12})
    margins = latch.reset_margins(waves, VDD)
    assert [(cycle, node) for cycle, node, _ in margins] == [(1, "qp")]
    assert margins[0][2] == pytest.approx(CLEAR[1] - RISE - 200e-12, abs=3e-12)


def test_reset_margin_negative_when_late():
    waves = cycle_waves("ntt", back={1: 550e-12})
    (cycle, node, margin), = latch.reset_margins(waves, VDD)
    assert node == "qn"
    assert margin == pytest.approx(CLEAR[1] - RISE - 550e-12, abs=3e-12)
    assert margin < 0


def test_worst_margin_in_both_orders():
    early = cycle_waves("ptntt", back={1: 150e-12, 3: 300e-12})
    late = cycle_waves("ptntt", back={1: 300e-12, 3: 150e-12})
    for waves in (early, late):
        worst = latch.worst_margin(latch.reset_margins(waves, VDD))
        assert worst == pytest.approx(CLEAR[1] - RISE - 300e-12, abs=3e-12)


def test_worst_margin_needs_both_sides():
    waves = cycle_waves("ptt", back={1: 200e-12})
    with pytest.raises(bd.MeasureError):
        latch.worst_margin(latch.reset_margins(waves, VDD))


def test_reset_needs_a_clear_pulse():
    waves = cycle_waves("ptt")
    waves["clrb"][:] = VDD
    with pytest.raises(bd.MeasureError):
        latch.reset_margins(waves, VDD)


def test_missing_or_broken_signal_fails():
    waves = cycle_waves("ttt")
    del waves["clrb"]
    with pytest.raises(bd.MeasureError):
        latch.reset_margins(waves, VDD)
    waves = cycle_waves("ttt")
    waves["md"][10] = math.nan
    with pytest.raises(bd.MeasureError):
        latch.hold_violations(waves, VDD, [0])


@pytest.mark.parametrize("name", ["boundary_waves.txt", "boundary_garbled.txt", "short_waveform.txt"])
def test_files_without_the_latch_columns_fail(name):
    with pytest.raises(bd.MeasureError):
        bd.read_wrdata(CASES / name, bd.WAVE_NAMES + ["clrb", "qp", "qn"])
