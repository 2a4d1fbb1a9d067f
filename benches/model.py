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
from model.errors import ModelError  # noqa: E402
from model.evaluate import evaluate  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.timing import fit_decision_time_sides  # noqa: E402
from model.trim import band_edges, band_half_width, run_trim  # noqa: E402

TIMING_OFFSETS = [-10e-3, -7e-3, -5e-3, -3.5e-3, -2.5e-3, -1.2e-3, -0.6e-3,
                  0.6e-3, 1.2e-3, 2.5e-3, 3.5e-3, 5e-3, 7e-3, 10e-3]
COMMON_MODES = (0.89, 0.90, 0.91)
TARGET = 2 * bd.TARGET_MV * 1e-3
SETUP_START = 16
SETUP_WINDOW = 0.3e-9
SETUP_GUARD = 3e-12
TRACKING = 30e-9
SETUP_POINTS = 9
SETUP_PASSES = 3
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


def anchor_includes(lines, folder):
    """Lines of a deck with each relative .include made absolute from the deck's own folder.

    The copy of a deck runs in another folder, where a relative include would
    not be found.
    """
    anchored = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            path = Path(folder) / words[1]
            if not path.is_file():
                raise bd.MeasureError(f"include file {path} not found")
            line = f".include {path}"
        anchored.append(line)
    return anchored


def sampler_figures(conditions):
    """Run the sampler bench on the corner's netlist and read its figures and tables."""
    text = anchor_includes((ROOT / "benches/sampler.sp").read_text().splitlines(), ROOT / "benches")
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
        fits[common] = fit_decision_time_sides(*zip(*decided))
    return fits, rows


# detector setup time

def split_clock(netlist, folder):
    """Copy the netlist with the comparator's clock gates moved from clkc to a net of their own."""
    lines, inside, moved = [], False, 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == "core"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 4 and words[0][0] in "xX" and "fet" in line and words[2] == "clkc" \
                and (words[1].startswith("xcmp_") or words[3].startswith("xcmp_")):
            words[2] = "comparator_clock"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise bd.MeasureError("no comparator device on clkc in the core")
    path = folder / "core_split.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def detector_setup(conditions, trip, code, side=1):
    """Least time from the comparator's decision to the deadline that the detector still captures.

    The comparator's clock gates get a buffer of their own, the same kit cell
    as clkc's, whose edges are moved in each cycle. The delay line and the
    detector run from clkc as in the core, so the decision slides past the
    delay line's own dl edge while the input stays at the target band edge,
    above the trip point for side 1 and below it for side -1.
    """
    split = bd.Conditions(conditions.header, str(split_clock(conditions.netlist, conditions.folder)),
                          conditions.folder, conditions.vdd, conditions.step, conditions.kit_cells)
    vdiff = trip + side * TARGET / 2
    vdd = conditions.vdd
    shifts = list(np.linspace(-SETUP_WINDOW, SETUP_WINDOW, SETUP_POINTS))
    captured, missed = [], []
    for number in range(SETUP_PASSES):
        name = f"setup{number}"
        deck, wave = bd.core_deck(split, name, [vdiff] * (len(shifts) + 1), code)

        # comparator clock: clk's edges moved by each cycle's shift
        points = ["0 0"]
        for k, shift in enumerate([0.0] + shifts):
            rise = k * bd.PERIOD + bd.CLOCK_DELAY + shift
            fall = rise + bd.EDGE + bd.HIGH_TIME
            points += [f"{rise:.6e} 0", f"{rise + bd.EDGE:.6e} {vdd:.3f}", f"{fall:.6e} {vdd:.3f}",
                       f"{fall + bd.EDGE:.6e} 0"]
        source = ("vcclk cclk0 0 pwl(" + " ".join(points) + ")\nrcclk cclk0 cclk 50\n"
                  "xcclkbuf cclk 0 0 vdd vdd xcore.comparator_clock sky130_fd_sc_hd__clkbuf_4\n")
        deck.write_text(deck.read_text().replace(".option reltol", source + ".option reltol", 1))
        bd.run_deck(deck)
        cycles = bd.analyse_cycles(bd.read_wrdata(wave, bd.WAVE_NAMES), len(shifts) + 1, vdd)[1:]
        margins = []
        for cycle in cycles:
            if not (math.isfinite(cycle.deadline) and math.isfinite(cycle.decision_time)):
                raise bd.MeasureError(f"{name}: a cycle without a decision or a deadline")
            margins.append(cycle.deadline - cycle.decision_time)
            (missed if cycle.verdict == "t" else captured).append(margins[-1])
        if not captured or not missed:
            raise bd.MeasureError("the shifted decisions do not straddle the detector's capture")
        if max(missed) >= min(captured):
            raise bd.MeasureError("a capture at a shorter margin than a miss")

        # aim the next shifts at the margins between the last miss and the first capture,
        # since a decision's time moves a little with the cycles before it
        reach = float(np.mean([m + s for m, s in zip(margins, shifts)]))
        aims = np.linspace(max(missed) - SETUP_GUARD, min(captured) + SETUP_GUARD, SETUP_POINTS)
        shifts = list(reach - aims)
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
    """Every block figure that the model takes but the detector's setup time, simulated at the corner."""
    measured = {}

    # DAC from the netlist and the kit
    counts, (width, length) = dac_groups(conditions.netlist)
    measured["dac"] = {"counts": counts, "unit_w_um": width, "unit_l_um": length,
                       "mismatch_um": mim_mismatch(conditions.header)}
    progress("DAC groups %s of %.2f x %.2f um units" % (counts, width, length))

    # sampler, DAC unit and top-plate parasitic
    progress("running the sampler bench")
    figures, tables = sampler_figures(conditions)
    measured["sampler"] = {"figures": figures, "tables": tables}
    progress("unit %.2f fF, Cp %.2f fF, Ron %.0f to %.0f ohm" % (
        figures["unit_ff"], figures["cp_ff"], figures["ron_min_ohm"], figures["ron_max_ohm"]))

    # comparator trip point and decision time
    progress("bisecting the trip point at code 31")
    trip, _ = bd.find_trip(conditions, code=31, span=32e-3, points=7)
    progress("timing decisions at code 31, common modes %s V" % (COMMON_MODES,))
    fits, rows = comparator_timing(conditions, trip)
    measured["comparator"] = {"trip_v": trip, "fits": {f"{cm:.2f}": list(fit) for cm, fit in fits.items()}}
    for common, (tau, voff, td, skew) in fits.items():
        progress("%.2f V: tau %.1f ps, voff %.3f mV, td %.0f ps, skew %.1f ps" % (
            common, tau * 1e12, voff * 1e3, td * 1e12, skew * 1e12))
    with open(conditions.folder / "decision_times.csv", "w") as out:
        out.write("# common mode (V), vdiff (V), decision time (s)\n")
        out.writelines(f"{c:.3f},{v:.6e},{t:.6e}\n" for c, v, t in rows)

    # deadline per code, steady
    progress("sweeping the steady deadline over 32 codes")
    delays = bd.sweep_delays(conditions, list(range(32)), cycles=3, name="steady")
    measured["deadlines_s"] = [delays[code] for code in range(32)]
    progress("deadline %.0f ps at code 0 to %.0f ps at code 31" % (delays[0] * 1e12, delays[31] * 1e12))

    # comparator noise, an estimate
    tau = fits[0.90][0]
    noise, density = comparator_noise(conditions, tau)
    measured["noise"] = {"rms_v": noise, "density_v_per_rthz": density}
    progress("noise %.3f mV rms (estimate from .noise, %.2f nV/rtHz over 1/(4 tau))" % (noise * 1e3, density * 1e9))
    return measured


