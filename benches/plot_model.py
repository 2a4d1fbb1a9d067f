#!/usr/bin/env python3
"""Datasheet plots of the model bench"""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spectrum  # noqa: E402
from model.timing import decision_time, half_width  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TIMING_COMMON = 0.90
RESULT_KEYS = ("rates", "model_code", "codes", "cycles", "levels", "dnl", "inl")
GENERATOR = "benches/plot_model.py"
PLOTS = ("dnl_inl", "decision_time", "trim_codes", "model_spectrum")


class PlotError(RuntimeError):
    """A run folder that cannot give a plot."""


def corner_folders(folders, corners=CORNERS):
    """Map each asked corner to the one folder under the given runs that holds its model result."""
    found = {}
    for corner in corners:
        holders = [Path(folder) / corner for folder in folders if (Path(folder) / corner / "model_result.json").is_file()]
        if not holders:
            raise PlotError(f"no model_result.json for {corner} under {', '.join(map(str, folders))}")
        if len(holders) > 1:
            raise PlotError(f"{corner} has a model result in more than one run: {', '.join(map(str, holders))}")
        found[corner] = holders[0]
    return found


def load_result(folder):
    """model_result.json of one corner, with the keys the plots read."""
    try:
        result = json.loads((Path(folder) / "model_result.json").read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{folder}/model_result.json cannot be read: {error}") from None
    missing = [key for key in RESULT_KEYS if key not in result]
    if missing:
        raise PlotError(f"{folder}/model_result.json lacks {', '.join(missing)}")
    if len(result["rates"]) != 32 or len(result["dnl"]) + 1 != len(result["inl"]):
        raise PlotError(f"{folder}/model_result.json has 32 rates and one DNL fewer than INL values, or should")
    return result


def load_parameters(folder):
    """The parameters.json values that the decision-time plot reads, checked."""
    path = Path(folder) / "parameters.json"
    try:
        values = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    # one setup time stands for every code, as the model takes it
    for name in ("setup_s", "setup_below_s"):
        if isinstance(values.get(name), (int, float)):
            values[name] = [values[name]] * 32
    lists = {"comparator_common_v": None, "tau_s": None, "td_s": None, "deadline_s": 32, "setup_s": 32}
    for name, size in lists.items():
        value = values.get(name)
        if not isinstance(value, list) or not value or (size and len(value) != size) \
                or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in value):
            raise PlotError(f"{path} has no usable {name}")
    if not isinstance(values.get("offset_v"), (int, float)):
        raise PlotError(f"{path} has no offset_v")
    return values


def comparator_at(values, common):
    """tau, td and the side skew of the decision-time fit at a common mode, as the model interpolates them."""
    commons = values["comparator_common_v"]
    tau = float(np.interp(common, commons, values["tau_s"]))
    td = float(np.interp(common, commons, values["td_s"]))
    skew = float(np.interp(common, commons, values["skew_s"])) if values.get("skew_s") else 0.0
    return tau, td, skew


