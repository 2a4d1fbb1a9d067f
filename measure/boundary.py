"""Core timing, trip point and timeout band"""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.errors import ModelError
from model.timing import fit_decision_time as model_fit

PERIOD = 10e-9
CLOCK_DELAY = 1e-9
EDGE = 100e-12
HIGH_TIME = 4.9e-9
INPUT_MOVE = 6.2e-9
TOP_PLATE = 2.6e-12
LEG_RESISTANCE = 1e3
EMPHASIS_TIME = 2.6e-9
OUTPUT_STEP = 10e-12
WARMUP = 2
SWEEP_STOP = 4e-9
TARGET_MV = 4.6875
FIGURE_LINE = re.compile(r"^\s*[\w.]+\s*=\s*[-+0-9.eE]+\s*$")
WAVE_NAMES = ["clkc", "inp", "inn", "outp", "outn", "dp", "dn", "md", "dl"]
PROBES = {
    "clkc": "v(clkc)",
    "inp": "v(inp)",
    "inn": "v(inn)",
    "outp": "v(xcore.outp)",
    "outn": "v(xcore.outn)",
    "dp": "v(dp)",
    "dn": "v(dn)",
    "md": "v(md)",
    "dl": "v(xcore.dl)",
}


class MeasureError(RuntimeError):
    """A simulation, waveform or search that cannot give a figure."""


@dataclass
class Cycle:
    clock_time: float
    vdiff: float
    decision_time: float
    side: str
    verdict: str
    deadline: float = math.nan


# ngspice output

def read_wrdata(path, names):
    """Read a wrdata file of (time, value) column pairs into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError as error:
            raise MeasureError(f"{path.name} line {number} is not numeric") from error
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds no waveform")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path.name} does not hold {width} columns on every line")
    table = np.array(rows)
    time = table[:, 0]
    for column in range(2, width, 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path.name} has unaligned time columns")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path.name} time does not increase")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = table[:, 2 * index + 1]
    return waves


def crossing(time, value, level, start, stop, rising=True):
    """First time in [start, stop) at which value crosses level in the given sense, or nan."""
    lo = np.searchsorted(time, start)
    hi = np.searchsorted(time, stop)
    if hi - lo < 2:
        return math.nan
    segment = value[lo:hi] - level
    if rising:
        hits = np.nonzero((segment[:-1] < 0) & (segment[1:] >= 0))[0]
    else:
        hits = np.nonzero((segment[:-1] > 0) & (segment[1:] <= 0))[0]
    if hits.size == 0:
        return math.nan
    k = hits[0] + lo
    fraction = (level - value[k]) / (value[k + 1] - value[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def sample(time, value, at):
    return float(np.interp(at, time, value))


# cycle analysis

def analyse_cycles(waves, cycles, vdd):
    """Decision time, input and detector verdict of each clock cycle."""
    time = waves["time"]
    half = vdd / 2
    result = []
    for k in range(cycles):
        start = k * PERIOD
        clock = crossing(time, waves["clkc"], half, start + 0.5e-9, start + 3e-9)
        if math.isnan(clock):
            raise MeasureError(f"clkc does not rise in cycle {k}")
        vdiff = sample(time, waves["inp"], clock) - sample(time, waves["inn"], clock)
        stop = start + CLOCK_DELAY + HIGH_TIME
        rise_p = crossing(time, waves["outp"], half, clock, stop)
        rise_n = crossing(time, waves["outn"], half, clock, stop)
        if math.isnan(rise_p) and math.isnan(rise_n):
            decision, side = math.nan, ""
        elif math.isnan(rise_n) or (not math.isnan(rise_p) and rise_p < rise_n):
            decision, side = rise_p - clock, "p"
        else:
            decision, side = rise_n - clock, "n"
        deadline = crossing(time, waves["dl"], half, clock, stop) - clock
        at = start + CLOCK_DELAY + EDGE + HIGH_TIME + EDGE / 2
        result.append(Cycle(clock, vdiff, decision, side, verdict(
            sample(time, waves["dp"], at), sample(time, waves["dn"], at),
            sample(time, waves["md"], at), vdd), deadline))
    return result


def verdict(dp, dn, md, vdd):
    """The sequencer's reading: timeout when md is high or dp equals dn."""
    high = [value > vdd / 2 for value in (dp, dn, md)]
    if high[2] or high[0] == high[1]:
        return "t"
    return "p" if high[0] else "n"


def deadline_delay(waves, vdd):
    """Delay from clkc rising to dl rising in the first cycle."""
    time = waves["time"]
    clock = crossing(time, waves["clkc"], vdd / 2, 0.5e-9, 3e-9)
    deadline = crossing(time, waves["dl"], vdd / 2, clock, CLOCK_DELAY + HIGH_TIME)
    if math.isnan(clock) or math.isnan(deadline):
        raise MeasureError("dl does not rise after clkc")
    return deadline - clock


