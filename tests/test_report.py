# ----------------------------------------------------------------------------
# test_report.py : medians and histograms against hand counts
# ----------------------------------------------------------------------------

import re
from types import SimpleNamespace

import pytest

from weighpins.measure.timing import Limit
from weighpins.measure.pincap import CellOutcome, PinValue
from weighpins.write import report
from weighpins.write.report import Comparison, ReportError

FEMTO = 1e-15


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def pin(cell, name, capacitance, rise=None, fall=None):
    femto = lambda value: None if value is None else value * FEMTO
    return PinValue(cell.name, name, cell.classes[name], [], femto(capacitance), femto(rise), femto(fall))


def shipped_pin(capacitance, rise=None, fall=None):
    values = {"capacitance": capacitance, "rise_capacitance": rise, "fall_capacitance": fall}
    return {key: value * FEMTO for key, value in values.items() if value is not None}


@pytest.fixture
def ebufn(hand_cell):
    return hand_cell("ebufn", ["A", "TE_B"], {"Z": "A"}, {"Z": "TE_B"})


@pytest.fixture
def a21oi(hand_cell):
    return hand_cell("a21oi", ["A1", "A2", "B1"], {"Y": "(!A1&!B1) | (!A2&!B1)"})


def ebufn_run(ebufn, **changes):
    pins = {"A": pin(ebufn, "A", 1.1, 1.1, 1.1),
            "TE_B": pin(ebufn, "TE_B", 1.2, 1.3, 1.3),
            "Z": pin(ebufn, "Z", 1.6)}
    pins.update(changes)
    shipped = {"A": shipped_pin(1.0, 1.0, 1.0), "TE_B": shipped_pin(1.0, 1.0, 1.0), "Z": shipped_pin(1.0)}
    return {ebufn.name: CellOutcome(ebufn, pins)}, {ebufn.name: shipped}


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

def test_three_state_output_in_capacitance_only(ebufn):
    found = report.comparisons(*ebufn_run(ebufn))
    assert sorted((item.pin, item.attribute) for item in found) == [
        ("A", "capacitance"), ("A", "fall_capacitance"), ("A", "rise_capacitance"),
        ("TE_B", "capacitance"), ("TE_B", "fall_capacitance"), ("TE_B", "rise_capacitance"),
        ("Z", "capacitance")]


def test_three_state_output_moves_capacitance_median_only(ebufn):
    # Errors of 10, 20 and 60 % give 20 % with Z and 15 % without it.
    figures = report.medians(report.comparisons(*ebufn_run(ebufn)))
    assert figures == {"capacitance_median_error_pct": near(20.0),
                       "rise_capacitance_median_error_pct": near(20.0),
                       "fall_capacitance_median_error_pct": near(20.0)}


def test_plain_output_not_compared(a21oi):
    outcomes = {a21oi.name: CellOutcome(a21oi, {name: pin(a21oi, name, 1.0, 1.0, 1.0) for name in a21oi.inputs})}
    shipped = {a21oi.name: {name: shipped_pin(1.0, 1.0, 1.0) for name in a21oi.inputs}}
    assert {item.pin for item in report.comparisons(outcomes, shipped)} == {"A1", "A2", "B1"}


@pytest.mark.parametrize("attribute", ["rise", "fall"])
def test_input_without_edge_value_fails(ebufn, attribute):
    values = {"rise": 1.3, "fall": 1.3, attribute: None}
    outcomes, shipped = ebufn_run(ebufn, TE_B=pin(ebufn, "TE_B", 1.2, values["rise"], values["fall"]))
    with pytest.raises(ReportError, match=f"ebufn TE_B: no measured {attribute}_capacitance"):
        report.comparisons(outcomes, shipped)


def test_pin_not_measured_fails(ebufn):
    outcomes, shipped = ebufn_run(ebufn)
    del outcomes["ebufn"].pins["Z"]
    with pytest.raises(ReportError, match="ebufn Z"):
        report.comparisons(outcomes, shipped)


def test_three_state_output_without_capacitance_fails(ebufn):
    outcomes, shipped = ebufn_run(ebufn, Z=pin(ebufn, "Z", None))
    with pytest.raises(ReportError, match="ebufn Z: no measured capacitance"):
        report.comparisons(outcomes, shipped)


@pytest.mark.parametrize("missing", ["cell", "pin", "attribute", "zero"])
def test_no_shipped_value_fails(ebufn, missing):
    outcomes, shipped = ebufn_run(ebufn)
    if missing == "cell":
        shipped = {}
    elif missing == "pin":
        del shipped["ebufn"]["A"]
    elif missing == "attribute":
        del shipped["ebufn"]["A"]["fall_capacitance"]
    else:
        shipped["ebufn"]["A"]["rise_capacitance"] = 0.0
    with pytest.raises(ReportError, match="ebufn A: the kit ships no"):
        report.comparisons(outcomes, shipped)


# ----------------------------------------------------------------------------
# Medians
# ----------------------------------------------------------------------------

