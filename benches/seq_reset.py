#!/usr/bin/env python3
"""Sequencer outputs after power-up with en low, in Icarus"""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import seq_trace  # noqa: E402
from seq_trace import Clock, TraceError, Unknown  # noqa: E402
from measure.seqref import OUTPUTS, RESET_CLOCKS  # noqa: E402

CLOCKS = 3 * RESET_CLOCKS
TRIM = 0b10110

# dp, dn and md are unknown throughout, because the comparator's clock is
# gated off while en is low and its outputs are then at no defined level.
UNKNOWN_PINS = (None, None, None)


def stimulus(clocks=CLOCKS):
    return [Clock("power-up", 0, TRIM, UNKNOWN_PINS, UNKNOWN_PINS) for _ in range(clocks)]


def unknown_pins(trace, first=RESET_CLOCKS - 1):
    """Output pins that are x or z after any edge from clock first on."""
    pins = {}
    for clock in range(first, len(trace)):
        for edge in seq_trace.EDGES:
            for name in OUTPUTS:
                value = trace[clock][edge][name]
                if isinstance(value, Unknown):
                    for pin in value.pins(name):
                        pins.setdefault(pin, clock)
    return pins


def last_unknown_clock(trace):
    """Last clock after whose rising or falling edge any output was x or z, or -1."""
    last = -1
    for clock, samples in enumerate(trace):
        if any(isinstance(value, Unknown) for sample in samples.values() for value in sample.values()):
            last = clock
    return last


def simulate(out, clocks):
    """Compile the testbench with Icarus in out and run the stimulus."""
    program = out / "ambit_seq_tb.vvp"
    seq_trace.run(
        ["iverilog", "-g2012", "-o", str(program), str(seq_trace.TESTBENCH)]
        + [str(source) for source in seq_trace.SOURCES],
        out / "iverilog.log",
    )
    stimulus_file = out / "stimulus.txt"
    trace_file = out / "trace.txt"
    trace_file.unlink(missing_ok=True)
    seq_trace.write_stimulus(stimulus_file, clocks)
    seq_trace.run(
        ["vvp", "-n", str(program), f"+stimulus={stimulus_file}", f"+trace={trace_file}"],
        out / "simulation.log",
    )
    return seq_trace.read_trace(trace_file, len(clocks))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    seq_trace.add_run_folder(parser)
    args = parser.parse_args()
    out = seq_trace.run_folder(args.out, "seq_reset")
    if out is None:
        return 1
    start = time.monotonic()

    clocks = stimulus()
    print(f"seq_reset: en low for {len(clocks)} clocks from power-up, "
          f"outputs checked from rising edge {RESET_CLOCKS} on", file=sys.stderr)
    try:
        trace = simulate(out, clocks)
    except TraceError as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1

    # Report when the outputs settled, then the pins still unknown
    last = last_unknown_clock(trace)
    print(f"seq_reset: every output known from rising edge {last + 2}", file=sys.stderr)
    pins = unknown_pins(trace)
    for pin, clock in pins.items():
        print(f"seq_reset: {pin} unknown at rising edge {clock + 1}", file=sys.stderr)
    print(f"seq_reset: {time.monotonic() - start:.1f} s", file=sys.stderr)
    print(f"unknown_outputs = {len(pins)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
