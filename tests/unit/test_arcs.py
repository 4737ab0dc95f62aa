"""Arcs derived from the cell's logic function cover every kit timing group."""
import pytest

from yovmin.characterize import arcs
from yovmin.characterize.combinational import COMB_CELLS

TT = "tt_025C_1v80"


@pytest.mark.parametrize("cell", COMB_CELLS)
def test_arc_set_covers_kit(cell):
    # every (pin, related_pin, timing_type, timing_sense) in the kit Liberty is one of ours, and
    # we add none the kit lacks
    ours = arcs.arc_set(arcs.cell_arcs(TT, cell))
    assert arcs.kit_arc_set(TT, cell) == ours


def test_nand3_is_three_negative_unate_arcs_without_when():
    a = arcs.cell_arcs(TT, "nand3_1")
    assert [(x.related_pin, x.timing_sense, x.when) for x in a] == [
        ("A", "negative_unate", ""), ("B", "negative_unate", ""), ("C", "negative_unate", "")]
    # the sensitising state of A holds B and C high
    assert a[0].side_state == {"B": 1, "C": 1}


def test_xnor2_is_non_unate_with_one_group_per_state():
    a = arcs.cell_arcs(TT, "xnor2_1")
    assert arcs.arc_sense(a, "Y", "A") == "non_unate"
    assert {(x.related_pin, x.when, x.timing_sense) for x in a} == {
        ("A", "!B", "negative_unate"), ("A", "B", "positive_unate"),
        ("B", "!A", "negative_unate"), ("B", "A", "positive_unate")}


def test_mux2i_select_has_two_paths():
    a = [x for x in arcs.cell_arcs(TT, "mux2i_1") if x.related_pin == "S"]
    # Y = !(S ? A1 : A0): S matters only when A0 != A1
    assert {(x.when, x.timing_sense) for x in a} == {("!A0&A1", "negative_unate"),
                                                      ("A0&!A1", "positive_unate")}


def test_fa_sum_has_four_states_per_input():
    a = [x for x in arcs.cell_arcs(TT, "fa_1") if x.pin == "SUM" and x.related_pin == "CIN"]
    assert len(a) == 4 and arcs.arc_sense(a, "SUM", "CIN") == "non_unate"


def test_wrong_sense_is_caught():
    # a planted wrong timing sense shows up as a difference in the arc sets
    a = arcs.cell_arcs(TT, "inv_1")
    bad = [arcs.Arc(x.pin, x.related_pin, "positive_unate", x.when, x.side) for x in a]
    assert arcs.arc_set(bad) != arcs.kit_arc_set(TT, "inv_1")


@pytest.mark.parametrize("text,env,want", [
    ("A^B", {"A": 1, "B": 1}, 0), ("A'", {"A": 0}, 1), ("!(A+B)*C", {"A": 0, "B": 0, "C": 1}, 1)])
def test_function_operators(text, env, want):
    assert arcs.parse_function(text)(env) == want
