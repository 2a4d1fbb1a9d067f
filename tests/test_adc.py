"""Tests of the whole-converter measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import adc
from measure.transfer import ideal_code

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 10e-9


def synthetic_table(codes, inputs, eoc_gap=10, mid_rail_bit=None, undecided_at=None):
    """Waveforms of a converter that outputs codes, one frame each, at 10 ps resolution."""
    step = 50e-12
    frames = len(codes) + 2
    time = np.arange(0, frames * 10 * PERIOD, step)
    clk = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    clkc = np.zeros_like(time)
    trk = np.zeros_like(time)
    eoc = np.zeros_like(time)
    bits = {f"code{b}": np.zeros_like(time) for b in range(8)}
    inp = np.full_like(time, 0.9)
    inn = np.full_like(time, 0.9)
    dp = np.zeros_like(time)
    dn = np.zeros_like(time)
    md = np.zeros_like(time)
    for frame, (code, vdiff) in enumerate(zip(codes, inputs)):
        start = frame * eoc_gap * PERIOD
        # tracking for three clocks, sampling at the falling edge of clock 3
        trk[(time >= start) & (time < start + 2.5 * PERIOD)] = VDD
        held = (time >= start - 5 * PERIOD) & (time < start + 5 * PERIOD)
        inp[held] = 0.9 + vdiff / 2
        inn[held] = 0.9 - vdiff / 2
        for k in range(7):
            rise = start + (3 + k) * PERIOD
            clkc[(time >= rise + 0.5e-9) & (time < rise + 5.5e-9)] = VDD
            dp[(time >= rise + 2e-9) & (time < rise + 5.3e-9)] = VDD
        # code registered at the next frame start with a one-clock eoc
        done = start + eoc_gap * PERIOD
        eoc[(time >= done) & (time < done + PERIOD)] = VDD
        for b in range(8):
            level = VDD if (code >> b) & 1 else 0.0
            bits[f"code{b}"][time >= done] = level
    if mid_rail_bit is not None:
        bits[f"code{mid_rail_bit}"][time >= 2 * eoc_gap * PERIOD] = VDD / 2
    if undecided_at is not None:
        dp[(time >= undecided_at - 1e-9) & (time < undecided_at + 1e-9)] = VDD / 2
    table = {"time": time, "clk": clk, "clkc": clkc, "trk": trk, "eoc": eoc,
             "inp": inp, "inn": inn, "dp": dp, "dn": dn, "md": md}
    table.update(bits)
    return table


def test_codes_are_decoded_with_their_bit_order():
    print("decoding two frames")
    table = synthetic_table([129, 1], [0.0, 0.0])
    record = adc.read_conversions(table, VDD, PERIOD)
    assert [c.code for c in record.conversions] == [129, 1]
    assert record.eoc_errors == 0


def test_sampled_input_carries_its_sign():
    table = synthetic_table([200, 50], [0.7, -0.7])
    record = adc.read_conversions(table, VDD, PERIOD)
    assert record.conversions[0].vdiff == pytest.approx(0.7, abs=1e-9)
    assert record.conversions[1].vdiff == pytest.approx(-0.7, abs=1e-9)


def test_late_eoc_counts_as_an_error():
    table = synthetic_table([10, 20, 30], [0, 0, 0], eoc_gap=11)
    record = adc.read_conversions(table, VDD, PERIOD)
    assert record.eoc_errors == 2


def test_mid_rail_code_bit_counts_as_an_error():
    table = synthetic_table([10, 20, 30], [0, 0, 0], mid_rail_bit=3)
    record = adc.read_conversions(table, VDD, PERIOD)
    assert record.eoc_errors >= 1


def test_rising_and_falling_crossings_are_distinct():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert adc.crossings(time, values, 0.5, rising=True) == pytest.approx([0.5])
    assert adc.crossings(time, values, 0.5, rising=False) == pytest.approx([2.5])


def test_undecided_edge_is_counted_only_in_a_comparison_cycle():
    clean = synthetic_table([10], [0.0])
    assert adc.count_undecided(clean, VDD, 4.7e-9)[0] == 0

    # a mid-rail dp 4.7 ns into clock 4 of the first frame
    flagged = synthetic_table([10], [0.0], undecided_at=3 * PERIOD + PERIOD / 2)
    assert adc.count_undecided(flagged, VDD, 4.7e-9)[0] == 1

    # the same dp sampled 1.5 ns later, after it has settled
    assert adc.count_undecided(flagged, VDD, 6.2e-9)[0] == 0

    # the same fault at a tracking clock, where the comparator is idle
    idle = synthetic_table([10], [0.0], undecided_at=PERIOD / 2)
    assert adc.count_undecided(idle, VDD, 4.7e-9)[0] == 0


def settle_table(ramps, comparison=(True, True, True)):
    """Three comparison cycles and a fourth, each output ramping up over 200 ps at a delay after its edge.

    ramps holds one (signal, delay) per cycle. Every output clears over 200 ps
    from 0.8 ns after the next edge.
    """
    step, offset = 10e-12, 1e-9
    time = np.arange(0, offset + 3 * PERIOD + 2 * step, step)
    clk = np.where((time >= offset) & (((time - offset) % PERIOD) < PERIOD / 2), VDD, 0.0)
    clkc = np.zeros_like(time)
    outputs = {name: np.zeros_like(time) for name in ("dp", "dn", "md")}
    for cycle, ((name, delay), compared) in enumerate(zip(ramps, comparison)):
        rise = offset + cycle * PERIOD
        if compared:
            clkc[(time >= rise + 0.5e-9) & (time < rise + PERIOD / 2 + 0.5e-9)] = VDD
        up = np.clip((time - rise - delay) / 200e-12, 0, 1)
        down = np.clip((rise + PERIOD + 1.0e-9 - time) / 200e-12, 0, 1)
        outputs[name] = np.maximum(outputs[name], VDD * np.minimum(up, down))
    table = {"time": time, "clk": clk, "clkc": clkc}
    table.update(outputs)
    return table


def test_decision_settle_is_the_latest_of_the_cycles():
    print("outputs ramping from 3.0, 2.0 and 1.5 ns after their edges, leaving 90 % 180 ps later")
    ramps = [("md", 3.0e-9), ("dp", 2.0e-9), ("dn", 1.5e-9)]
    assert adc.decision_settle(settle_table(ramps), VDD) == pytest.approx(3.18e-9, abs=0.01e-9)
    assert adc.decision_settle(settle_table(ramps[::-1]), VDD) == pytest.approx(3.18e-9, abs=0.01e-9)


def test_decision_settle_ignores_cycles_without_a_comparison():
    ramps = [("dp", 2.0e-9), ("md", 3.0e-9), ("dn", 1.5e-9)]
    table = settle_table(ramps, comparison=(True, False, True))
    assert adc.decision_settle(table, VDD) == pytest.approx(2.18e-9, abs=0.01e-9)


def test_decision_settle_of_an_output_left_mid_rail():
    print("md stuck at half of vdd through its cycle")
    table = settle_table([("dp", 2.0e-9), ("md", 3.0e-9), ("dn", 1.5e-9)])
    time = table["time"]
    table["md"][(time > 14.2e-9) & (time < 22e-9)] = VDD / 2
    assert adc.decision_settle(table, VDD) == pytest.approx(PERIOD)


def test_decision_settle_without_a_comparison_fails():
    with pytest.raises(adc.WaveformError):
        adc.decision_settle(settle_table([("dp", 2e-9)] * 3, comparison=(False, False, False)), VDD)


def converter_codes(inputs, offset, half_width):
    """Codes of a converter with an offset and a middle band of the given half-width."""
    codes = []
    for v in inputs:
        u = v - offset
        if abs(u) < half_width:
            codes.append(127)
        else:
            codes.append(int(ideal_code(u)) if abs(u) > 4.6875e-3 else (128 if u > 0 else 126))
    return codes


@pytest.mark.parametrize("offset", [1.3e-3, -1.3e-3])
def test_offset_from_middle_band_has_its_sign(offset):
    scan = [-10e-3 + 1.25e-3 * k for k in range(17)]
    codes = converter_codes(scan, offset, 4.0e-3)
    found, half = adc.middle_band_offset(scan, codes)
    assert found == pytest.approx(offset, abs=0.63e-3)
    assert half == pytest.approx(4.0e-3, abs=0.63e-3)


def test_offset_scan_order_does_not_matter():
    scan = [-10e-3 + 1.25e-3 * k for k in range(17)]
    codes = converter_codes(scan, 2e-3, 5e-3)
    forward = adc.middle_band_offset(scan, codes)
    backward = adc.middle_band_offset(scan[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


def test_one_step_of_dither_at_an_edge_is_split():
    scan = [-5e-3 + 1.25e-3 * k for k in range(9)]
    codes = [126, 127, 126, 127, 127, 127, 128, 128, 128]
    with pytest.raises(adc.WaveformError):
        adc.middle_band_offset(scan, codes)
    found, half = adc.middle_band_offset(scan, codes, overlap=1.25e-3)
    assert found == pytest.approx((-3.125e-3 + 1.875e-3) / 2)
    assert half == pytest.approx((1.875e-3 + 3.125e-3) / 2)


def test_dither_beyond_the_allowed_overlap_fails():
    scan = [-5e-3 + 1.25e-3 * k for k in range(9)]
    codes = [127, 126, 126, 127, 127, 127, 128, 128, 128]
    with pytest.raises(adc.WaveformError):
        adc.middle_band_offset(scan, codes, overlap=1.25e-3)


def test_offset_scan_without_both_edges_fails():
    scan = [k * 1e-3 for k in range(5)]
    with pytest.raises(adc.WaveformError):
        adc.middle_band_offset(scan, [127] * 5)


def test_code_error_removes_the_offset_with_its_sign():
    conversion = adc.Conversion(0, 0, vdiff=0.6 + 3e-3, code=191, bits_valid=True)
    assert adc.code_errors([conversion], offset=3e-3) == [0]
    assert adc.code_errors([conversion], offset=-3e-3) == [-1]


def test_worst_magnitude_in_both_orders():
    assert adc.worst_magnitude([-2, 1]) == 2
    assert adc.worst_magnitude([1, -2]) == 2
    assert adc.worst_magnitude([3, -1]) == 3
    assert adc.worst_magnitude([-1, 3]) == 3
    with pytest.raises(adc.WaveformError):
        adc.worst_magnitude([])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(adc.WaveformError):
        adc.load_table(tmp_path / "absent.txt")


def test_garbled_waveform_file_fails():
    with pytest.raises(adc.WaveformError):
        adc.load_table(CASES / "garbled_waveform.txt")


def test_waveform_header_without_time_fails():
    with pytest.raises(adc.WaveformError):
        adc.load_table(CASES / "waveform_without_time.txt")


def test_waveform_names_lose_their_hierarchy():
    table = adc.load_table(CASES / "short_waveform.txt")
    assert set(table) == {"time", "inp", "trk", "code3"}
    assert math.isclose(table["trk"][1], 1.8)


def test_missing_signal_fails():
    table = adc.load_table(CASES / "short_waveform.txt")
    with pytest.raises(adc.WaveformError):
        adc.signal(table, "eoc")


def hold_table(moves, comparison=(True, True, True)):
    """Three clock cycles whose outputs move at the given delays after each falling clk edge.

    moves holds one (signal, delay) per cycle; comparison marks the cycles with clkc high.
    """
    step = 10e-12
    time = np.arange(0, 4 * PERIOD, step)
    phase = time % PERIOD
    clk = np.where(phase < PERIOD / 2 - step / 2, VDD, 0.0)
    clkc = np.zeros_like(time)
    outputs = {name: np.zeros_like(time) for name in ("dp", "dn", "md")}
    for cycle, ((name, delay), compared) in enumerate(zip(moves, comparison)):
        rise = cycle * PERIOD
        if compared:
            clkc[(time >= rise + 0.5e-9) & (time < rise + PERIOD / 2 + 0.5e-9)] = VDD
        edge = rise + PERIOD / 2
        outputs[name][(time >= rise + 1e-9) & (time < edge + delay)] = VDD
    table = {"time": time, "clk": clk, "clkc": clkc}
    table.update(outputs)
    return table


def test_decision_hold_is_the_shortest_of_the_cycles():
    print("timing outputs that clear 0.3, 1.5 and 2.0 ns after the sampling edge")
    moves = [("dp", 1.5e-9), ("dn", 0.3e-9), ("md", 2.0e-9)]
    assert adc.decision_hold(hold_table(moves), VDD) == pytest.approx(0.3e-9, abs=0.02e-9)
    reversed_moves = moves[::-1]
    assert adc.decision_hold(hold_table(reversed_moves), VDD) == pytest.approx(0.3e-9, abs=0.02e-9)


def test_decision_hold_ignores_cycles_without_a_comparison():
    moves = [("dp", 1.5e-9), ("dn", 0.3e-9), ("md", 2.0e-9)]
    table = hold_table(moves, comparison=(True, False, True))
    assert adc.decision_hold(table, VDD) == pytest.approx(1.5e-9, abs=0.02e-9)


def test_decision_hold_without_a_comparison_fails():
    moves = [("dp", 1.5e-9), ("dn", 0.3e-9), ("md", 2.0e-9)]
    with pytest.raises(adc.WaveformError):
        adc.decision_hold(hold_table(moves, comparison=(False, False, False)), VDD)


def test_restart_forgives_only_the_gap_after_it():
    table = synthetic_table([10, 20, 30, 40], [0, 0, 0, 0], eoc_gap=11)
    record = adc.read_conversions(table, VDD, PERIOD, restarts=[15 * PERIOD])
    assert record.eoc_errors == 2


def test_control_delay_follows_the_falling_edge():
    print("trk falling 2.2 ns after the falling clk edge of clock 3 in each frame")
    table = synthetic_table([10, 20], [0.0, 0.0])
    time = table["time"]
    trk = np.zeros_like(time)
    for start in (0.0, 10 * PERIOD):
        trk[(time >= start) & (time < start + 2.5 * PERIOD + 2.2e-9)] = VDD
    table["trk"] = trk
    assert adc.control_delay(table, VDD) == pytest.approx(2.2e-9, abs=0.06e-9)
    table["trk"] = np.zeros_like(time)
    with pytest.raises(adc.WaveformError):
        adc.control_delay(table, VDD)
