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

    # refit the bench's table as the bench does
    comparisons = mtbf.read_settles(folder / "latch_settles.csv")
    resolve = printed_figure(folder / "command.log", "resolve_ns") * 1e-9
    fit = mtbf.fit_latch(comparisons, resolve)
    years = mtbf.mtbf_seconds(resolve, fit.tau, fit.aperture()) / mtbf.YEAR
    print(f"tau {fit.tau * 1e12:.1f} ps, T0 {fit.aperture() * 1e12:.2f} ps, MTBF {years:.3g} years")

    # settle time against margin, with the fit on each side
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for side, colour, label, c, sign in (("c", "tab:blue", "captured", fit.c_captured, 1),
                                         ("m", "tab:red", "missed", fit.c_missed, -1)):
        points = [p for p in comparisons if p.side == side and math.isfinite(p.settle)]
        axes.plot([p.margin * 1e12 for p in points], [p.settle * 1e9 for p in points], "o", ms=3, color=colour,
                  label=label)
        distance = np.geomspace(0.05e-12, 25e-12, 200)
        axes.plot((fit.margin0 + sign * distance) * 1e12, (-fit.tau * np.log(distance) + c) * 1e9, "-", lw=0.8,
                  color=colour)
    axes.axhline(resolve * 1e9, color="0.3", ls="--", lw=0.8, label=f"sampling edge, {resolve * 1e9:.2f} ns after dl")
    axes.axhspan(mtbf.FIT_WINDOW[0] * resolve * 1e9, mtbf.FIT_WINDOW[1] * resolve * 1e9, color="0.85", alpha=0.5,
                 label="points fitted")
    axes.set_xlim((fit.margin0 - 20e-12) * 1e12, (fit.margin0 + 20e-12) * 1e12)
    axes.set_ylim(0, 25)
    axes.set_xlabel("Margin, dl less the comparator's decision (ps)")
    axes.set_ylabel("dp, dn, md settled after dl (ns)")
    axes.set_title(f"Decision latch, {args.corner}, extracted core: tau {fit.tau * 1e9:.2f} ns, "
                   f"T0 {fit.aperture() * 1e12:.0f} ps", fontsize=9)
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
