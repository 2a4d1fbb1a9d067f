"""Readers of the model bench's plot script"""

import json
from pathlib import Path

import pytest

from benches import plot_model

CASES = Path(__file__).parent / "cases"


def test_decision_times_with_common_mode():
    print("reading three columns of decision times")
    rows = plot_model.read_decision_times(CASES / "decision_times_corner.csv")
    assert rows.shape == (3, 3)
    assert rows[1, 1] == pytest.approx(-1.015987e-02)
    assert rows[2, 2] == pytest.approx(6.9e-10)


@pytest.mark.parametrize("name", ["decision_times_corner_garbled.csv", "decision_times.csv", "no_such_file.csv"])
def test_decision_times_reject_bad_files(name):
    print(f"reading {name}")
    with pytest.raises(plot_model.PlotError):
        plot_model.read_decision_times(CASES / name)


def write_corner(root, corner, result=True):
    folder = root / corner
    folder.mkdir(parents=True)
    if result:
        (folder / "model_result.json").write_text("{}")
    return folder


def test_corner_folders_take_each_corner_once(tmp_path):
    print("finding corners over two runs")
    write_corner(tmp_path / "a", "tt")
    write_corner(tmp_path / "b", "ss_cold")
    write_corner(tmp_path / "b", "ff_hot", result=False)
    found = plot_model.corner_folders([tmp_path / "a", tmp_path / "b"], ["tt", "ss_cold"])
    assert found == {"tt": tmp_path / "a" / "tt", "ss_cold": tmp_path / "b" / "ss_cold"}
    with pytest.raises(plot_model.PlotError):
        plot_model.corner_folders([tmp_path / "a", tmp_path / "b"])
    write_corner(tmp_path / "c", "tt")
    with pytest.raises(plot_model.PlotError):
        plot_model.corner_folders([tmp_path / "a", tmp_path / "c"], ["tt"])


def test_parameters_need_the_timing_lists(tmp_path):
    print("reading parameters with and without a deadline per code")
    values = json.loads((CASES / "model_typical.json").read_text())
    (tmp_path / "parameters.json").write_text(json.dumps(values))
    tau, td, skew = plot_model.comparator_at(plot_model.load_parameters(tmp_path), 0.90)
    assert tau > 0
    del values["deadline_s"]
    (tmp_path / "parameters.json").write_text(json.dumps(values))
    with pytest.raises(plot_model.PlotError):
        plot_model.load_parameters(tmp_path)


def test_result_needs_its_keys(tmp_path):
    print("reading a model result without DNL")
    (tmp_path / "model_result.json").write_text(json.dumps({"rates": [0.5] * 32, "model_code": 14}))
    with pytest.raises(plot_model.PlotError):
        plot_model.load_result(tmp_path)
