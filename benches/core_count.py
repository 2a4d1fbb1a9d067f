#!/usr/bin/env python3
"""Device count of the core"""

import os
import re
import sys
from pathlib import Path

KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")

# Plain capacitors are wire estimates by the project's rule (real capacitors
# are kit MIM instances), so they are left out of the count.


def subcircuits(text):
    """Map each subcircuit name to its instance lines, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line, _, note = raw.partition("$")
        line = line.rstrip()
        if line.startswith("+") and lines:
            lines[-1][0] += " " + line[1:]
            lines[-1][1] += note
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append([line.strip(), note])
    cells, current = {}, None
    for line, note in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            cells[current] = []
        elif head == ".ends":
            current = None
        elif current is not None:
            cells[current].append((words, note))
    return cells


def count(cells, name, seen=()):
    """Kit devices and MOSFETs below a subcircuit, hierarchy expanded."""
    if name in seen:
        raise ValueError(f"recursive subcircuit {name}")
    devices = mosfets = 0
    for words, _ in cells[name]:
        kind = words[0][0].lower()
        if kind == "x":
            target = next((w for w in reversed(words[1:]) if "=" not in w), None)
            if target in cells:
                inner = count(cells, target, seen + (name,))
                devices, mosfets = devices + inner[0], mosfets + inner[1]
            elif target and KIT_DEVICE.match(target):
                devices += 1
                mosfets += "fet" in target
            else:
                raise ValueError(f"unknown subcircuit {target} in {name}")
        elif kind == "m":
            devices += 1
            mosfets += 1
        elif kind in "rdlq":
            devices += 1
    return devices, mosfets


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        print("core_count: no netlist in SIGNOFF_NETLIST", file=sys.stderr)
        return 1
    print(f"core_count: reading {netlist}", file=sys.stderr)
    text = Path(netlist).read_text()
    cells = subcircuits(text)
    if "core" not in cells:
        print("core_count: no core subcircuit in the netlist", file=sys.stderr)
        return 1
    try:
        devices, mosfets = count(cells, "core")
    except ValueError as error:
        print(f"core_count: {error}", file=sys.stderr)
        return 1
    print(f"devices = {devices}")
    print(f"mosfets = {mosfets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
