"""Comparator decision time"""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from model.errors import ModelError

MIN_POINTS = 4


def decision_time(v, tau, voff, td):
    """T(v) = -tau ln|v - voff| + td, infinite at v = voff."""
    with np.errstate(divide="ignore"):
        return -tau * np.log(np.abs(np.asarray(v, dtype=float) - voff)) + td


def side_td(v, voff, td, skew):
    """td of each side: the decision above voff comes skew/2 earlier, the one below skew/2 later."""
    return td - np.sign(np.asarray(v, dtype=float) - voff) * skew / 2


def half_width(deadline, setup, tau, td):
    """Half-width of the middle band about voff, exp((td - deadline + setup) / tau)."""
    return np.exp((td - np.asarray(deadline, dtype=float) + setup) / tau)


def fit_decision_time(vdiff, decision):
    """Fit T(v) = -tau ln|v - voff| + td; returns tau, voff, td (s, V, s)."""
    v = np.asarray(vdiff, dtype=float) * 1e3
    t = np.asarray(decision, dtype=float) * 1e12
    keep = np.isfinite(v) & np.isfinite(t)
    v, t = v[keep], t[keep]
    if v.size < MIN_POINTS or not (np.any(v > np.median(v)) and np.any(v < np.median(v))):
        raise ModelError("too few decision times to fit")

    # fit in mV and ps, so the residuals are of order one
    slowest = v[np.argsort(t)[-2:]]
    guess_off = float(np.mean(slowest))
    logs = np.log(np.abs(v - guess_off) + 1e-3)
    guess_tau = max(float(-np.polyfit(logs, t, 1)[0]), 1.0)

    def residual(p):
        tau, off, td = p
        return -tau * np.log(np.abs(v - off) + 1e-6) + td - t

    start = [guess_tau, guess_off, float(np.mean(t + guess_tau * logs))]
    lower = [0.1, float(v.min()), -1e5]
    upper = [1e4, float(v.max()), 1e5]
    fit = least_squares(residual, start, bounds=(lower, upper))
    if not fit.success:
        raise ModelError("decision-time fit failed")
    tau, off, td = fit.x

    # convert td from ln of millivolts back to ln of volts
    return float(tau) * 1e-12, float(off) * 1e-3, float(td - tau * math.log(1e3)) * 1e-12


def fit_decision_time_sides(vdiff, decision):
    """Fit T(v) = -tau ln|v - voff| + td - sign(v - voff) skew / 2; returns tau, voff, td, skew.

    The two sides of a drawn comparator differ in their output stages and
    wiring, which moves td by a few ps between them at the same tau.
    """
    tau, voff, td = fit_decision_time(vdiff, decision)
    v = np.asarray(vdiff, dtype=float) * 1e3
    t = np.asarray(decision, dtype=float) * 1e12
    keep = np.isfinite(v) & np.isfinite(t)
    v, t = v[keep], t[keep]
    if np.sum(v > voff * 1e3) < 2 or np.sum(v < voff * 1e3) < 2:
        raise ModelError("too few decision times on one side to fit")

    def residual(p):
        tau, off, td, skew = p
        return -tau * np.log(np.abs(v - off) + 1e-6) + td - np.sign(v - off) * skew / 2 - t

    start = [tau * 1e12, voff * 1e3, td * 1e12 + tau * 1e12 * math.log(1e3), 0.0]
    lower = [0.1, float(v.min()), -1e5, -1e4]
    upper = [1e4, float(v.max()), 1e5, 1e4]
    fit = least_squares(residual, start, bounds=(lower, upper))
    if not fit.success:
        raise ModelError("decision-time fit failed")
    tau, off, td, skew = fit.x
    return float(tau) * 1e-12, float(off) * 1e-3, float(td - tau * math.log(1e3)) * 1e-12, float(skew) * 1e-12


def read_decision_times(path):
    """Read (vdiff in V, decision time in s) pairs, one a line, '#' starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no decision-time file {path}")
    vdiff, decision = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = [word.strip() for word in text.split(",")]
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path.name} line {number} is not two numbers: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values) or values[1] <= 0:
            raise ModelError(f"{path.name} line {number} is not a voltage and a positive time: {line.strip()!r}")
        vdiff.append(values[0])
        decision.append(values[1])
    if len(vdiff) < MIN_POINTS:
        raise ModelError(f"{path.name} holds {len(vdiff)} decision times, at least {MIN_POINTS} are needed")
    return np.array(vdiff), np.array(decision)
