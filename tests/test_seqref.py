"""Sequencer reference model"""

import numpy as np
import pytest

from measure.seqref import (
    NEGATIVE,
    POSITIVE,
    RESET_CLOCKS,
    TIMEOUT,
    TRACK_CLOCKS,
    TRACK_STATE,
    Sequencer,
    convert,
    dac_shift,
    ideal_outcomes,
    outcome_from_pins,
    sample,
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


PINS = {POSITIVE: (1, 0, 0), NEGATIVE: (0, 1, 0), TIMEOUT: (0, 0, 1)}


def run_clocks(clocks, outcomes=(), en=1, trim=14):
    """Outputs after each rising and falling edge in turn, for en, trim and outcomes."""
    sequencer = Sequencer()
    samples = []
    for clock in range(clocks):
        level = en(clock) if callable(en) else en
        code = trim(clock) if callable(trim) else trim
        rise = sequencer.rise(level, code)
        step = sequencer.position - 3
        outcome = outcomes[step - 1] if 1 <= step <= len(outcomes) else NEGATIVE
        fall = sequencer.fall(*PINS[outcome])
        samples += [rise, fall]
    return samples


def high_samples(samples, name):
    return [index for index, sample in enumerate(samples) if sample[name]]


def test_frame_timing():
    print("checking the clocks of a frame")
    samples = run_clocks(25, [POSITIVE] * 7)

    # en taken at rising edge 0 is through the synchroniser at edge 1, so trk
    # rises at the falling edge after it and clock 1 starts at edge 2
    assert high_samples(samples[:20], "trk") == [3, 4, 5, 6, 7, 8]
    assert high_samples(samples[:29], "cmp_en") == list(range(9, 23))
    assert high_samples(samples, "eoc") == [24, 25, 44, 45]
    assert samples[23]["code"] == 0 and samples[24]["code"] == 254
    assert samples[21]["trk"] == 0 and samples[23]["trk"] == 1


def test_dac_follows_the_reference_frame():
    print("checking DAC states clock by clock")
    outcomes = [POSITIVE, NEGATIVE, NEGATIVE, POSITIVE, NEGATIVE, POSITIVE, POSITIVE]
    frame = convert(outcomes)
    samples = run_clocks(14, outcomes)
    for step in range(1, 7):
        after = samples[2 * (step + 4) + 1]
        assert (after["sp"], after["sn"]) == (frame.sp[step], frame.sn[step])
    assert samples[-2]["code"] == frame.code == 0b10010110
    assert (samples[-3]["sp"], samples[-3]["sn"]) == (TRACK_STATE, TRACK_STATE)


def test_timeout_ends_the_comparisons():
    print("checking a timeout at comparison 3")
    samples = run_clocks(14, [POSITIVE, NEGATIVE, TIMEOUT, POSITIVE, POSITIVE])
    assert high_samples(samples[:24], "cmp_en") == list(range(9, 15))
    assert samples[-2]["code"] == 159
    frame = convert([POSITIVE, NEGATIVE, TIMEOUT])
    assert {(sample["sp"], sample["sn"]) for sample in samples[13:15]} == {(frame.sp[2], frame.sn[2])}

    # Group 3 samples dp and dn both low, and group 4 still goes to vref
    frozen = {(sample["sp"], sample["sn"]) for sample in samples[15:22]}
    assert frozen == {(0b100011, 0b010011)}
    assert dac_shift(0b100011, 0b010011) == dac_shift(frame.sp[2], frame.sn[2])


def run_comparison(step, pins, before=NEGATIVE):
    """Sequencer and the outputs after comparison step samples pins, earlier ones before."""
    sequencer = Sequencer()
    while True:
        sequencer.rise(1, 14)
        if sequencer.position == TRACK_CLOCKS + step:
            return sequencer, sequencer.fall(*pins)
        sequencer.fall(*PINS[before])


def test_dp_equal_to_dn_times_out_at_the_next_rising_edge():
    print("checking dp equal to dn")
    for pins in ((0, 0, 0), (1, 1, 0)):
        sequencer, after = run_comparison(2, pins, before=POSITIVE)
        assert after["cmp_en"] == 1
        assert sequencer.outcomes == [POSITIVE]
        sequencer.rise(1, 14)
        assert sequencer.outcomes == [POSITIVE, TIMEOUT]
        assert sequencer.fall(1, 0, 0)["cmp_en"] == 0
        assert sequencer.outcomes == [POSITIVE, TIMEOUT]


def test_md_stops_the_comparator_clock_at_once():
    print("checking md")
    for pins in ((0, 0, 1), (1, 0, 1), (0, 1, 1), (1, 1, 1)):
        sequencer, after = run_comparison(4, pins)
        assert after["cmp_en"] == 0
        sequencer.rise(1, 14)
        assert sequencer.outcomes == [NEGATIVE] * 3 + [TIMEOUT]


def test_dac_follows_the_sampled_pins():
    print("checking the DAC controls against every combination of pins")
    before = convert([NEGATIVE] * 7)
    for dp in (0, 1):
        for dn in (0, 1):
            for md in (0, 1):
                _, after = run_comparison(3, (dp, dn, md))
                want_p, want_n = sample(before.sp[2], before.sn[2], 3, dp, dn)
                assert (after["sp"], after["sn"]) == (want_p, want_n)
                assert (after["sp"] >> 3 & 1, after["sn"] >> 3 & 1) == (dp, dn)
                assert (after["sp"] >> 2 & 1, after["sn"] >> 2 & 1) == (0, 0)


def test_last_comparison_moves_no_group():
    print("checking comparison 7")
    sequencer, after = run_comparison(6, (1, 0, 0))
    sequencer.rise(1, 14)
    last = sequencer.fall(0, 1, 0)
    assert (last["sp"], last["sn"]) == (TRACK_STATE, TRACK_STATE)
    assert sequencer.rise(1, 14)["code"] == convert([NEGATIVE] * 5 + [POSITIVE, NEGATIVE]).code


def test_en_falling_finishes_the_frame():
    print("checking en falling in mid-frame")
    samples = run_clocks(40, [NEGATIVE] * 7, en=lambda clock: int(clock < 6))
    assert high_samples(samples, "eoc") == [24, 25]
    assert samples[25]["code"] == 0 and samples[26]["code"] == 0
    assert high_samples(samples, "den") == list(range(4, 24))
    assert high_samples(samples, "trk") == [3, 4, 5, 6, 7, 8]


def test_code_clears_one_clock_after_the_last_eoc():
    print("checking the code after the last eoc")
    samples = run_clocks(40, [POSITIVE] * 7, en=lambda clock: int(clock < 6))
    assert [sample["code"] for sample in samples[24:28]] == [254, 254, 0, 0]


def test_trim_is_taken_at_the_frame_boundary():
    print("checking trim changes in mid-frame")
    samples = run_clocks(25, en=1, trim=lambda clock: 15 if clock < 5 else (0 if clock == 5 else 16))
    assert {sample["tq"] for sample in samples[:24]} == {15}
    assert samples[24]["tq"] == 16
    assert 0 not in {sample["tq"] for sample in samples}


def test_outputs_idle_after_reset():
    print("checking outputs with en low")
    samples = run_clocks(RESET_CLOCKS, en=0)
    idle = {"trk": 0, "cmp_en": 0, "den": 0, "tq": 14, "sp": TRACK_STATE, "sn": TRACK_STATE, "code": 0, "eoc": 0}
    assert all(sample == idle for sample in samples[2:])


def test_bad_pins_fail_in_the_clocked_model():
    print("checking bad pins")
    sequencer = Sequencer()
    with pytest.raises(ValueError):
        sequencer.rise(2, 14)
    with pytest.raises(ValueError):
        sequencer.rise(1, 32)
    for _ in range(5):
        sequencer.rise(1, 14)
        assert sequencer.position < 4
        sequencer.fall(None, 0, 0)
    sequencer.rise(1, 14)
    with pytest.raises(ValueError):
        sequencer.fall(None, 0, 0)