# searches

def trip_bracket(points):
    """Bracket of the decision flip from (vdiff, verdict) points: highest n and lowest p."""
    lows = [v for v, mark in points if mark == "n"]
    highs = [v for v, mark in points if mark == "p"]
    if not lows or not highs:
        raise MeasureError("the inputs do not straddle the trip point")
    low, high = max(lows), min(highs)
    if low >= high:
        raise MeasureError("a p verdict lies below an n verdict")
    return low, high


def refine(bracket, count):
    """count inputs evenly inside a bracket, ends excluded."""
    low, high = bracket
    if not high > low:
        raise MeasureError("empty bracket")
    return list(low + (high - low) * np.arange(1, count + 1) / (count + 1))


def fit_decision_time(vdiff, decision):
    """Fit T(v) = -tau ln|v - voff| + td with the model's fit; returns tau, voff, td (s, V, s)."""
    try:
        return model_fit(vdiff, decision)
    except ModelError as error:
        raise MeasureError(str(error)) from error


def pick_code(widths, target=2 * TARGET_MV * 1e-3):
    """Code whose full band width (below plus above) is closest to target."""
    if not widths:
        raise MeasureError("no band measured")
    for code, width in widths.items():
        if not math.isfinite(width) or width < 0:
            raise MeasureError(f"band width at code {code} is not a width")
    return min(sorted(widths), key=lambda code: abs(widths[code] - target))


def step_figures(delays, tau):
    """Largest step over tau and the count of steps that do not increase."""
    codes = sorted(delays)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise MeasureError("delays must cover codes 0 to N without a gap")
    steps = np.diff([delays[c] for c in codes])
    return float(np.max(steps) / tau), int(np.sum(steps <= 0))


# decks

@dataclass
class Conditions:
    header: str
    netlist: str
    folder: Path
    vdd: float
    step: float
    kit_cells: str

    @classmethod
    def from_environment(cls, step):
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise MeasureError(f"missing {error.args[0]} in the environment") from error
        folder.mkdir(parents=True, exist_ok=True)
        return cls(header, netlist, folder, vdd, step, kit_cells=kit_subcircuit(kit_path(), folder))


