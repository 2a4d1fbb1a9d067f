"""Sequencer testbench files"""

import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.seqref import OUTPUT_WIDTHS, OUTPUTS  # noqa: E402

TESTBENCH = ROOT / "rtl" / "ambit_seq_tb.sv"
SOURCES = [ROOT / "rtl" / "ambit_seq.sv", ROOT / "rtl" / "ambit_seq_sampler.sv"]
EDGES = ("r", "f")


class TraceError(Exception):
    pass


class Unknown:
    """Output with x or z bits, as the simulator printed it."""

    def __init__(self, text):
        self.text = text

    def pins(self, name):
        width = len(self.text)
        if width == 1:
            return [name] if self.text in "xzXZ" else []
        return [f"{name}{width - 1 - index}" for index, bit in enumerate(self.text) if bit in "xzXZ"]

    def __eq__(self, other):
        return isinstance(other, Unknown) and other.text == self.text

    def __repr__(self):
        return self.text


@dataclass
class Clock:
    """One clock of stimulus: en and t for the next rising edge, dp dn md."""

    case: str
    en: object
    trim: int
    decision: tuple
    between: tuple


def pin_text(pins):
    return "".join("x" if pin is None else str(int(pin)) for pin in pins)


def write_stimulus(path, clocks):
    lines = []
    for clock in clocks:
        en = "x" if clock.en is None else str(int(clock.en))
        lines.append(f"{en} {clock.trim} {pin_text(clock.decision)} {pin_text(clock.between)}")
    Path(path).write_text("\n".join(lines) + "\n")


def format_sample(clock, edge, outputs):
    """One trace line as the testbench writes it."""
    fields = [str(clock), edge]
    for name in OUTPUTS:
        value = outputs[name]
        width = OUTPUT_WIDTHS[name]
        if isinstance(value, Unknown):
            fields.append(value.text)
        else:
            fields.append(format(value, f"0{width}b"))
    return " ".join(fields)


def parse_value(text, width):
    """Binary field to an integer, or to Unknown when any bit is x or z."""
    if len(text) != width or any(bit not in "01xzXZ" for bit in text):
        raise ValueError(text)
    if any(bit in "xzXZ" for bit in text):
        return Unknown(text)
    return int(text, 2)


def read_trace(path, clocks):
    """Samples after each edge, trace[clock][edge][output], for exactly clocks clocks."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[-1][0] != "end":
        raise TraceError(f"{path} has no end line, so the run did not finish")
    if len(lines[-1]) != 2 or lines[-1][1] != str(clocks):
        raise TraceError(f"{path} ends after {' '.join(lines[-1][1:])} clocks, not {clocks}")

    trace = [{} for _ in range(clocks)]
    for number, words in enumerate(lines[:-1], start=1):
        if len(words) != 2 + len(OUTPUTS) or words[1] not in EDGES or not words[0].isdigit():
            raise TraceError(f"{path} line {number} is unreadable: {' '.join(words)}")
        clock, edge = int(words[0]), words[1]
        if clock >= clocks or edge in trace[clock]:
            raise TraceError(f"{path} line {number} repeats or exceeds clock {clock}")
        try:
            trace[clock][edge] = {
                name: parse_value(text, OUTPUT_WIDTHS[name])
                for name, text in zip(OUTPUTS, words[2:])
            }
        except ValueError as error:
            raise TraceError(f"{path} line {number} has a bad field {error}") from None

    missing = [clock for clock, samples in enumerate(trace) if len(samples) != len(EDGES)]
    if missing:
        raise TraceError(f"{path} lacks samples of clock {missing[0]} and {len(missing) - 1} more")
    return trace


def run(command, log):
    """Run a tool with its output in log, raising when it fails."""
    print(f"running {Path(command[0]).name}, log in {log}", file=sys.stderr)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise TraceError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise TraceError(f"{Path(command[0]).name} exited with {result.returncode}:\n" + "\n".join(tail))


def add_run_folder(parser):
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")


def run_folder(out, name):
    """Make the run folder, or say that none was given and return None."""
    if not out:
        print(f"{name}: no run folder, set SIGNOFF_DIR or --out", file=sys.stderr)
        return None
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder

