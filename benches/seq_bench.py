#!/usr/bin/env python3
"""Sequencer RTL against its reference model"""

import argparse
import random
import sys
import time
from collections import Counter, deque
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import seq_trace  # noqa: E402
from seq_trace import Clock, TraceError  # noqa: E402
from measure.seqref import (  # noqa: E402
    FRAME_CLOCKS,
    NEGATIVE,
    OUTPUTS,
    POSITIVE,
    RESET_CLOCKS,
    STEPS,
    TIMEOUT,
    TRACK_CLOCKS,
    Sequencer,
    convert,
    outcome_from_pins,
)

SEED = 1
RANDOM_FRAMES = 2000
POWER_UP_CLOCKS = 16
TRIM = 14
TIMEOUT_CHANCE = 0.1

POSITIVE_PINS = (1, 0, 0)
NEGATIVE_PINS = (0, 1, 0)
DECIDED_PINS = (POSITIVE_PINS, NEGATIVE_PINS)
EQUAL_PINS = ((0, 0, 0), (1, 1, 0))
DEADLINE_PINS = ((0, 0, 1), (1, 0, 1), (0, 1, 1), (1, 1, 1))
TIMEOUT_PINS = EQUAL_PINS + DEADLINE_PINS
COMBINATIONS = tuple((dp, dn, md) for dp in (0, 1) for dn in (0, 1) for md in (0, 1))


class Stimulus:
    """Clocks of stimulus built beside the reference model's expected outputs."""

    def __init__(self, seed=SEED):
        self.random = random.Random(seed)
        self.model = Sequencer()
        self.en = 0
        self.trim = TRIM
        self.plans = deque()
        self.plan = None
        self.clocks = []
        self.expected = []
        self.starts = []
        self.directed = []

    def random_pins(self):
        return tuple(self.random.randrange(2) for _ in range(3))

    def random_plan(self, timeout_chance=TIMEOUT_CHANCE):
        plan = []
        for _ in range(STEPS):
            if self.random.random() < timeout_chance:
                plan.append(self.random.choice(TIMEOUT_PINS))
            else:
                plan.append(self.random.choice(DECIDED_PINS))
        return plan

    def clock(self, case):
        """One clock, its comparison from the plan of the frame in flight."""
        rise = self.model.rise(self.en, self.trim)
        position = self.model.position
        if position == 1:
            self.plan = self.plans.popleft() if self.plans else self.random_plan()
            self.starts.append((len(self.clocks), self.plan))
        step = position - TRACK_CLOCKS
        decision = tuple(self.plan[step - 1]) if 1 <= step <= STEPS else self.random_pins()
        fall = self.model.fall(*decision)
        self.clocks.append(Clock(case, self.en, self.trim, decision, self.random_pins()))
        self.expected.append({"r": rise, "f": fall})
        return position

    def drive(self, en=None, trim=None):
        """Set en or t in the low phase of the last clock."""
        if en is not None:
            self.en = self.clocks[-1].en = en
        if trim is not None:
            self.trim = self.clocks[-1].trim = trim

    def idle(self, case, clocks):
        for _ in range(clocks):
            self.clock(case)
            self.drive(en=0)

    def frames(self, case, plans=()):
        """Convert until every plan has been used and its frame has ended."""
        self.plans.extend(plans)
        if not self.plans:
            self.plans.append(self.random_plan())
        while True:
            position = self.clock(case)
            self.drive(en=1)
            if not self.plans and position == FRAME_CLOCKS:
                return

    def to_clock(self, case, target):
        """Convert up to clock target of a frame."""
        while True:
            position = self.clock(case)
            if position == target:
                return
            self.drive(en=1)


def timeout_plan(stimulus, step, pins):
    """Decided comparisons around one timeout at step."""
    plan = [stimulus.random.choice(DECIDED_PINS) for _ in range(STEPS)]
    plan[step - 1] = pins
    return plan


@dataclass
class Directed:
    """A frame whose comparison step gets one combination of dp, dn and md."""

    start: int
    plan: list
    step: int

    def clean_frames(self):
        """Frames of the three clean outcomes at step, the others as planned."""
        earlier = [outcome_from_pins(*pins) for pins in self.plan[:self.step - 1]]
        later = [outcome_from_pins(*pins) for pins in self.plan[self.step:]]
        return {
            POSITIVE: convert(earlier + [POSITIVE] + later),
            NEGATIVE: convert(earlier + [NEGATIVE] + later),
            TIMEOUT: convert(earlier + [TIMEOUT]),
        }


