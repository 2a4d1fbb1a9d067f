#!/usr/bin/env python3
"""Model of the converter from block runs at the corner"""

import argparse
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.core_count import subcircuits  # noqa: E402
from measure import boundary as bd  # noqa: E402

TIMING_OFFSETS = [-24e-3, -10e-3, -5e-3, -2.5e-3, -1.2e-3, -0.6e-3, 0.6e-3, 1.2e-3, 2.5e-3, 5e-3, 10e-3, 24e-3]
COMMON_MODES = (0.89, 0.90, 0.91)
TARGET = 2 * bd.TARGET_MV * 1e-3
LEAD_WINDOW = 0.3e-9
LEAD_POINTS = 9
LEAD_PASSES = 3
NOISE_FREQUENCY = 1e8
BAND_RELATIVE = 0.05
BAND_RESOLUTION = 0.1e-3
MAX_BANDS = 6
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# DAC from the netlist

def dac_groups(netlist):
    """Unit count per group (32-unit group first) and the unit's w and l from the cdac subcircuit."""
    cells = subcircuits(Path(netlist).read_text())
    if "cdac" not in cells:
        raise bd.MeasureError("no cdac subcircuit in the netlist")
    groups, sizes = {}, set()
    for words, _ in cells["cdac"]:
        if words[0].lower().startswith("x") and MIM_MODEL in words and words[1] == "top":
            bottom = words[2]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            sizes.add((float(params["w"]), float(params["l"])))
            groups[bottom] = groups.get(bottom, 0) + 1
    match = [re.fullmatch(r"b(\d)", net) for net in groups]
    if not groups or not all(match):
        raise bd.MeasureError(f"cdac units sit on unexpected bottom plates {sorted(groups)}")
    if len(sizes) != 1:
        raise bd.MeasureError(f"cdac units are not all one size: {sorted(sizes)}")
    order = sorted(groups, key=lambda net: -int(net[1:]))
    return [groups[net] for net in order], sizes.pop()


def mim_mismatch(header):
    """The kit's MIM mismatch coefficient (fraction times um) from the models the header loads."""
    for line in Path(header).read_text().splitlines():
        if line.lower().startswith(".include") and line.endswith("models_global.spice"):
            text = Path(line.split(None, 1)[1].strip()).read_text()
            found = re.search(r"sw_mm_cmim\s*=\s*([0-9.eE+-]+)", text)
            if found:
                return float(found.group(1))
    raise bd.MeasureError("sw_mm_cmim not found in the models that the header loads")


# sampler and DAC

SAMPLER_TABLES = [
    'echo ron_p_table $&ron_p',
    'echo ron_n_table $&ron_n',
    'echo pedestal_diff_table $&ped_diff',
    'echo pedestal_cm_table $&ped_cm',
]


