#!/usr/bin/env python3
"""Decision latch MTBF"""

import argparse
import csv
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.model import detector_setup, split_clock  # noqa: E402
from measure import boundary as bd  # noqa: E402

CLOCK_RATE = 1 / bd.PERIOD
COMPARISON_RATE = 7 * 10e6
YEAR = 365.25 * 24 * 3600
WARMUP = 2
HOLD_CYCLES = 3
SETTLED = (0.1, 0.9)
SEARCH_WINDOW = 100e-12
SEARCH_FLOOR = 2e-15
DELTAS = [2e-15, 20e-15, 0.2e-12, 0.5e-12, 1e-12, 1.5e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8.5e-12, 10e-12,
          12e-12, 14e-12, 20e-12, 40e-12]
FIT_WINDOW = (0.5, 1.0)
WIRE_LOAD = "10f"
TOLERANCE = "reltol=1e-5 trtol=1"
TRIM_PINS = ROOT / "benches/trim_pins.inc"
TABLE_HEADER = "# shift (s), margin (s), settle after dl (s), final side (c captured, m missed, u unresolved)"


def progress(message):
    print(f"mtbf: {message}", file=sys.stderr, flush=True)


@dataclass
class Comparison:
    shift: float
    margin: float
    settle: float
    side: str
    resolve: float = math.nan


@dataclass
class LatchFit:
    tau: float
    margin0: float
    c_captured: float
    c_missed: float
    points: int
    rms: float

    def aperture(self):
        """T0 for margins in s: exp(c / tau) summed over both sides."""
        return math.exp(self.c_captured / self.tau) + math.exp(self.c_missed / self.tau)


def trimmed_code(vdd, path=TRIM_PINS):
    """The converter benches' trim code at this supply, from the rule in trim_pins.inc."""
    text = Path(path).read_text()
    found = re.search(r"trim_code\s*=\s*\{vdd\s*<\s*([0-9.]+)\s*\?\s*(\d+)\s*:\s*vdd\s*>\s*([0-9.]+)\s*\?\s*(\d+)"
                      r"\s*:\s*(\d+)\s*\}", text)
    if not found:
        raise bd.MeasureError(f"no trim_code rule in {Path(path).name}")
    low, low_code, high, high_code, middle = found.groups()
    if vdd < float(low):
        return int(low_code)
    return int(high_code) if vdd > float(high) else int(middle)


# settling of the held decision

def settle_time(time, waves, start, stop, vdd, names=("dp", "dn", "md")):
    """Time after start at which the last of the signals leaves 10 to 90 % of vdd for good.

    Zero when every signal is outside that band from start on, nan when one is
    still inside it at stop.
    """
    low, high = SETTLED[0] * vdd, SETTLED[1] * vdd
    first, last = np.searchsorted(time, start), np.searchsorted(time, stop, side="right")
    if last - first < 2:
        raise bd.MeasureError("no waveform between the deadline and the end of the hold")
    latest = start
    for name in names:
        value = waves[name][first:last]
        if not np.all(np.isfinite(value)):
            raise bd.MeasureError(f"{name} is not finite after the deadline")
        inside = np.nonzero((value > low) & (value < high))[0]
        if inside.size == 0:
            continue
        k = inside[-1]
        if k == value.size - 1:
            return math.nan
        level = high if value[k + 1] >= high else low
        fraction = (level - value[k]) / (value[k + 1] - value[k])
        latest = max(latest, time[first + k] + fraction * (time[first + k + 1] - time[first + k]))
    return latest - start


def final_side(waves, at, vdd):
    """The latch's state at the end of the hold: c captured, m missed, u neither."""
    dp, dn, md = (bd.sample(waves["time"], waves[name], at) for name in ("dp", "dn", "md"))
    low, high = SETTLED[0] * vdd, SETTLED[1] * vdd
    if max(dp, dn) > high and min(dp, dn) < low and md < low:
        return "c"
    if md > high and dp < low and dn < low:
        return "m"
    return "u"


# one comparison with the comparator's clock moved

