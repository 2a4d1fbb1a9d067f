#!/usr/bin/env python3
"""Trim search on the core"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import boundary as bd  # noqa: E402

CODES = list(range(32))
WINDOW = (2.3, 7.0)
TARGET = 2 * bd.TARGET_MV * 1e-3
TIMING_OFFSETS = [-24e-3, -10e-3, -5e-3, -2.5e-3, -1.2e-3, -0.6e-3, 0.6e-3, 1.2e-3, 2.5e-3, 5e-3, 10e-3, 24e-3]
RESOLUTION = 0.15e-3
COARSE = 0.1
NEIGHBOUR = 0.2
COMMON_RESOLUTION = 0.25e-3

# The detector needs outp well ahead of dl, and later comparisons see a shorter
# deadline than the first, so the band is about this much wider than the fit
# alone predicts. It only places the first ladder.
PRIOR = 2.0
MARGIN = 0.05
COMMON_MODES = {
    0.85: (bd.COMMON_LADDER, 0.1),
    0.89: (bd.NEAR_LADDER, 0.05),
    0.91: (bd.NEAR_LADDER, 0.05),
    0.95: (bd.COMMON_LADDER, 0.1),
}


def fixed_code():
    """Code held by a drift run (bench parameter fixed_code), or None to search."""
    value = os.environ.get("SIGNOFF_FIXED_CODE")
    return None if value is None else int(float(value))


def mismatch_sample():
    """True in a mismatch sample, whose only row reads in_window; the nominal run has no seed."""
    return bool(os.environ.get("SIGNOFF_SEED", "").strip())


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=bd.default_step_ps(), help="largest time step of the transients")
    parser.add_argument("--code", type=int, default=fixed_code(), help="measure at this code instead of searching")
    parser.add_argument("--band-only", action="store_true", default=mismatch_sample(),
                        help="refine the band at 0.9 V alone and leave out the other common modes")
    args = parser.parse_args()
    if args.code is not None and not 0 <= args.code <= 31:
        raise bd.MeasureError(f"code {args.code} is outside 0 to 31")
    began = time.time()
    conditions = bd.Conditions.from_environment(args.step_ps * 1e-12)

    # sweep the deadline over every code
    progress("sweeping the deadline over 32 codes")
    delays = bd.sweep_delays(conditions, CODES)
    progress("deadline %.0f ps at code 0 to %.0f ps at code 31" % (delays[0] * 1e12, delays[31] * 1e12))

    # bisect the trip point at the longest deadline
    progress("bisecting the trip point at code 31")
    trip, _ = bd.find_trip(conditions, code=31, span=32e-3, points=7)
    progress("trip point %.3f mV" % (trip * 1e3))

    # time decisions against input
    progress("timing decisions at code 31")
    cycles = bd.staircase(conditions, "timing", [trip + v for v in TIMING_OFFSETS], 31, warmup=0)
    decided = [(c.vdiff, c.decision_time) for c in cycles if c.side]
    tau, voff, td = bd.fit_decision_time(*zip(*decided))
    progress("tau %.1f ps, voff %.3f mV, td %.0f ps" % (tau * 1e12, voff * 1e3, td * 1e12))

    # predict widths from the fit, then correct them by each measured band
    predicted = {code: PRIOR * 2 * math.exp((td - delay) / tau) for code, delay in delays.items()}
    code, ladder, relative = bd.pick_code(predicted), bd.WIDE_LADDER, COARSE
    if args.code is not None:
        code = args.code
        progress("holding code %d" % code)
    widths, histories, seen = {}, {}, {}
    for attempt in range(4):
        progress("measuring the band at code %d" % code)
        bands, found, seen[code] = bd.measure_bands(
            conditions, code, trip, {0.9: (predicted[code] / 2, ladder, RESOLUTION, relative)}, name=f"band{code}_")
        histories[code] = found[0.9]
        below, above, _, _ = bands[0.9]
        widths[code] = below + above
        progress("code %d: %.3f mV below, %.3f mV above" % (code, below * 1e3, above * 1e3))
        scale = widths[code] / predicted[code]
        predicted = {c: w * scale for c, w in predicted.items()}
        if args.code is not None:
            break

        # go to the predicted code, else to the neighbour across the target
        # unless its predicted band is clearly the worse pick
        best = bd.pick_code(predicted)
        if best == code:
            best = code + (1 if widths[code] > TARGET else -1)
            if 0 <= best <= 31 and abs(predicted[best] - TARGET) > abs(widths[code] - TARGET) + MARGIN * TARGET:
                progress("code %d predicted at %.3f mV, not measured" % (best, predicted[best] * 1e3))
                break
        if best in widths or not 0 <= best <= 31:
            break
        code, ladder, relative = best, bd.NARROW_LADDER, NEIGHBOUR
    chosen = bd.pick_code(widths)

    # refine the chosen band and move the common mode, in the same staircases
    half = widths[chosen] / 2
    series = {}
    if args.band_only:
        progress("refining the band at code %d" % chosen)
    else:
        progress("refining the band at code %d and moving the common mode" % chosen)
        series = {common: (half, ladder, COMMON_RESOLUTION, relative)
                  for common, (ladder, relative) in COMMON_MODES.items()}
    series[0.9] = (half, bd.NARROW_LADDER, RESOLUTION, 0.0)
    bands, _, more = bd.measure_bands(conditions, chosen, trip, series, name="common", points=3, passes=2,
                                      histories={0.9: histories[chosen]})
    below, above, below_bracket, above_bracket = bands[0.9]
    seen[chosen] += more
    spreads = {common: (low + high) / 2 for common, (low, high, _, _) in bands.items()}

    step_tau, nonmonotonic = bd.step_figures(delays, tau)
    inside = all(WINDOW[0] <= half * 1e3 <= WINDOW[1] for half in (below, above))
    steady = sum(seen[chosen]) / len(seen[chosen])
    progress("done in %.0f s" % (time.time() - began))
    print(f"code = {chosen}")
    print(f"boundary_mv = {below * 1e3:.4f}")
    print(f"boundary_mv = {above * 1e3:.4f}")
    print(f"in_window = {int(inside)}")
    print(f"tau_ps = {tau * 1e12:.2f}")
    print(f"step_tau_max = {step_tau:.4f}")
    print(f"nonmonotonic = {nonmonotonic}")
    if not args.band_only:
        for common in (0.85, 0.95):
            print(f"boundary_cm_mv = {spreads[common] * 1e3:.4f}")
        for common in (0.89, 0.91):
            print(f"boundary_cm10_mv = {spreads[common] * 1e3:.4f}")
    print(f"trip_mv = {trip * 1e3:.4f}")
    print(f"deadline_ps = {delays[chosen] * 1e12:.1f}")
    print(f"deadline_steady_ps = {steady * 1e12:.1f}")
    print(f"resolution_mv = {max(below_bracket, above_bracket) * 1e3:.4f}")
    print(f"search_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except bd.MeasureError as error:
        print(f"trim: failed, {error}", file=sys.stderr)
        sys.exit(1)
