"""Deck copies of the model bench"""

import pytest

from benches import model
from measure import boundary as bd


def test_relative_include_is_anchored_to_the_deck_folder(tmp_path):
    print("copying a deck whose include is relative")
    (tmp_path / "budget.inc").write_text(".param budget_dac_settle = 3.2e-9\n")
    lines = ["* deck", ".include budget.inc", ".include /elsewhere/kit.spice", "r1 a 0 1k"]
    copied = model.anchor_includes(lines, tmp_path)
    assert copied[1] == f".include {tmp_path / 'budget.inc'}"
    assert copied[0] == lines[0] and copied[2:] == lines[2:]


def test_missing_include_fails(tmp_path):
    print("copying a deck whose relative include does not exist")
    with pytest.raises(bd.MeasureError):
        model.anchor_includes(["* deck", ".include no_such.inc"], tmp_path)
