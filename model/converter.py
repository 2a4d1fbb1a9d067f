"""SAR conversion with a tri-level comparator"""

from dataclasses import dataclass

import numpy as np

from model import dac, sampler
from model.errors import ModelError
from model.parameters import GROUPS, TRIM_CODES, Parameters, load_parameters
from model.timing import decision_time, side_td

__all__ = ["Parameters", "Sine", "comparator", "convert", "decide", "held_dc", "held_sine",
           "load_parameters"]

STEPS = GROUPS + 1
NOISE_STREAM = 1
WEIGHTS = 2 ** np.arange(STEPS, 0, -1)


@dataclass(frozen=True)
class Sine:
    amplitude_v: float
    frequency_hz: float
    phase_rad: float = 0.0


def comparator(params, common):
    """tau and td at each comparison's common mode; the end values hold beyond the table."""
    tau = np.interp(common, params.comparator_common_v, params.tau_s)
    td = np.interp(common, params.comparator_common_v, params.td_s)
    return tau, td


def skew(params, common):
    """Difference of td below and above voff at each comparison's common mode."""
    if not params.skew_s:
        return np.zeros_like(np.asarray(common, dtype=float))
    return np.interp(common, params.comparator_common_v, params.skew_s)


def held_dc(params, array, vdiff):
    """Held top plates of DC inputs at common_v, each conversion following one of the same input."""
    vdiff = _inputs(vdiff)
    count = vdiff.size

    def legs(_):
        return np.stack([params.common_v + vdiff / 2, params.common_v - vdiff / 2])

    return sampler.hold(params, array.sides, legs, np.zeros(count), np.arange(count))


def held_sine(params, array, sine, count):
    """Held top plates of a sine sampled at sample_rate_hz, the record taken as periodic."""
    if count < 1:
        raise ModelError("a sine record needs at least one conversion")
    if not sine.amplitude_v >= 0 or not sine.frequency_hz >= 0:
        raise ModelError("the sine needs a non-negative amplitude and frequency")

    def legs(t):
        half = sine.amplitude_v / 2 * np.sin(2 * np.pi * sine.frequency_hz * t + sine.phase_rad)
        return np.stack([params.common_v + half, params.common_v - half])

    times = np.arange(count) / params.sample_rate_hz
    return sampler.hold(params, array.sides, legs, times, np.roll(np.arange(count), 1))


def decide(params, array, held, code, rng=None):
    """Codes of conversions from their held top plates, at trim code code.

    rng draws the comparator's input-referred noise, one value for every
    conversion at every comparison; without rng the comparator is noiseless.
    """
    if not 0 <= code < TRIM_CODES:
        raise ModelError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    top = np.array(held, dtype=float)
    count = top.shape[1]
    bottom = dac.track_state(params, count)
    limit_above = params.deadline_s[code] - params.setup(code)
    limit_below = params.deadline_s[code] - params.setup(code, above=False)
    bits = np.zeros((count, STEPS), dtype=int)
    lsb = np.zeros(count, dtype=int)
    active = np.ones(count, dtype=bool)

    for step in range(1, STEPS + 1):
        # compare the residue against the deadline
        residue = top[dac.P] - top[dac.N]
        if rng is not None:
            residue = residue + params.noise_rms_v * rng.standard_normal(count)
        common = top.mean(axis=0)
        tau, td = comparator(params, common)
        td = side_td(residue, params.offset_v, td, skew(params, common))
        limit = np.where(residue > params.offset_v, limit_above, limit_below)
        late = decision_time(residue, tau, params.offset_v, td) > limit
        bit = residue > params.offset_v

        # end the frame on a timeout: this bit 0, later bits 1, LSB 1
        ended = active & late
        bits[ended, step - 1] = 0
        bits[ended, step:] = 1
        lsb[ended] = 1
        active &= ~late
        bits[active, step - 1] = bit[active]

        # switch the DAC on the decided conversions
        if step <= GROUPS:
            switched = dac.switch(bottom, step, bit, params.vref_v)
            switched = np.where(active[None, :, None], switched, bottom)
            top += dac.top_plate_step(array, bottom, switched)
            bottom = switched

    return bits @ WEIGHTS + lsb


def convert(params, code, vdiff=None, sine=None, count=None, array=None, noise=True):
    """Codes of DC differential inputs (vdiff, V) or of count samples of a sine, at trim code code.

    array defaults to the draw of params.seed, and the comparator's noise to
    the seeded stream of this code.
    """
    if (vdiff is None) == (sine is None):
        raise ModelError("give either DC inputs or a sine")
    if array is None:
        array = dac.draw_array(params)
    if sine is None:
        held = held_dc(params, array, vdiff)
    else:
        held = held_sine(params, array, sine, count or params.record)
    rng = None
    if noise and params.noise_rms_v > 0:
        rng = np.random.default_rng([params.seed, NOISE_STREAM, code])
    codes = decide(params, array, held, code, rng)
    return codes.reshape(np.shape(vdiff)) if sine is None else codes


def _inputs(vdiff):
    values = np.asarray(vdiff, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("DC inputs must be finite and at least one")
    return values
