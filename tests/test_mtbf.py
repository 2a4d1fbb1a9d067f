"""Decision latch settle times, fit and MTBF"""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import mtbf
from measure import boundary as bd

CASES = Path(__file__).parent / "cases"
VDD = 1.6


def settle_points(tau, shift0, margin0, c_captured, c_missed, deltas):
    """Comparisons whose settle times follow the latch law exactly, captured at the earlier shifts."""
    points = []
    for delta in deltas:
        c = c_captured if delta < 0 else c_missed
        points.append(mtbf.Comparison(shift0 + delta, margin0 - delta, -tau * math.log(abs(delta)) + c,
                                      "c" if delta < 0 else "m"))
    return points


def edge_waves(edges, stop=10e-9, step=5e-12):
    """dp, dn and md as ramps of 100 ps between given levels at given times."""
    time = np.arange(0, stop, step)
    waves = {"time": time}
    for name, (before, after, at) in edges.items():
        ramp = np.clip((time - at) / 100e-12 + 0.5, 0, 1)
        waves[name] = before + (after - before) * ramp
    return waves


def test_settle_time_takes_the_last_signal_out_of_the_band():
    print("dp rises through 90 % at 2.04 ns and md falls through 10 % at 3.04 ns")
    waves = edge_waves({"dp": (0, VDD, 2e-9), "dn": (0, 0, 0), "md": (VDD, 0, 3e-9)})
    assert mtbf.settle_time(waves["time"], waves, 1e-9, 9e-9, VDD) == pytest.approx(2.04e-9, abs=1e-13)
    print("and with the edges swapped")
    waves = edge_waves({"dp": (0, VDD, 3e-9), "dn": (0, 0, 0), "md": (VDD, 0, 2e-9)})
    assert mtbf.settle_time(waves["time"], waves, 1e-9, 9e-9, VDD) == pytest.approx(2.04e-9, abs=1e-13)


def test_settle_time_of_a_signal_that_returns():
    print("dp rises half way and falls back through 10 % at 4.3 ns")
    time = np.arange(0, 10e-9, 5e-12)
    hump = np.interp(time, [0, 1e-9, 2e-9, 3.5e-9, 4.5e-9, 10e-9], [0, 0, 0.8, 0.8, 0, 0])
    waves = {"time": time, "dp": hump, "dn": np.zeros_like(time), "md": np.full_like(time, VDD)}
    assert mtbf.settle_time(time, waves, 0.5e-9, 9e-9, VDD) == pytest.approx(3.8e-9, abs=1e-13)


def test_settle_time_at_the_ends():
    print("settled before the deadline, and still inside the band at the end")
    waves = edge_waves({"dp": (0, VDD, 0.5e-9), "dn": (0, 0, 0), "md": (VDD, 0, 0.5e-9)})
    assert mtbf.settle_time(waves["time"], waves, 1e-9, 9e-9, VDD) == 0
    waves = edge_waves({"dp": (0, VDD / 2, 2e-9), "dn": (0, 0, 0), "md": (VDD, 0, 0.5e-9)})
    assert math.isnan(mtbf.settle_time(waves["time"], waves, 1e-9, 9e-9, VDD))
    with pytest.raises(bd.MeasureError):
        mtbf.settle_time(waves["time"], waves, 9.9e-9, 9.9e-9, VDD)


def test_final_side():
    print("reading the held state as captured, missed or unresolved")
    time = np.array([0.0, 1e-9])
    level = {"c": (VDD, 0, 0), "m": (0, 0, VDD), "u": (VDD / 2, 0, VDD / 2)}
    for side, (dp, dn, md) in level.items():
        waves = {"time": time, "dp": np.full(2, dp), "dn": np.full(2, dn), "md": np.full(2, md)}
        assert mtbf.final_side(waves, 0.5e-9, VDD) == side
    waves = {"time": time, "dp": np.full(2, VDD), "dn": np.full(2, VDD), "md": np.zeros(2)}
    assert mtbf.final_side(waves, 0.5e-9, VDD) == "u"


