# ----------------------------------------------------------------------------
# test_liberty_writer.py : written Liberty read back by three readers
# ----------------------------------------------------------------------------

import subprocess

import pytest
from liberty.parser import parse_liberty

from weighpins import kit, liberty_writer
from weighpins.kit import text_of
from weighpins.liberty_writer import LibertyWriteError
from weighpins.pincap import PinValue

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