def clock_points(vdd, shifts):
    """PWL points of one clk pulse a cycle, each moved by its shift, low after the last."""
    points = ["0 0"]
    for k, shift in enumerate(shifts):
        rise = k * bd.PERIOD + bd.CLOCK_DELAY + shift
        fall = rise + bd.EDGE + bd.HIGH_TIME
        points += [f"{rise:.15e} 0", f"{rise + bd.EDGE:.15e} {vdd:.3f}", f"{fall:.15e} {vdd:.3f}",
                   f"{fall + bd.EDGE:.15e} 0"]
    return " ".join(points)


def shifted_comparison(split, name, vdiff, code, shift, gate_cell):
    """Warm-up cycles, then one comparison whose comparator clock is moved by shift.

    clkc comes through the top's clock gate and buffer, and dp, dn and md
    carry the top's wire loads, so dl and the sampling edge keep the
    converter's spacing.
    """
    vdd = split.vdd
    total = WARMUP + 1 + HOLD_CYCLES
    deck, wave = bd.core_deck(split, name, [vdiff] * (WARMUP + 1), code, cycles=total)

    # Stop both clocks after the shifted comparison so that a latch left near
    # metastability settles before the next clear pulse. Every swept point
    # then gives a settle time, even those far past the sampling edge.
    plain = clock_points(vdd, [0.0] * (WARMUP + 1))
    moved = clock_points(vdd, [0.0] * WARMUP + [shift])
    lines, edits = [], 0
    for line in deck.read_text().splitlines():
        if line.startswith("vclk clk0 0 pulse("):
            line = f"vclk clk0 0 pwl({plain})"
            edits += 1
        elif line.startswith("xclkbuf clk 0 0 vdd vdd clkc "):
            lines += [f".include {gate_cell}", "xgate clk vdd 0 0 vdd vdd gclk sky130_fd_sc_hd__dlclkp_1",
                      "cwgclk gclk 0 3f"]
            line = "xclkbuf gclk 0 0 vdd vdd clkc sky130_fd_sc_hd__clkbuf_4"
            edits += 1
        elif line.startswith(".option reltol"):
            lines += [f"vcclk cclk0 0 pwl({moved})", "rcclk cclk0 cclk 50",
                      "xcclkbuf cclk 0 0 vdd vdd xcore.comparator_clock sky130_fd_sc_hd__clkbuf_4",
                      f"cwdp dp 0 {WIRE_LOAD}", f"cwdn dn 0 {WIRE_LOAD}", f"cwmd md 0 {WIRE_LOAD}"]
            line = f".option {TOLERANCE}"
            edits += 1
        lines.append(line)
    if edits != 3:
        raise bd.MeasureError("the core deck's clock or options lines were not found")
    deck.write_text("\n".join(lines) + "\n")
    bd.run_deck(deck)

    # settle after dl, and dl to the sampling edge
    waves = bd.read_wrdata(wave, bd.WAVE_NAMES)
    cycle = bd.analyse_cycles(waves, WARMUP + 1, vdd)[-1]
    if not (math.isfinite(cycle.deadline) and math.isfinite(cycle.decision_time)):
        raise bd.MeasureError(f"{name}: no decision or no deadline in the shifted cycle")
    deadline = cycle.clock_time + cycle.deadline
    sampling = WARMUP * bd.PERIOD + bd.CLOCK_DELAY + bd.EDGE + bd.HIGH_TIME + bd.EDGE / 2
    stop = total * bd.PERIOD - bd.EDGE
    return Comparison(shift, cycle.deadline - cycle.decision_time,
                      settle_time(waves["time"], waves, deadline, stop, vdd),
                      final_side(waves, stop, vdd), sampling - deadline)


def find_threshold(run, guess):
    """Bisect the shift at which the held decision turns from captured to missed."""
    low, high = guess - SEARCH_WINDOW, guess + SEARCH_WINDOW
    results = [run(low), run(high)]
    if results[0].side != "c" or results[1].side != "m":
        raise bd.MeasureError("the search window does not straddle the detector's capture")
    while high - low > SEARCH_FLOOR:
        middle = (low + high) / 2
        result = run(middle)
        results.append(result)
        if result.side == "u":
            break
        if result.side == "c":
            low = middle
        else:
            high = middle
    return (low + high) / 2, results


# settle table

