# ----------------------------------------------------------------------------
# test_liberty_writer.py : written Liberty read back by three readers
# ----------------------------------------------------------------------------

import dataclasses
import re
import subprocess

import pytest
from liberty.parser import parse_liberty
from liberty.types import Attribute, Group

from weighpins.common.settings import DEFAULT
from weighpins.kit import pdk as kit
from weighpins.kit.pdk import text_of
from weighpins.cells import sizing, views as cells
from weighpins.measure.clocked import ClockArc
from weighpins.measure.pincap import PinValue
from weighpins.write import liberty_writer
from weighpins.write.liberty_writer import LibertyWriteError

FEMTO   = 1e-15
LIBRARY = "weighpins_test"
EBUFN   = "sky130_fd_sc_hd__ebufn_4"
SDF     = "sky130_fd_sc_hd__sdfxtp_1"
SUPPLY  = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}

# (capacitance, rise, fall) in fF
VALUES = {
    EBUFN: {"A": (2.06, 2.04, 1.82), "TE_B": (5.82, 5.81, 5.57), "Z": (6.35, None, None)},
    SDF:   {"CLK": (4.05, 3.91, 3.97), "D": (1.75, 1.70, 1.66), "SCD": (1.81, 1.78, 1.72),
            "SCE": (3.29, 3.12, 3.20)},
}


def near(value):
    # pytest.approx alone allows 1e-12 absolute, which would pass any value in pF
    return pytest.approx(value, rel=1e-9, abs=0)


def pin_values(cell, values):
    femto = lambda value: None if value is None else value * FEMTO
    return {pin: PinValue(cell.name, pin, cell.classes[pin], [], *map(femto, triple)) for pin, triple in values.items()}


@pytest.fixture(scope="module")
def written(kit_view, tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "kit_cells.lib"
    views = [kit_view.cell(name) for name in VALUES]
    cells = [(view, pin_values(view, VALUES[view.name])) for view in views]
    liberty_writer.write(path, LIBRARY, kit_view.header, cells, "pin capacitance from the unit tests")
    return path, parse_liberty(path.read_text())


def cell_of(library, name):
    return kit.cell_group(library, name)


def pin_of(library, cell, pin):
    return {text_of(group.args[0]): group for group in cell_of(library, cell).get_groups("pin")}[pin]


def number(group, key):
    return float(text_of(group.get(key)))


# ----------------------------------------------------------------------------
# Read back
# ----------------------------------------------------------------------------

def test_library_header(written):
    _, library = written
    assert text_of(library.args[0]) == LIBRARY
    assert [float(library.get("capacitive_load_unit")[0]), text_of(library.get("capacitive_load_unit")[1])] == [1.0, "pf"]
    assert text_of(library.get("default_operating_conditions")) == "tt_025C_1v80"
    assert [text_of(group.args[0]) for group in library.get_groups("cell")] == [EBUFN, SDF]


@pytest.mark.parametrize("cell, pin", [(name, pin) for name, values in VALUES.items() for pin in values if pin != "Z"])
def test_input_values_in_picofarads(written, cell, pin):
    _, library = written
    group = pin_of(library, cell, pin)
    capacitance, rise, fall = VALUES[cell][pin]
    assert text_of(group.get("direction")) == "input"
    assert number(group, "capacitance") == near(capacitance / 1000)
    assert number(group, "rise_capacitance") == near(rise / 1000)
    assert number(group, "fall_capacitance") == near(fall / 1000)


def test_clock_capacitance_unit(written):
    # 4.05 fF in a 1 pF unit
    _, library = written
    assert number(pin_of(library, SDF, "CLK"), "capacitance") == near(0.00405)
    assert text_of(pin_of(library, SDF, "CLK").get("clock")) == "true"
    assert pin_of(library, SDF, "D").get("clock") is None


def test_three_state_output(written):
    _, library = written
    group = pin_of(library, EBUFN, "Z")
    assert text_of(group.get("direction")) == "output"
    assert text_of(group.get("three_state")) == "(TE_B)"
    assert text_of(group.get("function")) == "(A)"
    assert number(group, "capacitance") == near(0.00635)
    assert group.get("rise_capacitance") is None and group.get("fall_capacitance") is None


def test_plain_output_has_no_capacitance(written):
    _, library = written
    group = pin_of(library, SDF, "Q")
    assert text_of(group.get("function")) == "IQ"
    assert [group.get(key) for key in ("three_state", "capacitance", "rise_capacitance", "fall_capacitance")] == [None] * 4


def test_flip_flop_group(written):
    _, library = written
    ff = cell_of(library, SDF).get_groups("ff")
    assert len(ff) == 1
    assert [text_of(arg) for arg in ff[0].args] == ["IQ", "IQ_N"]
    assert text_of(ff[0].get("clocked_on")) == "CLK"
    assert text_of(ff[0].get("next_state")) == "(D&!SCE) | (SCD&SCE)"
    assert cell_of(library, EBUFN).get_groups("ff") == []


@pytest.mark.parametrize("cell", [EBUFN, SDF])
def test_power_pins_and_related_pins(written, cell):
    _, library = written
    pg_pins = {text_of(group.args[0]): group for group in cell_of(library, cell).get_groups("pg_pin")}
    assert {name: text_of(group.get("pg_type")) for name, group in pg_pins.items()} == SUPPLY
    assert all(text_of(group.get("voltage_name")) == name for name, group in pg_pins.items())
    for group in cell_of(library, cell).get_groups("pin"):
        assert text_of(group.get("related_power_pin")) == "VPWR"
        assert text_of(group.get("related_ground_pin")) == "VGND"


@pytest.mark.parametrize("cell", [EBUFN, SDF])
def test_area_matches_kit(kit_view, written, cell):
    _, library = written
    shipped = float(text_of(cell_of(kit_view.library, cell).get("area")))
    assert number(cell_of(library, cell), "area") == near(shipped)


# ----------------------------------------------------------------------------
# Missing values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, pin, triple", [(SDF, "D", None), (SDF, "SCE", (3.29, None, 3.20)),
                                               (EBUFN, "TE_B", (5.82, 5.81, None)), (EBUFN, "Z", None)])