def read_decision_times(path):
    """(common mode V, vdiff V, decision time s) rows, '#' starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no decision-time file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            values = [float(word) for word in text.split(",")]
        except ValueError:
            raise PlotError(f"{path.name} line {number} is not three numbers") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values) or values[2] <= 0:
            raise PlotError(f"{path.name} line {number} is not a common mode, a vdiff and a positive time")
        rows.append(values)
    if not rows:
        raise PlotError(f"{path.name} holds no decision time")
    return np.array(rows)


def finish(figure, output):
    figure.text(0.99, 0.01, f"{GENERATOR}, model", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, metadata={"Software": GENERATOR})
    plt.close(figure)
    print(f"wrote {output}")


# DNL and INL

def plot_dnl_inl(results, output):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for corner, result in results.items():
        dnl, inl = np.array(result["dnl"]), np.array(result["inl"])
        upper.plot(np.arange(1, dnl.size + 1), dnl, ".", ms=2, color=COLOURS[corner],
                   label=f"{corner} (largest {np.max(np.abs(dnl)):.3f})")
        lower.plot(np.arange(1, inl.size + 1), inl, ".", ms=2, color=COLOURS[corner],
                   label=f"{corner} (largest {np.max(np.abs(inl)):.3f})")
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper right", markerscale=3)
    upper.set_title("Model DNL and INL at the trimmed code, noiseless, end-point")
    finish(figure, output)


# decision time

def plot_decision_time(folders, output):
    figure, panels = plt.subplots(1, len(folders), figsize=(3.3 * len(folders), 3.4), dpi=100, squeeze=False)
    for axes, (corner, folder) in zip(panels[0], folders.items()):
        params = load_parameters(folder)
        result = load_result(folder)
        rows = read_decision_times(folder / "decision_times.csv")
        rows = rows[np.isclose(rows[:, 0], TIMING_COMMON, atol=1e-3)]
        if rows.shape[0] < 4:
            raise PlotError(f"{folder}/decision_times.csv has too few points at {TIMING_COMMON:.2f} V")

        # fit, deadline less setup time on each side, and the band they leave
        code = int(result["model_code"])
        voff = params["offset_v"]
        tau, td, skew = comparator_at(params, TIMING_COMMON)
        deadline = params["deadline_s"][code]
        setup_above = params["setup_s"][code]
        setup_below = (params.get("setup_below_s") or params["setup_s"])[code]
        below = float(half_width(deadline, setup_below, tau, td + skew / 2))
        above = float(half_width(deadline, setup_above, tau, td - skew / 2))
        span = max(12e-3, 1.2 * float(np.max(np.abs(rows[:, 1] - voff))))
        for sign, side_td in ((-1, td + skew / 2), (1, td - skew / 2)):
            v = voff + sign * np.geomspace(0.05e-3, span, 200)
            axes.plot(v * 1e3, decision_time(v, tau, voff, side_td) * 1e9, color=COLOURS[corner], lw=1)
        axes.plot(rows[:, 1] * 1e3, rows[:, 2] * 1e9, "o", ms=3, color="k", label="measured")
        for sign, setup in ((-1, setup_below), (1, setup_above)):
            ends = sorted([voff * 1e3, (voff + sign * span) * 1e3])
            axes.plot(ends, [(deadline - setup) * 1e9] * 2, color="0.3", ls="--", lw=0.8,
                      label=f"deadline - setup, code {code}" if sign > 0 else None)
        axes.axvspan((voff - below) * 1e3, (voff + above) * 1e3, color=COLOURS[corner], alpha=0.15,
                     label=f"band {below * 1e3:.2f} / {above * 1e3:.2f} mV")
        axes.set_xlim((voff - span) * 1e3, (voff + span) * 1e3)
        axes.set_ylim(0.8 * float(np.min(rows[:, 2])) * 1e9, max(deadline * 1.3, float(np.max(rows[:, 2])) * 1.1) * 1e9)
        axes.set_xlabel("Input vdiff (mV)")
        axes.set_title(f"{corner}, tau {tau * 1e12:.0f} ps", fontsize=9)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6, loc="upper right")
    panels[0][0].set_ylabel("Decision time after clkc (ns)")
    finish(figure, output)


# trim codes

def plot_trim_codes(results, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, result in results.items():
        rates = np.array(result["rates"])
        code = int(result["model_code"])
        axes.plot(np.arange(rates.size), rates * 100, ".-", lw=0.8, color=COLOURS[corner], label=f"{corner}, code {code}")
        axes.plot(code, rates[code] * 100, "o", ms=8, mfc="none", color=COLOURS[corner])
    axes.axhline(50, color="0.3", ls="--", lw=0.8)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Middle levels (%)")
    axes.set_xlim(-0.5, 31.5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Model flag rate against trim code, picked code circled")
    finish(figure, output)


# spectrum

def plot_spectrum(corner, result, output):
    codes = np.array(result["codes"])
    try:
        analysis = spectrum.analyse(codes, int(result["cycles"]))
        power = spectrum.power_spectrum(codes)
    except spectrum.SpectrumError as error:
        raise PlotError(f"model spectrum at {corner}: {error}") from None
    frequency = np.arange(power.size) * spectrum.SAMPLE_RATE / codes.size / 1e6
    relative = np.maximum(10 * np.log10(np.maximum(power, 1e-30) / power[analysis.signal_bin]), -120)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency[1:], relative[1:], lw=0.5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-120, 5)
    axes.set_title(f"Model, {corner}, {codes.size} conversions: SNDR {analysis.sndr_db:.1f} dB, "
                   f"SFDR {analysis.sfdr_db:.1f} dB", fontsize=9)
    axes.grid(True, alpha=0.3)
    finish(figure, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", default=["build/signoff/ambit/spec/model"],
                        help="model bench folders holding one folder per corner")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners to plot, comma separated")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files")
    parser.add_argument("--only", choices=PLOTS, action="append", help="draw only these plots")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise PlotError(f"unknown corners {', '.join(unknown)}")
    folders = corner_folders(args.runs, corners)
    for corner, folder in folders.items():
        print(f"{corner}: {folder}")
    results = {corner: load_result(folder) for corner, folder in folders.items()}
    out = Path(args.out)
    chosen = args.only or PLOTS

    # draw each plot
    if "dnl_inl" in chosen:
        plot_dnl_inl(results, out / "dnl_inl.png")
    if "decision_time" in chosen:
        plot_decision_time(folders, out / "decision_time.png")
    if "trim_codes" in chosen:
        plot_trim_codes(results, out / "trim_codes.png")
    if "model_spectrum" in chosen:
        typical = "tt" if "tt" in results else corners[0]
        plot_spectrum(typical, results[typical], out / "model_spectrum.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plot_model: failed, {error}", file=sys.stderr)
        sys.exit(1)
