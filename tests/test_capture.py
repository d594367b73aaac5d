# ----------------------------------------------------------------------------
# test_capture.py : clock, data pins and capture states of flip-flops
# ----------------------------------------------------------------------------

import pytest

from weighpins.cells import clocked, logic
from weighpins.cells.clocked import Capture, ClockedError

SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"


def flop(hand_cell, inputs, outputs, clocked_on="CLK", next_state="D"):
    """A hand-built flip-flop with the kit's state names IQ and IQ_N."""
    cell = hand_cell("flop", inputs, outputs)
    cell.logic.storage = logic.Storage("IQ", "IQ_N", logic.parse(clocked_on), logic.parse(next_state))
    cell.logic.clocks = sorted(cell.logic.storage.clocked_on.names())
    return cell


@pytest.fixture(scope="module")
def sdfxtp(kit_view):
    return kit_view.cell(SDFXTP)


# ----------------------------------------------------------------------------
# Scan flip-flop
# ----------------------------------------------------------------------------

def test_scan_flop_pins(sdfxtp):
    assert clocked.clock_pin(sdfxtp) == "CLK"
    assert clocked.data_pins(sdfxtp) == ["D", "SCD", "SCE"]
    assert clocked.outputs(sdfxtp) == {"Q": True}


def test_scan_flop_has_four_clock_states(sdfxtp):
    assert clocked.clock_states(sdfxtp) == [
        Capture("D", (("SCD", 0), ("SCE", 0)), True),
        Capture("D", (("SCD", 1), ("SCE", 0)), True),
        Capture("SCD", (("D", 0), ("SCE", 1)), True),
        Capture("SCD", (("D", 1), ("SCE", 1)), True),
    ]


def test_condition_texts(sdfxtp):
    texts = [(state.when(), state.sdf_cond(), state.label()) for state in clocked.clock_states(sdfxtp)]
    assert texts == [("!SCD&!SCE", "SCD == 1'b0 && SCE == 1'b0", "SCD=0 SCE=0"),
                     ("SCD&!SCE", "SCD == 1'b1 && SCE == 1'b0", "SCD=1 SCE=0"),
                     ("!D&SCE", "D == 1'b0 && SCE == 1'b1", "D=0 SCE=1"),
                     ("D&SCE", "D == 1'b1 && SCE == 1'b1", "D=1 SCE=1")]


def test_scan_enable_is_a_select_pin_with_two_captures(sdfxtp):
    assert clocked.is_select(sdfxtp, "SCE")
    assert not clocked.is_select(sdfxtp, "D") and not clocked.is_select(sdfxtp, "SCD")
    captures = clocked.captures(sdfxtp, "SCE")
    # SCE high stores SCD, low stores D: with D=0, SCD=1 it follows, with D=1, SCD=0 it inverts
    assert captures == [Capture("SCE", (("D", 0), ("SCD", 1)), True), Capture("SCE", (("D", 1), ("SCD", 0)), False)]
    assert [state.stored(1) for state in captures] == [1, 0]
    assert clocked.constraint_states(sdfxtp, "SCE") == captures


def test_data_pin_constraint_takes_its_first_capture(sdfxtp):
    assert clocked.constraint_states(sdfxtp, "D") == [Capture("D", (("SCD", 0), ("SCE", 0)), True)]


# ----------------------------------------------------------------------------
# Other flip-flops
# ----------------------------------------------------------------------------

def test_plain_flop_has_one_state_without_condition(hand_cell):
    cell = flop(hand_cell, ["CLK", "D"], {"Q": "IQ"})
    states = clocked.clock_states(cell)
    assert states == [Capture("D", (), True)]
    assert (states[0].when(), states[0].sdf_cond(), states[0].label()) == ("", "", "-")


def test_enable_that_keeps_the_state_has_no_capture(hand_cell):
    cell = flop(hand_cell, ["CLK", "D", "DE"], {"Q": "IQ"}, next_state="(D&DE) | (IQ&!DE)")
    assert clocked.captures(cell, "DE") == []
    assert not clocked.is_select(cell, "DE")
    assert clocked.clock_states(cell) == [Capture("D", (("DE", 1),), True)]
    with pytest.raises(ClockedError, match=r"flop DE: the pin sets the stored state in no state"):
        clocked.constraint_states(cell, "DE")


def test_inverted_output(hand_cell):
    cell = flop(hand_cell, ["CLK", "D"], {"Q": "IQ", "Q_N": "IQ_N"})
    assert clocked.outputs(cell) == {"Q": True, "Q_N": False}


@pytest.mark.parametrize("clocked_on", ["!CLK_N", "CLK&GATE"])
def test_falling_or_gated_clock_is_refused(hand_cell, clocked_on):
    inputs = ["D", *sorted(logic.parse(clocked_on).names())]
    cell = flop(hand_cell, inputs, {"Q": "IQ"}, clocked_on=clocked_on)
    with pytest.raises(ClockedError, match=r"^flop: clocked_on is not one input pin"):
        clocked.clock_pin(cell)


@pytest.mark.parametrize("function", ["IQ&D", "IQ&IQ_N"])
def test_output_that_is_not_the_state_is_refused(hand_cell, function):
    cell = flop(hand_cell, ["CLK", "D"], {"Q": function})
    with pytest.raises(ClockedError, match=r"^flop Q: the output is not the stored state or its inverse"):
        clocked.outputs(cell)


def test_cell_without_ff_group_is_refused(hand_cell):
    cell = hand_cell("inverter", ["A"], {"Y": "!A"})
    with pytest.raises(ClockedError, match=r"^inverter: the cell has no ff group"):
        clocked.clock_pin(cell)


def test_unknown_data_pin_is_refused(sdfxtp):
    with pytest.raises(ClockedError, match=r"CLK is no data pin"):
        clocked.captures(sdfxtp, "CLK")


def test_flop_whose_data_never_alone_sets_the_state_is_refused(hand_cell):
    cell = flop(hand_cell, ["CLK", "D"], {"Q": "IQ"}, next_state="D ^ IQ")
    with pytest.raises(ClockedError, match=r"^flop: no data pin alone sets the stored state"):
        clocked.clock_states(cell)
