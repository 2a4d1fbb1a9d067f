#!/usr/bin/env python3
"""Decision path MTBF"""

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

from benches.model import comparator_noise, split_clock  # noqa: E402
from measure import boundary as bd  # noqa: E402
from measure import budget  # noqa: E402

CODE = 29
CONVERSION_RATE = 10e6
YEAR = 365.25 * 24 * 3600
LSB8 = 2.4 / 256
THRESHOLDS = [2 * LSB8 * (m - 63) for m in range(127)]
SINE_PEAK = 1.08
WARMUP = 2
HOLD_CYCLES = 1
SETTLED = (0.1, 0.9)
SETUP_GUESS = 150e-12
SEARCH_WINDOW = 300e-12
SEARCH_FLOOR = 10e-15
DELTAS = [50e-15, 0.1e-12, 0.2e-12, 0.5e-12, 1e-12, 2e-12, 5e-12, 10e-12, 20e-12, 40e-12]
FIT_NEAREST = 50e-15
FIT_REACH = 2e-12
DEADLINE_SPREAD = 50e-12
TIMING_OFFSETS = [-24e-3, -10e-3, -5e-3, -2.5e-3, -1.2e-3, -0.6e-3, 0.6e-3, 1.2e-3, 2.5e-3, 5e-3, 10e-3, 24e-3]
# wire estimate and the routed sequencer's input, as in the top
DECISION_LOAD = "26f"
DEADLINE_LOAD = "16f"
TOLERANCE = "reltol=1e-5 trtol=1"
TRIM_PINS = ROOT / "benches/trim_pins.inc"
TABLE_HEADER = "# shift (s), margin (s), dp and dn settled after dl (s), final side (c captured, m missed, u unresolved)"


def progress(message):
    print(f"mtbf: {message}", file=sys.stderr, flush=True)


@dataclass
class Comparison:
    shift: float
    margin: float
    settle: float
    side: str
    deadline: float = math.nan


