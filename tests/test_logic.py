# ----------------------------------------------------------------------------
# test_logic.py : Liberty functions, side states and pin classes
# ----------------------------------------------------------------------------

import itertools

import pytest

from weighpins.cells import logic
from weighpins.cells.logic import CellLogic, LogicError, parse

A21OI = "(!A1&!B1) | (!A2&!B1)"
MUX2I = "(!A0&!S) | (!A1&S)"


def table(text, names):
    expr = parse(text)
    return [expr.value(dict(zip(names, combo))) for combo in itertools.product((0, 1), repeat=len(names))]


def expected(rule, count):
    return [int(bool(rule(*combo))) for combo in itertools.product((0, 1), repeat=count)]


def hand_logic(name, inputs, outputs, three_state=None, clocks=None):
    return CellLogic(name, inputs, {pin: parse(text) for pin, text in outputs.items()},
                     {pin: parse(text) for pin, text in (three_state or {}).items()}, clocks=clocks or [])


def a21oi():
    return hand_logic("sky130_fd_sc_hd__a21oi_2", ["A1", "A2", "B1"], {"Y": A21OI})


def ebufn():
    return hand_logic("ebufn", ["A", "TE_B"], {"Z": "A"}, {"Z": "TE_B"})


# ----------------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, rule", [
    ("!A",          lambda a, b, c: not a),
    ("A'",          lambda a, b, c: not a),
    ("A&B",         lambda a, b, c: a and b),
    ("A*B",         lambda a, b, c: a and b),
    ("A B",         lambda a, b, c: a and b),
    ("A|B",         lambda a, b, c: a or b),
    ("A+B",         lambda a, b, c: a or b),
    ("A^B",         lambda a, b, c: a != b),
    ("!(A&B)",      lambda a, b, c: not (a and b)),
    ("(A+B)'",      lambda a, b, c: not (a or b)),
    ("(A+B)C",      lambda a, b, c: (a or b) and c),
    ("A (B|C)",     lambda a, b, c: a and (b or c)),
    ("A B + C",     lambda a, b, c: (a and b) or c),
    ("A + B C",     lambda a, b, c: a or (b and c)),
    ("!A B",        lambda a, b, c: (not a) and b),
    ("A' B'",       lambda a, b, c: (not a) and (not b)),
    ("!A'",         lambda a, b, c: a),
    ("A&1",         lambda a, b, c: a),
    ("A|0",         lambda a, b, c: a),
    ("A&0 | 1&C",   lambda a, b, c: c),
    ('"A&B"',       lambda a, b, c: a and b),
])
def test_operators(text, rule):
    assert table(text, ["A", "B", "C"]) == expected(rule, 3)


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("!0", 1), ("1'", 0)])
def test_constants(text, value):
    assert parse(text).value({}) == value


# The Liberty Reference Manual and OpenSTA's function grammar both bind ^ tighter than & and *.
@pytest.mark.parametrize("text, rule", [
    ("A ^ B & C",   lambda a, b, c: (a != b) and c),
    ("A & B ^ C",   lambda a, b, c: a and (b != c)),
    ("A ^ B + C",   lambda a, b, c: (a != b) or c),
])
def test_xor_binds_tighter_than_and(text, rule):
    assert table(text, ["A", "B", "C"]) == expected(rule, 3)


def test_names_of_a_function():
    assert parse("(D[0] & !SCE) | (SCD & SCE)").names() == {"D[0]", "SCE", "SCD"}


@pytest.mark.parametrize("text", ["(A&B", "A&B)", "((A)", "", "   ", "A&", "|A", "A ^", "A # B", "A !", "()"])
def test_garbled_function_names_text(text):
    with pytest.raises(LogicError) as error:
        parse(text)
    assert repr(text.strip()) in str(error.value)


def test_missing_level():
    with pytest.raises(LogicError, match="B"):
        parse("A&B").value({"A": 1})


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def switching(states):
    return [state.level_map() for state in states if state.kind == "switching"]


def test_a21oi_a1_by_hand():
    states = logic.side_states(a21oi(), "A1")
    assert len(states) == 4
    assert {tuple(sorted(state.level_map())) for state in states} == {("A2", "B1")}
    assert switching(states) == [{"A2": 1, "B1": 0}]