def test_missing_value_names_cell_and_pin(kit_view, tmp_path, cell, pin, triple):
    values = dict(VALUES[cell])
    if triple is None:
        del values[pin]
    else:
        values[pin] = triple
    view = kit_view.cell(cell)
    path = tmp_path / "kit_cells.lib"
    with pytest.raises(LibertyWriteError, match=f"{cell} {pin}: no measured capacitance"):
        liberty_writer.write(path, LIBRARY, kit_view.header, [(view, pin_values(view, values))], "incomplete")
    assert not path.exists()


# ----------------------------------------------------------------------------
# Other readers
# ----------------------------------------------------------------------------

def test_opensta_reads_without_warning(written, tmp_path):
    path, _ = written
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells {LIBRARY}/*]]\"\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    lines = (run.stdout + run.stderr).splitlines()
    assert run.returncode == 0, lines
    assert [line for line in lines if line.startswith(("Warning", "Error"))] == []
    assert "cells 2" in lines


def test_yosys_reads(written):
    path, _ = written
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


# ----------------------------------------------------------------------------
# Timing stand-ins
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    when: tuple = ()
    cell: str = "wp_inv_1"


@dataclasses.dataclass(frozen=True)
class Entry:
    arc: Arc
    edge: str
    delay: Table
    transition: Table


@dataclasses.dataclass(frozen=True)
class CellTiming:
    tables: list
    max_capacitance: dict


PICO    = 1e-12
NANO    = 1e-9
INV     = "wp_inv_1"
NAND2   = "wp_nand2_1"
BUF     = "wp_buf_1"
CORNER  = "tt_025C_1v80"
SLEWS   = (0.02 * NANO, 0.1 * NANO, 0.5 * NANO)
LOADS   = (1 * FEMTO, 5 * FEMTO, 20 * FEMTO)

# made-up 3 x 3 grids in ps, every value different
STAND_IN = {
    "cell_rise":       ((12.3, 31.7, 88.4), (19.6, 40.2, 97.1), (44.8, 69.5, 131.9)),
    "rise_transition": ((15.1, 48.6, 160.2), (22.7, 55.3, 168.4), (61.9, 90.8, 199.7)),
    "cell_fall":       ((9.8, 24.1, 70.6), (16.2, 32.9, 79.3), (38.5, 58.7, 112.4)),
    "fall_transition": ((11.4, 35.2, 121.8), (18.9, 42.6, 129.5), (50.3, 74.1, 158.6)),
}
OWN_PINS = {INV: {"A": (2.11, 2.03, 1.97)}, NAND2: {"A": (2.42, 2.37, 2.25), "B": (2.58, 2.49, 2.31)},
            BUF: {"A": (1.93, 1.88, 1.84)}}


def stand_in(kind, slews=SLEWS, loads=LOADS, offset=0.0):
    return Table(slews, loads, tuple(tuple((value + offset) * PICO for value in row) for row in STAND_IN[kind]))


def arc_entries(pin, output, sense="negative_unate", edges=("rise", "fall"), **table):
    arc = Arc(pin, output, sense)
    return [Entry(arc, edge, stand_in(f"cell_{edge}", **table), stand_in(f"{edge}_transition", **table))
            for edge in edges]


def own_view(name):
    return cells.own_cell(sizing.own_cell(name), sizing.CELLS_FOLDER)


def own_cells(names):
    views = [own_view(name) for name in names]
    return [(view, pin_values(view, OWN_PINS[view.name])) for view in views]


def write_timed(path, header, names, timing):
    return liberty_writer.write(path, LIBRARY, header, own_cells(names),
                                liberty_writer.method_comment(DEFAULT, CORNER, timing=True), timing)


@pytest.fixture(scope="module")
def timed(kit_view, tmp_path_factory):
    # NAND2 B is left without an arc, so it must get no max_transition
    path = tmp_path_factory.mktemp("timed") / "own_cells.lib"
    timing = {INV:   CellTiming(arc_entries("A", "Y"), {"Y": 20 * FEMTO}),
              NAND2: CellTiming(arc_entries("A", "Y", offset=1.0), {"Y": 15 * FEMTO})}
    write_timed(path, kit_view.header, [INV, NAND2, BUF], timing)
    return path, parse_liberty(path.read_text())


def numbers(attribute):
    return [float(word) for value in attribute for word in text_of(value).split(",")]


def timing_of(library, cell, output="Y", related="A"):
    groups = [group for group in pin_of(library, cell, output).get_groups("timing")
              if text_of(group.get("related_pin")) == related]
    assert len(groups) == 1
    return groups[0]


def templates_of(library):
    return {text_of(group.args[0]): group for group in library.get_groups("lu_table_template")}


def kit_max_transition(header):
    return float(text_of(header.library.get("default_max_transition")))


# ----------------------------------------------------------------------------
# Timing read back
# ----------------------------------------------------------------------------

def test_timing_template(timed):
    _, library = timed
    template = templates_of(library)["wp_delay_3x3"]
    assert text_of(template.get("variable_1")) == "input_net_transition"
    assert text_of(template.get("variable_2")) == "total_output_net_capacitance"
    assert numbers(template.get("index_1")) == [near(0.02), near(0.1), near(0.5)]
    assert numbers(template.get("index_2")) == [near(0.001), near(0.005), near(0.02)]


@pytest.mark.parametrize("cell", [INV, NAND2])
def test_timing_group(timed, cell):
    _, library = timed
    group = timing_of(library, cell)
    assert text_of(group.get("timing_sense")) == "negative_unate"
    assert text_of(group.get("timing_type")) == "combinational"
    assert sorted(table.group_name for table in group.groups) == sorted(STAND_IN)


@pytest.mark.parametrize("kind", list(STAND_IN))
def test_tables_in_library_units(timed, kind):
    _, library = timed
    table = timing_of(library, INV).get_groups(kind)[0]
    assert text_of(table.args[0]) == "wp_delay_3x3"
    assert numbers(table.get("index_1")) == [near(slew / NANO) for slew in SLEWS]
    assert numbers(table.get("index_2")) == [near(load / PICO) for load in LOADS]
    assert numbers(table.get("values")) == [near(value / 1000) for row in STAND_IN[kind] for value in row]


def test_units_of_single_values(timed):
    # 12.3 ps in a 1 ns unit, 5 fF in a 1 pF unit
    _, library = timed
    table = timing_of(library, INV).get_groups("cell_rise")[0]
    assert numbers(table.get("values"))[0] == near(0.0123)
    assert numbers(table.get("index_2"))[1] == near(0.005)


def test_six_significant_digits(kit_view, tmp_path):
    path = tmp_path / "own_cells.lib"
    entries = arc_entries("A", "Y")
    rows = [list(row) for row in entries[0].delay.values]
    rows[0][0] = 12.3456789 * PICO
    entries[0] = dataclasses.replace(entries[0], delay=Table(SLEWS, LOADS, tuple(map(tuple, rows))))
    write_timed(path, kit_view.header, [INV], {INV: CellTiming(entries, {"Y": 20 * FEMTO})})
    table = timing_of(parse_liberty(path.read_text()), INV).get_groups("cell_rise")[0]
    assert numbers(table.get("values"))[0] == near(0.0123457)


def test_limits_on_timed_pins(kit_view, timed):
    _, library = timed
    default = kit_max_transition(kit_view.header)
    assert number(library, "default_max_transition") == near(default)
    assert number(pin_of(library, INV, "Y"), "max_capacitance") == near(0.02)
    assert number(pin_of(library, NAND2, "Y"), "max_capacitance") == near(0.015)
    assert number(pin_of(library, INV, "A"), "max_transition") == near(default)
    assert number(pin_of(library, NAND2, "A"), "max_transition") == near(default)
    assert pin_of(library, NAND2, "B").get("max_transition") is None


def test_untimed_cell_has_no_timing(timed):
    _, library = timed
    assert pin_of(library, BUF, "X").get_groups("timing") == []
    assert pin_of(library, BUF, "X").get("max_capacitance") is None
    assert pin_of(library, BUF, "A").get("max_transition") is None


def test_library_without_timing_has_no_timing_header(written):
    _, library = written
    assert library.get("default_max_transition") is None
    assert library.get_groups("lu_table_template", "wp_delay_3x3") == []
    assert [text_of(group.args[0]) for group in library.get_groups("lu_table_template")] == ["driver_waveform_template"]


def test_method_comment_timing_sentences():
    plain = liberty_writer.method_comment(DEFAULT, CORNER)
    timed_text = liberty_writer.method_comment(DEFAULT, CORNER, timing=True)
    assert timed_text.startswith(plain)
    for phrase in ("20 % to 80 % time is the index slew", "slew divided by 0.6", "input crossing 50 % to the output "
                   "crossing 50 %", "divided by slew_derate_from_library", "written once a state, with when and sdf_cond",
                   "confirmed within 5 % by a direct run"):
        assert phrase in timed_text and phrase not in plain
    assert '"' not in timed_text


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

def test_two_shapes_give_two_templates(kit_view, tmp_path):
    path = tmp_path / "own_cells.lib"
    arc = Arc("A", "Y", "negative_unate")
    narrow = Table(SLEWS[:2], (1 * FEMTO, 3 * FEMTO, 7 * FEMTO, 11 * FEMTO),
                   ((21.5, 27.4, 38.2, 49.7), (26.3, 33.8, 44.1, 57.6)))
    narrow = dataclasses.replace(narrow, values=tuple(tuple(value * PICO for value in row) for row in narrow.values))
    entries = [Entry(arc, "rise", stand_in("cell_rise"), stand_in("rise_transition")),
               Entry(arc, "fall", narrow, narrow)]
    write_timed(path, kit_view.header, [INV], {INV: CellTiming(entries, {"Y": 20 * FEMTO})})
    library = parse_liberty(path.read_text())
    assert {"wp_delay_3x3", "wp_delay_2x4"} <= set(templates_of(library))
    assert numbers(templates_of(library)["wp_delay_2x4"].get("index_2")) == [near(0.001), near(0.003), near(0.007),
                                                                              near(0.011)]
    group = timing_of(library, INV)
    assert [text_of(group.get_groups(kind)[0].args[0]) for kind in STAND_IN] == \
        ["wp_delay_3x3", "wp_delay_3x3", "wp_delay_2x4", "wp_delay_2x4"]


@pytest.mark.parametrize("order", [(INV, NAND2), (NAND2, INV)])
def test_template_index_from_first_table(kit_view, tmp_path, order):
    # Both cells share the 3 x 3 shape with unequal slew axes. The first cell written gives the template its index.
    path = tmp_path / "own_cells.lib"
    slews = {INV: SLEWS, NAND2: (0.03 * NANO, 0.2 * NANO, 0.9 * NANO)}
    timing = {name: CellTiming(arc_entries("A", "Y", slews=slews[name]), {"Y": 20 * FEMTO}) for name in order}
    write_timed(path, kit_view.header, list(order), timing)
    library = parse_liberty(path.read_text())
    assert numbers(templates_of(library)["wp_delay_3x3"].get("index_1")) == [near(slew / NANO) for slew in slews[order[0]]]
    for name in order:
        table = timing_of(library, name).get_groups("cell_fall")[0]
        assert numbers(table.get("index_1")) == [near(slew / NANO) for slew in slews[name]]


# ----------------------------------------------------------------------------
# Refused timing
# ----------------------------------------------------------------------------

def header_without(header, key, value=None):
    """The kit header with one library attribute removed or replaced."""
    library = header.library
    attributes = [attribute for attribute in library.attributes if attribute.name != key]
    if value is not None:
        attributes.append(Attribute(key, value))
    return dataclasses.replace(header, library=Group(library.group_name, list(library.args), attributes,
                                                     list(library.groups)))


@pytest.mark.parametrize("value", [None, "fast", 0.0])
def test_bad_default_max_transition_names_kit_file(kit_view, tmp_path, value):
    header = header_without(kit_view.header, "default_max_transition", value)
    path = tmp_path / "own_cells.lib"
    with pytest.raises(LibertyWriteError, match=f"kit Liberty {re.escape(str(kit_view.path))}.* default_max_transition"):
        write_timed(path, header, [INV], {INV: CellTiming(arc_entries("A", "Y"), {"Y": 20 * FEMTO})})
    assert not path.exists()


def test_missing_default_max_transition_without_timing(kit_view, tmp_path):
    header = header_without(kit_view.header, "default_max_transition")
    path = tmp_path / "own_cells.lib"
    write_timed(path, header, [INV], None)
    assert parse_liberty(path.read_text()).get("default_max_transition") is None


@pytest.mark.parametrize("edge, missing", [("rise", "fall"), ("fall", "rise")])
def test_arc_with_one_edge_fails(kit_view, tmp_path, edge, missing):
    path = tmp_path / "own_cells.lib"
    timing = {INV: CellTiming(arc_entries("A", "Y", edges=(edge,)), {"Y": 20 * FEMTO})}
    with pytest.raises(LibertyWriteError, match=f"{INV} A to Y: no {missing} tables"):
        write_timed(path, kit_view.header, [INV], timing)
    assert not path.exists()


def test_repeated_edge_fails(kit_view, tmp_path):
    timing = {INV: CellTiming(arc_entries("A", "Y", edges=("rise", "fall", "rise")), {"Y": 20 * FEMTO})}
    with pytest.raises(LibertyWriteError, match=f"{INV} A to Y: two rise tables"):
        write_timed(tmp_path / "own_cells.lib", kit_view.header, [INV], timing)


def test_non_unate_arc_fails(kit_view, tmp_path):
    timing = {INV: CellTiming(arc_entries("A", "Y", sense="non_unate"), {"Y": 20 * FEMTO})}
    with pytest.raises(LibertyWriteError, match=f"{INV} A to Y: a non_unate arc is written once a sense"):
        write_timed(tmp_path / "own_cells.lib", kit_view.header, [INV], timing)


@pytest.mark.parametrize("senses", [("negative_unate", "positive_unate"), ("positive_unate", "negative_unate")])
def test_edges_with_different_senses_fail(kit_view, tmp_path, senses):
    entries = [dataclasses.replace(entry, arc=Arc("A", "Y", sense))
               for entry, sense in zip(arc_entries("A", "Y"), senses)]
    with pytest.raises(LibertyWriteError, match=f"{INV} A to Y: the rise and fall tables give different senses"):
        write_timed(tmp_path / "own_cells.lib", kit_view.header, [INV], {INV: CellTiming(entries, {"Y": 20 * FEMTO})})


def test_unknown_sense_fails(kit_view, tmp_path):
    timing = {INV: CellTiming(arc_entries("A", "Y", sense="negative"), {"Y": 20 * FEMTO})}
    with pytest.raises(LibertyWriteError, match=f"{INV} A to Y: timing_sense 'negative' is not known"):
        write_timed(tmp_path / "own_cells.lib", kit_view.header, [INV], timing)


@pytest.mark.parametrize("pin, output, reason", [("B", "Y", "B is no input"), ("A", "Z", "Z is no output")])
def test_arc_on_unknown_pin_fails(kit_view, tmp_path, pin, output, reason):
    timing = {INV: CellTiming(arc_entries(pin, output), {"Y": 20 * FEMTO})}
    with pytest.raises(LibertyWriteError, match=f"{INV} {pin} to {output}: {reason}"):
        write_timed(tmp_path / "own_cells.lib", kit_view.header, [INV], timing)


@pytest.mark.parametrize("limits", [{}, {"Y": 0.0}, {"Y": -1 * FEMTO}, {"Y": float("nan")}, {"Y": "20f"}])
def test_bad_max_capacitance_fails(kit_view, tmp_path, limits):
    with pytest.raises(LibertyWriteError, match=f"{INV} Y: max_capacitance is .*, not a positive number"):
        write_timed(tmp_path / "own_cells.lib", kit_view.header, [INV], {INV: CellTiming(arc_entries("A", "Y"), limits)})


def test_least_max_capacitance_is_written(kit_view, tmp_path):
    # just above zero is accepted
    path = tmp_path / "own_cells.lib"
    write_timed(path, kit_view.header, [INV], {INV: CellTiming(arc_entries("A", "Y"), {"Y": 1e-18})})
    assert number(pin_of(parse_liberty(path.read_text()), INV, "Y"), "max_capacitance") == near(1e-6)


GARBLED = {
    "repeated slew":  (dict(slews=(SLEWS[0], SLEWS[0], SLEWS[2])), "slews are not strictly increasing"),
    "falling load":   (dict(loads=(LOADS[0], LOADS[2], LOADS[1])), "loads are not strictly increasing"),
    "one-point axis": (dict(slews=SLEWS[:1]), "slews need two finite values"),
    "short row":      (dict(values=((1e-12, 2e-12, 3e-12), (4e-12, 5e-12), (6e-12, 7e-12, 8e-12))),
                       "values are not 3 rows of 3"),
    "not a number":   (dict(values=((1e-12, 2e-12, 3e-12), (4e-12, float("nan"), 5e-12), (6e-12, 7e-12, 8e-12))),
                       "not finite"),
    "text":           (dict(values=(("fast",) * 3,) * 3), "not a grid of numbers"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_table_fails(kit_view, tmp_path, case):
    change, reason = GARBLED[case]
    entries = arc_entries("A", "Y")
    entries[1] = dataclasses.replace(entries[1], transition=dataclasses.replace(entries[1].transition, **change))
    path = tmp_path / "own_cells.lib"
    with pytest.raises(LibertyWriteError, match=f"{INV} A to Y fall_transition: .*{reason}"):
        write_timed(path, kit_view.header, [INV], {INV: CellTiming(entries, {"Y": 20 * FEMTO})})
    assert not path.exists()


def test_timing_for_absent_cell_fails(kit_view, tmp_path):
    timing = {NAND2: CellTiming(arc_entries("A", "Y"), {"Y": 20 * FEMTO})}
    with pytest.raises(LibertyWriteError, match=f"timing is given for {NAND2}, which the library does not hold"):
        write_timed(tmp_path / "own_cells.lib", kit_view.header, [INV], timing)


def test_timing_of_storage_cell_fails(kit_view, tmp_path):
    view = kit_view.cell(SDF)
    timing = {SDF: CellTiming(arc_entries("CLK", "Q", sense="positive_unate"), {"Q": 20 * FEMTO})}
    with pytest.raises(LibertyWriteError, match=f"{SDF} CLK to Q: a flip-flop's arc is rising_edge, not combinational"):
        liberty_writer.write(tmp_path / "kit_cells.lib", LIBRARY, kit_view.header,
                             [(view, pin_values(view, VALUES[SDF]))], "storage", timing)


# ----------------------------------------------------------------------------
# Timing in OpenSTA and Yosys
# ----------------------------------------------------------------------------

INVERTER_TOP = """module top (A, Y);
  input A;
  output Y;
  wp_inv_1 u1 (.A(A), .Y(Y));
endmodule
"""


def run_sta(tmp_path, lines):
    script = tmp_path / "run.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert [line for line in output.splitlines() if line.startswith(("Warning", "Error"))] == [], output
    return output


def test_opensta_reads_timing_without_warning(timed, tmp_path):
    path, _ = timed
    output = run_sta(tmp_path, [f"read_liberty {path}", f"report_lib_cell {LIBRARY}/{NAND2}"])
    arcs = output[output.index("Timing arcs"):].split()
    assert arcs == ["Timing", "arcs", "A", "->", "Y", "combinational", "^", "->", "v", "v", "->", "^"]


def bilinear(rows, slew, load):
    # the stand-in cell that holds (0.3 ns, 12 fF) is slews[1..2] x loads[1..2]
    across = (slew - SLEWS[1]) / (SLEWS[2] - SLEWS[1])
    down = (load - LOADS[1]) / (LOADS[2] - LOADS[1])
    return ((1 - across) * (1 - down) * rows[1][1] + (1 - across) * down * rows[1][2]
            + across * (1 - down) * rows[2][1] + across * down * rows[2][2]) * PICO


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opensta_delay_is_table_lookup(timed, tmp_path, edge):
    path, _ = timed
    slew, load = 0.3 * NANO, 12 * FEMTO
    netlist = tmp_path / "top.v"
    netlist.write_text(INVERTER_TOP)
    output = run_sta(tmp_path, [f"read_liberty {path}", f"read_verilog {netlist}", "link_design top",
                                f"set_input_transition {slew / NANO} [get_ports A]",
                                f"set_load {load / PICO} [get_ports Y]",
                                f"report_checks -unconstrained -{edge}_to [get_ports Y] -digits 6"])
    arrival = re.search(r"^\s*([\d.]+)\s+data arrival time", output, re.M)
    assert arrival, output
    expected = bilinear(STAND_IN[f"cell_{edge}"], slew, load)
    assert float(arrival[1]) * NANO == pytest.approx(expected, rel=0.005, abs=0)


def test_yosys_reads_timing(timed):
    path, _ = timed
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "warning" not in output.lower() and "error" not in output.lower(), output


# ----------------------------------------------------------------------------
# Arcs with a condition
# ----------------------------------------------------------------------------

MUX = "sky130_fd_sc_hd__mux2i_1"


@pytest.fixture(scope="module")
def conditioned(kit_view, tmp_path_factory):
    """mux2i_1 with its S to Y arc written once a sense, the tables of the negative arc 1 ps slower."""
    from weighpins.cells import arcs as arc_rules
    view = kit_view.cell(MUX)
    select = [arc for arc in arc_rules.timing_arcs(view) if arc.pin == "S"]
    entries = [Entry(arc, edge, stand_in(f"cell_{edge}", offset=float(arc.sense == "negative_unate")),
                     stand_in(f"{edge}_transition")) for arc in select for edge in ("rise", "fall")]
    path = tmp_path_factory.mktemp("conditioned") / "kit_cells.lib"
    pins = pin_values(view, {"A0": (1.6, 1.5, 1.4), "A1": (1.7, 1.6, 1.5), "S": (3.1, 3.0, 2.9)})
    liberty_writer.write(path, LIBRARY, kit_view.header, [(view, pins)],
                         liberty_writer.method_comment(DEFAULT, CORNER, timing=True),
                         {MUX: CellTiming(entries, {"Y": 20 * FEMTO})})
    return path, parse_liberty(path.read_text())


def test_non_unate_arc_written_once_a_sense(conditioned):
    _, library = conditioned
    output = [pin for pin in cell_of(library, MUX).get_groups("pin") if text_of(pin.args[0]) == "Y"][0]
    found = [{name: text_of(arc.get(name)) for name in ("related_pin", "timing_sense", "when", "sdf_cond")}
             for arc in output.get_groups("timing")]
    assert found == [
        {"related_pin": "S", "timing_sense": "positive_unate", "when": "A0&!A1", "sdf_cond": "A0 == 1'b1 && A1 == 1'b0"},
        {"related_pin": "S", "timing_sense": "negative_unate", "when": "!A0&A1", "sdf_cond": "A0 == 1'b0 && A1 == 1'b1"},
    ]


def test_opensta_reads_the_conditions(conditioned, tmp_path):
    path, _ = conditioned
    output = run_sta(tmp_path, [f"read_liberty {path}", f"report_lib_cell {LIBRARY}/{MUX}"])
    # OpenSTA prints a condition's and as *, and each sense with its own edges
    arcs = " ".join(output[output.index("Timing arcs"):].split())
    assert arcs == ("Timing arcs S -> Y combinational when A0*!A1 ^ -> ^ v -> v "
                    "S -> Y combinational when !A0*A1 ^ -> v v -> ^"), output


def test_yosys_reads_the_conditions(conditioned):
    path, _ = conditioned
    run = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "warning" not in output.lower(), output


def test_unconditioned_arc_beside_conditioned_fails(kit_view, tmp_path):
    from weighpins.cells import arcs as arc_rules
    view = kit_view.cell(MUX)
    positive = [arc for arc in arc_rules.timing_arcs(view) if arc.pin == "S" and arc.sense == "positive_unate"][0]
    bare = dataclasses.replace(positive, sense="negative_unate", when=())
    entries = [Entry(arc, edge, stand_in(f"cell_{edge}"), stand_in(f"{edge}_transition"))
               for arc in (positive, bare) for edge in ("rise", "fall")]
    pins = pin_values(view, {"A0": (1.6, 1.5, 1.4), "A1": (1.7, 1.6, 1.5), "S": (3.1, 3.0, 2.9)})
    with pytest.raises(LibertyWriteError, match=f"{MUX} S to Y: an arc without when beside arcs with one"):
        liberty_writer.write(tmp_path / "kit_cells.lib", LIBRARY, kit_view.header, [(view, pins)], "test",
                             {MUX: CellTiming(entries, {"Y": 20 * FEMTO})})


# ----------------------------------------------------------------------------
# Clocked arcs
# ----------------------------------------------------------------------------

def clock_entries(pin="CLK", when="", sdf_cond="", edges=("rise", "fall"), offset=0.0):
    arc = ClockArc(SDF, pin, "Q", (), when, sdf_cond)
    return [Entry(arc, edge, stand_in(f"cell_{edge}", offset=offset), stand_in(f"{edge}_transition", offset=offset))
            for edge in edges]


def write_flop(kit_view, path, tables):
    view = kit_view.cell(SDF)
    liberty_writer.write(path, LIBRARY, kit_view.header, [(view, pin_values(view, VALUES[SDF]))], "clocked",
                         {SDF: CellTiming(tables, {"Q": 140 * FEMTO})})
    return parse_liberty(path.read_text())


def test_clock_to_q_is_written_in_q(kit_view, tmp_path):
    library = write_flop(kit_view, tmp_path / "kit_cells.lib", clock_entries())
    cell = library.get_groups("cell")[0]
    pins = {text_of(pin.args[0]): pin for pin in cell.get_groups("pin")}
    (timing,) = pins["Q"].get_groups("timing")
    assert [text_of(timing.get(key)) for key in ("related_pin", "timing_sense", "timing_type")] == \
        ["CLK", "non_unate", "rising_edge"]
    assert timing.get("when") is None
    rise = timing.get_groups("cell_rise")[0]
    assert [float(value) for value in text_of(rise.get("values")[2]).split(",")] == \
        near([value / 1000 for value in STAND_IN["cell_rise"][2]])
    assert float(pins["Q"].get("max_capacitance")) == near(0.14)
    assert float(pins["CLK"].get("max_transition")) == near(1.5)
    assert pins["D"].get("max_transition") is None


def test_clock_to_q_of_each_state_carries_its_condition(kit_view, tmp_path):
    tables = clock_entries(when="!SCE&SCD", sdf_cond="SCE == 1'b0 && SCD == 1'b1") + \
        clock_entries(when="!SCE&!SCD", sdf_cond="SCE == 1'b0 && SCD == 1'b0", offset=3.0)
    library = write_flop(kit_view, tmp_path / "kit_cells.lib", tables)
    pin = next(pin for pin in library.get_groups("cell")[0].get_groups("pin") if text_of(pin.args[0]) == "Q")
    assert [(text_of(timing.get("when")), text_of(timing.get("sdf_cond"))) for timing in pin.get_groups("timing")] == \
        [("!SCE&!SCD", "SCE == 1'b0 && SCD == 1'b0"), ("!SCE&SCD", "SCE == 1'b0 && SCD == 1'b1")]


@pytest.mark.parametrize("tables, message", [
    (clock_entries(pin="D"), "D is no clock pin of the cell"),
    (clock_entries(edges=("rise",)), "no fall tables, and half an arc is not written"),
    (clock_entries() + clock_entries(edges=("rise",), offset=1.0), "two rise tables"),
    (clock_entries(when="SCE") + clock_entries(offset=1.0), "an arc without when beside arcs with one"),
], ids=["data pin", "half an arc", "twice", "when and none"])
def test_bad_clock_to_q_fails(kit_view, tmp_path, tables, message):
    path = tmp_path / "kit_cells.lib"
    with pytest.raises(LibertyWriteError, match=message):
        write_flop(kit_view, path, tables)
    assert not path.exists()
