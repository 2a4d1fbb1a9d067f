#!/usr/bin/env python3
"""Flip-flops of the synthesised sequencer that sample each decision"""

import argparse
import random
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import seq_trace  # noqa: E402
from seq_trace import TraceError  # noqa: E402
from measure.samplers import DECISIONS, NetlistError, Netlist, count  # noqa: E402

SOURCES = seq_trace.SOURCES
TOP = "ambit_seq"
SEED = 1
CLOCKS = 20000
TIMEOUT_CHANCE = 0.1

DECIDED = ((1, 0, 0), (0, 1, 0))
TIMEOUTS = ((0, 0, 0), (1, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 1), (1, 1, 1))


def synthesise(sources, top, out):
    """Flatten sources to Yosys's plain gates and D flip-flops, written as JSON in out."""
    netlist = out / f"{top}.json"
    netlist.unlink(missing_ok=True)
    files = " ".join(str(Path(source).resolve()) for source in sources)
    script = (f"read_slang {files}; synth -flatten -top {top}; dffunmap; opt_clean; "
              f"stat; write_json {netlist}")
    seq_trace.run(["yosys", "-p", script], out / "yosys.log")
    return netlist


def stimulus(seed=SEED, clocks=CLOCKS):
    """Random decisions and timeouts at every falling edge, with en dropped now and then."""
    generator = random.Random(seed)
    sequence, low, trim = [], 0, 14
    for _ in range(clocks):
        if low:
            low -= 1
        elif generator.random() < 0.005:
            low = generator.randint(1, 20)
        if generator.random() < 0.01:
            trim = generator.randrange(32)
        between = tuple(generator.randrange(2) for _ in DECISIONS)
        if generator.random() < TIMEOUT_CHANCE:
            decision = generator.choice(TIMEOUTS)
        else:
            decision = generator.choice(DECIDED)
        sequence.append(({"en": int(low == 0), "t": trim}, between, decision))
    return sequence


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    seq_trace.add_run_folder(parser)
    parser.add_argument("--source", type=Path, nargs="+", default=SOURCES)
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    args = parser.parse_args()
    out = seq_trace.run_folder(args.out, "seq_samplers")
    if out is None:
        return 1
    start = time.monotonic()

    try:
        # Synthesise and read the netlist
        print(f"seq_samplers: synthesising {' '.join(source.name for source in args.source)}",
              file=sys.stderr)
        netlist = Netlist.read(synthesise(args.source, args.top, out), args.top)
        print(f"seq_samplers: {len(netlist.gates)} gates, {len(netlist.flops)} flip-flops",
              file=sys.stderr)

        # Drive it through random frames
        print(f"seq_samplers: {args.clocks} clocks of random decisions, seed {SEED}", file=sys.stderr)
        result = count(netlist, stimulus(clocks=args.clocks))
    except (TraceError, NetlistError) as error:
        print(f"seq_samplers: {error}", file=sys.stderr)
        return 1

    # Report the largest count of each pin and where it was seen
    for pin in DECISIONS:
        print(f"seq_samplers: {pin} sampled at {result.edges[pin]} edges, "
              f"by at most {result.largest[pin]} flip-flops", file=sys.stderr)
        if pin in result.example:
            clock, edge, names = result.example[pin]
            print(f"seq_samplers: {pin} read by the most flip-flops first at the {edge} of clock "
                  f"{clock}: {' '.join(names)}", file=sys.stderr)
    print(f"seq_samplers: {time.monotonic() - start:.1f} s", file=sys.stderr)
    for pin in DECISIONS:
        print(f"{pin}_samplers = {result.largest[pin]}")
    print(f"samplers = {result.overall}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