def directed_frames(stimulus):
    """Every frame of the combinations case, by its first clock."""
    steps = {id(plan): step for plan, step in stimulus.directed}
    return [Directed(start, plan, steps[id(plan)]) for start, plan in stimulus.starts if id(plan) in steps]


def unclean(directed, trace):
    """Failures of the directed frames: a code of no clean outcome, or DAC controls
    that differ from the clean decision that the code records."""
    failures = []
    for frame in directed:
        pins = frame.plan[frame.step - 1]
        where = f"comparison {frame.step} with dp dn md {seq_trace.pin_text(pins)}"
        end = frame.start + FRAME_CLOCKS
        if end >= len(trace) or trace[end]["r"]["eoc"] != 1:
            failures.append(f"{where}: no eoc at clock {end}")
            continue
        code = trace[end]["r"]["code"]
        outcomes = [outcome for outcome, clean in frame.clean_frames().items() if clean.code == code]
        if not outcomes:
            failures.append(f"{where}: code {code} is the code of no clean outcome")
            continue

        # Comparison 7 has no DAC group, and a timeout leaves the DAC unread
        if outcomes[0] == TIMEOUT or frame.step == STEPS:
            continue
        clean = frame.clean_frames()[outcomes[0]]
        edge = trace[frame.start + TRACK_CLOCKS + frame.step - 1]["f"]
        want = (clean.sp[frame.step], clean.sn[frame.step])
        if (edge["sp"], edge["sn"]) != want:
            failures.append(f"{where}: code {code} records a decision, but sp sn are "
                            f"{edge['sp']} {edge['sn']} after the edge, not {want[0]} {want[1]}")
    return failures


def build(seed=SEED, random_frames=RANDOM_FRAMES):
    stimulus = Stimulus(seed)

    # Hold en low from power-up
    stimulus.idle("power-up", POWER_UP_CLOCKS)

    # Decide every comparison
    print("stimulus: decided frames", file=sys.stderr)
    stimulus.frames("decided", [
        [POSITIVE_PINS] * STEPS,
        [NEGATIVE_PINS] * STEPS,
        [POSITIVE_PINS, NEGATIVE_PINS] * 3 + [POSITIVE_PINS],
        [NEGATIVE_PINS, POSITIVE_PINS] * 3 + [NEGATIVE_PINS],
    ])

    # Read dp equal to dn, and md, as a timeout at each step
    print("stimulus: a timeout at each step", file=sys.stderr)
    for step in range(1, STEPS + 1):
        for pins in EQUAL_PINS:
            stimulus.frames("dp equal to dn", [timeout_plan(stimulus, step, pins)])
        for pins in DEADLINE_PINS:
            stimulus.frames("md", [timeout_plan(stimulus, step, pins)])

    # Sample each combination of dp, dn and md at each comparison
    print("stimulus: every combination of dp, dn and md at each comparison", file=sys.stderr)
    for step in range(1, STEPS + 1):
        for pins in COMBINATIONS:
            plan = timeout_plan(stimulus, step, pins)
            stimulus.directed.append((plan, step))
            stimulus.frames("combinations", [plan])

    # Change the trim at each clock of a frame, low bits first from 15 to 16
    print("stimulus: trim changes in mid-frame", file=sys.stderr)
    for target in range(1, FRAME_CLOCKS + 1):
        stimulus.to_clock("trim", target)
        stimulus.drive(en=1, trim=31 - stimulus.trim)
        stimulus.frames("trim")
    for target in range(1, FRAME_CLOCKS):
        stimulus.drive(trim=15)
        stimulus.frames("trim 15 to 16")
        stimulus.to_clock("trim 15 to 16", target)
        stimulus.drive(en=1, trim=0)
        stimulus.clock("trim 15 to 16")
        stimulus.drive(en=1, trim=16)
        stimulus.frames("trim 15 to 16")
    stimulus.drive(trim=TRIM)

    # Drop en at each clock of a frame until the converter idles
    print("stimulus: en falling in mid-frame", file=sys.stderr)
    for target in range(1, FRAME_CLOCKS + 1):
        stimulus.frames("en falling")
        stimulus.to_clock("en falling", target)
        stimulus.drive(en=0)
        stimulus.idle("en falling", FRAME_CLOCKS + 5)

    # Raise en again after it has been low for 1 to 12 clocks
    print("stimulus: en rising at each clock", file=sys.stderr)
    for target in range(1, FRAME_CLOCKS + 1):
        for low in range(1, FRAME_CLOCKS + 3):
            stimulus.frames("en rising")
            stimulus.to_clock("en rising", target)
            stimulus.drive(en=0)
            stimulus.idle("en rising", low - 1)
            stimulus.frames("en rising", [stimulus.random_plan(), stimulus.random_plan()])

    # Random decisions, with en dropped and the trim changed now and then
    print(f"stimulus: {random_frames} random frames, seed {seed}", file=sys.stderr)
    frames = low = 0
    while frames < random_frames:
        frames += stimulus.clock("random") == FRAME_CLOCKS
        if low:
            low -= 1
        elif stimulus.random.random() < 0.005:
            low = stimulus.random.randint(1, 2 * FRAME_CLOCKS)
        stimulus.drive(en=int(low == 0))
        if stimulus.random.random() < 0.01:
            stimulus.drive(trim=stimulus.random.randrange(32))
    stimulus.idle("end", RESET_CLOCKS)
    return stimulus


