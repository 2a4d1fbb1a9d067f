#!/usr/bin/env python3
"""Datasheet plot of the decision latch's settling"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import mtbf  # noqa: E402
from measure import boundary as bd  # noqa: E402

GENERATOR = "benches/plot_latch.py"


def printed_figure(log, name):
    """A figure that the bench printed as 'name = value' in its log."""
    path = Path(log)
    if not path.is_file():
        raise bd.MeasureError(f"no bench log {path}")
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise bd.MeasureError(f"{path.name} prints {name} {len(found)} times, not once")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", default="build/mtbf/spec/mtbf/ss_cold",
                        help="folder of one mtbf bench run, holding latch_settles.csv and command.log")
    parser.add_argument("--out", default=str(ROOT / "doc/latch_settle.png"), help="PNG file")
    parser.add_argument("--corner", default="ss_cold", help="corner named in the title")
    args = parser.parse_args()
    folder = Path(args.folder)

    # refit the bench's table as the bench does, about the last capture and the first miss
    comparisons = mtbf.read_settles(folder / "latch_settles.csv")
    resolve = printed_figure(folder / "command.log", "resolve_ns") * 1e-9
    years = printed_figure(folder / "command.log", "mtbf_years")
    captured = max(p.shift for p in comparisons if p.side == "c")
    missed = min(p.shift for p in comparisons if p.side == "m")
    fit = mtbf.fit_latch(comparisons, (captured + missed) / 2)
    print(f"tau {fit.tau * 1e12:.1f} ps, T0 {fit.aperture() * 1e12:.2f} ps, MTBF {years:.3g} years")

    # settle time against the distance from the threshold, with the fit run on to the resolve time
    unsettled = fit.aperture() * math.exp(-resolve / fit.tau)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for side, colour, label, c in (("c", "tab:blue", "captured", fit.c_captured),
                                   ("m", "tab:red", "missed", fit.c_missed)):
        points = [p for p in comparisons if p.side == side and math.isfinite(p.settle)]
        axes.semilogx([abs(p.shift - fit.shift0) for p in points], [p.settle * 1e9 for p in points], "o", ms=3,
                      color=colour, label=label)
        distance = np.geomspace(unsettled / 10, mtbf.FIT_REACH, 200)
        axes.semilogx(distance, (-fit.tau * np.log(distance) + c) * 1e9, "-", lw=0.8, color=colour)
    axes.axvspan(mtbf.FIT_NEAREST, mtbf.FIT_REACH, color="0.9", alpha=0.5, label="reach of the fit")
    axes.axhline(resolve * 1e9, color="0.3", ls="--", lw=0.8,
                 label=f"flip-flops need the decision, {resolve * 1e9:.2f} ns after dl")
    axes.set_xlim(unsettled / 10, 1e-10)
    axes.set_ylim(0, resolve * 1.2e9)
    axes.set_xlabel("Comparator clock from the capture threshold (s)")
    axes.set_ylabel("dp, dn, md settled after dl (ns)")
    axes.set_title(f"Decision latch, {args.corner}, extracted core: tau {fit.tau * 1e12:.0f} ps, "
                   f"T0 {fit.aperture() * 1e12:.2g} ps, MTBF {years:.2g} years on a band edge", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.text(0.99, 0.01, f"{GENERATOR}, transient of the extracted core", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out, metadata={"Software": GENERATOR})
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except bd.MeasureError as error:
        print(f"plot_latch: failed, {error}", file=sys.stderr)
        sys.exit(1)
