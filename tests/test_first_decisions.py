"""First-decision bench tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from first_decisions import matching, whole_circuit_deck  # noqa: E402
from oscillator_measure import MeasureError  # noqa: E402


def test_match_needs_both_decisions():
    assert matching([8, 4], [8, 4]) == 1
    assert matching([8, 4], [8, 12]) == 0
    assert matching([24, 20], [8, 4]) == 0
    assert matching([8, 12], [8, 4]) == 0


@pytest.mark.parametrize("transistor, model", [([8], [8, 4]), ([8, 4], []), ([8, 4, 6], [8, 4, 6])])
def test_match_of_a_garbled_side_fails(transistor, model):
    with pytest.raises(MeasureError):
        matching(transistor, model)


def test_deck_holds_the_corner_and_the_fixture():
    deck = whole_circuit_deck("/corner/header.spice", "/corner/cells.spice", "/kit/cells.spice")
    lines = deck.splitlines()
    assert lines[0] == "Honlo first two search decisions on transistors"
    assert lines[1:4] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"', '.include "/kit/cells.spice"']
    assert "whole_circuit.inc" not in deck and "$ROOT" not in deck and "../spice/" not in deck
    assert "honlo_top.spice" in deck and "honlo_cal_cosim.so" in deck and "tran 10p 1.35u" in deck
