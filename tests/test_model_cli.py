"""Model parameters and command line"""

import json
import re
from pathlib import Path

import pytest

from model.__main__ import main
from model.converter import Parameters, load_parameters
from model.errors import ModelError

CASES = Path(__file__).parent / "cases"
IDEAL = json.loads((CASES / "model_ideal.json").read_text())
FIGURES = ["sndr_db", "dnl_max_lsb", "inl_max_lsb", "code", "boundary_mv", "flag_rate", "noise_mv"]
LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e-?[0-9]+)?)\b(.*)$")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = (float(match.group(2)), match.group(3))
    return found


def test_parameters_round_trip():
    print("writing parameters to a dict and back")
    params = load_parameters(CASES / "model_typical.json")
    assert Parameters.from_dict(params.to_dict()) == params
    assert params.group_units_p == (32, 16, 8, 4, 2, 1)
    assert params.deadline_s[14] == pytest.approx(614e-12)


@pytest.mark.parametrize("change", [
    {"deadline_s": IDEAL["deadline_s"][:31]},
    {"vref_v": True},
    {"vref_v": "1.2"},
    {"tau_s": [40e-12, 41e-12]},
    {"ron_side_v": [1.5, 0.3]},
    {"group_units": [32, 16, 8, 4, 2]},
    {"group_units_p": [32, 16, 8, 4, 2, 1]},
    {"unit_capacitance_f": 0},
    {"noise_rms_v": -1e-3},
    {"tracking_steps": 20.5},
    {"spare": 1},
])
def test_bad_parameters_fail(change):
    print(f"checking {change}")
    with pytest.raises(ModelError):
        Parameters.from_dict({**IDEAL, **change})


def test_missing_parameter_fails():
    print("checking a set without deadlines")
    values = dict(IDEAL)
    del values["deadline_s"]
    with pytest.raises(ModelError, match="deadline_s"):
        Parameters.from_dict(values)


def test_command_prints_every_figure(capsys):
    print("running the model on the ideal set")
    assert main(["model", str(CASES / "model_ideal.json")]) == 0
    found = figures(capsys.readouterr().out)
    assert set(FIGURES) <= set(found)
    for name in FIGURES:
        assert "(model" in found[name][1]
    assert "estimate" in found["noise_mv"][1]
    assert found["code"][0] == 14
    assert found["boundary_mv"][0] == pytest.approx(4.6875, abs=1e-3)
    assert found["dnl_max_lsb"][0] == pytest.approx(0, abs=1e-3)
    assert found["inl_max_lsb"][0] == pytest.approx(0, abs=1e-3)
    assert found["sndr_db"][0] == pytest.approx(6.02 * 8 + 1.76 - 0.92, abs=0.3)
    assert found["flag_rate"][0] == pytest.approx(127 / 256, abs=0.02)


@pytest.mark.parametrize("name", ["model_garbled.json", "no_such_file.json"])
def test_command_fails_on_bad_files(name, capsys):
    print(f"running the model on {name}")
    assert main(["model", str(CASES / name)]) == 1
    assert figures(capsys.readouterr().out) == {}


def test_command_fails_on_a_missing_parameter(tmp_path, capsys):
    values = dict(IDEAL)
    del values["tau_s"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(values))
    print("running the model without tau")
    assert main(["model", str(path)]) == 1
    assert "tau_s" in capsys.readouterr().err


def test_command_needs_one_file():
    print("running the model without a file")
    assert main(["model"]) == 2