def sampler_figures(conditions):
    """Run the sampler bench on the corner's netlist and read its figures and tables."""
    text = (ROOT / "benches/sampler.sp").read_text().splitlines()
    kit = bd.kit_subcircuit(bd.kit_path(), conditions.folder, "sky130_fd_sc_hd__buf_4")
    deck = [text[0], f".include {conditions.header}", f".include {conditions.netlist}", f".include {kit}",
            f".include {conditions.kit_cells}"]
    for line in text[1:]:
        if line.strip() == ".endc":
            deck += SAMPLER_TABLES
        deck.append(line)
    path = conditions.folder / "sampler.sp"
    path.write_text("\n".join(deck) + "\n")
    log = bd.run_deck(path).read_text(errors="replace")
    figures, tables = {}, {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
        elif words and words[0].endswith("_table"):
            tables[words[0][:-6]] = [float(word) for word in words[1:]]
    for name in ("unit_ff", "cp_ff", "cside_ff"):
        if name not in figures:
            raise bd.MeasureError(f"the sampler bench printed no {name}")
    if len(tables.get("ron_p", [])) != 13 or len(tables.get("ron_n", [])) != 13 \
            or len(tables.get("pedestal_diff", [])) != 3 or len(tables.get("pedestal_cm", [])) != 3:
        raise bd.MeasureError("the sampler bench's tables are incomplete")
    return figures, tables


# comparator timing

def comparator_timing(conditions, trip):
    """Fit T(v) at code 31 for each common mode in one staircase."""
    inputs, commons = [], []
    for common in COMMON_MODES:
        inputs += [trip + v for v in TIMING_OFFSETS]
        commons += [common] * len(TIMING_OFFSETS)
    cycles = bd.staircase(conditions, "timing", inputs, 31, commons)
    fits, rows = {}, []
    for common in COMMON_MODES:
        decided = [(c.vdiff, c.decision_time) for c, cm in zip(cycles, commons) if cm == common and c.side]
        rows += [(common, v, t) for v, t in decided]
        fits[common] = bd.fit_decision_time(*zip(*decided))
    return fits, rows


# detector lead

def cut_deadline(netlist, folder):
    """Copy the netlist with the delay line's output stage disconnected from dl."""
    lines, inside, cut = [], False, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == "core"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and "fet" in line and "dl" in (words[1], words[3]):
            words = [("dl_cut" if k in (1, 3) and word == "dl" else word) for k, word in enumerate(words)]
            line = " ".join(words)
            cut += 1
        lines.append(line)
    if cut == 0:
        raise bd.MeasureError("no device drives dl in the core")
    path = folder / "core_cut.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, cut


def deadline_edge(conditions, code):
    """Rise time (20 to 80 %) of the delay line's own dl edge at a code."""
    deck, wave = bd.core_deck(conditions, "dledge", [0.02, 0.02], code)
    bd.run_deck(deck)
    waves = bd.read_wrdata(wave, bd.WAVE_NAMES)
    start = bd.PERIOD
    low = bd.crossing(waves["time"], waves["dl"], 0.2 * conditions.vdd, start, start + 6e-9)
    high = bd.crossing(waves["time"], waves["dl"], 0.8 * conditions.vdd, start, start + 6e-9)
    if not high > low:
        raise bd.MeasureError("dl has no clean edge")
    return (high - low) / 0.6


def detector_lead(conditions, trip, code, edge):
    """Least time from the comparator's decision to the deadline that the detector still captures.

    The delay line is cut from dl and dl is driven at a set time in each cycle,
    with the input held at the target band edge, so the lead is a timing
    figure of the detector and the comparator's output stage alone.
    """
    netlist, _ = cut_deadline(conditions.netlist, conditions.folder)
    cut = bd.Conditions(conditions.header, str(netlist), conditions.folder, conditions.vdd, conditions.step,
                        conditions.kit_cells)
    vdiff = trip + TARGET / 2
    probe = bd.staircase(conditions, "leadprobe", [vdiff], code, warmup=1)
    decision = probe[0].decision_time
    if not math.isfinite(decision):
        raise bd.MeasureError("no decision at the band edge")
    clock_offset = probe[0].clock_time - bd.PERIOD
    low, high = decision - LEAD_WINDOW, decision + LEAD_WINDOW
    captured, missed = [], []
    for number in range(LEAD_PASSES):
        deadlines = list(np.linspace(low, high, LEAD_POINTS))
        name = f"lead{number}"
        deck, wave = bd.core_deck(cut, name, [vdiff] * (len(deadlines) + 1), code)
        points = ["0 0"]
        for k, deadline in enumerate(deadlines, start=1):
            rise = k * bd.PERIOD + clock_offset + deadline - edge / 2
            fall = k * bd.PERIOD + bd.CLOCK_DELAY + bd.EDGE + bd.HIGH_TIME + 0.4e-9
            points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {conditions.vdd:.3f}",
                       f"{fall:.6e} {conditions.vdd:.3f}", f"{fall + edge:.6e} 0"]
        text = deck.read_text().replace(".option reltol", "vdl dl0 0 pwl(" + " ".join(points) + ")\n"
                                        "rdl dl0 xcore.dl 100\n.option reltol", 1)
        deck.write_text(text)
        bd.run_deck(deck)
        cycles = bd.analyse_cycles(bd.read_wrdata(wave, bd.WAVE_NAMES), len(deadlines) + 1, conditions.vdd)[1:]
        for cycle in cycles:
            if not (math.isfinite(cycle.deadline) and math.isfinite(cycle.decision_time)):
                raise bd.MeasureError(f"{name}: a cycle without a decision or a deadline")
            margin = cycle.deadline - cycle.decision_time
            (missed if cycle.verdict == "t" else captured).append(margin)
        if not captured or not missed:
            raise bd.MeasureError("the forced deadlines do not straddle the detector's capture")
        low_margin, high_margin = max(missed), min(captured)
        if low_margin >= high_margin:
            raise bd.MeasureError("a capture at a shorter margin than a miss")
        low, high = decision + low_margin, decision + high_margin
    return (max(missed) + min(captured)) / 2, min(captured) - max(missed)