@dataclass
class LatchFit:
    tau: float
    shift0: float
    margin0: float
    c_captured: float
    c_missed: float
    points: int
    rms: float
    sides: str = "cm"

    def aperture(self):
        """T0 in s: exp(c / tau) summed over both sides."""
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

    clkc comes from the clk pin through the top's clock gate and buffer, and
    dp, dn and md carry the top's loads, so dl and the outputs keep the
    converter's timing from the pin.
    """
    vdd = split.vdd
    total = WARMUP + 1 + HOLD_CYCLES
    deck, wave = bd.core_deck(split, name, [vdiff] * (WARMUP + 1), code, cycles=total)

    # Stop both clocks after the shifted comparison so that a latch left near
    # metastability settles before the next clear pulse. Every swept point
    # then gives a settle time.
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
                      f"cwdp dp 0 {DECISION_LOAD}", f"cwdn dn 0 {DECISION_LOAD}", f"cwmd md 0 {DEADLINE_LOAD}"]
            line = f".option {TOLERANCE}"
            edits += 1
        lines.append(line)
    if edits != 3:
        raise bd.MeasureError("the core deck's clock or options lines were not found")
    deck.write_text("\n".join(lines) + "\n")
    bd.run_deck(deck)

    # settle after dl, and dl after the clk pin's edge
    waves = bd.read_wrdata(wave, bd.WAVE_NAMES)
    cycle = bd.analyse_cycles(waves, WARMUP + 1, vdd)[-1]
    if not (math.isfinite(cycle.deadline) and math.isfinite(cycle.decision_time)):
        raise bd.MeasureError(f"{name}: no decision or no deadline in the shifted cycle")
    deadline = cycle.clock_time + cycle.deadline
    pin = WARMUP * bd.PERIOD + bd.CLOCK_DELAY + bd.EDGE / 2
    stop = total * bd.PERIOD - bd.EDGE
    return Comparison(shift, cycle.deadline - cycle.decision_time,
                      settle_time(waves["time"], waves, deadline, stop, vdd, names=("dp", "dn")),
                      final_side(waves, stop, vdd), deadline - pin)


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


# latch fit

# The settle time is that of dp and dn, the latch's outputs. md is left out
# because the sequencer reads a timeout whenever dp equals dn, whatever md
# reads, and md is pulled low as soon as dp or dn is high, so md's slow rise
# after a miss never changes the outcome. The fit takes the points between
# FIT_NEAREST and FIT_REACH of the capture threshold whose dp or dn entered the
# band, where the latch starts from a small imbalance and its settle time
# follows the logarithm. Closer in, the simulator's tolerances set the
# smallest imbalance that it resolves: the settle times stop growing and the
# sides may interleave, which would flatten the fit. Shifts rather than
# measured margins place the points, because a shift of the comparator's clock
# moves the decision by exactly that much, while a margin read off the
# waveform carries its interpolation error. On the missed side qp often
# regenerates high before dp leaves the low band, so that side may show too
# few points for a law of its own. Its c is then taken equal to the captured
# side's, which counts its unsettled span as wide.

def fit_latch(comparisons, threshold, nearest=FIT_NEAREST, reach=FIT_REACH):
    """Fit settle = -tau ln|shift - shift0| + c, c apart for each side, to the points near threshold.

    For a given shift0 the law is linear in tau and the c, so shift0 is
    searched between the last captured and the first missed shift and the
    rest is solved by least squares. Times are in ps inside.
    """
    near = [c for c in comparisons
            if c.side in ("c", "m") and math.isfinite(c.settle) and nearest <= abs(c.shift - threshold) <= reach]
    low = max((c.shift for c in near if c.side == "c"), default=math.nan) * 1e12
    high = min((c.shift for c in near if c.side == "m"), default=math.nan) * 1e12
    if not (math.isfinite(low) and math.isfinite(high)):
        raise bd.MeasureError("latch fit: no capture or no miss within reach of the threshold")
    if low >= high:
        raise bd.MeasureError("latch fit: a capture at a later comparator clock than a miss, %.3f and %.3f ps "
                              "from the threshold" % (low - threshold * 1e12, high - threshold * 1e12))

    # fit the points whose outputs entered the band, each side with a c of its own if it has two
    chosen = [c for c in near if c.settle > 0]
    counts = {side: sum(c.side == side for c in chosen) for side in ("c", "m")}
    sides_fitted = [side for side in ("c", "m") if counts[side] >= 2]
    if not sides_fitted or sum(counts[side] for side in sides_fitted) < 5:
        raise bd.MeasureError(f"latch fit: {counts['c']} captured and {counts['m']} missed points between "
                              f"{nearest * 1e12:.3f} and {reach * 1e12:.2f} ps of the threshold entered the band, "
                              f"5 on sides of at least 2 are needed")
    chosen = [c for c in chosen if c.side in sides_fitted]
    shifts = np.array([c.shift for c in chosen]) * 1e12
    settles = np.array([c.settle for c in chosen]) * 1e12
    columns = [np.array([c.side == side for c in chosen], dtype=float) for side in sides_fitted]

    def solve(shift0):
        design = np.column_stack([-np.log(np.abs(shifts - shift0))] + columns)
        terms, _, _, _ = np.linalg.lstsq(design, settles, rcond=None)
        return terms, design @ terms - settles

    # search shift0 inside the gap between the sides
    gap = high - low
    found = minimize_scalar(lambda s0: float(np.sum(solve(s0)[1] ** 2)), method="bounded",
                            bounds=(low + 1e-6 * gap, high - 1e-6 * gap), options={"xatol": 1e-9 * gap})
    if not found.success:
        raise bd.MeasureError("latch fit: the search for shift0 failed")
    terms, residual = solve(found.x)
    tau = terms[0]
    if not tau > 0:
        raise bd.MeasureError(f"latch fit: tau of {tau:.2f} ps is not positive")
    c = dict(zip(sides_fitted, terms[1:]))
    c.setdefault("c", c.get("m"))
    c.setdefault("m", c.get("c"))

    # margin at shift0, from the points' margins, which fall one for one with the shift
    margin0 = float(np.mean([p.margin + p.shift for p in near])) - found.x * 1e-12

    # c for shifts in s rather than ps
    offset = tau * math.log(1e12)
    return LatchFit(tau * 1e-12, found.x * 1e-12, margin0, (c["c"] - offset) * 1e-12, (c["m"] - offset) * 1e-12,
                    len(chosen), float(np.sqrt(np.mean(residual ** 2))) * 1e-12, "".join(sides_fitted))


# MTBF

# A comparison fails when its decision lands within T0 exp(-t / tau) of the
# capture threshold, t being the time from dl to the moment the sequencer's
# flip-flops need the decision. Decision time follows T(v) = -tau_c ln|v| + td,
# so an input density p(v) at the band's edge b gives a density of decision
# times p(b) b / tau_c there. A user can hold a DC input on a band edge, where
# the comparator's own noise sets p(b) = 1 / (sqrt(2 pi) sigma), one such
# comparison in every conversion. A full-scale sine crosses all 254 edges.

def edge_density_dc(noise):
    """Input density at a band edge for a DC input held on it, 1/V."""
    if not noise > 0:
        raise bd.MeasureError("the MTBF needs a positive noise estimate")
    return 1 / (math.sqrt(2 * math.pi) * noise)


def edge_density_sine(band, peak=SINE_PEAK, thresholds=THRESHOLDS):
    """Input density of a sine of the given peak summed over every band edge, 1/V per conversion."""
    if not (peak > 0 and band > 0):
        raise bd.MeasureError("the sine density needs a positive peak and band")
    edges = np.array([t + side * band for t in thresholds for side in (-1, 1)])
    inside = edges[np.abs(edges) < peak]
    return float(np.sum(1 / (math.pi * np.sqrt(peak ** 2 - inside ** 2))))


def mtbf_seconds(resolve, tau, aperture, density, band, tau_comparator, rate=CONVERSION_RATE):
    """exp(resolve / tau) / (rate p(b) b / tau_c T0), with density p(b) summed per conversion."""
    for name, value in (("resolve time", resolve), ("latch tau", tau), ("aperture", aperture),
                        ("edge density", density), ("band", band), ("comparator tau", tau_comparator)):
        if not value > 0:
            raise bd.MeasureError(f"the MTBF needs a positive {name}")
    exponent = resolve / tau - math.log(rate * density * band / tau_comparator * aperture)
    if exponent > 700:
        raise bd.MeasureError(f"the MTBF exceeds a float (ln of seconds {exponent:.0f})")
    return math.exp(exponent)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=bd.default_step_ps(), help="largest time step of the transients")
    parser.add_argument("--code", type=int, default=CODE, help="trim code, by default the longest one allowed")
    args = parser.parse_args()
    began = time.time()
    conditions = bd.Conditions.from_environment(args.step_ps * 1e-12)
    if not 0 <= args.code <= 31:
        raise bd.MeasureError(f"code {args.code} is outside 0 to 31")
    try:
        plan = budget.read()
        need = budget.get(plan, "budget_need")
        budgeted = budget.get(plan, "budget_deadline")
    except budget.BudgetError as error:
        raise bd.MeasureError(str(error)) from None

    # trip point and the comparator's decision time
    progress("bisecting the trip point at code 31")
    trip, _ = bd.find_trip(conditions, code=31, span=32e-3, points=7)
    progress("trip point %.3f mV, timing decisions at code 31" % (trip * 1e3))
    cycles = bd.staircase(conditions, "timing", [trip + v for v in TIMING_OFFSETS], 31, warmup=0)
    tau_comparator, _, _ = bd.fit_decision_time(*zip(*[(c.vdiff, c.decision_time) for c in cycles if c.side]))
    noise, density = comparator_noise(conditions, tau_comparator)
    progress("comparator tau %.1f ps, noise %.0f uV (estimate)" % (tau_comparator * 1e12, noise * 1e6))

    # comparisons on the upper band edge, the comparator's clock on its own buffer
    band = bd.TARGET_MV * 1e-3
    split = bd.Conditions(conditions.header, str(split_clock(conditions.netlist, conditions.folder)),
                          conditions.folder, conditions.vdd, conditions.step, conditions.kit_cells)
    gate = bd.kit_subcircuit(bd.kit_path(), conditions.folder, "sky130_fd_sc_hd__dlclkp_1")
    names = (f"latch{k}" for k in range(10000))

    def run(shift):
        result = shifted_comparison(split, next(names), trip + band, args.code, shift, gate)
        progress("shift %+.6f ps: margin %.3f ps, settle %.1f ps, side %s" % (
            shift * 1e12, result.margin * 1e12, result.settle * 1e12, result.side))
        return result

    # find the capture threshold, then sweep both sides of it
    progress("searching the detector's capture at code %d" % args.code)
    reference = run(0.0)
    threshold, results = find_threshold(run, reference.margin - SETUP_GUESS)
    progress("threshold at a shift of %.6f ps" % (threshold * 1e12))
    for delta in DELTAS:
        results += [run(threshold - delta), run(threshold + delta)]
    table = conditions.folder / "latch_settles.csv"
    write_settles(table, results)

    # latch fit and dl from the pin
    fit = fit_latch(read_settles(table), threshold)
    # The comparator's clock pulls the supply and kicks the delay line a little
    # differently at each shift, so dl moves by a few ps. The latest dl is taken.
    deadlines = [r.deadline for r in [reference] + results]
    deadline = max(deadlines)
    if deadline - min(deadlines) > DEADLINE_SPREAD:
        raise bd.MeasureError("dl moved by %.1f ps between comparisons" % ((deadline - min(deadlines)) * 1e12))
    resolve = need - deadline
    progress("fit over %d points, rms %.1f ps, setup %.1f ps, c %.0f and %.0f ps" % (
        fit.points, fit.rms * 1e12, fit.margin0 * 1e12, fit.c_captured * 1e12, fit.c_missed * 1e12))

    # MTBF for a DC input on a band edge and for a full-scale sine
    held = mtbf_seconds(resolve, fit.tau, fit.aperture(), edge_density_dc(noise), band, tau_comparator)
    sine = mtbf_seconds(resolve, fit.tau, fit.aperture(), edge_density_sine(band), band, tau_comparator)
    print("figures below come from transients of the core netlist that signoff gives; the noise is an "
          "estimate from .noise")
    print(f"code = {args.code}")
    print(f"tau_latch_ps = {fit.tau * 1e12:.3f}")
    print(f"aperture_ps = {fit.aperture() * 1e12:.4g}")
    print(f"setup_ps = {fit.margin0 * 1e12:.2f}")
    print(f"deadline_ns = {deadline * 1e9:.4f}")
    print(f"deadline_spread_ps = {(deadline - min(deadlines)) * 1e12:.2f}")
    print(f"deadline_slack_ns = {(budgeted - deadline) * 1e9:.4f}")
    print(f"resolve_ns = {resolve * 1e9:.4f}")
    print(f"tau_comparator_ps = {tau_comparator * 1e12:.2f}")
    print(f"noise_uv = {noise * 1e6:.1f}")
    print(f"mtbf_years = {held / YEAR:.4g}")
    print(f"mtbf_sine_years = {sine / YEAR:.4g}")
    print(f"fit_points = {fit.points}")
    if fit.sides != "cm":
        print(f"the fit holds the {'captured' if fit.sides == 'c' else 'missed'} side alone, and the other side's "
              "aperture is taken equal to it")
    print(f"fit_rms_ps = {fit.rms * 1e12:.2f}")
    progress("done in %.0f s" % (time.time() - began))


if __name__ == "__main__":
    try:
        main()
    except bd.MeasureError as error:
        print(f"mtbf: failed, {error}", file=sys.stderr)
        sys.exit(1)