NEAR = [10 ** (k / 4) * 1e-15 for k in range(0, 14)]
FITTED = [d for d in NEAR if mtbf.FIT_NEAREST <= d <= mtbf.FIT_REACH]


@pytest.mark.parametrize("c_captured, c_missed", [(-0.6e-9, -0.62e-9), (-0.62e-9, -0.6e-9)])
def test_fit_recovers_tau_and_both_sides(c_captured, c_missed):
    print(f"fitting tau 30 ps with c {c_captured * 1e9:.2f} ns captured and {c_missed * 1e9:.2f} ns missed")
    far = [5e-12, 10e-12, 40e-12]
    points = settle_points(30e-12, 13.37e-12, 140e-12, c_captured, c_missed,
                           NEAR + far + [-d for d in NEAR + far])
    fit = mtbf.fit_latch(points, 13.37e-12)
    assert fit.points == 2 * len(FITTED)
    assert fit.tau == pytest.approx(30e-12, rel=1e-3)
    assert fit.shift0 == pytest.approx(13.37e-12, abs=1e-16)
    assert fit.margin0 == pytest.approx(140e-12, abs=1e-15)
    assert fit.c_captured == pytest.approx(c_captured, abs=1e-13)
    assert fit.c_missed == pytest.approx(c_missed, abs=1e-13)
    assert fit.aperture() == pytest.approx(math.exp(c_captured / 30e-12) + math.exp(c_missed / 30e-12), rel=0.01)


def test_fit_recovers_a_slow_latch():
    print("fitting tau 1.6 ns, as the keeper-only latch had")
    points = settle_points(1.6e-9, -20e-12, 130e-12, -40e-9, -42e-9, NEAR + [-d for d in NEAR])
    fit = mtbf.fit_latch(points, -20e-12)
    assert fit.tau == pytest.approx(1.6e-9, rel=1e-3)


def test_mtbf_known_answer():
    print("MTBF of tau 50 ps, T0 20 ps, 2.5 ns, 1000 per volt at a 4.69 mV edge and tau_c 100 ps")
    seconds = mtbf.mtbf_seconds(2.5e-9, 50e-12, 20e-12, 1000, 4.6875e-3, 100e-12)
    assert seconds == pytest.approx(math.exp(50) / (1e7 * 1000 * 4.6875e-3 / 100e-12 * 20e-12), rel=1e-9)
    assert mtbf.mtbf_seconds(2.5e-9, 100e-12, 20e-12, 1000, 4.6875e-3, 100e-12) < seconds * 1e-10
    assert mtbf.mtbf_seconds(2.5e-9, 50e-12, 20e-12, 2000, 4.6875e-3, 100e-12) == pytest.approx(seconds / 2)
    with pytest.raises(bd.MeasureError):
        mtbf.mtbf_seconds(2.5e-9, -50e-12, 20e-12, 1000, 4.6875e-3, 100e-12)
    with pytest.raises(bd.MeasureError):
        mtbf.mtbf_seconds(-0.1e-9, 50e-12, 20e-12, 1000, 4.6875e-3, 100e-12)


def test_edge_density_of_a_held_input():
    print("a DC input on the edge with 0.4 mV of noise")
    assert mtbf.edge_density_dc(0.4e-3) == pytest.approx(997.356, rel=1e-5)
    with pytest.raises(bd.MeasureError):
        mtbf.edge_density_dc(0.0)


def test_edge_density_of_a_sine():
    print("one threshold at zero, then all 127 at 18.75 mV")
    one = mtbf.edge_density_sine(4.6875e-3, peak=1.08, thresholds=[0.0])
    assert one == pytest.approx(2 / (math.pi * math.sqrt(1.08 ** 2 - 4.6875e-3 ** 2)), rel=1e-9)
    every = mtbf.edge_density_sine(4.6875e-3)
    assert every == pytest.approx(2 / (2 * 2.4 / 256), rel=0.1)
    assert mtbf.edge_density_sine(4.6875e-3, peak=0.01) == pytest.approx(
        2 / (math.pi * math.sqrt(0.01 ** 2 - 4.6875e-3 ** 2)), rel=1e-9)
    with pytest.raises(bd.MeasureError):
        mtbf.edge_density_sine(0.0)


