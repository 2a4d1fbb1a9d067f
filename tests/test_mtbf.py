"""Decision latch settle times, fit and MTBF"""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import mtbf
from measure import boundary as bd

CASES = Path(__file__).parent / "cases"
VDD = 1.6


def settle_points(tau, margin0, c_captured, c_missed, deltas):
    """Comparisons whose settle times follow the latch law exactly."""
    points = []
    for delta in deltas:
        margin = margin0 + delta
        c = c_captured if delta > 0 else c_missed
        points.append(mtbf.Comparison(-delta, margin, -tau * math.log(abs(delta)) + c, "c" if delta > 0 else "m"))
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


@pytest.mark.parametrize("c_captured, c_missed", [(-52e-9, -54e-9), (-54e-9, -52e-9)])
def test_fit_recovers_tau_and_both_sides(c_captured, c_missed):
    print(f"fitting tau 2.1 ns with c {c_captured * 1e9:.0f} ns captured and {c_missed * 1e9:.0f} ns missed")
    deltas = [d * 1e-12 for d in (0.002, 0.2, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 7, 8.5, 10, 12, 14, 20)]
    points = settle_points(2.1e-9, 133.7e-12, c_captured, c_missed, deltas + [-d for d in deltas])
    resolve = 3.3e-9
    fit = mtbf.fit_latch(points, resolve)
    used = [p for p in points if resolve / 2 <= p.settle <= resolve]
    assert fit.points == len(used) >= 5
    assert fit.tau == pytest.approx(2.1e-9, rel=1e-3)
    assert fit.margin0 == pytest.approx(133.7e-12, abs=0.01e-12)
    assert fit.c_captured == pytest.approx(c_captured, abs=0.05e-9)
    assert fit.c_missed == pytest.approx(c_missed, abs=0.05e-9)
    assert fit.aperture() == pytest.approx(math.exp(c_captured / 2.1e-9) + math.exp(c_missed / 2.1e-9), rel=0.01)


def test_fit_recovers_a_fast_latch():
    print("fitting tau 30 ps about a resolve time of 0.5 ns")
    deltas = [10 ** (k / 4) * 1e-15 for k in range(0, 20)]
    points = settle_points(30e-12, 50e-12, -0.6e-9, -0.62e-9, deltas + [-d for d in deltas])
    fit = mtbf.fit_latch(points, 0.5e-9)
    assert fit.tau == pytest.approx(30e-12, rel=1e-3)


def test_mtbf_known_answer():
    print("MTBF of tau 50 ps, T0 20 ps and 2.5 ns at 100 MHz and 70 MHz")
    seconds = mtbf.mtbf_seconds(2.5e-9, 50e-12, 20e-12)
    assert seconds == pytest.approx(math.exp(50) / (20e-12 * 1e8 * 7e7), rel=1e-12)
    assert mtbf.mtbf_seconds(2.5e-9, 100e-12, 20e-12) < seconds * 1e-10
    with pytest.raises(bd.MeasureError):
        mtbf.mtbf_seconds(2.5e-9, -50e-12, 20e-12)


def test_settle_table_round_trip(tmp_path):
    print("writing and reading back a settle table")
    points = settle_points(2.1e-9, 133.7e-12, -52e-9, -54e-9, [1e-12, -1e-12, 5e-12, -5e-12])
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


def test_fit_fails_without_points_about_the_resolve_time():
    print("fitting a table whose points all settle far from the resolve time")
    points = mtbf.read_settles(CASES / "latch_settles_far.csv")
    with pytest.raises(bd.MeasureError):
        mtbf.fit_latch(points, 3.3e-9)


def test_trimmed_code_follows_the_pins_file(tmp_path):
    print("reading the trim code rule by supply")
    assert [mtbf.trimmed_code(vdd) for vdd in (1.6, 1.8, 1.95)] == [20, 15, 12]
    garbled = tmp_path / "trim_pins.inc"
    garbled.write_text(".param trim_code = 14\n")
    with pytest.raises(bd.MeasureError):
        mtbf.trimmed_code(1.8, garbled)


def test_fit_fails_on_a_capture_below_a_miss():
    print("fitting points whose sides are swapped at one margin")
    deltas = [d * 1e-12 for d in (1.5, 2, 3, 4, 5, 6, 7)]
    points = settle_points(2.1e-9, 133.7e-12, -52e-9, -54e-9, deltas + [-d for d in deltas])
    points[5].side = "m"
    with pytest.raises(bd.MeasureError):
        mtbf.fit_latch(points, 3.3e-9)
