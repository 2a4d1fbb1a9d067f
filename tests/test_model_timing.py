"""Comparator decision time in the model"""

from pathlib import Path

import numpy as np
import pytest

from model.errors import ModelError
from model.timing import (decision_time, fit_decision_time, fit_decision_time_sides, half_width,
                          read_decision_times, side_td)

CASES = Path(__file__).parent / "cases"
OFFSETS = np.array([-24, -10, -5, -2.5, -1.2, -0.6, 0.6, 1.2, 2.5, 5, 10, 24]) * 1e-3


def noisy_curve(tau, voff, td, seed, jitter=1e-12):
    rng = np.random.default_rng(seed)
    v = voff + OFFSETS
    return v, decision_time(v, tau, voff, td) + jitter * rng.standard_normal(v.size)


@pytest.mark.parametrize("voff", [2.5e-3, -3e-3])
def test_fit_recovers_tau_and_offset_through_timing_noise(voff):
    print(f"fitting a curve with 1 ps of timing noise and offset {voff * 1e3:+.1f} mV")
    v, t = noisy_curve(40e-12, voff, 300e-12, seed=7)
    tau, fit_voff, td = fit_decision_time(v, t)
    assert tau == pytest.approx(40e-12, rel=0.02)
    assert fit_voff == pytest.approx(voff, abs=0.1e-3)
    assert td == pytest.approx(300e-12, rel=0.02)


@pytest.mark.parametrize("skew", [15e-12, -15e-12])
def test_side_fit_recovers_skew_in_both_senses(skew):
    print(f"fitting a curve whose lower side is {skew * 1e12:+.0f} ps slower")
    rng = np.random.default_rng(3)
    v = -3e-3 + OFFSETS
    t = decision_time(v, 90e-12, -3e-3, side_td(v, -3e-3, 200e-12, skew)) + 1e-12 * rng.standard_normal(v.size)
    tau, voff, td, fit_skew = fit_decision_time_sides(v, t)
    assert tau == pytest.approx(90e-12, rel=0.02)
    assert voff == pytest.approx(-3e-3, abs=0.1e-3)
    assert fit_skew == pytest.approx(skew, abs=2e-12)
    assert side_td(1e-3, -3e-3, td, fit_skew) == pytest.approx(td - fit_skew / 2)
    assert side_td(-6e-3, -3e-3, td, fit_skew) == pytest.approx(td + fit_skew / 2)


def test_fit_needs_points_on_both_sides():
    print("fitting too few points")
    with pytest.raises(ModelError):
        fit_decision_time([1e-3, 2e-3, 3e-3], [3e-10, 2.8e-10, 2.7e-10])
    with pytest.raises(ModelError):
        fit_decision_time([1e-3, np.nan, 3e-3, 4e-3], [3e-10, 2.8e-10, np.nan, 2.6e-10])


def test_decision_time_and_half_width_agree():
    print("checking T(v) at the band's edge")
    tau, voff, td, deadline, setup = 40e-12, -3e-3, 300e-12, 614e-12, 100e-12
    b = half_width(deadline, setup, tau, td)
    assert b == pytest.approx(np.exp((300 - 614 + 100) / 40) * 1.0)
    assert decision_time(voff + b, tau, voff, td) == pytest.approx(deadline - setup, abs=1e-18)
    assert decision_time(voff - b, tau, voff, td) == pytest.approx(deadline - setup, abs=1e-18)
    assert decision_time(voff + 2 * b, tau, voff, td) < deadline - setup
    assert decision_time(voff, tau, voff, td) == np.inf


def test_half_width_of_the_ideal_trim():
    print("checking the ideal band")
    tau, td, setup = 40e-12, 300e-12, 100e-12
    deadline = td + setup - tau * np.log(4.6875e-3)
    assert half_width(deadline, setup, tau, td) == pytest.approx(4.6875e-3, rel=1e-12)
    assert half_width(deadline + tau, setup, tau, td) == pytest.approx(4.6875e-3 / np.e, rel=1e-12)


def test_read_decision_times():
    print("reading a decision-time file")
    vdiff, decision = read_decision_times(CASES / "decision_times.csv")
    assert list(vdiff) == [-0.010, -0.002, 0.001, 0.004, 0.020]
    assert decision[2] == pytest.approx(5.76e-10)


def test_read_then_fit_round_trip(tmp_path):
    print("writing and fitting a curve")
    v, t = noisy_curve(40e-12, -3e-3, 300e-12, seed=3)
    path = tmp_path / "times.csv"
    path.write_text("".join(f"{a:.6e}, {b:.6e}\n" for a, b in zip(v, t)))
    tau, voff, _ = fit_decision_time(*read_decision_times(path))
    assert tau == pytest.approx(40e-12, rel=0.02)
    assert voff == pytest.approx(-3e-3, abs=0.1e-3)


@pytest.mark.parametrize("name", ["decision_times_garbled.csv", "decision_times_nan.csv",
                                  "decision_times_short.csv", "no_such_file.csv"])
def test_read_rejects_bad_files(name):
    print(f"reading {name}")
    with pytest.raises(ModelError):
        read_decision_times(CASES / name)