def test_settle_table_round_trip(tmp_path):
    print("writing and reading back a settle table")
    points = settle_points(30e-12, 0.0, 140e-12, -0.6e-9, -0.62e-9, [1e-12, -1e-12, 5e-12, -5e-12])
    points.append(mtbf.Comparison(0.0, 133.7e-12, math.nan, "u"))
    path = tmp_path / "latch_settles.csv"
    mtbf.write_settles(path, points)
    read = mtbf.read_settles(path)
    assert len(read) == 5
    assert sorted(p.settle for p in read if p.side != "u") == pytest.approx(sorted(p.settle for p in points[:4]))
    assert [p.side for p in read if math.isnan(p.settle)] == ["u"]


@pytest.mark.parametrize("name", ["latch_settles_garbled.csv", "latch_settles_negative.csv", "no_such_table.csv"])
def test_settle_table_rejects_bad_files(name):
    print(f"reading {name}")
    with pytest.raises(bd.MeasureError):
        mtbf.read_settles(CASES / name)


def test_fit_fails_without_points_near_the_threshold():
    print("fitting a table whose points all lie far from the threshold")
    points = mtbf.read_settles(CASES / "latch_settles_far.csv")
    with pytest.raises(bd.MeasureError):
        mtbf.fit_latch(points, 0.4e-9)


def test_trimmed_code_follows_the_pins_file(tmp_path):
    print("reading the trim code rule by supply")
    assert [mtbf.trimmed_code(vdd) for vdd in (1.6, 1.8, 1.95)] == [22, 19, 15]
    garbled = tmp_path / "trim_pins.inc"
    garbled.write_text(".param trim_code = 14\n")
    with pytest.raises(bd.MeasureError):
        mtbf.trimmed_code(1.8, garbled)


def test_fit_leaves_out_the_points_nearest_the_threshold():
    print("fitting points whose sides are swapped and whose settle times stop growing within 50 fs")
    points = settle_points(30e-12, 0.0, 140e-12, -0.6e-9, -0.62e-9, NEAR + [-d for d in NEAR])
    for point in points:
        if abs(point.shift) < mtbf.FIT_NEAREST:
            point.settle = 0.3e-9
            point.side = "m" if point.side == "c" else "c"
    fit = mtbf.fit_latch(points, 0.0)
    assert len(FITTED) >= 5
    assert fit.points == 2 * len(FITTED)
    assert fit.tau == pytest.approx(30e-12, rel=1e-3)


def test_fit_fails_on_sides_interleaved_far_apart():
    print("fitting points whose sides are swapped at 0.3 ps from the threshold")
    points = settle_points(30e-12, 0.0, 140e-12, -0.6e-9, -0.62e-9, NEAR + [-d for d in NEAR])
    swapped = [p for p in points if abs(p.shift + 0.316e-12) < 1e-15]
    assert len(swapped) == 1
    swapped[0].side = "m"
    with pytest.raises(bd.MeasureError):
        mtbf.fit_latch(points, 0.0)


def test_fit_mirrors_a_side_whose_outputs_never_entered_the_band():
    print("fitting a captured side that follows the law and a missed side that settles at once")
    points = settle_points(45e-12, 0.0, 140e-12, -0.3e-9, -0.32e-9, NEAR + [-d for d in NEAR])
    for point in points:
        if point.side == "m":
            point.settle = 0.0
    fit = mtbf.fit_latch(points, 0.0)
    assert fit.sides == "c"
    assert fit.points == len(FITTED)
    assert fit.tau == pytest.approx(45e-12, rel=1e-3)
    assert fit.c_missed == fit.c_captured == pytest.approx(-0.3e-9, abs=1e-13)
    assert fit.aperture() == pytest.approx(2 * math.exp(-0.3e-9 / 45e-12), rel=1e-3)
