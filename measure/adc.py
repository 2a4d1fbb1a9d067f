"""Whole-converter waveform measurements"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure.transfer import code_error, worst_error

FRAME_CLOCKS = 10
LOW_SHARE = 0.2
HIGH_SHARE = 0.8
CODE_BITS = [f"code{bit}" for bit in range(8)]


class WaveformError(ValueError):
    """A waveform file that is missing, garbled or lacks a signal."""


@dataclass
class Conversion:
    eoc_time: float
    sample_time: float
    vdiff: float
    code: int
    bits_valid: bool


@dataclass
class Record:
    conversions: list = field(default_factory=list)
    eoc_errors: int = 0
    undecided_edges: int = 0
    sampling_edges: int = 0


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no data")
    names = [_plain_name(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path} has no time column in its header")
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path} has a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path} has rows that do not match its header")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise WaveformError(f"{path} has a time axis that does not increase")
    return {name: rows[:, index] for index, name in enumerate(names)}


def _plain_name(name):
    # v(xdut.code3) and code3 both become code3
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def signal(table, name):
    if name not in table:
        raise WaveformError(f"signal {name} is missing from the waveform file")
    return table[name]


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(table, name, when):
    return np.interp(when, signal(table, "time"), signal(table, name))


def read_conversions(table, vdd, period, restarts=()):
    """Decode every conversion that eoc marks, with the input held at its sampling edge.

    A conversion is counted as an eoc error when its eoc does not follow the
    previous one by exactly ten clock periods (to a tenth of a period), or when
    a code bit sits between 20 % and 80 % of vdd half a period after eoc rises.
    The spacing is not judged across a restart (a rising edge of en).
    """
    time = signal(table, "time")
    record = Record()
    eoc_rises = crossings(time, signal(table, "eoc"), vdd / 2, rising=True)
    trk_falls = crossings(time, signal(table, "trk"), vdd / 2, rising=False)
    previous = None
    for eoc_time in eoc_rises:
        if previous is not None and any(previous < start < eoc_time for start in restarts):
            previous = None
        if previous is not None:
            spacing = (eoc_time - previous) / period
            if abs(spacing - FRAME_CLOCKS) > 0.1:
                record.eoc_errors += 1
        previous = eoc_time

        # Sample the code bits once they have settled after eoc
        when = eoc_time + period / 2
        if when > time[-1]:
            record.eoc_errors += 1
            continue
        levels = [value_at(table, name, when) for name in CODE_BITS]
        valid = all(v < LOW_SHARE * vdd or v > HIGH_SHARE * vdd for v in levels)
        if not valid:
            record.eoc_errors += 1
        code = sum(1 << bit for bit, v in enumerate(levels) if v > vdd / 2)

        # Take the input at the last sampling edge of the frame before this eoc
        earlier = trk_falls[trk_falls < eoc_time]
        if len(earlier) == 0:
            continue
        sample_time = earlier[-1]
        vdiff = float(value_at(table, "inp", sample_time) - value_at(table, "inn", sample_time))
        record.conversions.append(Conversion(eoc_time, sample_time, vdiff, code, valid))
    return record


def comparison_edges(table, vdd):
    """Rising clk edges that start a comparison, with the clock period.

    A comparison cycle is one in which clkc is high a quarter period after
    the edge. Edges without a whole period of waveform after them are left out.
    """
    time = signal(table, "time")
    period = clock_period(table, vdd)
    rises = crossings(time, signal(table, "clk"), vdd / 2, rising=True)
    edges = [edge for edge in rises
             if edge + period <= time[-1] and value_at(table, "clkc", edge + period / 4) > vdd / 2]
    return edges, period


def count_undecided(table, vdd, sample_after):
    """Count the comparison cycles in which dp, dn or md is mid-rail sample_after the rising clk edge."""
    edges, _ = comparison_edges(table, vdd)
    undecided = 0
    for edge in edges:
        for name in ("dp", "dn", "md"):
            level = value_at(table, name, edge + sample_after)
            if LOW_SHARE * vdd <= level <= HIGH_SHARE * vdd:
                undecided += 1
                break
    return undecided, len(edges)


def decision_settle(table, vdd, low=0.1, high=0.9):
    """Latest time after the rising clk edge of a comparison at which dp, dn or md leaves low to high of vdd.

    Each cycle is read from its rising edge to the next. A signal still inside
    the band at the end of its cycle has not settled, and gives a whole period.
    """
    time = signal(table, "time")
    edges, period = comparison_edges(table, vdd)
    if not edges:
        raise WaveformError("no comparison cycle to time the decisions")
    latest = 0.0
    for edge in edges:
        start = np.searchsorted(time, edge, side="right")
        stop = np.searchsorted(time, edge + period, side="right")
        for name in ("dp", "dn", "md"):
            values = signal(table, name)[start - 1:stop]
            inside = np.nonzero((values > low * vdd) & (values < high * vdd))[0]
            if inside.size == 0:
                continue
            k = inside[-1]
            if k == values.size - 1:
                return period
            level = high * vdd if values[k + 1] >= high * vdd else low * vdd
            t0, t1 = time[start - 1 + k], time[start + k]
            when = t0 + (level - values[k]) * (t1 - t0) / (values[k + 1] - values[k])
            latest = max(latest, when - edge)
    return latest


def decision_hold(table, vdd, share=0.1):
    """Shortest time from a falling clk edge of a comparison cycle to the first move of dp, dn or md.

    A move is a departure by more than share of vdd from the level held at the
    edge, linearly interpolated. Outputs that hold for a whole period count as
    one period.
    """
    time = signal(table, "time")
    period = clock_period(table, vdd)
    clk_falls = crossings(time, signal(table, "clk"), vdd / 2, rising=False)
    outputs = [signal(table, name) for name in ("dp", "dn", "md")]
    holds = []
    for edge in clk_falls:
        if edge - period / 4 < time[0] or edge + period > time[-1]:
            continue
        if value_at(table, "clkc", edge - period / 4) < vdd / 2:
            continue
        hold = period
        start = np.searchsorted(time, edge, side="right")
        stop = np.searchsorted(time, edge + period, side="right")
        for values in outputs:
            level = float(np.interp(edge, time, values))
            away = np.abs(values[start:stop] - level) - share * vdd
            moved = np.nonzero(away > 0)[0]
            if moved.size == 0:
                continue
            index = start + moved[0]
            before = abs(values[index - 1] - level) - share * vdd
            fraction = -before / (away[moved[0]] - before) if away[moved[0]] != before else 1.0
            when = time[index - 1] + min(max(fraction, 0.0), 1.0) * (time[index] - time[index - 1])
            hold = min(hold, max(when, edge) - edge)
        holds.append(hold)
    if not holds:
        raise WaveformError("no comparison cycle to time the decision hold")
    return min(holds)


def control_delay(table, vdd):
    """Median time from a falling clk edge to the fall of trk that follows it within half a period."""
    time = signal(table, "time")
    period = clock_period(table, vdd)
    falls = crossings(time, signal(table, "clk"), vdd / 2, rising=False)
    delays = []
    for trk in crossings(time, signal(table, "trk"), vdd / 2, rising=False):
        before = falls[(falls < trk) & (falls > trk - period / 2)]
        if before.size:
            delays.append(trk - before[-1])
    if not delays:
        raise WaveformError("no fall of trk follows a falling clk edge")
    return float(np.median(delays))


def clock_period(table, vdd):
    time = signal(table, "time")
    rises = crossings(time, signal(table, "clk"), vdd / 2, rising=True)
    if len(rises) < 3:
        raise WaveformError("fewer than three clock edges in the waveform file")
    return float(np.median(np.diff(rises)))


def middle_band_offset(vdiff, codes, overlap=0.0):
    """Trip point of the converter from a scan of small inputs about zero.

    The middle band about zero reads 127.  Its lower edge lies between the
    highest input that reads below 127 and the lowest that reads 127, and the
    upper edge likewise, and the offset is the centre of the two edges.  An
    edge may dither over at most overlap (one scan step, say), where the two
    readings interleave; the edge is then the middle of that stretch.
    """
    vdiff = np.asarray(vdiff, dtype=float)
    codes = np.asarray(codes)
    if len(vdiff) != len(codes) or len(vdiff) < 3:
        raise WaveformError("the offset scan needs at least three conversions")
    order = np.argsort(vdiff)
    vdiff, codes = vdiff[order], codes[order]
    middle = np.nonzero(codes == 127)[0]
    below = np.nonzero(codes < 127)[0]
    above = np.nonzero(codes > 127)[0]
    if len(middle) == 0 or len(below) == 0 or len(above) == 0:
        raise WaveformError("the offset scan does not bracket the middle band on both sides")
    lower = 0.5 * (vdiff[below[-1]] + vdiff[middle[0]])
    upper = 0.5 * (vdiff[middle[-1]] + vdiff[above[0]])
    tolerance = overlap * (1 + 1e-6)
    if vdiff[below[-1]] - vdiff[middle[0]] > tolerance or vdiff[middle[-1]] - vdiff[above[0]] > tolerance:
        raise WaveformError("the offset scan is not monotonic about the middle band")
    return 0.5 * (lower + upper), 0.5 * (upper - lower)


def code_errors(conversions, offset):
    """Signed error of each conversion against the ideal code of its input less the offset."""
    if not conversions:
        raise WaveformError("no conversions to judge")
    codes = [conv.code for conv in conversions]
    inputs = [conv.vdiff for conv in conversions]
    return [int(e) for e in code_error(codes, inputs, offset)]


def worst_magnitude(errors):
    if len(errors) == 0:
        raise WaveformError("no conversions to judge")
    return abs(worst_error(errors))


def match_inputs(conversions, planned, tolerance):
    """Pair each planned input with the conversion whose sampled input lies within tolerance."""
    matched = []
    for value in planned:
        found = [conv for conv in conversions if abs(conv.vdiff - value) <= tolerance]
        if not found:
            raise WaveformError(f"no conversion sampled the planned input {value * 1e3:.4f} mV")
        matched.append(found[0])
    return matched


def power_uw(table, names, start, stop):
    """Mean of the product columns named (one per supply) between start and stop, in uW."""
    time = signal(table, "time")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise WaveformError("no samples inside the power window")
    total = 0.0
    for name in names:
        values = signal(table, name)
        total += np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if not math.isfinite(total):
        raise WaveformError("power is not finite")
    return total * 1e6
