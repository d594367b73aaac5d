# ----------------------------------------------------------------------------
# test_arcs.py : combinational arcs, senses and the slowest state
# ----------------------------------------------------------------------------

import math

import pytest

from weighpins.cells import arcs, logic
from weighpins.cells.arcs import ArcError
from weighpins.cells.logic import SideState

AOI21 = "!((A1&A2) | B1)"
MUX2  = "(A0&!S) | (A1&S)"


def levels_of(arc):
    return [state.levels for state in arc.states]


def by_pin(found):
    return {(arc.pin, arc.output): arc for arc in found}


def state(pin, **levels):
    return SideState(pin, tuple(levels.items()), "switching")


# ----------------------------------------------------------------------------
# Arcs and senses
# ----------------------------------------------------------------------------

def test_inverter(hand_cell):
    found = arcs.arcs_of(hand_cell("inv", ["A"], {"Y": "!A"}))
    assert [(arc.pin, arc.output, arc.sense) for arc in found] == [("A", "Y", "negative_unate")]
    assert found[0].states == (SideState("A", (), "switching"),)
    assert found[0].cell == "inv"


def test_buffer(hand_cell):
    found = arcs.arcs_of(hand_cell("buf", ["A"], {"X": "A"}))
    assert [(arc.pin, arc.output, arc.sense) for arc in found] == [("A", "X", "positive_unate")]
    assert len(found[0].states) == 1


def test_nand2(hand_cell):
    found = arcs.arcs_of(hand_cell("nand2", ["A", "B"], {"Y": "!(A&B)"}))
    assert [(arc.pin, arc.output) for arc in found] == [("A", "Y"), ("B", "Y")]
    assert levels_of(found[0]) == [(("B", 1),)]
    assert levels_of(found[1]) == [(("A", 1),)]
    assert {arc.sense for arc in found} == {"negative_unate"}


