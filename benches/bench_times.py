#!/usr/bin/env python3
"""Time of each bench in a signoff run, from its run folders"""

import sys
from pathlib import Path

STARTS = ("run.sp", "header.spice", "cells.spice")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    start = [folder / name for name in STARTS if (folder / name).exists()]
    end = [folder / name for name in ENDS if (folder / name).exists()]
    if not start or not end:
        return None
    return max(p.stat().st_mtime for p in end) - min(p.stat().st_mtime for p in start)


def main():
    if len(sys.argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    spec = Path(sys.argv[1]).parent / "spec"
    if not spec.is_dir():
        print(f"no run folders under {spec}", file=sys.stderr)
        return 1
    print(f"bench times from {spec}")
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        times = [run_seconds(f) for f in bench.rglob("*") if f.is_dir()]
        times = [t for t in times if t is not None]
        if not times:
            print(f"  {bench.name:12s} no finished run")
            continue
        print(f"  {bench.name:12s} {len(times):3d} runs, {sum(times):8.1f} s in all, longest {max(times):7.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
