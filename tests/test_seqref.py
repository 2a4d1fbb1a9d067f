"""Sequencer reference model"""

import numpy as np
import pytest

from measure.seqref import (
    NEGATIVE,
    POSITIVE,
    TIMEOUT,
    TRACK_STATE,
    convert,
    dac_shift,
    ideal_outcomes,
    outcome_from_pins,
)
from measure.transfer import LSB8, ideal_code


def test_codes_without_a_timeout_are_even():
    print("checking codes without a timeout")
    assert convert([POSITIVE] * 7).code == 254
    assert convert([NEGATIVE] * 7).code == 0
    assert convert([POSITIVE] + [NEGATIVE] * 6).code == 128
    assert convert([NEGATIVE] + [POSITIVE] * 6).code == 126


def test_timeout_sets_later_bits_and_the_lsb():
    print("checking timeout codes")
    assert convert([TIMEOUT]).code == 127
    assert convert([POSITIVE, TIMEOUT]).code == 191
    assert convert([NEGATIVE, TIMEOUT]).code == 63
    assert convert([POSITIVE, NEGATIVE, TIMEOUT]).code == 159
    assert convert([POSITIVE] * 6 + [TIMEOUT]).code == 253
    assert convert([NEGATIVE] * 6 + [TIMEOUT]).code == 1
    frame = convert([POSITIVE, NEGATIVE, TIMEOUT])
    assert frame.timeout_step == 3 and frame.comparisons == 3


def test_switching_follows_the_decisions():
    print("checking DAC states")
    high = convert([POSITIVE] * 7)
    low = convert([NEGATIVE] * 7)
    assert high.sp[0] == high.sn[0] == TRACK_STATE
    assert (high.sp[1], high.sn[1]) == (0b101111, 0b001111)
    assert (low.sp[1], low.sn[1]) == (0b001111, 0b101111)
    assert (high.sp[5], high.sn[5]) == (0b111110, 0b000000)
    assert (high.sp[6], high.sn[6]) == (0b111111, 0b000000)
    assert (low.sp[6], low.sn[6]) == (0b000000, 0b111111)
    assert high.sp[7] == high.sp[6] and high.sn[7] == high.sn[6]


def test_nothing_moves_after_a_timeout():
    print("checking DAC states after a timeout")
    frame = convert([POSITIVE, NEGATIVE, TIMEOUT])
    assert all(state == frame.sp[2] for state in frame.sp[2:])
    assert all(state == frame.sn[2] for state in frame.sn[2:])


def test_residue_shift_has_the_right_sign_and_weight():
    print("checking residue shifts")
    assert dac_shift(TRACK_STATE, TRACK_STATE) == 0
    assert dac_shift(0b101111, 0b001111) == -32
    assert dac_shift(0b001111, 0b101111) == 32
    assert dac_shift(convert([POSITIVE] * 7).sp[7], convert([POSITIVE] * 7).sn[7]) == -63


def test_pins_map_to_outcomes():
    print("checking dp, dn and md")
    assert outcome_from_pins(1, 0, 0) == POSITIVE
    assert outcome_from_pins(0, 1, 0) == NEGATIVE
    assert outcome_from_pins(1, 1, 0) == TIMEOUT
    assert outcome_from_pins(0, 0, 0) == TIMEOUT
    assert outcome_from_pins(1, 0, 1) == TIMEOUT
    with pytest.raises(ValueError):
        outcome_from_pins(2, 0, 0)


def test_bad_outcome_lists_fail():
    print("checking bad outcome lists")
    with pytest.raises(ValueError):
        convert([POSITIVE] * 6)
    with pytest.raises(ValueError):
        convert([POSITIVE, 2])
    with pytest.raises(ValueError):
        convert([POSITIVE] * 8)


def test_ideal_comparator_gives_the_ideal_transfer():
    print("checking the model against the ideal transfer")
    for position in np.arange(-130.0, 130.0, 0.0173):
        assert convert(ideal_outcomes(position)).code == ideal_code(position * LSB8)
