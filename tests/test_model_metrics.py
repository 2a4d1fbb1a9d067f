"""Linearity and SNDR in the model"""

import math

import numpy as np
import pytest

from measure.spectrum import coherent_cycles
from measure.transfer import LSB8, ideal_code
from model.errors import ModelError
from model.metrics import ideal_levels, linearity, sndr_db, transition_levels


def test_ideal_transfer_reads_zero():
    print("checking the ideal transfer")
    levels = transition_levels(ideal_code)
    assert levels == pytest.approx(ideal_levels(), abs=1e-9)
    result = linearity(levels)
    assert result.lsb_v == pytest.approx(LSB8, rel=1e-9)
    assert np.max(np.abs(result.dnl)) < 1e-6
    assert np.max(np.abs(result.inl)) < 1e-6


def test_missing_code_reads_minus_one():
    print("checking a transfer without code 100")

    def code_of(vdiff):
        codes = ideal_code(vdiff)
        return codes + (codes == 100)

    result = linearity(transition_levels(code_of))
    assert result.dnl[100 - 1] == pytest.approx(-1, abs=1e-6)
    assert result.dnl[101 - 1] == pytest.approx(1, abs=1e-6)
    assert result.largest_dnl() == (pytest.approx(-1, abs=1e-6), 100)


def test_wide_code_reads_positive():
    print("checking a transfer whose code 60 is half an LSB wide too many")
    levels = ideal_levels()
    levels[60:] += LSB8 / 2
    result = linearity(levels)
    lsb = LSB8 * 253.5 / 253
    assert result.lsb_v == pytest.approx(lsb)
    assert result.dnl[60 - 1] == pytest.approx(1.5 * LSB8 / lsb - 1, abs=1e-9)
    assert result.dnl[60 - 1] > 0.49
    assert result.largest_dnl()[1] == 60
    assert result.inl[0] == pytest.approx(0) and result.inl[-1] == pytest.approx(0)
    assert result.inl[60 - 1] == pytest.approx(-59 * (lsb - LSB8) / lsb, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.3, -0.6), (0.6, -0.3)])
def test_largest_picks_either_sign(low, high):
    print(f"checking the largest of {low} and {high}")
    levels = ideal_levels()
    levels[40:] += low * LSB8
    levels[201:] += high * LSB8
    result = linearity(levels)
    value, code = result.largest_dnl()
    if abs(high) > abs(low):
        assert code == 201 and value < -0.55
    else:
        assert code == 40 and value > 0.55


def test_linearity_rejects_bad_levels():
    print("checking bad transition levels")
    with pytest.raises(ModelError):
        linearity(ideal_levels()[:-1])
    levels = ideal_levels()
    levels[10] = np.nan
    with pytest.raises(ModelError):
        linearity(levels)
    levels = ideal_levels()
    levels[10], levels[11] = levels[11], levels[10]
    with pytest.raises(ModelError):
        linearity(levels)


def test_bisection_needs_the_end_codes():
    print("checking a span that misses code 254")
    with pytest.raises(ModelError):
        transition_levels(ideal_code, -1.3, 1.0)


def test_ideal_record_gives_textbook_sndr():
    # An ideal 255-level quantiser holds a sine of at most 127.5 LSB8 peak
    # against 128 for 256 levels, which lowers the full-scale SNDR by
    # 20 log10(255/256), 0.034 dB.
    count = 4096
    cycles = coherent_cycles(count)
    amplitude = 127.49 * LSB8
    print(f"checking the SNDR of {count} ideal codes of a {amplitude:.4f} V sine")
    codes = ideal_code(amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3))
    theory = 6.02 * 8 + 1.76 + 20 * math.log10(127.49 / 128)
    assert sndr_db(codes) == pytest.approx(theory, abs=0.3)
    half = ideal_code(amplitude / 2 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3))
    assert sndr_db(half) == pytest.approx(theory - 6.02, abs=0.3)


def test_sndr_rejects_a_record_off_its_bin():
    print("checking a record that is not coherent")
    count = 4096
    codes = ideal_code(1.0 * np.sin(2 * np.pi * 1000.4 * np.arange(count) / count))
    with pytest.raises(ModelError):
        sndr_db(codes)
