# ----------------------------------------------------------------------------
# test_bench_corner.py : benches refuse a corner that is not the library's
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from weighpins.kit import pdk as kits
from weighpins.bench import fo4, paths, timed
from weighpins.bench.timed import TimedError

ROOT      = Path(__file__).resolve().parent.parent
CORNER    = "tt_025C_1v80"
COMMITTED = ROOT / "liberty" / CORNER / "own_cells.lib"
CASE      = Path(__file__).parent / "cases" / "paths" / "own_timing.lib"
MISSING   = "tt_099C_1v80"                  # no kit Liberty of it on this machine
OTHER     = "tt_100C_1v80"                  # a kit Liberty of it is on this machine
BENCHES   = {"fo4": fo4.main, "paths": paths.main}


def edited(tmp_path, *changes):
    text = CASE.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "own_timing.lib"
    path.write_text(text)
    return path


def checked(path, corner=CORNER):
    timed.check_corner(timed.read_library(path), kits.parse_corner(corner))


# ----------------------------------------------------------------------------
# Operating conditions of the library
# ----------------------------------------------------------------------------

def test_case_library_is_at_its_corner():
    library = timed.read_library(CASE)
    assert library.conditions == timed.Conditions("tt_025C_1v80", "tt", 1.8, 25.0, 1.8, 25.0)
    timed.check_corner(library, kits.parse_corner(CORNER))


@pytest.mark.parametrize("old, new, message", [
    ("  nom_voltage : 1.8;\n", "", "has no nom_voltage"),
    ("  nom_temperature : 25.0;\n", "", "has no nom_temperature"),
    ("  nom_process : 1.0;\n", "", "has no nom_process"),
    ('  default_operating_conditions : "tt_025C_1v80";\n', "", "has no default_operating_conditions"),
    ("    temperature : 25.0;\n", "", "operating_conditions tt_025C_1v80 has no temperature"),
    ("    voltage : 1.8;\n", "", "operating_conditions tt_025C_1v80 has no voltage"),
    ("    process : 1.0;\n", "", "operating_conditions tt_025C_1v80 has no process"),
    ("nom_voltage : 1.8;", "nom_voltage : 1.8V;", "nom_voltage is 1.8V, not a number"),
    ('operating_conditions ("tt_025C_1v80")', 'operating_conditions ("tt_025C_1v8x")',
     "has no operating_conditions group tt_025C_1v80"),
    ("nom_process : 1.0;", "nom_process : 2.0;", "nom_process 2 differs from the process 1 of operating_conditions"),
])
def test_library_without_readable_conditions_is_refused(tmp_path, old, new, message):
    with pytest.raises(TimedError, match=re.escape(message)) as caught:
        timed.read_library(edited(tmp_path, (old, new)))
    assert str(tmp_path / "own_timing.lib") in str(caught.value)


def test_conditions_not_named_as_a_corner_are_refused(tmp_path):
    path = edited(tmp_path, ('"tt_025C_1v80"', '"typical"'))
    with pytest.raises(TimedError, match=r"operating_conditions typical is not named as a corner"):
        timed.read_library(path)


# one step of the tolerance is 1e-6 of the larger value, 1.8 uV at 1.8 V and 25 uC at 25 C
@pytest.mark.parametrize("old, new, refused", [
    ("nom_voltage : 1.8;",       "nom_voltage : 1.8000027;",       "nom_voltage 1.8000027 V"),
    ("nom_voltage : 1.8;",       "nom_voltage : 1.7999973;",       "nom_voltage 1.7999973 V"),
    ("nom_voltage : 1.8;",       "nom_voltage : 1.8000009;",       None),
    ("nom_voltage : 1.8;",       "nom_voltage : 1.7999991;",       None),
    ("    voltage : 1.8;",       "    voltage : 1.8000027;",       "operating_conditions tt_025C_1v80 voltage 1.8000027 V"),
    ("nom_temperature : 25.0;",  "nom_temperature : 25.00003;",    "nom_temperature 25.00003 C"),
    ("nom_temperature : 25.0;",  "nom_temperature : 24.99997;",    "nom_temperature 24.99997 C"),
    ("nom_temperature : 25.0;",  "nom_temperature : 25.00002;",    None),
    ("nom_temperature : 25.0;",  "nom_temperature : 24.99998;",    None),
    ("    temperature : 25.0;",  "    temperature : 24.99997;",    "operating_conditions tt_025C_1v80 temperature 24.99997 C"),
])
def test_conditions_just_past_the_tolerance(tmp_path, old, new, refused):
    path = edited(tmp_path, (old, new))
    if refused is None:
        checked(path)
        return
    with pytest.raises(TimedError) as caught:
        checked(path)
    message = str(caught.value)
    assert message.startswith(f"Liberty {path} is not at corner {CORNER}: ")
    assert f"{refused} where the corner has " in message


@pytest.mark.parametrize("library_corner, corner", [("tt_025C_1v80", OTHER), ("tt_100C_1v80", CORNER)])
def test_temperature_differs_in_either_order(tmp_path, library_corner, corner):
    temperature = kits.parse_corner(library_corner).temp
    path = edited(tmp_path, ('"tt_025C_1v80"', f'"{library_corner}"'),
                  ("temperature : 25.0;", f"temperature : {temperature};"))
    wanted = kits.parse_corner(corner).temp
    with pytest.raises(TimedError, match=rf"nom_temperature {temperature:g} C where the corner has {wanted:g} C"):
        checked(path, corner)


def test_process_of_another_corner_is_refused(tmp_path):
    path = edited(tmp_path, ('"tt_025C_1v80"', '"ss_025C_1v80"'))
    with pytest.raises(TimedError, match=r"is not at corner tt_025C_1v80: operating_conditions ss_025C_1v80 is "
                                         r"process ss where the corner has tt$"):
        checked(path)


def test_voltage_of_another_corner_is_refused(tmp_path):
    path = edited(tmp_path, ("voltage : 1.8;", "voltage : 1.6;"))
    with pytest.raises(TimedError, match=r"nom_voltage 1\.6 V where the corner has 1\.8 V; operating_conditions "
                                         r"tt_025C_1v80 voltage 1\.6 V where the corner has 1\.8 V$"):
        checked(path)


# ----------------------------------------------------------------------------
# Bench command lines
# ----------------------------------------------------------------------------

def refused(bench, arguments, tmp_path, capsys):
    """The one error line of a bench run that must stop before it writes anything."""
    build = tmp_path / "build"
    code = BENCHES[bench]([*arguments, "--build", str(build), "--cells", str(ROOT / "cells")])
    captured = capsys.readouterr()
    assert code != 0, captured.out
    assert not build.exists()
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    return lines[0]


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_refuses_a_corner_without_kit_liberty(bench, tmp_path, capsys):
    line = refused(bench, ["--liberty", str(COMMITTED), "--corner", MISSING], tmp_path, capsys)
    assert f"corner {MISSING} is not on this machine for kit {kits.KIT}: no file " in line


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_refuses_a_corner_that_is_not_the_library(bench, tmp_path, capsys):
    line = refused(bench, ["--liberty", str(COMMITTED), "--corner", OTHER], tmp_path, capsys)
    assert f"Liberty {COMMITTED} is not at corner {OTHER}: nom_temperature 25 C where the corner has 100 C" in line


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_refuses_a_library_without_conditions(bench, tmp_path, capsys):
    path = edited(tmp_path, ("  nom_temperature : 25.0;\n", ""))
    line = refused(bench, ["--liberty", str(path), "--corner", CORNER], tmp_path, capsys)
    assert line.endswith(f"Liberty {path} has no nom_temperature")
