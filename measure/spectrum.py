"""Coherent-sampling spectrum of a code record"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SAMPLE_RATE = 10e6
MIN_RECORD = 32

# Power beside the signal bin above this share of the signal marks a tone
# that is not coherent. Quantisation noise of an 8-bit record sits some
# 50 dB down, and spectral leakage of a tone off its bin by a tenth of a bin
# about 20 dB down.
LEAKAGE_LIMIT_DBC = -30.0


class SpectrumError(ValueError):
    """A code record that cannot give a coherent spectrum."""


@dataclass
class Spectrum:
    sndr_db: float
    sfdr_db: float
    signal_bin: int
    largest_spur_bin: int


def coherent_cycles(count):
    """Largest odd cycle count below count / 2 that is co-prime with count."""
    if count < MIN_RECORD:
        raise SpectrumError(f"a record needs at least {MIN_RECORD} samples, not {count}")
    for cycles in range(count // 2, 0, -1):
        if cycles % 2 == 1 and math.gcd(cycles, count) == 1 and 2 * cycles < count:
            return cycles
    raise SpectrumError(f"no coherent cycle count for {count} samples")


def coherent_frequency(count, sample_rate=SAMPLE_RATE):
    """Near-Nyquist input frequency that puts a whole odd number of cycles in the record."""
    return coherent_cycles(count) * sample_rate / count


def _check_record(codes):
    values = np.asarray(codes)
    if values.ndim != 1:
        raise SpectrumError("codes must be one record")
    if len(values) < MIN_RECORD:
        raise SpectrumError(f"a record needs at least {MIN_RECORD} codes, not {len(values)}")
    if not np.issubdtype(values.dtype, np.number):
        raise SpectrumError("codes must be numbers")
    values = values.astype(float)
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise SpectrumError("codes must be whole numbers")
    if np.any(values < 0) or np.any(values > 255):
        raise SpectrumError("codes must lie within 0 to 255")
    return values


def power_spectrum(codes):
    """One-sided power in bins 0 to N/2 of a record, DC removed."""
    values = _check_record(codes)
    count = len(values)
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    weights = np.full(len(spectrum), 2.0)
    weights[0] = 1.0
    if count % 2 == 0:
        weights[-1] = 1.0
    return spectrum * weights / count**2


def analyse(codes, cycles=None):
    """SNDR and SFDR of a coherently sampled tone, expected in bin cycles.

    cycles defaults to coherent_cycles(N), the near-Nyquist choice of
    coherent_frequency. A record whose tone is in another bin, or leaks into
    its neighbours, raises SpectrumError.
    """
    power = power_spectrum(codes)
    count = len(codes)
    expected = coherent_cycles(count) if cycles is None else int(cycles)
    if not 0 < expected < count / 2:
        raise SpectrumError(f"signal bin {expected} is outside 1 to N/2 - 1")
    if math.gcd(expected, count) != 1:
        raise SpectrumError(f"{expected} cycles in {count} samples repeat the same codes")

    # Find the tone
    peak = int(np.argmax(power[1:])) + 1
    if peak != expected:
        raise SpectrumError(f"the tone is in bin {peak}, not in bin {expected}")
    signal = power[expected]
    if signal <= 0:
        raise SpectrumError("the record holds no tone")

    # Reject leakage from a tone off its bin
    beside = [power[index] for index in (expected - 1, expected + 1) if 0 < index < len(power)]
    if max(beside) > signal * 10 ** (LEAKAGE_LIMIT_DBC / 10):
        raise SpectrumError("power beside the signal bin shows a record that is not coherent")

    # Noise and distortion are every bin but DC and the tone
    others = power.copy()
    others[0] = 0.0
    others[expected] = 0.0
    noise = others.sum()
    spur_bin = int(np.argmax(others))
    spur = others[spur_bin]
    if noise <= 0 or spur <= 0:
        raise SpectrumError("the record holds no noise, so it cannot be quantised codes")
    return Spectrum(
        sndr_db=float(10 * np.log10(signal / noise)),
        sfdr_db=float(10 * np.log10(signal / spur)),
        signal_bin=expected,
        largest_spur_bin=spur_bin,
    )


def sndr_db(codes, cycles=None):
    return analyse(codes, cycles).sndr_db


def load_codes(path):
    """Codes from a text file, whitespace separated, '#' starting a comment."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no code file {path}")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        for word in line.split("#", 1)[0].split():
            try:
                codes.append(int(word))
            except ValueError:
                raise SpectrumError(f"{path} line {number}: {word!r} is not a code") from None
    return _check_record(np.array(codes, dtype=int)).astype(int)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m measure.spectrum CODE_FILE [CYCLES]", file=sys.stderr)
        return 2
    try:
        codes = load_codes(argv[1])
        print(f"read {len(codes)} codes from {argv[1]}")
        result = analyse(codes, int(argv[2]) if len(argv) == 3 else None)
    except (SpectrumError, ValueError) as error:
        print(f"spectrum failed: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"signal_bin = {result.signal_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