# comparator noise

def comparator_noise(conditions, tau):
    """Input-referred noise estimate of the comparator from .noise in the integration phase.

    ngspice has no periodic noise analysis, so the comparator is frozen at the
    start of integration (clock high, latch nodes held at vdd) and the input
    pair's white noise density is taken over a bandwidth of 1/(4 tau).
    """
    vdd = conditions.vdd
    lines = [
        "* comparator noise estimate",
        f".include {conditions.header}",
        f".include {conditions.netlist}",
        f"vsup vdd 0 {vdd:.3f}",
        f"vclk clkc 0 {vdd:.3f}",
        "vcm cm 0 0.9",
        "vip inp cm dc 0 ac 1",
        "vin inn cm dc 0",
        f"ven en 0 {vdd:.3f}",
        "vtrim trim 0 0",
        "xcore inp inn clkc trim trim trim trim trim en dp dn md vdd 0 core",
        f"vxp xcore.xcmp_xp 0 {vdd:.3f}",
        f"vxn xcore.xcmp_xn 0 {vdd:.3f}",
        ".options sparse",
        ".control",
        "set num_threads=1",
        f"noise v(xcore.xcmp_fp, xcore.xcmp_fn) vip lin 1 {NOISE_FREQUENCY:.3e} {NOISE_FREQUENCY:.3e}",
        "setplot noise1",
        'echo input_density $&inoise_spectrum',
        ".endc",
        ".end",
    ]
    path = conditions.folder / "noise.sp"
    path.write_text("\n".join(lines) + "\n")
    log = bd.run_deck(path).read_text(errors="replace")
    found = re.search(r"^input_density\s+([0-9.eE+-]+)", log, re.MULTILINE)
    if not found:
        raise bd.MeasureError("the noise run printed no input density")
    density = float(found.group(1))
    return density * math.sqrt(1 / (4 * tau)), density


# transistors' trim at the model's code

def transistor_trim(conditions, trip, start, predicted):
    """Measure bands from the model's code towards the target until it is bracketed.

    Returns the transistors' code and its (below, above) half-widths.
    """
    bands, code = {}, start
    for _ in range(MAX_BANDS):
        progress("measuring the transistors' band at code %d" % code)
        guess = predicted[code] / 2
        found, _, _ = bd.measure_bands(conditions, code, trip,
                                       {0.9: (guess, bd.NARROW_LADDER, BAND_RESOLUTION, BAND_RELATIVE)},
                                       name=f"band{code}_")
        below, above, _, _ = found[0.9]
        bands[code] = (below, above)
        progress("code %d: %.3f mV below, %.3f mV above" % (code, below * 1e3, above * 1e3))

        # step towards the target: longer codes give longer deadlines and narrower bands
        following = code + (1 if below + above > TARGET else -1)
        if following in bands or not 0 <= following <= 31:
            break
        code = following
    else:
        raise bd.MeasureError(f"the target band is not bracketed in {MAX_BANDS} codes")
    chosen = bd.pick_code({c: sum(b) for c, b in bands.items()})
    return chosen, bands[chosen], bands


