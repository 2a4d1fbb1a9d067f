#!/usr/bin/env python3
"""Detector hold, wrong side and clear at the trimmed code"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.mtbf import DEADLINE_LOAD, DECISION_LOAD, trimmed_code  # noqa: E402
from measure import boundary as bd  # noqa: E402
from measure import latch  # noqa: E402

WARMUP = 2
DECIDED = 24e-3
EDGE_SHARES = (0.9, 1.0, 1.1)
EXTRA = {"clrb": "v(xcore.xdet_clrb)", "qp": "v(xcore.xdet_qp)", "qn": "v(xcore.xdet_qn)"}


def progress(message):
    print(f"latch: {message}", file=sys.stderr, flush=True)


def sequence(trip):
    """Inputs and the cycles of each row.

    Decided inputs of both signs come before trip-point cycles, so that each
    side's clear follows a capture. The band-edge cycles of one sign follow
    cycles that leave the other side's output low.
    """
    edge = bd.TARGET_MV * 1e-3
    inputs = [trip + DECIDED, trip, trip - DECIDED, trip, trip]
    hold = [1, 3, 4]
    signs = {}
    for sign in (1, -1):
        for share in EDGE_SHARES:
            signs[len(inputs)] = sign
            inputs.append(trip + sign * share * edge)
        hold.append(len(inputs))
        inputs.append(trip)
    inputs += [trip + DECIDED, trip - DECIDED, trip]
    return inputs, hold, signs


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=bd.default_step_ps(), help="largest time step of the transients")
    args = parser.parse_args()
    began = time.time()
    conditions = bd.Conditions.from_environment(args.step_ps * 1e-12)
    vdd = conditions.vdd
    code = trimmed_code(vdd)

    # bisect the trip point at code 31
    progress("bisecting the trip point at code 31")
    trip, _ = bd.find_trip(conditions, code=31, span=32e-3, points=7)
    progress("trip point %.3f mV, running the sequence at code %d" % (trip * 1e3, code))

    # one staircase with the top's loads on the outputs
    inputs, hold, signs = sequence(trip)
    deck, wave = bd.core_deck(conditions, "latch", [inputs[0]] * WARMUP + inputs, code, extra=EXTRA)
    text = deck.read_text()
    anchor = "xcore inp inn clkc t4 t3 t2 t1 t0 en dp dn md vdd 0 core\n"
    if anchor not in text:
        raise bd.MeasureError("the core deck's instance line was not found")
    loads = "".join(f"cw{net} {net} 0 {load}\n" for net, load in
                    (("dp", DECISION_LOAD), ("dn", DECISION_LOAD), ("md", DEADLINE_LOAD)))
    deck.write_text(text.replace(anchor, anchor + loads))
    bd.run_deck(deck)
    waves = bd.read_wrdata(wave, bd.WAVE_NAMES + list(EXTRA))

    # count and time against the cycles of the sequence
    cycles = bd.analyse_cycles(waves, WARMUP + len(inputs), vdd)[WARMUP:]
    progress("verdicts " + "".join(c.verdict for c in cycles))
    violations = latch.hold_violations(waves, vdd, [WARMUP + k for k in hold])
    wrong = latch.wrong_side_cycles(waves, vdd, {WARMUP + k: sign for k, sign in signs.items()})
    margins = [m for m in latch.reset_margins(waves, vdd) if m[0] >= WARMUP]
    for cycle, node, margin in margins:
        progress("cycle %d: %s back %.0f ps before the clear pulse ends" % (cycle - WARMUP, node, margin * 1e12))
    worst = latch.worst_margin(margins)

    print(f"code = {code}")
    print(f"trip_mv = {trip * 1e3:.4f}")
    print(f"hold_cycles = {len(hold)}")
    print(f"hold_violations = {violations}")
    print(f"edge_cycles = {len(signs)}")
    print(f"wrong_side_cycles = {wrong}")
    print(f"reset_events = {len(margins)}")
    print(f"reset_margin_ps = {worst * 1e12:.1f}")
    progress("done in %.0f s" % (time.time() - began))


if __name__ == "__main__":
    try:
        main()
    except bd.MeasureError as error:
        print(f"latch: failed, {error}", file=sys.stderr)
        sys.exit(1)