def test_median_of_three_pins(a21oi):
    measured = {"A1": (1.5, 4.48, 1.0), "A2": (0.7, 3.0, 2.1), "B1": (2.2, 4.2, 2.4)}
    kit = {"A1": (1.2, 4.0, 2.0), "A2": (1.0, 4.0, 2.0), "B1": (2.0, 4.0, 2.0)}
    outcomes = {a21oi.name: CellOutcome(a21oi, {name: pin(a21oi, name, *values) for name, values in measured.items()})}
    shipped = {a21oi.name: {name: shipped_pin(*values) for name, values in kit.items()}}
    figures = report.medians(report.comparisons(outcomes, shipped))

    # capacitance  +25 -30 +10  -> 25
    # rise         +12 -25  +5  -> 12
    # fall         -50  +5 +20  -> 20
    assert figures == {"capacitance_median_error_pct": near(25.0),
                       "rise_capacitance_median_error_pct": near(12.0),
                       "fall_capacitance_median_error_pct": near(20.0)}


def test_median_of_even_count():
    found = [Comparison("c", name, "data", attribute, measured, 1.0)
             for attribute in report.ATTRIBUTES
             for name, measured in (("A", 1.1), ("B", 0.7), ("C", 1.2), ("D", 1.5))]
    assert report.medians(found)["capacitance_median_error_pct"] == near(25.0)


def test_median_without_pins_fails():
    found = [Comparison("c", "A", "data", "capacitance", 1.1, 1.0)]
    with pytest.raises(ReportError, match="rise_capacitance"):
        report.medians(found)


def test_figure_lines():
    figures = {"capacitance_median_error_pct": 12.345678}
    assert report.figure_lines(figures) == ["capacitance_median_error_pct = 12.35"]


# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

ROW = re.compile(r"^\s+([+-]\d+) % to\s+([+-]\d+) %\s+(#+) (\d+)$")


def bins(rows):
    found = {}
    for row in rows:
        match = ROW.match(row)
        if match:
            low, high, bar, count = match.groups()
            assert len(bar) == int(count)
            found[(int(low), int(high))] = int(count)
    return found


def test_histogram_bins():
    measured = [1.03, 0.88, 1.5, 0.5, 3.5, 0.93, 0.1]
    found = [Comparison("c", f"P{number}", "data", "capacitance", value, 1.0) for number, value in enumerate(measured)]
    rows = report.text_histogram(found)
    assert rows[0] == "data (7 pins, capacitance)"
    assert bins(rows) == {(0, 5): 1, (-15, -10): 1, (50, 100): 2, (-50, -40): 1, (-10, -5): 1, (-100, -50): 1}


def test_histogram_by_class_and_attribute():
    found = [Comparison("c", "A", "data", "capacitance", 1.07, 1.0),
             Comparison("c", "S", "select", "capacitance", 1.22, 1.0),
             Comparison("c", "T", "select", "capacitance", 1.24, 1.0),
             Comparison("c", "A", "data", "rise_capacitance", 0.6, 1.0)]
    rows = report.text_histogram(found, "capacitance")
    assert [row for row in rows if not ROW.match(row)] == ["data (1 pins, capacitance)", "select (2 pins, capacitance)"]
    split = rows.index("select (2 pins, capacitance)")
    assert bins(rows[:split]) == {(5, 10): 1}
    assert bins(rows[split:]) == {(20, 25): 2}
    assert bins(report.text_histogram(found, "rise_capacitance")) == {(-40, -30): 1}


# ----------------------------------------------------------------------------
# Own cells
# ----------------------------------------------------------------------------

def test_own_pins_beside_their_kit_counterpart(hand_cell):
    cell = hand_cell("wp_nor2_1", ["A", "B"], {"Y": "!(A|B)"})
    written = {cell.name: CellOutcome(cell, {"A": pin(cell, "A", 2.4), "B": pin(cell, "B", 2.2)})}
    result = SimpleNamespace(written=lambda: written, left_out=lambda: {}, agreements=[],
                             shipped={"sky130_fd_sc_hd__nor2_1": {"A": shipped_pin(2.0)}})
    text = report.own_markdown(result, {}, "tt_025C_1v80", "weighpins run", "abc123", "default")
    rows = [line.split(" | ")[-3:] for line in text.splitlines() if line.startswith("| wp_nor2_1 | ")]
    assert rows[:2] == [["sky130_fd_sc_hd__nor2_1", "2.000", "1.20 |"], ["sky130_fd_sc_hd__nor2_1", "-", "- |"]]


# ----------------------------------------------------------------------------
# Side-state table
# ----------------------------------------------------------------------------