def write_settles(path, comparisons):
    with open(path, "w") as out:
        out.write(TABLE_HEADER + "\n")
        for c in sorted(comparisons, key=lambda c: c.shift):
            out.write(f"{c.shift:.9e},{c.margin:.9e},{c.settle:.9e},{c.side}\n")


def read_settles(path):
    """Comparisons from a settle table; nan settle times are kept as unsettled."""
    path = Path(path)
    if not path.is_file():
        raise bd.MeasureError(f"no settle table {path}")
    comparisons = []
    with open(path) as table:
        for number, row in enumerate(csv.reader(line for line in table if not line.startswith("#")), 1):
            if not row:
                continue
            try:
                shift, margin, settle = (float(word) for word in row[:3])
            except ValueError:
                raise bd.MeasureError(f"{path.name} row {number} is not three numbers and a side") from None
            if len(row) != 4 or row[3] not in ("c", "m", "u") or not (math.isfinite(shift) and math.isfinite(margin)):
                raise bd.MeasureError(f"{path.name} row {number} is not three numbers and a side")
            if not (math.isnan(settle) or 0 <= settle < math.inf):
                raise bd.MeasureError(f"{path.name} row {number} has a negative or infinite settle time")
            comparisons.append(Comparison(shift, margin, settle, row[3]))
    if not comparisons:
        raise bd.MeasureError(f"{path.name} holds no comparison")
    return comparisons


# fit and MTBF

# The MTBF is a transient figure of the extracted core. The fit takes only
# the points that settle between half the resolve time and the resolve time,
# so tau is the latch's just before the sampling edge, and clkc's falling edge,
# which kicks a latch still undecided after it, plays no part. T0 is the
# aperture that the fit gives, exp(c / tau) summed over the captured and the
# missed side, so that T0 exp(-t / tau) is the span of margins still unsettled
# t after dl. The MTBF takes the decisions' arrival as spread evenly over the
# clock period.

def fit_latch(comparisons, resolve, window=FIT_WINDOW):
    """Fit settle = -tau ln|margin - margin0| + c, c apart for each side, to the points settling in window.

    window gives the shortest and longest settle time taken, as shares of the
    resolve time. For a given margin0 the law is linear in tau and the two c,
    so margin0 is searched between the nearest captured and missed points and
    the rest is solved by least squares. Margins and times are in ps inside.
    """
    shortest, longest = window[0] * resolve, window[1] * resolve
    chosen = [c for c in comparisons
              if c.side in ("c", "m") and math.isfinite(c.settle) and shortest <= c.settle <= longest]
    captured = np.array([c.margin for c in chosen if c.side == "c"]) * 1e12
    missed = np.array([c.margin for c in chosen if c.side == "m"]) * 1e12
    if captured.size < 2 or missed.size < 2 or captured.size + missed.size < 5:
        raise bd.MeasureError(f"latch fit: {captured.size} captured and {missed.size} missed points settle within "
                              f"{shortest * 1e9:.2f} to {longest * 1e9:.2f} ns, at least 2 and 2 of 5 are needed")
    if captured.min() <= missed.max():
        raise bd.MeasureError("latch fit: a capture at a smaller margin than a miss")
    margins = np.concatenate([captured, missed])
    settles = np.array([c.settle for c in chosen if c.side == "c"] + [c.settle for c in chosen if c.side == "m"]) * 1e12
    sides = np.concatenate([np.ones(captured.size), np.zeros(missed.size)])

    def solve(margin0):
        design = np.column_stack([-np.log(np.abs(margins - margin0)), sides, 1 - sides])
        terms, _, _, _ = np.linalg.lstsq(design, settles, rcond=None)
        return terms, design @ terms - settles

    # search margin0 inside the gap between the sides
    low, high = missed.max(), captured.min()
    gap = high - low
    found = minimize_scalar(lambda m0: float(np.sum(solve(m0)[1] ** 2)), method="bounded",
                            bounds=(low + 1e-6 * gap, high - 1e-6 * gap), options={"xatol": 1e-9 * gap})
    if not found.success:
        raise bd.MeasureError("latch fit: the search for margin0 failed")
    (tau, c_captured, c_missed), residual = solve(found.x)
    if not tau > 0:
        raise bd.MeasureError(f"latch fit: tau of {tau:.1f} ps is not positive")

    # c for margins in s rather than ps
    shift = tau * math.log(1e12)
    return LatchFit(tau * 1e-12, found.x * 1e-12, (c_captured - shift) * 1e-12, (c_missed - shift) * 1e-12,
                    len(chosen), float(np.sqrt(np.mean(residual ** 2))) * 1e-12)


