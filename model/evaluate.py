"""Trim, static transfer and spectrum of one parameter set"""

from dataclasses import dataclass

from measure.spectrum import coherent_cycles
from model import converter, dac, metrics, trim


@dataclass
class Result:
    trim: trim.Trim
    linearity: metrics.Linearity
    sndr_db: float
    cycles: int
    frequency_hz: float
    codes: object


def evaluate(params, report=print):
    """Trim the deadline, then take DNL and INL and a coherent sine at the picked code."""
    array = dac.draw_array(params)

    # trim the deadline
    report(f"trimming over {params.trim_inputs} seeded inputs per code")
    picked = trim.run_trim(params, array)

    # static transfer at the trimmed code
    report(f"finding the transitions at code {picked.code}, noiseless")
    levels = metrics.transition_levels(
        lambda vdiff: converter.convert(params, picked.code, vdiff=vdiff, array=array, noise=False))
    linearity = metrics.linearity(levels)

    # coherent sine at the trimmed code
    cycles = coherent_cycles(params.record)
    frequency = cycles * params.sample_rate_hz / params.record
    report(f"converting {params.record} samples of a {params.sine_amplitude_v:g} V peak sine"
           f" at {frequency / 1e6:.4f} MHz ({cycles} cycles)")
    sine = converter.Sine(params.sine_amplitude_v, frequency, params.sine_phase_rad)
    codes = converter.convert(params, picked.code, sine=sine, count=params.record, array=array)
    return Result(picked, linearity, metrics.sndr_db(codes, cycles), cycles, frequency, codes)
