"""Model run from a parameter file"""

import sys
import time

from model import converter
from model.evaluate import evaluate
from model.errors import ModelError


def run(path):
    start = time.process_time()
    params = converter.load_parameters(path)
    print(f"parameters from {path}" + (f" ({params.source})" if params.source else ""))
    result = evaluate(params)
    picked, linearity = result.trim, result.linearity

    dnl, dnl_code = linearity.largest_dnl()
    inl, inl_code = linearity.largest_inl()
    print(f"sndr_db = {result.sndr_db:.2f} (model)")
    print(f"dnl_max_lsb = {abs(dnl):.3f} (model, end-point, noiseless)")
    print(f"inl_max_lsb = {abs(inl):.3f} (model, end-point, noiseless)")
    print(f"code = {picked.code} (model)")
    print(f"boundary_mv = {picked.half_width_v * 1e3:.3f} (model)")
    print(f"flag_rate = {picked.rate:.4f} (model)")
    print(f"noise_mv = {params.noise_rms_v * 1e3:.3f} (model, estimate from .noise)")
    print(f"largest DNL {dnl:+.3f} LSB at code {dnl_code}, largest INL {inl:+.3f} LSB"
          f" at the transition into code {inl_code}, end-point LSB {linearity.lsb_v * 1e3:.4f} mV")
    print("flag rate by trim code: " + " ".join(f"{rate:.3f}" for rate in picked.rates))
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
