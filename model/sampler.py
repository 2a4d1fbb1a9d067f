"""Top-plate sampler"""

import math

import numpy as np

from model.errors import ModelError

PASSES = 20
TOLERANCE = 1e-9


def switch_resistance(params, v):
    """Ron of the switch at the side's voltage; the end values hold beyond the table."""
    return np.interp(v, params.ron_side_v, params.ron_ohm)


def pedestal(params, vdiff):
    """Step of each top plate at the sampling edge, shape (2, count).

    The p side takes the common part plus half the differential part, the n
    side the common part less half of it.
    """
    common = np.interp(vdiff, params.pedestal_input_v, params.pedestal_common_v)
    diff = np.interp(vdiff, params.pedestal_input_v, params.pedestal_diff_v)
    return np.stack([common + diff / 2, common - diff / 2])


def track(params, sides, start, legs, sample_times):
    """Integrate C dv/dt = (vin - v) / (Rs + Ron(v)) over the tracking window of each conversion.

    start is each top plate at the start of tracking, shape (2, count), and
    legs(t) the input legs, shape (2, count), at times t of shape (count,).
    """
    capacitance = np.asarray(sides, dtype=float)[:, None]
    fastest = (params.source_ohm + min(params.ron_ohm)) * float(capacitance.min())
    if fastest == 0:
        return legs(sample_times)

    # keep RK4 well inside its stable step
    steps = max(params.tracking_steps, math.ceil(2 * params.tracking_s / fastest))
    if steps > 100 * params.tracking_steps:
        raise ModelError(f"tracking time constant {fastest:.3g} s is too short for the tracking window")
    dt = params.tracking_s / steps

    def slope(t, v):
        return (legs(t) - v) / ((params.source_ohm + switch_resistance(params, v)) * capacitance)

    t = sample_times - params.tracking_s
    v = np.array(start, dtype=float)
    for _ in range(steps):
        k1 = slope(t, v)
        k2 = slope(t + dt / 2, v + dt / 2 * k1)
        k3 = slope(t + dt / 2, v + dt / 2 * k2)
        k4 = slope(t + dt, v + dt * k3)
        v = v + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t = t + dt
    return v


def hold(params, sides, legs, sample_times, previous):
    """Held top plates, shape (2, count), each tracking from the plate that conversion previous[i] held.

    Every conversion returns its bottom plates to the tracking state as
    tracking restarts, and the charge on the floating top plate brings it back
    to the value it held. The coupled frames are solved by repeated passes,
    each of which shrinks the error by the tracking's settling factor.
    """
    sampled = legs(sample_times)
    steps = pedestal(params, sampled[0] - sampled[1])

    # start from the inputs the previous conversions saw
    start = sampled[:, previous]
    for _ in range(PASSES):
        held = track(params, sides, start, legs, sample_times) + steps
        following = held[:, previous]
        if np.max(np.abs(following - start), initial=0.0) < TOLERANCE:
            return held
        start = following
    raise ModelError(f"the held values do not settle in {PASSES} passes")
