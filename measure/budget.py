"""Decision-path timing budget"""

import math
import re
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "benches" / "budget.inc"

PARAM = re.compile(r"^\.param\s+(budget_\w+)\s*=\s*(.+?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TERM = re.compile(r"\s*([-+])?\s*(budget_\w+|[0-9.]+(?:[eE][-+]?\d+)?)\s*")


class BudgetError(ValueError):
    """A budget file that is missing, garbled or incomplete."""


def _sum(text, values, number):
    """Value of a {sum} of earlier names and numbers."""
    body = text[1:-1]
    total, position, first = 0.0, 0, True
    while position < len(body):
        found = TERM.match(body, position)
        if not found or found.end() == position or (found.group(1) is None and not first):
            raise BudgetError(f"line {number}: cannot read the sum {text}")
        sign, word = found.groups()
        if word.startswith("budget_"):
            if word not in values:
                raise BudgetError(f"line {number}: {word} is not defined above")
            value = values[word]
        else:
            value = float(word)
        total += -value if sign == "-" else value
        position, first = found.end(), False
    if first:
        raise BudgetError(f"line {number}: empty sum")
    return total


def read(path=PATH):
    """Every budget_ parameter of the file, in seconds."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no budget file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        found = PARAM.match(line)
        if not found:
            raise BudgetError(f"line {number} is not a budget parameter: {line}")
        name, text = found.groups()
        if name in values:
            raise BudgetError(f"line {number}: {name} is defined twice")
        if text.startswith("{") and text.endswith("}"):
            value = _sum(text, values, number)
        elif NUMBER.fullmatch(text):
            value = float(text)
        else:
            raise BudgetError(f"line {number}: {text} is neither a number nor a sum")
        if not math.isfinite(value):
            raise BudgetError(f"line {number}: {name} is not finite")
        values[name] = value
    if not values:
        raise BudgetError(f"{path.name} holds no budget parameter")
    return values


def get(values, name):
    """One budget value, or BudgetError naming it."""
    if name not in values:
        raise BudgetError(f"the budget has no {name}")
    return values[name]