def test_aoi21(hand_cell):
    found = by_pin(arcs.arcs_of(hand_cell("aoi21", ["A1", "A2", "B1"], {"Y": AOI21})))
    assert list(found) == [("A1", "Y"), ("A2", "Y"), ("B1", "Y")]
    assert levels_of(found["A1", "Y"]) == [(("A2", 1), ("B1", 0))]
    assert levels_of(found["A2", "Y"]) == [(("A1", 1), ("B1", 0))]
    assert levels_of(found["B1", "Y"]) == [(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert {arc.sense for arc in found.values()} == {"negative_unate"}


def test_mux2(hand_cell):
    found = by_pin(arcs.arcs_of(hand_cell("mux2", ["A0", "A1", "S"], {"Y": MUX2})))
    select = found["S", "Y"]
    assert select.sense == "non_unate"
    assert levels_of(select) == [(("A0", 0), ("A1", 1)), (("A0", 1), ("A1", 0))]
    assert select.follows == (True, False)

    data = found["A0", "Y"]
    assert data.sense == "positive_unate"
    assert levels_of(data) == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert levels_of(found["A1", "Y"]) == [(("A0", 0), ("S", 1)), (("A0", 1), ("S", 1))]


def test_three_state_buffer(hand_cell):
    found = arcs.arcs_of(hand_cell("ebufn", ["A", "TE_B"], {"Z": "A"}, {"Z": "TE_B"}))
    assert [(arc.pin, arc.output, arc.sense) for arc in found] == [("A", "Z", "positive_unate")]
    assert levels_of(found[0]) == [(("TE_B", 0),)]


def test_input_without_effect_has_no_arc(hand_cell):
    found = arcs.arcs_of(hand_cell("follow", ["A", "B"], {"X": "A"}))
    assert [(arc.pin, arc.output) for arc in found] == [("A", "X")]


def test_two_outputs_keep_logic_kinds(hand_cell):
    cell = hand_cell("pair", ["A", "B"], {"X": "A&B", "Y": "!B"})
    found = arcs.arcs_of(cell)
    assert [(arc.pin, arc.output) for arc in found] == [("A", "X"), ("B", "X"), ("B", "Y")]

    # B with A=0 switches Y only, and it stays a switching state on B->Y
    expected = tuple(logic.side_states(cell.logic, "B"))
    assert [side.kind for side in expected] == ["switching", "switching"]
    assert found[1].states == (expected[1],)
    assert found[2].states == expected
    assert (found[0].sense, found[1].sense, found[2].sense) == ("positive_unate", "positive_unate", "negative_unate")


def test_drives_of_each_output_edge(hand_cell):
    inverting = arcs.drives(hand_cell("inv", ["A"], {"Y": "!A"}))
    assert [(drive.output, drive.pin, drive.input_edge, drive.edge) for drive in inverting] == [
        ("Y", "A", "rise", "fall"), ("Y", "A", "fall", "rise")]
    following = arcs.drives(hand_cell("pair", ["A", "B"], {"X": "A&B", "Y": "!B"}))
    assert [(drive.output, drive.pin, drive.input_edge, drive.edge) for drive in following] == [
        ("X", "A", "fall", "fall"), ("X", "A", "rise", "rise"), ("Y", "B", "rise", "fall"), ("Y", "B", "fall", "rise")]
    assert following[0].state == SideState("A", (("B", 1),), "switching")

    # B1 first in port order, so its three side states reach the drive and the first of them is taken
    cell = hand_cell("aoi21", ["A1", "A2", "B1"], {"Y": AOI21})
    cell.ports = ["B1", "A1", "A2", "Y", *cell.supplies]
    first = SideState("B1", (("A1", 0), ("A2", 0)), "switching")
    assert arcs.drives(cell) == [arcs.Drive("Y", "B1", first, "rise", "fall"),
                                 arcs.Drive("Y", "B1", first, "fall", "rise")]


def test_drives_need_an_arc_to_every_output(hand_cell):
    with pytest.raises(ArcError, match="stuck Y: no arc reaches the output"):
        arcs.drives(hand_cell("stuck", ["A"], {"X": "A", "Y": "A&!A"}))


def test_port_order(hand_cell):
    cell = hand_cell("nor2", ["A", "B"], {"Y": "!(A|B)"})
    cell.ports = ["B", "Y", "A", *cell.supplies]
    assert [arc.pin for arc in arcs.arcs_of(cell)] == ["B", "A"]


def test_missing_port_fails(hand_cell):
    cell = hand_cell("nor2", ["A", "B"], {"Y": "!(A|B)"})
    cell.ports = ["A", "Y", *cell.supplies]
    with pytest.raises(ArcError, match="nor2: pin B is not a port"):
        arcs.arcs_of(cell)


def test_storage_fails(hand_cell):
    cell = hand_cell("dff", ["CLK", "D"], {"Q": "IQ"})
    cell.logic.storage = logic.Storage("IQ", "IQ_N", logic.parse("CLK"), logic.parse("D"))
    with pytest.raises(ArcError, match="dff: the cell has storage"):
        arcs.arcs_of(cell)


def test_unknown_name_in_function_fails(hand_cell):
    cell = hand_cell("garbled", ["A"], {"Y": "A&C"})
    with pytest.raises(ArcError, match="garbled .*no level given for C"):
        arcs.arcs_of(cell)


# ----------------------------------------------------------------------------
# Output edges and labels
# ----------------------------------------------------------------------------

def test_output_edge_unate(hand_cell):
    inverter = arcs.arcs_of(hand_cell("inv", ["A"], {"Y": "!A"}))[0]
    buffer = arcs.arcs_of(hand_cell("buf", ["A"], {"X": "A"}))[0]
    assert inverter.output_edge("rise", inverter.states[0]) == "fall"
    assert inverter.output_edge("fall", inverter.states[0]) == "rise"
    assert buffer.output_edge("rise", buffer.states[0]) == "rise"
    assert buffer.output_edge("fall", buffer.states[0]) == "fall"


def test_output_edge_non_unate(hand_cell):
    select = by_pin(arcs.arcs_of(hand_cell("mux2", ["A0", "A1", "S"], {"Y": MUX2})))["S", "Y"]
    follow, invert = select.states
    assert select.output_edge("rise", follow) == "rise"
    assert select.output_edge("fall", follow) == "fall"
    assert select.output_edge("rise", invert) == "fall"
    assert select.output_edge("fall", invert) == "rise"


def test_output_edge_bad_input_fails(hand_cell):
    select = by_pin(arcs.arcs_of(hand_cell("mux2", ["A0", "A1", "S"], {"Y": MUX2})))["S", "Y"]
    with pytest.raises(ArcError, match="mux2 S->Y: input edge 'high'"):
        select.output_edge("high", select.states[0])
    with pytest.raises(ArcError, match="mux2 S->Y: state A0=0 A1=0 does not sensitise"):
        select.output_edge("rise", state("S", A0=0, A1=0))


def test_sensitised_label(hand_cell):
    found = by_pin(arcs.arcs_of(hand_cell("aoi21", ["A1", "A2", "B1"], {"Y": AOI21})))
    arc = found["B1", "Y"]
    assert arcs.sensitised_label(arc, arc.states[1]) == "B1 with A1=0 A2=1"
    inverter = arcs.arcs_of(hand_cell("inv", ["A"], {"Y": "!A"}))[0]
    assert arcs.sensitised_label(inverter, inverter.states[0]) == "A"
    with pytest.raises(ArcError, match="aoi21 B1->Y: state A2=1 B1=0 is not a side state of B1"):
        arcs.sensitised_label(arc, found["A1", "Y"].states[0])


# ----------------------------------------------------------------------------
# Slowest state
# ----------------------------------------------------------------------------

FAST = state("S", A0=0, A1=1)
SLOW = state("S", A0=1, A1=0)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_keeps_own_transition(order):
    slow = (SLOW, 52e-12, 30e-12)
    fast = (FAST, 48e-12, 90e-12)
    results = [slow, fast] if order == 0 else [fast, slow]
    assert arcs.slowest(results) == slow


def test_slowest_tie_picks_first():
    first = (FAST, 50e-12, 40e-12)
    second = (SLOW, 50e-12, 60e-12)
    assert arcs.slowest([first, second]) is first
    assert arcs.slowest([second, first]) is second


def test_slowest_empty_fails():
    with pytest.raises(ArcError, match="no results"):
        arcs.slowest([])


@pytest.mark.parametrize("delay", [math.nan, math.inf, "50p", None])
def test_slowest_bad_delay_fails(delay):
    with pytest.raises(ArcError, match="delay .* of S with A0=1 A1=0 is not a finite number"):
        arcs.slowest([(FAST, 50e-12, 40e-12), (SLOW, delay, 40e-12)])


def test_slowest_bad_transition_fails():
    with pytest.raises(ArcError, match="transition nan of S with A0=0 A1=1"):
        arcs.slowest([(FAST, 50e-12, math.nan)])


def test_slowest_garbled_result_fails(hand_cell):
    select = by_pin(arcs.arcs_of(hand_cell("mux2", ["A0", "A1", "S"], {"Y": MUX2})))["S", "Y"]
    with pytest.raises(ArcError, match="mux2 S->Y: result .* is not"):
        arcs.slowest([(FAST, 50e-12)], select)
    with pytest.raises(ArcError, match="mux2 S->Y: result .* has no side state"):
        arcs.slowest([("A0=0", 50e-12, 40e-12)], select)


# ----------------------------------------------------------------------------
# One arc a sense, with its condition
# ----------------------------------------------------------------------------

FULL_ADDER = {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A^B)^CIN"}


def test_select_written_once_a_sense(hand_cell):
    found = [arc for arc in arcs.timing_arcs(hand_cell("mux2", ["A0", "A1", "S"], {"Y": MUX2})) if arc.pin == "S"]
    assert [(arc.sense, levels_of(arc)) for arc in found] == [
        ("positive_unate", [(("A0", 0), ("A1", 1))]),
        ("negative_unate", [(("A0", 1), ("A1", 0))])]
    for arc in found:
        assert arc.when == arc.states
        assert arc.follows == (arc.sense == "positive_unate",)
    assert [arcs.when_text(arc) for arc in found] == ["!A0&A1", "A0&!A1"]
    assert [arcs.sdf_cond_text(arc) for arc in found] == ["A0 == 1'b0 && A1 == 1'b1", "A0 == 1'b1 && A1 == 1'b0"]


def test_each_sense_keeps_its_own_edges(hand_cell):
    positive, negative = [arc for arc in arcs.timing_arcs(hand_cell("mux2", ["A0", "A1", "S"], {"Y": MUX2}))
                          if arc.pin == "S"]
    assert positive.output_edge("rise", positive.states[0]) == "rise"
    assert negative.output_edge("rise", negative.states[0]) == "fall"
    with pytest.raises(ArcError, match=r"mux2 S->Y when A0&!A1: state A0=0 A1=1 does not sensitise"):
        negative.output_edge("rise", positive.states[0])


def test_data_pin_of_the_mux_is_split_by_state(hand_cell):
    found = [arc for arc in arcs.timing_arcs(hand_cell("mux2", ["A0", "A1", "S"], {"Y": MUX2})) if arc.pin == "A0"]
    assert [(arc.sense, arcs.when_text(arc)) for arc in found] == [("positive_unate", "!A1&!S"),
                                                                  ("positive_unate", "A1&!S")]


def test_arc_of_one_state_needs_no_condition(hand_cell):
    found = by_pin(arcs.timing_arcs(hand_cell("nand2", ["A", "B"], {"Y": "!(A&B)"})))
    assert found["A", "Y"].when == () and arcs.when_text(found["A", "Y"]) == ""
    assert arcs.sdf_cond_text(found["A", "Y"]) == ""


def test_full_adder_has_both_outputs(hand_cell):
    found = arcs.timing_arcs(hand_cell("fa", ["A", "B", "CIN"], FULL_ADDER))
    positive, negative = "positive_unate", "negative_unate"
    assert [(arc.pin, arc.output, arc.sense, arcs.when_text(arc)) for arc in found if arc.pin == "A"] == [
        ("A", "COUT", positive, "!B&CIN"), ("A", "COUT", positive, "B&!CIN"),
        ("A", "SUM", positive, "!B&!CIN"), ("A", "SUM", negative, "!B&CIN"),
        ("A", "SUM", negative, "B&!CIN"), ("A", "SUM", positive, "B&CIN")]
    assert len(found) == 18
    assert {(arc.pin, arc.output) for arc in found} == {(pin, output) for pin in ("A", "B", "CIN")
                                                        for output in ("COUT", "SUM")}


def test_full_adder_carry_needs_the_other_inputs_apart(hand_cell):
    carry = by_pin(arcs.arcs_of(hand_cell("fa", ["A", "B", "CIN"], FULL_ADDER)))["A", "COUT"]
    assert levels_of(carry) == [(("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))]
    assert carry.when == ()


def test_condition_of_two_states(hand_cell):
    whole = by_pin(arcs.arcs_of(hand_cell("fa", ["A", "B", "CIN"], FULL_ADDER)))["A", "SUM"]
    same = tuple(state for state, follows in zip(whole.states, whole.follows) if follows)
    arc = arcs.Arc("fa", "A", "SUM", "positive_unate", same, (True, True), same)
    assert arcs.when_text(arc) == "(!B&!CIN)|(B&CIN)"
    assert arcs.sdf_cond_text(arc) == "(B == 1'b0 && CIN == 1'b0) || (B == 1'b1 && CIN == 1'b1)"


def test_enabled_driver_is_the_only_state_of_the_data_arc(hand_cell):
    found = arcs.timing_arcs(hand_cell("ebufn", ["A", "TE_B"], {"Z": "A"}, {"Z": "TE_B"}))
    assert [(arc.pin, arc.output, arc.sense, levels_of(arc), arc.when) for arc in found] == [
        ("A", "Z", "positive_unate", [(("TE_B", 0),)], ())]


def test_condition_without_levels_fails(hand_cell):
    inverter = arcs.arcs_of(hand_cell("inv", ["A"], {"Y": "!A"}))[0]
    bare = arcs.Arc("inv", "A", "Y", "negative_unate", inverter.states, (False,), inverter.states)
    with pytest.raises(ArcError, match="inv A->Y: a condition needs the levels of other pins"):
        arcs.when_text(bare)


def test_condition_with_an_unknown_level_fails():
    odd = SideState("S", (("A0", "x"), ("A1", 1)), "switching")
    arc = arcs.Arc("mux2", "S", "Y", "positive_unate", (odd,), (True,), (odd,))
    with pytest.raises(ArcError, match="level A0=x of a condition is neither 0 nor 1"):
        arcs.sdf_cond_text(arc)