def test_a21oi_a1_from_kit(kit_view):
    cell = kit_view.cell("sky130_fd_sc_hd__a21oi_2")
    states = logic.side_states(cell.logic, "A1")
    assert len(states) == 4
    assert switching(states) == [{"A2": 1, "B1": 0}]


def test_a21oi_b1_by_hand():
    states = logic.side_states(a21oi(), "B1")
    assert sorted((levels["A1"], levels["A2"]) for levels in switching(states)) == [(0, 0), (0, 1), (1, 0)]


def test_side_states_of_enabled_output_only():
    states = logic.side_states(ebufn(), "A")
    assert {state.level_map()["TE_B"]: state.kind for state in states} == {0: "switching", 1: "held"}


def test_enable_edge_switches_nothing():
    assert [state.kind for state in logic.side_states(ebufn(), "TE_B")] == ["held", "held"]


def test_side_states_of_output_refused():
    with pytest.raises(LogicError, match="Y"):
        logic.side_states(a21oi(), "Y")


def test_output_side_states_only_disabling():
    states = logic.output_side_states(ebufn(), "Z")
    assert sorted(state.level_map()["A"] for state in states) == [0, 1]
    assert all(state.level_map()["TE_B"] == 1 for state in states)
    assert all(state.kind == "held" for state in states)


def test_output_side_states_active_low_enable():
    cell = hand_logic("ebufp", ["A", "TE"], {"Z": "A"}, {"Z": "!TE"})
    assert [state.level_map()["TE"] for state in logic.output_side_states(cell, "Z")] == [0, 0]


def test_output_side_states_of_plain_output_raises():
    with pytest.raises(LogicError, match="Y"):
        logic.output_side_states(a21oi(), "Y")


def test_output_side_states_never_disabled_raises():
    cell = hand_logic("stuck", ["A"], {"Z": "A"}, {"Z": "0"})
    with pytest.raises(LogicError, match="Z"):
        logic.output_side_states(cell, "Z")


# ----------------------------------------------------------------------------
# Pin classes
# ----------------------------------------------------------------------------

def test_mux2i_classes_by_hand():
    cell = hand_logic("mux2i", ["A0", "A1", "S"], {"Y": MUX2I})
    classes = {pin: logic.pin_class(cell, pin, {}) for pin in ["A0", "A1", "S", "Y"]}
    assert classes == {"A0": "data", "A1": "data", "S": "select", "Y": "output"}


def test_mux2i_classes_from_kit(kit_view):
    cell = kit_view.cell("sky130_fd_sc_hd__mux2i_1")
    assert cell.classes == {"A0": "data", "A1": "data", "S": "select", "Y": "output"}


def test_and_or_has_no_select():
    cell = a21oi()
    assert {pin: logic.pin_class(cell, pin, {}) for pin in cell.inputs} == {"A1": "data", "A2": "data", "B1": "data"}


def test_three_state_classes_by_hand():
    cell = ebufn()
    classes = {pin: logic.pin_class(cell, pin, {}) for pin in ["A", "TE_B", "Z"]}
    assert classes == {"A": "data", "TE_B": "enable", "Z": "three-state output"}


def test_three_state_classes_from_kit(kit_view):
    cell = kit_view.cell("sky130_fd_sc_hd__ebufn_4")
    assert cell.classes == {"A": "data", "TE_B": "enable", "Z": "three-state output"}


@pytest.mark.parametrize("attributes, found", [
    ({"clock": "true"},                 "clock"),
    ({"clock": '"true"'},               "clock"),
    ({"clock": "false"},                "data"),
    ({"nextstate_type": "scan_in"},     "scan"),
    ({"nextstate_type": "scan_enable"}, "scan"),
    ({"nextstate_type": "data"},        "data"),
])
def test_clock_and_scan_from_attributes(attributes, found):
    cell = hand_logic("gate", ["P", "D"], {"Q": "P&D"})
    assert logic.pin_class(cell, "P", attributes) == found


def test_clock_from_storage():
    cell = hand_logic("flop", ["CLK", "D"], {"Q": "D"}, clocks=["CLK"])
    assert logic.pin_class(cell, "CLK", {}) == "clock"


def test_scan_flop_classes_from_kit(kit_view):
    cell = kit_view.cell("sky130_fd_sc_hd__sdfxtp_1")
    assert cell.classes == {"CLK": "clock", "D": "data", "SCD": "scan", "SCE": "scan", "Q": "output"}
