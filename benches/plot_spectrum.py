#!/usr/bin/env python3
"""Spectrum plot of the whole-converter sine run"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import adc, spectrum  # noqa: E402

RECORD = 32


def main():
    if len(sys.argv) != 3:
        print("usage: plot_spectrum.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    # Decode the last 32 conversions of the run
    table = adc.load_table(folder / "adc_sine.txt")
    vdd = float(np.max(adc.signal(table, "clk")))
    record = adc.read_conversions(table, vdd, adc.clock_period(table, vdd))
    codes = [c.code for c in record.conversions[-RECORD:]]
    result = spectrum.analyse(codes)
    power = spectrum.power_spectrum(codes)
    print(f"SNDR {result.sndr_db:.2f} dB, SFDR {result.sfdr_db:.2f} dB over {len(codes)} conversions")

    # Plot in dB relative to the tone
    frequency = np.arange(len(power)) * spectrum.SAMPLE_RATE / len(codes) / 1e6
    relative = np.maximum(10 * np.log10(np.maximum(power, 1e-30) / power[result.signal_bin]), -90)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.stem(frequency[1:], relative[1:], basefmt=" ", bottom=-90)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-90, 5)
    axes.set_title(f"AMBIT, tt, schematic: SNDR {result.sndr_db:.1f} dB")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