def kit_path():
    """The kit's SPICE library of sky130_fd_sc_hd cells."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_subcircuit(kit, folder, name="sky130_fd_sc_hd__clkbuf_4"):
    """Copy one kit cell out of the library so that ngspice need not parse all of it."""
    if not Path(kit).is_file():
        raise MeasureError(f"kit cell library {kit} not found")
    lines, inside = [], False
    for line in Path(kit).read_text().splitlines():
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if inside:
            lines.append(line)
            if line.lower().startswith(".ends"):
                break
    if not lines:
        raise MeasureError(f"{name} not in {kit}")
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def default_step_ps():
    """Largest transient step in ps, which a half-step run sets through the bench parameter tran_step."""
    return float(os.environ.get("SIGNOFF_TRAN_STEP", "200e-12")) * 1e12


def pwl(values, start_value, move=INPUT_MOVE, settle=None):
    """PWL points holding values[k] through cycle k, moving just after the sampling edge.

    With settle (the leg's RC), each move first overshoots for EMPHASIS_TIME by
    the amount that brings an RC node exactly to the new value, so the input is
    still at the start of the next comparison.
    """
    boost = 1.0 / (1.0 - math.exp(-EMPHASIS_TIME / settle)) if settle else 1.0
    points = [(0.0, start_value)]
    level = start_value
    for k, value in enumerate(values):
        at = (k - 1) * PERIOD + move if k else 0.0
        if k:
            points.append((at, level))
            if settle:
                over = level + (value - level) * boost
                points.append((at + 50e-12, over))
                points.append((at + 50e-12 + EMPHASIS_TIME, over))
                points.append((at + 100e-12 + EMPHASIS_TIME, value))
            else:
                points.append((at + 50e-12, value))
        else:
            points[0] = (0.0, value)
        level = value
    return " ".join(f"{t:.6e} {v:.9f}" for t, v in points)


def code_bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def core_deck(conditions, name, inputs, code, common=0.9, cycles=None, sweep_codes=None, sweep_stop=SWEEP_STOP,
              extra=None):
    """A deck of the core under bench drive: one differential input per clock cycle.

    common is one value or one per cycle. extra maps more names to probes,
    written after those of WAVE_NAMES.
    """
    vdd = conditions.vdd
    cycles = cycles or len(inputs)
    commons = list(common) if isinstance(common, (list, tuple)) else [common] * len(inputs)
    if len(commons) != len(inputs):
        raise MeasureError("one common mode per input is needed")
    pos = [c + v / 2 for c, v in zip(commons, inputs)]
    neg = [c - v / 2 for c, v in zip(commons, inputs)]
    settle = LEG_RESISTANCE * TOP_PLATE
    bits = code_bits(code)
    lines = [
        f"* core bench {name}",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        f".include {conditions.kit_cells}",
        "vsup vdd0 0 {vdd}",
        "rsup vdd0 vdd 1",
        f"vclk clk0 0 pulse(0 {{vdd}} {CLOCK_DELAY:.3e} {EDGE:.3e} {EDGE:.3e} {HIGH_TIME:.3e} {PERIOD:.3e})",
        "rclk clk0 clk 50",
        "xclkbuf clk 0 0 vdd vdd clkc sky130_fd_sc_hd__clkbuf_4",
        "cwclkc clkc 0 15f",
        f"vip ip0 0 pwl({pwl(pos, pos[0], settle=settle)})",
        f"vin in0 0 pwl({pwl(neg, neg[0], settle=settle)})",
        f"rip ip0 inp {LEG_RESISTANCE:.0f}",
        f"rin in0 inn {LEG_RESISTANCE:.0f}",
        f"carrp inp 0 {TOP_PLATE:.3e}",
        f"carrn inn 0 {TOP_PLATE:.3e}",
    ]
    for pin, bit in zip(("t4", "t3", "t2", "t1", "t0"), bits):
        lines += [f"v{pin} {pin}0 0 {bit * vdd:.3f}", f"r{pin} {pin}0 {pin} 1k"]
    lines += [f"ven en0 0 {vdd:.3f}", "ren en0 en 1k",
              "xcore inp inn clkc t4 t3 t2 t1 t0 en dp dn md vdd 0 core"]
    wave = conditions.folder / f"{name}.txt"
    probes = " ".join([PROBES[n] for n in WAVE_NAMES] + list((extra or {}).values()))
    stop = cycles * PERIOD
    tran = f"tran {min(conditions.step, OUTPUT_STEP):.3e} {{stop:.4e}} 0 {conditions.step:.3e}"

    # Tight truncation-error control sets the step near decisions. The step
    # argument only caps it in the quiet phases, which is where time is saved.
    lines.append(".option reltol=2e-4 trtol=1")
    control = [".control", "set num_threads=1", "set ngbehavior=hsa",
               f"save {probes}", tran.format(stop=stop),
               f"wrdata {wave} {probes}"]
    if sweep_codes:
        control = [".control", "set num_threads=1", "set ngbehavior=hsa", f"save {probes}"]
        for sweep in sweep_codes:
            for pin, bit in zip(("t4", "t3", "t2", "t1", "t0"), code_bits(sweep)):
                control.append(f"alter v{pin} dc={bit * vdd:.3f}")
            path = conditions.folder / f"{name}_{sweep}.txt"
            control += [tran.format(stop=sweep_stop), f"wrdata {path} {probes}", "destroy all"]
    control += [".endc", ".end"]
    deck = conditions.folder / f"{name}.sp"
    deck.write_text("\n".join(lines + control) + "\n")
    return deck, wave


def run_deck(deck):
    """Run ngspice in batch; a failed run raises."""
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=deck.parent).returncode
    text = log.read_text(errors="replace")

    # a printed figure may have "error" in its name
    bad = [line for line in text.splitlines() if "error" in line.lower() and not FIGURE_LINE.match(line)]
    if status != 0 or "simulation interrupted" in text.lower() or bad:
        raise MeasureError(f"ngspice failed on {deck.name}: {' | '.join(bad[:3]) or status}")
    return log


def staircase(conditions, name, inputs, code, common=0.9, warmup=WARMUP):
    """Simulate one input per cycle and return the analysed cycles.

    The first cycles repeat the first input and are dropped, because the delay
    line starts from its operating point and its first deadline is long.
    """
    commons = list(common) if isinstance(common, (list, tuple)) else [common] * len(inputs)
    deck, wave = core_deck(conditions, name, [inputs[0]] * warmup + list(inputs), code,
                           [commons[0]] * warmup + commons)
    run_deck(deck)
    return analyse_cycles(read_wrdata(wave, WAVE_NAMES), warmup + len(inputs), conditions.vdd)[warmup:]


def sweep_delays(conditions, codes, cycles=1, name="delays"):
    """Deadline delay of every code, each from its own settled operating point.

    With more than one cycle the delay is that of the last cycle, which is the
    steady deadline that later comparisons see.
    """
    stop = SWEEP_STOP if cycles == 1 else (cycles - 1) * PERIOD + SWEEP_STOP
    deck, _ = core_deck(conditions, name, [0.02], 0, sweep_codes=codes, sweep_stop=stop)
    run_deck(deck)
    delays = {}
    for code in codes:
        waves = read_wrdata(conditions.folder / f"{name}_{code}.txt", WAVE_NAMES)
        if cycles == 1:
            delays[code] = deadline_delay(waves, conditions.vdd)
            continue
        last = analyse_cycles(waves, cycles, conditions.vdd)[-1].deadline
        if not math.isfinite(last):
            raise MeasureError(f"dl does not rise in the last cycle at code {code}")
        delays[code] = last
    return delays


def find_trip(conditions, code=31, span=48e-3, passes=3, points=9, name="trip", common=0.9):
    """Bisect the decision flip with staircases; returns trip (V) and all points."""
    inputs = list(np.linspace(-span, span, points))
    history = []
    for number in range(passes):
        cycles = staircase(conditions, f"{name}{number}", inputs, code, common, warmup=0)
        history += [(c.vdiff, c.verdict) for c in cycles]
        low, high = trip_bracket(history)
        if number + 1 < passes:
            inputs = refine((low, high), points)
    low, high = trip_bracket(history)
    return (low + high) / 2, history


WIDE_LADDER = (0.5, 0.75, 1.0, 1.3, 1.9)
NARROW_LADDER = (0.75, 0.9, 1.1, 1.3)
NEAR_LADDER = (0.6, 0.8, 1.0, 1.2, 1.45, 1.8)
COMMON_LADDER = (0.45, 0.7, 1.0, 1.4, 2.0, 3.5, 7.0)


def edge_bracket(points, trip, side):
    """Bracket (inner, outer) of one band edge as distances from trip.

    outer is the nearest decision on that side and inner the farthest timeout
    nearer than it. Either is None when the inputs do not reach it.
    """
    sign = 1 if side == "above" else -1
    mark = "p" if side == "above" else "n"
    distances = sorted((sign * (v - trip), verdict) for v, verdict in points if sign * (v - trip) > 0)
    decided = [d for d, verdict in distances if verdict == mark]
    outer = decided[0] if decided else None
    inner = [(d, verdict) for d, verdict in distances if outer is None or d < outer]
    if any(verdict != "t" for _, verdict in inner):
        raise MeasureError(f"a decision of the wrong sign {side} the trip point")
    return (inner[-1][0] if inner else None), outer


def measure_bands(conditions, code, trip, series, name="band", points=4, passes=5, histories=None):
    """Half-widths of the timeout band below and above trip at one code.

    series maps a common mode to (guess, ladder, resolution, relative): the
    first inputs lie at trip plus and minus guess times the ladder, and an edge
    is refined until its bracket is at most resolution or relative times the
    edge, whichever is larger. Every common mode is simulated in the same
    staircases. A common mode given a history goes on from it. Returns
    {common: (below, above, below bracket, above bracket)}, the histories and
    the deadlines seen by the cycles.
    """
    histories = {common: list(history) for common, history in (histories or {}).items()}
    pending = {}
    for common, (guess, ladder, _, _) in series.items():
        if common not in histories:
            histories[common] = []
            pending[common] = [trip - guess * k for k in ladder] + [trip + guess * k for k in ladder]
    deadlines = []
    for number in range(passes):
        inputs, commons = [], []
        for common, values in pending.items():
            inputs += values
            commons += [common] * len(values)
        if inputs:
            cycles = staircase(conditions, f"{name}{number}", inputs, code, commons)
            deadlines += [c.deadline for c in cycles]
            for cycle, common in zip(cycles, commons):
                histories[common].append((cycle.vdiff, cycle.verdict))
        elif number:
            break
        pending = {}
        for common, (_, _, resolution, relative) in series.items():
            values = []
            for side, sign in (("below", -1), ("above", 1)):
                inner, outer = edge_bracket(histories[common], trip, side)

                # widen outward or inward when an edge is not yet bracketed
                if outer is None:
                    values += [trip + sign * inner * k for k in (1.6, 2.6, 4.0)]
                elif inner is None:
                    values += [trip + sign * outer * k for k in (0.25, 0.5, 0.75)]
                elif outer - inner > max(resolution, relative * outer):
                    values += [trip + sign * d for d in refine((inner, outer), points)]
            if values:
                pending[common] = values
    result = {}
    for common, history in histories.items():
        below, above = edge_bracket(history, trip, "below"), edge_bracket(history, trip, "above")
        if None in below + above:
            raise MeasureError(f"band edges at {common:.2f} V not bracketed in {passes} passes")
        result[common] = (sum(below) / 2, sum(above) / 2, below[1] - below[0], above[1] - above[0])
    return result, histories, [d for d in deadlines if math.isfinite(d)]