def compare(expected, trace, first=RESET_CLOCKS - 1):
    """Mismatches (clock, edge, output, expected, simulated) from clock first on."""
    mismatches = []
    for clock in range(first, len(expected)):
        for edge in seq_trace.EDGES:
            for name in OUTPUTS:
                want = expected[clock][edge][name]
                got = trace[clock][edge][name]
                if got != want:
                    mismatches.append((clock, edge, name, want, got))
    return mismatches


def simulate(out, stimulus):
    """Build the Verilator testbench in out, run the stimulus, return the trace."""
    objects = out / "verilator"
    seq_trace.run(
        ["verilator", "--binary", "--timing", "-Wall", "--build-jobs", "1",
         "--top-module", "ambit_seq_tb", "-Mdir", str(objects), "-o", "ambit_seq_tb",
         str(seq_trace.TESTBENCH)] + [str(source) for source in seq_trace.SOURCES],
        out / "verilator.log",
    )
    stimulus_file = out / "stimulus.txt"
    trace_file = out / "trace.txt"
    trace_file.unlink(missing_ok=True)
    seq_trace.write_stimulus(stimulus_file, stimulus.clocks)
    seq_trace.run(
        [str(objects / "ambit_seq_tb"), f"+stimulus={stimulus_file}", f"+trace={trace_file}"],
        out / "simulation.log",
    )
    return seq_trace.read_trace(trace_file, len(stimulus.clocks))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    seq_trace.add_run_folder(parser)
    parser.add_argument("--frames", type=int, default=RANDOM_FRAMES)
    args = parser.parse_args()
    out = seq_trace.run_folder(args.out, "seq_bench")
    if out is None:
        return 1
    start = time.monotonic()

    stimulus = build(random_frames=args.frames)
    clocks = len(stimulus.clocks)
    print(f"seq_bench: {clocks} clocks", file=sys.stderr)
    try:
        trace = simulate(out, stimulus)
    except TraceError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    # Count mismatches by case and show the first few
    mismatches = compare(stimulus.expected, trace)
    by_case = Counter(stimulus.clocks[clock].case for clock, *_ in mismatches)
    for case in dict.fromkeys(clock.case for clock in stimulus.clocks):
        clocks_in_case = sum(clock.case == case for clock in stimulus.clocks)
        print(f"seq_bench: {case}: {clocks_in_case} clocks, {by_case[case]} mismatches",
              file=sys.stderr)
    for clock, edge, name, want, got in mismatches[:10]:
        edge_name = "rising" if edge == "r" else "falling"
        print(f"seq_bench: clock {clock} after the {edge_name} edge ({stimulus.clocks[clock].case}): "
              f"{name} is {got}, the model gives {want}", file=sys.stderr)

    # Check that every combination gives a clean outcome
    directed = directed_frames(stimulus)
    failures = unclean(directed, trace)
    print(f"seq_bench: combinations: {len(directed)} frames, {len(failures)} not clean", file=sys.stderr)
    for failure in failures[:10]:
        print(f"seq_bench: {failure}", file=sys.stderr)
    print(f"seq_bench: {time.monotonic() - start:.1f} s", file=sys.stderr)
    print(f"failures = {len(mismatches) + len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
