"""Linearity and SNDR of a transfer"""

from dataclasses import dataclass

import numpy as np

from measure import spectrum
from measure.transfer import LSB8, TOP_CODE
from model.errors import ModelError

SPAN_V = 1.3
ROUNDS = 34


@dataclass(frozen=True)
class Linearity:
    """End-point DNL of codes 1 to 253 and INL of transitions 1 to 254, in end-point LSB."""

    levels: np.ndarray
    lsb_v: float
    dnl: np.ndarray
    inl: np.ndarray

    def largest_dnl(self):
        """Largest DNL by magnitude, with its sign, and its code."""
        index = int(np.argmax(np.abs(self.dnl)))
        return float(self.dnl[index]), index + 1

    def largest_inl(self):
        """Largest INL by magnitude, with its sign, and the code that the transition starts."""
        index = int(np.argmax(np.abs(self.inl)))
        return float(self.inl[index]), index + 1


def transition_levels(code_of, low=-SPAN_V, high=SPAN_V, rounds=ROUNDS):
    """Input (V) at which the code first reaches k, for k = 1 to 254, by bisection.

    code_of maps an array of inputs to their codes. A missing code k gives
    the same level as code k + 1.
    """
    ends = np.asarray(code_of(np.array([low, high])))
    if ends[0] != 0 or ends[1] != TOP_CODE:
        raise ModelError(f"inputs {low} and {high} V give codes {ends[0]} and {ends[1]}, not 0 and {TOP_CODE}")
    target = np.arange(1, TOP_CODE + 1)
    below = np.full(target.size, float(low))
    above = np.full(target.size, float(high))

    # halve every bracket at once
    for _ in range(rounds):
        middle = (below + above) / 2
        reached = np.asarray(code_of(middle)) >= target
        above = np.where(reached, middle, above)
        below = np.where(reached, below, middle)
    return (below + above) / 2


def ideal_levels():
    """Transitions of the ideal transfer, code k starting at (k - 127.5) LSB8."""
    return (np.arange(1, TOP_CODE + 1) - 127.5) * LSB8


def linearity(levels):
    """DNL and INL from the 254 transition levels against the line through the end transitions."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (TOP_CODE,):
        raise ModelError(f"{TOP_CODE} transition levels are needed, not {levels.size}")
    if not np.all(np.isfinite(levels)):
        raise ModelError("transition levels must be finite")
    if np.any(np.diff(levels) < 0):
        raise ModelError("transition levels fall, so the transfer is not monotonic")
    lsb = (levels[-1] - levels[0]) / (TOP_CODE - 1)
    if not lsb > 0:
        raise ModelError("the end transitions coincide")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - (levels[0] + lsb * np.arange(TOP_CODE))) / lsb
    return Linearity(levels, float(lsb), dnl, inl)


def sndr_db(codes, cycles=None):
    """SNDR of a coherent record, its tone in bin cycles (the near-Nyquist bin by default)."""
    try:
        return spectrum.sndr_db(np.asarray(codes), cycles)
    except spectrum.SpectrumError as error:
        raise ModelError(f"no SNDR: {error}") from None