def measure_parameters(conditions):
    """Every block figure that the model takes, simulated at the corner."""
    parameters = {}

    # DAC from the netlist and the kit
    counts, (width, length) = dac_groups(conditions.netlist)
    parameters["dac"] = {"counts": counts, "unit_w_um": width, "unit_l_um": length,
                         "mismatch_um": mim_mismatch(conditions.header)}
    progress("DAC groups %s of %.2f x %.2f um units" % (counts, width, length))

    # sampler, DAC unit and top-plate parasitic
    progress("running the sampler bench")
    figures, tables = sampler_figures(conditions)
    parameters["sampler"] = {"figures": figures, "tables": tables}
    progress("unit %.2f fF, Cp %.2f fF, Ron %.0f to %.0f ohm" % (
        figures["unit_ff"], figures["cp_ff"], figures["ron_min_ohm"], figures["ron_max_ohm"]))

    # comparator trip point and decision time
    progress("bisecting the trip point at code 31")
    trip, _ = bd.find_trip(conditions, code=31, span=32e-3, points=7)
    progress("timing decisions at code 31, common modes %s V" % (COMMON_MODES,))
    fits, rows = comparator_timing(conditions, trip)
    parameters["comparator"] = {"trip_v": trip, "fits": {f"{cm:.2f}": list(fit) for cm, fit in fits.items()}}
    for common, (tau, voff, td) in fits.items():
        progress("%.2f V: tau %.1f ps, voff %.3f mV, td %.0f ps" % (common, tau * 1e12, voff * 1e3, td * 1e12))
    with open(conditions.folder / "decision_times.csv", "w") as out:
        out.write("common_v,vdiff_v,decision_s\n")
        out.writelines(f"{c:.3f},{v:.6e},{t:.6e}\n" for c, v, t in rows)

    # deadline per code, steady
    progress("sweeping the steady deadline over 32 codes")
    delays = bd.sweep_delays(conditions, list(range(32)), cycles=3, name="steady")
    parameters["deadlines_s"] = [delays[code] for code in range(32)]
    progress("deadline %.0f ps at code 0 to %.0f ps at code 31" % (delays[0] * 1e12, delays[31] * 1e12))

    # detector lead at a mid code
    tau, _, td = fits[0.90]
    edge = deadline_edge(conditions, 16)
    lead, bracket = detector_lead(conditions, trip, 16, edge)
    parameters["detector"] = {"lead_s": lead, "bracket_s": bracket, "dl_edge_s": edge}
    progress("detector lead %.1f ps (bracket %.1f ps, dl edge %.0f ps)" % (lead * 1e12, bracket * 1e12, edge * 1e12))

    # comparator noise, an estimate
    noise, density = comparator_noise(conditions, tau)
    parameters["noise"] = {"rms_v": noise, "density_v_per_rthz": density}
    progress("noise %.3f mV rms (estimate from .noise, %.2f nV/rtHz over 1/(4 tau))" % (noise * 1e3, density * 1e9))
    return parameters


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=bd.default_step_ps(), help="largest time step of the transients")
    args = parser.parse_args()
    began = time.time()
    conditions = bd.Conditions.from_environment(args.step_ps * 1e-12)
    parameters = measure_parameters(conditions)
    path = conditions.folder / "parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    progress("parameters in %s after %.0f s" % (path, time.time() - began))


if __name__ == "__main__":
    try:
        main()
    except bd.MeasureError as error:
        print(f"model: failed, {error}", file=sys.stderr)
        sys.exit(1)
