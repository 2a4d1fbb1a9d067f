"""Deadline trim"""

from dataclasses import dataclass

import numpy as np

from model import converter, dac
from model.errors import ModelError
from model.parameters import TRIM_CODES
from model.sampler import pedestal
from model.timing import half_width

TARGET_RATE = 0.5
INPUT_STREAM = 2


@dataclass(frozen=True)
class Trim:
    code: int
    half_width_v: float
    rate: float
    rates: np.ndarray


def flag_rate(codes):
    """Share of conversions that end on a middle level (odd codes)."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ModelError("no codes to count")
    return float(np.mean(codes % 2 == 1))


def pick_code(rates, target=TARGET_RATE):
    """Trim code whose flag rate is closest to target; the lower code wins a tie."""
    rates = np.asarray(rates, dtype=float)
    if rates.ndim != 1 or rates.size == 0:
        raise ModelError("no flag rates to pick from")
    if not np.all(np.isfinite(rates)) or np.any(rates < 0) or np.any(rates > 1):
        raise ModelError("flag rates must lie within 0 to 1")
    return int(np.argmin(np.abs(rates - target)))


def trim_inputs(params):
    """Seeded inputs spread uniformly over the full scale, plus and minus vref."""
    rng = np.random.default_rng([params.seed, INPUT_STREAM])
    return rng.uniform(-params.vref_v, params.vref_v, params.trim_inputs)


def band_half_width(params, code):
    """b(code) at the common mode that the top plates hold at zero input."""
    return float(np.mean(band_edges(params, code)))


def band_edges(params, code):
    """Half-widths below and above voff at code, at the zero-input common mode."""
    common = params.common_v + float(pedestal(params, np.zeros(1)).mean())
    tau, td = converter.comparator(params, common)
    skew = float(converter.skew(params, common))
    below = half_width(params.deadline_s[code], params.setup(code, above=False), tau, td + skew / 2)
    above = half_width(params.deadline_s[code], params.setup(code), tau, td - skew / 2)
    return float(below), float(above)


def run_trim(params, array=None):
    """Flag rate of every trim code under the same seeded inputs, and the code picked."""
    if array is None:
        array = dac.draw_array(params)
    held = converter.held_dc(params, array, trim_inputs(params))
    rates = np.zeros(TRIM_CODES)
    for code in range(TRIM_CODES):
        rng = None
        if params.noise_rms_v > 0:
            rng = np.random.default_rng([params.seed, converter.NOISE_STREAM, code])
        rates[code] = flag_rate(converter.decide(params, array, held, code, rng))
    code = pick_code(rates)
    return Trim(code, band_half_width(params, code), float(rates[code]), rates)
