"""Detector hold, wrong-side and clear figures"""

import math

import numpy as np

from measure.boundary import MeasureError, crossing

LOW = 0.1
HIGH = 0.9
NAMES = ("clkc", "dp", "dn", "md", "clrb", "qp", "qn")


def check_waves(waves, names=NAMES):
    """Every signal present, finite and as long as the time axis."""
    if "time" not in waves:
        raise MeasureError("the waveforms have no time axis")
    for name in names:
        if name not in waves:
            raise MeasureError(f"the waveforms have no {name}")
        if len(waves[name]) != len(waves["time"]) or not np.all(np.isfinite(waves[name])):
            raise MeasureError(f"{name} is not a finite waveform on the time axis")


def clock_edges(waves, vdd):
    """(rise, fall) of clkc through vdd/2 in every whole clock pulse."""
    time, clock = waves["time"], waves["clkc"]
    edges, start = [], time[0]
    while True:
        rise = crossing(time, clock, vdd / 2, start, time[-1])
        if math.isnan(rise):
            break
        fall = crossing(time, clock, vdd / 2, rise, time[-1], rising=False)
        if math.isnan(fall):
            break
        edges.append((rise, fall))
        start = fall
    if len(edges) < 2:
        raise MeasureError("clkc gives fewer than two whole pulses")
    return edges


def span(waves, name, start, stop):
    """Values of one signal in [start, stop], interpolated at both ends."""
    time = waves["time"]
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, waves[name])
    return np.concatenate([ends, waves[name][inside]])


def next_rise(edges, cycle):
    if cycle + 1 >= len(edges):
        raise MeasureError(f"cycle {cycle} has no following clock pulse")
    return edges[cycle + 1][0]


def hold_violations(waves, vdd, cycles):
    """Cycles in which md falls below 90 % or dp or dn rises above 10 % of vdd
    between the falling clock edge and the next rising one."""
    check_waves(waves)
    edges = clock_edges(waves, vdd)
    count = 0
    for cycle in cycles:
        start, stop = edges[cycle][1], next_rise(edges, cycle)
        if (span(waves, "md", start, stop).min() < HIGH * vdd or span(waves, "dp", start, stop).max() > LOW * vdd
                or span(waves, "dn", start, stop).max() > LOW * vdd):
            count += 1
    return count


def wrong_side_cycles(waves, vdd, signs):
    """Cycles in which the output of the side opposite the input's sign rises
    above 10 % of vdd between the cycle's rising clock edge and the next.

    signs maps a cycle to +1 (input above the trip point, so dn is wrong) or -1.
    The wrong side must be low at the rising edge, so a cycle must not follow
    a decision of the other sign, which is held until the clear pulse.
    """
    check_waves(waves)
    edges = clock_edges(waves, vdd)
    count = 0
    for cycle, sign in signs.items():
        if sign not in (1, -1):
            raise MeasureError(f"cycle {cycle} has sign {sign}, not +1 or -1")
        wrong = "dn" if sign > 0 else "dp"
        rise = edges[cycle][0]
        if float(np.interp(rise, waves["time"], waves[wrong])) > LOW * vdd:
            raise MeasureError(f"cycle {cycle} starts with {wrong} held high from the cycle before")
        if span(waves, wrong, rise, next_rise(edges, cycle)).max() > LOW * vdd:
            count += 1
    return count


def reset_margins(waves, vdd):
    """Clear margins after every captured decision: (cycle, node, seconds).

    A node (qp or qn) low at a falling clock edge must be back above 90 % of
    vdd before clrb rises back through vdd/2 at the end of the next cycle's
    clear pulse. The margin is the time between the two, negative when the
    node is late. A node that does not come back before the following rising
    edge gets the clear pulse's end less that edge.
    """
    check_waves(waves)
    time = waves["time"]
    edges = clock_edges(waves, vdd)
    margins = []
    for cycle in range(1, len(edges)):
        rise = edges[cycle][0]
        stop = edges[cycle + 1][0] if cycle + 1 < len(edges) else time[-1]
        for node in ("qp", "qn"):
            held = float(np.interp(edges[cycle - 1][1], time, waves[node]))
            if held > LOW * vdd:
                continue
            start = crossing(time, waves["clrb"], vdd / 2, edges[cycle - 1][1], stop, rising=False)
            end = crossing(time, waves["clrb"], vdd / 2, start, stop) if not math.isnan(start) else math.nan
            if math.isnan(end):
                raise MeasureError(f"no clear pulse in cycle {cycle}")
            back = crossing(time, waves[node], HIGH * vdd, min(start, rise), stop)
            margins.append((cycle, node, end - (stop if math.isnan(back) else back)))
    return margins


def worst_margin(margins, sides=("qp", "qn")):
    """Least margin, which must include an event on each side."""
    for side in sides:
        if not any(node == side for _, node, _ in margins):
            raise MeasureError(f"no captured decision on {side} to clear")
    return min(margin for _, _, margin in margins)
