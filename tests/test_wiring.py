"""Wiring capacitance by node class"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import wiring  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_totals_add_both_ends_of_a_coupling_capacitor():
    totals = wiring.capacitance((CASES / "wiring_small.spice").read_text())
    assert totals["fin"] == pytest.approx(4.0)
    assert totals["xcell0_qa"] == pytest.approx(4.5)
    assert totals["xcell0_xffa_xmaster_x"] == pytest.approx(0.75)
    assert totals["xcell0_xffa_xmaster_x_n"] == pytest.approx(0.25)


def test_classes_pick_the_largest_in_either_order():
    for order in ([("xcell0_qa", 2.0), ("xcell1_qb_n", 5.0)], [("xcell1_qb_n", 5.0), ("xcell0_qa", 2.0)]):
        table, other = wiring.by_class(dict(order))
        assert table["flip-flop outputs"] == (5.0, 3.5, 2)
        assert other == []


def test_unknown_nets_are_listed():
    table, other = wiring.by_class({"fin": 1.0, "stray": 2.0})
    assert table["clocks"][0] == 1.0
    assert other == ["stray"]


def test_garbled_or_empty_netlists_fail():
    with pytest.raises(ValueError):
        wiring.capacitance("C1 a b lots\n")
    with pytest.raises(ValueError):
        wiring.capacitance("* nothing\n")