def model_parameters(measured, setups, below_shift, corner):
    """The model's parameter set from the block figures.

    setups maps codes to the setup times measured above the trip point, and below_shift
    is how much longer the setup time is below it.
    """
    figures, tables = measured["sampler"]["figures"], measured["sampler"]["tables"]
    fits = measured["comparator"]["fits"]
    commons = sorted(fits)
    levels = [round(0.3 + 0.1 * k, 3) for k in range(13)]
    ron = [(p + n) / 2 for p, n in zip(tables["ron_p"], tables["ron_n"])]

    # each code takes the setup time of the nearest measured code
    known = sorted(setups)
    setup = [setups[min(known, key=lambda c: (abs(c - code), c))] for code in range(32)]
    return {
        "source": f"block runs of the extracted core and the schematic sampler and DAC at {corner}",
        "group_units": measured["dac"]["counts"],
        "unit_capacitance_f": figures["unit_ff"] * 1e-15,
        "unit_area_um2": measured["dac"]["unit_w_um"] * measured["dac"]["unit_l_um"],
        "mismatch_um": measured["dac"]["mismatch_um"],
        "parasitic_f": figures["cp_ff"] * 1e-15,
        "vref_v": float(os.environ.get("SIGNOFF_VREF", "1.2")),
        "common_v": 0.9,
        "source_ohm": 1000.0,
        "ron_side_v": levels,
        "ron_ohm": ron,
        "pedestal_input_v": [-1.08, 0.0, 1.08],
        "pedestal_common_v": [tables["pedestal_cm"][1], tables["pedestal_cm"][2], tables["pedestal_cm"][0]],
        "pedestal_diff_v": [tables["pedestal_diff"][1], tables["pedestal_diff"][2], tables["pedestal_diff"][0]],
        "tracking_s": TRACKING,
        "comparator_common_v": [float(c) for c in commons],
        "tau_s": [fits[c][0] for c in commons],
        "td_s": [fits[c][2] for c in commons],
        "skew_s": [fits[c][3] for c in commons],
        "offset_v": fits["0.90"][1],
        "noise_rms_v": measured["noise"]["rms_v"],
        "deadline_s": measured["deadlines_s"],
        "setup_s": setup,
        "setup_below_s": [value + below_shift for value in setup],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=bd.default_step_ps(), help="largest time step of the transients")
    args = parser.parse_args()
    began = time.time()
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    conditions = bd.Conditions.from_environment(args.step_ps * 1e-12)
    measured = measure_parameters(conditions)
    trip = measured["comparator"]["trip_v"]

    # detector setup time where the model trims, until the trim stays among measured codes
    setups, code = {}, SETUP_START

    def measure_setup(near, side=1):
        setup, bracket = detector_setup(conditions, trip, near, side)
        progress("detector setup time %.1f ps at code %d, decisions %s the trip point (bracket %.1f ps)" % (
            setup * 1e12, near, "above" if side > 0 else "below", bracket * 1e12))
        return setup

    setups[code] = measure_setup(code)
    below_shift = 0.0
    for _ in range(3):
        params = Parameters.from_dict(model_parameters(measured, setups, below_shift, corner))
        trimmed = run_trim(params)
        progress("model trims to code %d, flag rate %.3f" % (trimmed.code, trimmed.rate))
        missing = [c for c in (trimmed.code - 1, trimmed.code, trimmed.code + 1) if 0 <= c <= 31 and c not in setups]
        if not missing:
            break
        for near in missing:
            setups[near] = measure_setup(near)

    # the lower side's setup at the model's code
    below_shift = measure_setup(trimmed.code, -1) - setups[trimmed.code]
    params = Parameters.from_dict(model_parameters(measured, setups, below_shift, corner))

    # transistors' trim, started at the model's code
    predicted = {c: 2 * band_half_width(params, c) for c in range(32)}
    chosen, (below, above), bands = transistor_trim(conditions, trip, trimmed.code, predicted)
    if chosen not in setups:
        setups[chosen] = measure_setup(chosen)
        params = Parameters.from_dict(model_parameters(measured, setups, below_shift, corner))
    model_below, model_above = band_edges(params, chosen)
    error = max(abs(model_below - below), abs(model_above - above))
    progress("code %d: model %.3f and %.3f mV, transistors %.3f and %.3f mV" % (
        chosen, model_below * 1e3, model_above * 1e3, below * 1e3, above * 1e3))

    # trim, linearity and spectrum of the model
    values = model_parameters(measured, setups, below_shift, corner)
    (conditions.folder / "parameters.json").write_text(json.dumps(values, indent=1))
    result = evaluate(Parameters.from_dict(values), report=progress)
    dnl, _ = result.linearity.largest_dnl()
    inl, _ = result.linearity.largest_inl()
    record = {"measured": measured, "setups": setups, "setup_below_shift": below_shift, "transistor_bands": {c: list(b) for c, b in bands.items()},
              "transistor_code": chosen, "rates": list(result.trim.rates), "model_code": result.trim.code,
              "codes": [int(c) for c in result.codes], "cycles": result.cycles,
              "levels": list(result.linearity.levels), "dnl": list(result.linearity.dnl),
              "inl": list(result.linearity.inl)}
    (conditions.folder / "model_result.json").write_text(json.dumps(record, indent=1, default=float))

    print("figures below come from the model, except those marked transistors")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"dnl_max_lsb = {abs(dnl):.4f}")
    print(f"inl_max_lsb = {abs(inl):.4f}")
    print(f"code = {result.trim.code}")
    print(f"boundary_mv = {result.trim.half_width_v * 1e3:.4f}")
    print(f"flag_rate = {result.trim.rate:.4f}")
    print(f"boundary_error_mv = {error * 1e3:.4f}")
    print(f"transistor_code = {chosen}")
    print(f"transistor_boundary_mv = {below * 1e3:.4f}")
    print(f"transistor_boundary_mv = {above * 1e3:.4f}")
    print(f"noise_mv = {measured['noise']['rms_v'] * 1e3:.4f}")
    print("noise_mv is an estimate from .noise, not a transient figure")
    print(f"setup_ps = {setups[chosen] * 1e12:.2f}")
    print(f"setup_below_ps = {(setups[chosen] + below_shift) * 1e12:.2f}")
    print(f"tau_ps = {measured['comparator']['fits']['0.90'][0] * 1e12:.2f}")
    progress("done in %.0f s" % (time.time() - began))


if __name__ == "__main__":
    try:
        main()
    except (bd.MeasureError, ModelError) as error:
        print(f"model: failed, {error}", file=sys.stderr)
        sys.exit(1)