def test_first_edge_values_beside_the_written_ones(a21oi):
    from types import SimpleNamespace
    from weighpins.cells.logic import SideState
    from weighpins.measure.pincap import StateValue

    state = SideState("A1", (("A2", 1), ("B1", 0)), "switching")
    first = {"rise_settled": 7.094 * FEMTO, "fall_settled": 6.053 * FEMTO, "rise_edge": 0.0, "fall_edge": 0.0}
    preconditioned = StateValue("A1", state, 2e-9, 6.044 * FEMTO, 6.004 * FEMTO, 5.0 * FEMTO, 4.9 * FEMTO, 1e-4, first)
    unpulsed = StateValue("A1", SideState("A1", (("A2", 0), ("B1", 0)), "held"), 2e-9,
                          5.5 * FEMTO, 5.4 * FEMTO, 4.0 * FEMTO, 4.1 * FEMTO, 1e-4)
    value = PinValue(a21oi.name, "A1", "data", [preconditioned, unpulsed], 6.044 * FEMTO, capacitance_state=state)
    result = SimpleNamespace(written=lambda: {a21oi.name: CellOutcome(a21oi, {"A1": value})})
    rows = [line for line in report.state_table(result, {}) if line.startswith(f"| {a21oi.name} ")]
    assert rows[0].split(" | ")[4:8] == ["6.044", "6.004", "7.094", "6.053"]
    assert rows[1].split(" | ")[4:8] == ["5.500", "5.400", "-", "-"]


# ----------------------------------------------------------------------------
# Definitions of the edge capacitance
# ----------------------------------------------------------------------------

def test_definition_medians_against_hand_counts():
    # rise errors 10, 30 and 50 % give 30 %; fall errors 0, 20 and 40 % give 20 %
    shipped = {"c": {pin: shipped_pin(1.0, 1.0, 1.0) for pin in ("A", "B", "D")}}
    found = {("c", "A"): {"half": (1.1 * FEMTO, 1.0 * FEMTO)},
             ("c", "B"): {"half": (0.7 * FEMTO, 1.2 * FEMTO)},
             ("c", "D"): {"half": (1.5 * FEMTO, 0.6 * FEMTO)}}
    medians = report.definition_medians(found, shipped)
    assert medians["half"][0] == near(30.0) and medians["half"][1] == near(20.0) and medians["half"][2] == 3


def test_definition_without_shipped_edges_fails():
    with pytest.raises(ReportError, match="c A: the kit ships no rise_capacitance"):
        report.definition_medians({("c", "A"): {"half": (1e-15, 1e-15)}}, {"c": {"A": shipped_pin(1.0)}})


def test_matching_value_is_the_largest_over_states(a21oi):
    from types import SimpleNamespace
    value = pin(a21oi, "A1", 4.0, 3.0, 3.0)
    value.windows = {"edge": (3e-15, 3e-15)}
    outcomes = {a21oi.name: CellOutcome(a21oi, {"A1": value})}
    for pairs in ([(2e-15, 5e-15), (4e-15, 1e-15)], [(4e-15, 1e-15), (2e-15, 5e-15)]):
        matched = SimpleNamespace(failure="", values={("A1", number): pair for number, pair in enumerate(pairs)})
        found = report.definitions_of(outcomes, {a21oi.name: matched})
        assert found[(a21oi.name, "A1")]["match"] == (4e-15, 5e-15)


def test_heading_without_figures_has_no_empty_block():
    lines = report.heading("Own cell timing at tt_025C_1v80", "Made by a run.", {}, {})
    assert "```" not in lines
    lines = report.heading("Own cells at tt_025C_1v80", "Made by a run.", {"ac_worst_ratio": 0.1585}, {})
    assert lines.count("```") == 2


# ----------------------------------------------------------------------------
# Output limits
# ----------------------------------------------------------------------------

def test_limit_lines_say_how_each_limit_was_found():
    table = SimpleNamespace(name=lambda: "inv A to Y rise")
    inside = Limit(150.25 * FEMTO, table, 1.5e-9, False, 1.512e-9)
    beyond = Limit(181.3 * FEMTO, table, 1.5e-9, True)
    timing = {"inv": SimpleNamespace(limits={"Y": inside}, failure=""),
              "buf": SimpleNamespace(limits={"X": beyond}, failure=""),
              "nand": SimpleNamespace(limits={"Y": inside}, failure="nand Y: max_capacitance 150.2 fF ...")}
    lines = report.limit_lines(timing)
    assert "| inv | Y | 150.250 | inv A to Y rise | 1.5 | 1.512 | interpolated |" in lines
    assert "| buf | X | 181.300 | inv A to Y rise | - | - | limit beyond the grid, largest grid load written |" in lines
    assert any(line.startswith("| nand | Y |") and "not written: nand Y: max_capacitance" in line for line in lines)


@pytest.mark.parametrize("note", ["", "it is not run in the CI sample"])
def test_definition_table_says_why_delay_matching_is_missing(note):
    found = {("c", "A"): {"edge": (1e-15, 2e-15), "half": (1.5e-15, 2.5e-15)}}
    text = "\n".join(report.definition_table(found, {}, {}, "edge", note))
    assert ("The delay-matching definition (`match`) is not given, as it is not run in the CI sample." in text) == bool(note)
    assert "| c | A | 1.000 | 2.000 | 1.500 | 2.500 |" in text
