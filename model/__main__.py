"""Model run from a parameter file"""

import sys
import time

from measure.spectrum import coherent_cycles
from model import converter, dac, metrics, trim
from model.errors import ModelError


def run(path):
    start = time.process_time()
    params = converter.load_parameters(path)
    print(f"parameters from {path}" + (f" ({params.source})" if params.source else ""))
    array = dac.draw_array(params)

    # trim the deadline
    print(f"trimming over {params.trim_inputs} seeded inputs per code")
    result = trim.run_trim(params, array)

    # static transfer at the trimmed code
    print(f"finding the transitions at code {result.code}, noiseless")
    levels = metrics.transition_levels(
        lambda vdiff: converter.convert(params, result.code, vdiff=vdiff, array=array, noise=False))
    linearity = metrics.linearity(levels)

    # coherent sine at the trimmed code
    cycles = coherent_cycles(params.record)
    frequency = cycles * params.sample_rate_hz / params.record
    print(f"converting {params.record} samples of a {params.sine_amplitude_v:g} V peak sine"
          f" at {frequency / 1e6:.4f} MHz ({cycles} cycles)")
    sine = converter.Sine(params.sine_amplitude_v, frequency, params.sine_phase_rad)
    codes = converter.convert(params, result.code, sine=sine, count=params.record, array=array)
    sndr = metrics.sndr_db(codes, cycles)

    dnl, dnl_code = linearity.largest_dnl()
    inl, inl_code = linearity.largest_inl()
    print(f"sndr_db = {sndr:.2f} (model)")
    print(f"dnl_max_lsb = {abs(dnl):.3f} (model, end-point, noiseless)")
    print(f"inl_max_lsb = {abs(inl):.3f} (model, end-point, noiseless)")
    print(f"code = {result.code} (model)")
    print(f"boundary_mv = {result.half_width_v * 1e3:.3f} (model)")
    print(f"flag_rate = {result.rate:.4f} (model)")
    print(f"noise_mv = {params.noise_rms_v * 1e3:.3f} (model, estimate from .noise)")
    print(f"largest DNL {dnl:+.3f} LSB at code {dnl_code}, largest INL {inl:+.3f} LSB"
          f" at the transition into code {inl_code}, end-point LSB {linearity.lsb_v * 1e3:.4f} mV")
    print("flag rate by trim code: " + " ".join(f"{rate:.3f}" for rate in result.rates))
    print(f"model run took {time.process_time() - start:.1f} s of processor time")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model PARAMS.json", file=sys.stderr)
        return 2
    try:
        run(argv[1])
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
