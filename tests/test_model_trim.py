"""Deadline trim in the model"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure.transfer import LSB8
from model.converter import Parameters
from model.errors import ModelError
from model.trim import band_edges, band_half_width, flag_rate, pick_code, run_trim

CASES = Path(__file__).parent / "cases"
IDEAL = json.loads((CASES / "model_ideal.json").read_text())
KNOWN = 12


def band_curve(below, above):
    """Half-width per code, falling with the code, with the given neighbours of code KNOWN."""
    widths = np.empty(32)
    widths[KNOWN] = 4.70e-3
    widths[KNOWN - 1], widths[KNOWN + 1] = below, above
    for code in range(KNOWN - 2, -1, -1):
        widths[code] = widths[code + 1] * 1.4
    for code in range(KNOWN + 2, 32):
        widths[code] = widths[code - 1] / 1.4
    return widths


def expected_rate(widths):
    """Flag rate of uniform inputs over 2.4 V: 127 bands of 2b."""
    return np.minimum(127 * 2 * widths / 2.4, 1.0)


# One curve has the code above nearer 50 %, the other the code below.
CURVES = {"above nearer": (6.1e-3, 3.95e-3), "below nearer": (5.6e-3, 3.5e-3)}


@pytest.mark.parametrize("name", CURVES)
def test_pick_code_from_a_band_curve(name):
    print(f"picking from a synthetic curve, {name}")
    rates = expected_rate(band_curve(*CURVES[name]))
    below, above = abs(rates[KNOWN - 1] - 0.5), abs(rates[KNOWN + 1] - 0.5)
    assert (above < below) == (name == "above nearer")
    assert pick_code(rates) == KNOWN


@pytest.mark.parametrize("name", CURVES)
def test_trim_on_the_model_finds_the_known_code(name):
    widths = band_curve(*CURVES[name])
    tau, td, setup = IDEAL["tau_s"][0], IDEAL["td_s"][0], IDEAL["setup_s"]
    deadlines = [td + setup - tau * math.log(width) for width in widths]
    params = Parameters.from_dict({**IDEAL, "deadline_s": deadlines, "trim_inputs": 8192})
    print(f"trimming the ideal set with a synthetic band curve, {name}")
    result = run_trim(params)
    assert result.code == KNOWN
    assert result.half_width_v == pytest.approx(4.70e-3, rel=1e-9)
    assert result.rates == pytest.approx(expected_rate(widths), abs=0.02)
    assert result.rate == result.rates[KNOWN]
    assert np.all(np.diff(result.rates) <= 0)


def test_flag_rate_counts_odd_codes():
    print("counting middle levels")
    assert flag_rate([1, 2, 3, 4]) == 0.5
    assert flag_rate([127]) == 1.0
    assert flag_rate([0, 254, 128]) == 0.0
    with pytest.raises(ModelError):
        flag_rate([])


def test_pick_code_rejects_bad_rates():
    print("checking bad flag rates")
    for rates in ([], [0.4, np.nan], [0.5, 1.2], [[0.5]]):
        with pytest.raises(ModelError):
            pick_code(rates)


def test_half_width_follows_the_common_mode_pedestal():
    # A common-mode pedestal of +10 mV puts comparison 1 at 0.91 V, where td
    # is 4 ps shorter.
    td = IDEAL["td_s"][0]
    params = Parameters.from_dict({**IDEAL, "comparator_common_v": [0.89, 0.91],
                                   "tau_s": [40e-12, 40e-12], "td_s": [td + 4e-12, td - 4e-12],
                                   "pedestal_common_v": [0.01, 0.01, 0.01]})
    print("checking the band at a 10 mV common-mode pedestal")
    assert band_half_width(params, 14) == pytest.approx(LSB8 / 2 * math.exp(-4e-12 / 40e-12), rel=1e-9)


def test_band_edges_follow_the_slower_side():
    print("widening the band below voff by a skew of 20 ps and by 10 ps more setup")
    tau = IDEAL["tau_s"][0]
    plain_below, plain_above = band_edges(Parameters.from_dict(IDEAL), 14)
    assert plain_below == pytest.approx(plain_above)

    skewed = dict(IDEAL, skew_s=[20e-12] * len(IDEAL["comparator_common_v"]))
    below, above = band_edges(Parameters.from_dict(skewed), 14)
    assert below == pytest.approx(plain_below * math.exp(10e-12 / tau))
    assert above == pytest.approx(plain_above * math.exp(-10e-12 / tau))

    setup = IDEAL["setup_s"] if isinstance(IDEAL["setup_s"], list) else [IDEAL["setup_s"]] * 32
    slower = dict(IDEAL, setup_below_s=[value + 10e-12 for value in setup])
    below, above = band_edges(Parameters.from_dict(slower), 14)
    assert below == pytest.approx(plain_below * math.exp(10e-12 / tau))
    assert above == pytest.approx(plain_above)
