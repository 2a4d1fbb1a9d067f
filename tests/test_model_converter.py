"""Converter model"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure.spectrum import coherent_cycles
from measure.transfer import LSB8, ideal_code
from model import dac
from model.converter import Parameters, Sine, convert, held_dc, held_sine
from model.errors import ModelError
from model.metrics import linearity, sndr_db, transition_levels
from model.timing import half_width

CASES = Path(__file__).parent / "cases"
IDEAL = json.loads((CASES / "model_ideal.json").read_text())
CODE = 14
UNIT = IDEAL["unit_capacitance_f"]


def ideal(**changes):
    values = {**IDEAL, **changes}
    if "group_units_p" in changes:
        del values["group_units"]
    return Parameters.from_dict(values)


def levels_of(params, code=CODE):
    array = dac.draw_array(params)
    return transition_levels(lambda vdiff: convert(params, code, vdiff=vdiff, array=array, noise=False))


def test_ideal_set_gives_the_ideal_code():
    params = ideal()
    assert half_width(params.deadline_s[CODE], params.setup_s, params.tau_s[0], params.td_s[0]) == \
        pytest.approx(LSB8 / 2, rel=1e-12)
    rng = np.random.default_rng(11)
    edges = (np.arange(-127, 128) - 0.5) * LSB8
    inputs = np.concatenate([rng.uniform(-1.25, 1.25, 20000), np.arange(-127, 128) * LSB8,
                             edges - 1e-6, edges + 1e-6])
    print(f"converting {inputs.size} DC inputs with the ideal set")
    codes = convert(params, CODE, vdiff=inputs)
    wrong = np.flatnonzero(codes != ideal_code(inputs))
    assert wrong.size == 0, f"{wrong.size} wrong codes, first at {inputs[wrong[:3]]}"
    assert set(codes) == set(range(255))


def test_short_group_one_removes_the_codes_beside_mid_scale():
    # With 31 units in group 1 on both sides, the thresholds on either side
    # of comparison 1's close in by one unit step (2 LSB8), so codes 125, 126,
    # 128 and 129 vanish and 127 keeps its width.
    print("finding the transitions with 31 units in group 1")
    short = linearity(levels_of(ideal(group_units=[31, 16, 8, 4, 2, 1])))
    for code in (125, 126, 128, 129):
        assert short.dnl[code - 1] == pytest.approx(-1, abs=1e-6)
    others = np.delete(short.dnl, [124, 125, 127, 128])
    assert np.max(np.abs(others)) < 0.05
    nominal = linearity(levels_of(ideal()))
    assert np.max(np.abs(nominal.dnl)) < 1e-6


def test_short_group_on_one_side_moves_only_its_half():
    # The p side's group 1 switches when b1 is 1, so a short group there
    # closes in the upper half alone.
    print("finding the transitions with 31 units in group 1 of the p side")
    result = linearity(levels_of(ideal(group_units_p=[31, 16, 8, 4, 2, 1],
                                       group_units_n=[32, 16, 8, 4, 2, 1])))
    assert result.dnl[128 - 1] == pytest.approx(-1, abs=1e-6)
    assert result.dnl[129 - 1] == pytest.approx(-1, abs=1e-6)
    assert result.dnl[126 - 1] > -0.1
    assert result.dnl[125 - 1] > -0.1


@pytest.mark.parametrize("units", [0, 1, 5])
def test_parasitic_scales_the_gain_by_charge_sharing(units):
    print(f"finding the transitions with a parasitic of {units} units")
    levels = levels_of(ideal(parasitic_f=units * UNIT))
    odd = np.arange(1, 255, 2)
    centres = (levels[odd - 1] + levels[odd]) / 2
    thresholds = (odd - 127) * LSB8
    keep = thresholds != 0
    gain = centres[keep] / thresholds[keep]
    assert gain == pytest.approx(np.full(gain.size, 64 / (63 + units)), rel=1e-6)
    assert centres[~keep] == pytest.approx(0, abs=1e-9)


def test_common_mode_move_after_b6_widens_the_last_bands():
    # After b6 one side's group 6 falls, which lowers the common mode of
    # comparison 7 by half a unit step, vref / 128, and there td is longer.
    params = ideal(comparator_common_v=[0.88, 0.9], tau_s=[40e-12, 40e-12],
                   td_s=[IDEAL["td_s"][0] + 10e-12, IDEAL["td_s"][0]])
    print("finding the transitions with td rising below 0.9 V")
    levels = levels_of(params)
    widths = np.diff(levels)
    last = 2 * LSB8 / 2 * math.exp(10e-12 * (1.2 / 128) / 0.02 / 40e-12)
    for code in range(1, 254, 2):
        expected = last if code % 4 == 1 else LSB8
        assert widths[code - 1] == pytest.approx(expected, rel=1e-6), f"code {code}"


def test_offset_moves_the_band():
    params = ideal(offset_v=-3e-3)
    b = LSB8 / 2
    inputs = np.array([-3e-3, -3e-3 + 0.9 * b, -3e-3 + 1.1 * b, -3e-3 - 1.1 * b])
    print("converting inputs about a -3 mV offset")
    assert list(convert(params, CODE, vdiff=inputs)) == [127, 127, 128, 126]


def test_noise_flags_half_the_inputs_on_a_band_edge():
    # A 1 mV rms noise on an input exactly at the edge of comparison 1's band
    # flags half the conversions, and 2 sigma inside the band 97.7 %.
    params = ideal(noise_rms_v=1e-3)
    b = LSB8 / 2
    count = 8000
    print(f"converting {count} noisy conversions at the band edge")
    edge = convert(params, CODE, vdiff=np.full(count, b))
    inside = convert(params, CODE, vdiff=np.full(count, b - 2e-3))
    assert np.mean(edge == 127) == pytest.approx(0.5, abs=0.03)
    assert np.mean(inside == 127) == pytest.approx(0.977, abs=0.01)
    assert np.all(convert(params, CODE, vdiff=np.full(count, b + 1e-6), noise=False) == 128)
    again = convert(params, CODE, vdiff=np.full(count, b))
    assert np.array_equal(edge, again)


def test_units_are_drawn_with_the_kit_sigma():
    params = ideal(mismatch_um=0.0047, group_units=[20000, 10000, 8, 4, 2, 1])
    sigma = 0.0047 / math.sqrt(IDEAL["unit_area_um2"])
    print(f"drawing {2 * 30015} units with relative sigma {sigma:.5f}")
    array = dac.draw_array(params)
    spread = (array.groups[:, :2] / (np.array([20000, 10000]) * UNIT) - 1) / (sigma / np.sqrt([20000, 10000]))
    assert np.max(np.abs(spread)) < 4
    units = dac.draw_units(params, np.random.default_rng(5))
    relative = np.concatenate([draws for side in units for draws in side]) / UNIT - 1
    assert np.std(relative) == pytest.approx(sigma, rel=0.02)
    assert np.array_equal(dac.draw_array(params).groups, array.groups)
    other = dac.draw_array(ideal(mismatch_um=0.0047, group_units=[20000, 10000, 8, 4, 2, 1], seed=2))
    assert not np.array_equal(other.groups, array.groups)


def test_dac_moves_the_top_plates_by_charge():
    params = ideal(parasitic_f=3 * UNIT)
    array = dac.draw_array(params)
    side = 66 * UNIT
    bottom = dac.track_state(params, 2)
    after = dac.switch(bottom, 1, np.array([True, False]), 1.2)
    move = dac.top_plate_step(array, bottom, after)
    print("switching after b1 both ways")
    assert move[dac.P] == pytest.approx([1.2 * (16 - 32) * UNIT / side, 1.2 * 16 * UNIT / side])
    assert move[dac.N] == pytest.approx([1.2 * 16 * UNIT / side, 1.2 * (16 - 32) * UNIT / side])
    last = dac.switch(after, 6, np.array([True, False]), 1.2)
    assert list(last[dac.P, :, 5]) == [0, 1.2] and list(last[dac.N, :, 5]) == [1.2, 0]
    assert np.all(last[:, 0, :5] == after[:, 0, :5])


def test_dc_tracking_settles_with_the_pedestal():
    # Each conversion starts from the plate that the last one held, so the
    # held value is vin + pedestal / (1 - exp(-T / RC)).
    params = ideal(ron_side_v=[0.3, 1.5], ron_ohm=[300, 300], pedestal_common_v=[-0.01, -0.01, -0.01],
                   pedestal_diff_v=[0.004, 0.004, 0.004])
    array = dac.draw_array(params)
    settle = math.exp(-30e-9 / (1300 * 64 * UNIT))
    inputs = np.array([-1.0, 0.0, 0.5])
    print("holding DC inputs with a pedestal")
    held = held_dc(params, array, inputs)
    assert held[dac.P] == pytest.approx(0.9 + inputs / 2 + (-0.01 + 0.002) / (1 - settle), abs=1e-9)
    assert held[dac.N] == pytest.approx(0.9 - inputs / 2 + (-0.01 - 0.002) / (1 - settle), abs=1e-9)


def test_sine_tracking_is_a_first_order_low_pass():
    params = ideal(ron_side_v=[0.3, 1.5], ron_ohm=[300, 300])
    array = dac.draw_array(params)
    count = 256
    cycles = coherent_cycles(count)
    frequency = cycles * 10e6 / count
    print(f"holding {count} samples of a {frequency / 1e6:.3f} MHz sine")
    held = held_sine(params, array, Sine(1.0, frequency, 0.4), count)
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.4
    diff = held[dac.P] - held[dac.N]
    basis = np.stack([np.sin(phase), np.cos(phase)], axis=1)
    (sine, cosine), *_ = np.linalg.lstsq(basis, diff, rcond=None)
    omega = 2 * np.pi * frequency * 1300 * 64 * UNIT
    assert math.hypot(sine, cosine) == pytest.approx(1 / math.sqrt(1 + omega**2), rel=1e-4)
    assert math.atan2(-cosine, sine) == pytest.approx(math.atan(omega), rel=1e-3)


def test_ideal_sine_gives_textbook_sndr():
    params = ideal()
    count = 4096
    cycles = coherent_cycles(count)
    amplitude = 1.08
    print(f"converting {count} samples of a {amplitude} V sine with the ideal set")
    codes = convert(params, CODE, sine=Sine(amplitude, cycles * 10e6 / count, 0.3), count=count)
    theory = 6.02 * 8 + 1.76 + 20 * math.log10(amplitude / 1.2)
    assert sndr_db(codes, cycles) == pytest.approx(theory, abs=0.3)


def test_convert_rejects_bad_requests():
    params = ideal()
    print("checking bad requests")
    with pytest.raises(ModelError):
        convert(params, 32, vdiff=[0.0])
    with pytest.raises(ModelError):
        convert(params, CODE)
    with pytest.raises(ModelError):
        convert(params, CODE, vdiff=[0.0, np.nan])
    with pytest.raises(ModelError):
        convert(params, CODE, vdiff=[0.1], sine=Sine(1.0, 1e6))


def test_tracking_without_resistance_holds_the_input():
    params = ideal(source_ohm=0)
    print("holding a sine through no resistance")
    held = held_sine(params, dac.draw_array(params), Sine(1.0, 1e6, 0.0), 8)
    expected = 0.5 * np.sin(2 * np.pi * 1e6 * np.arange(8) / 10e6)
    assert held[dac.P] - 0.9 == pytest.approx(expected, abs=1e-15)
