#!/usr/bin/env python3
"""Comparator offset at the longest deadline"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import boundary as bd  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-ps", type=float, default=bd.default_step_ps(), help="largest time step of the transients")
    args = parser.parse_args()
    conditions = bd.Conditions.from_environment(args.step_ps * 1e-12)

    # bisect the decision flip at code 31
    print("offset: bisecting the trip point at code 31", file=sys.stderr, flush=True)
    trip, history = bd.find_trip(conditions, code=31, points=7)
    print("offset: %d comparisons simulated" % len(history), file=sys.stderr)
    print(f"offset_mv = {trip * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except bd.MeasureError as error:
        print(f"offset: failed, {error}", file=sys.stderr)
        sys.exit(1)