def mtbf_seconds(resolve, tau, aperture, clock=CLOCK_RATE, data=COMPARISON_RATE):
    """exp(resolve / tau) / (T0 f_clk f_data)."""
    if not (tau > 0 and aperture > 0 and resolve > 0):
        raise bd.MeasureError("the MTBF needs a positive tau, aperture and resolve time")
    return math.exp(resolve / tau) / (aperture * clock * data)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=bd.default_step_ps(), help="largest time step of the transients")
    parser.add_argument("--code", type=int, help="trim code, by default the converter benches' code at this supply")
    args = parser.parse_args()
    began = time.time()
    conditions = bd.Conditions.from_environment(args.step_ps * 1e-12)
    code = args.code if args.code is not None else trimmed_code(conditions.vdd)
    if not 0 <= code <= 31:
        raise bd.MeasureError(f"code {code} is outside 0 to 31")

    # trip point and the detector's setup time at the trim code
    progress("bisecting the trip point at code 31")
    trip, _ = bd.find_trip(conditions, code=31, span=32e-3, points=7)

    # The input sits at the upper band edge, as for the detector setup time, so the
    # p side's latch (qp, dp) is the one measured.
    vdiff = trip + bd.TARGET_MV * 1e-3
    progress("trip point %.3f mV, measuring the detector setup time at code %d" % (trip * 1e3, code))
    setup, bracket = detector_setup(conditions, trip, code)
    progress("setup %.1f ps (bracket %.1f ps)" % (setup * 1e12, bracket * 1e12))

    # comparisons with the comparator's clock on its own buffer
    split = bd.Conditions(conditions.header, str(split_clock(conditions.netlist, conditions.folder)),
                          conditions.folder, conditions.vdd, conditions.step, conditions.kit_cells)
    gate = bd.kit_subcircuit(bd.kit_path(), conditions.folder, "sky130_fd_sc_hd__dlclkp_1")
    names = (f"latch{k}" for k in range(10000))

    def run(shift):
        result = shifted_comparison(split, next(names), vdiff, code, shift, gate)
        progress("shift %+.6f ps: margin %.3f ps, settle %.1f ps, side %s" % (
            shift * 1e12, result.margin * 1e12, result.settle * 1e12, result.side))
        return result

    # find the capture threshold from the margin at zero shift
    reference = run(0.0)
    threshold, results = find_threshold(run, reference.margin - setup)
    progress("threshold at a shift of %.6f ps" % (threshold * 1e12))

    # sweep both sides of it
    for delta in DELTAS:
        results += [run(threshold - delta), run(threshold + delta)]
    table = conditions.folder / "latch_settles.csv"
    write_settles(table, results)

    # fit near the sampling edge
    resolve = min(r.resolve for r in results)
    fit = fit_latch(read_settles(table), resolve)
    progress("fit over %d points, rms %.1f ps, margin0 %.3f ps, c %.0f and %.0f ps" % (
        fit.points, fit.rms * 1e12, fit.margin0 * 1e12, fit.c_captured * 1e12, fit.c_missed * 1e12))
    years = mtbf_seconds(resolve, fit.tau, fit.aperture()) / YEAR
    print("figures below come from transients of the core netlist that signoff gives")
    print(f"tau_latch_ps = {fit.tau * 1e12:.2f}")
    print(f"resolve_ns = {resolve * 1e9:.3f}")
    print(f"aperture_ps = {fit.aperture() * 1e12:.4g}")
    print(f"mtbf_years = {years:.4g}")
    print(f"setup_ps = {setup * 1e12:.2f}")
    print(f"fit_points = {fit.points}")
    print(f"fit_rms_ps = {fit.rms * 1e12:.1f}")
    progress("done in %.0f s" % (time.time() - began))


if __name__ == "__main__":
    try:
        main()
    except bd.MeasureError as error:
        print(f"mtbf: failed, {error}", file=sys.stderr)
        sys.exit(1)
