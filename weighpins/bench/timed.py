# ----------------------------------------------------------------------------
# timed.py : timed own library and netlists shared by the benches
# ----------------------------------------------------------------------------

import argparse
import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..common import options
from ..kit import pdk as kits
from ..cells import logic, sizing
from ..spice import models

# thresholds the benches drive and measure at, in %
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
}
TIMING_TABLES = ("cell_rise", "cell_fall")
STA_TIMEOUT   = 120                 # s
TOLERANCE     = 1e-6                # relative, of the operating conditions against the corner


class TimedError(Exception):
    pass


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

@dataclass
class LibraryCell:
    name: str
    inputs: list
    output: str
    function: object                # logic.Expr over the inputs


@dataclass(frozen=True)
class Conditions:
    name: str                       # of the default operating_conditions group
    process: str                    # process corner of that name, as tt
    nom_voltage: float              # V
    nom_temperature: float          # C
    voltage: float                  # V, of the group
    temperature: float              # C, of the group


@dataclass
class Library:
    path: Path
    cells: dict
    time_unit: float                # s
    capacitance_unit: float         # F
    conditions: Conditions


def read_library(path):
    """Cells, functions, units and operating conditions of a timed Liberty file, refused if the bench cannot
    use it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TimedError(f"cannot read Liberty {path}: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise TimedError(f"Liberty {path} is not UTF-8 text: byte 0x{error.object[error.start]:02x} at offset "
                         f"{error.start}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise TimedError(f"cannot parse Liberty {path}: {error}") from None

    # units and thresholds
    try:
        time_unit = kits.scaled_unit(library.get("time_unit", ""), f"time_unit of Liberty {path}")
    except kits.KitError as error:
        raise TimedError(str(error)) from None
    load_unit = library.get("capacitive_load_unit")
    try:
        capacitance_unit = float(kits.text_of(load_unit[0])) * kits.UNIT[kits.text_of(load_unit[1]).lower()[0]]
    except (TypeError, IndexError, KeyError, ValueError):
        raise TimedError(f"Liberty {path} has no readable capacitive_load_unit") from None
    for key, wanted in THRESHOLDS.items():
        value = library.get(key)
        if value is None:
            continue
        try:
            differs = abs(float(kits.text_of(value)) - wanted) > 1e-9
        except ValueError:
            raise TimedError(f"Liberty {path}: {key} is {kits.text_of(value)}, not a number") from None
        if differs:
            raise TimedError(f"Liberty {path}: {key} is {kits.text_of(value)}, and the bench drives and measures "
                             f"at {wanted:g} %")
    if library.get("default_wire_load") is not None:
        raise TimedError(f"Liberty {path} sets default_wire_load {kits.text_of(library.get('default_wire_load'))}, "
                         f"and the bench times nets with pin and port load only")

    cells = {}
    for group in library.get_groups("cell"):
        cell = library_cell(group, path)
        if cell is not None:
            cells[cell.name] = cell
    if not cells:
        raise TimedError(f"Liberty {path} has no combinational cell with one output")
    return Library(path, cells, time_unit, capacitance_unit, read_conditions(library, path))


def read_conditions(library, path):
    """The nominal and default operating conditions of a Liberty file, each of which must be stated."""
    what = f"Liberty {path}"
    name = library.get("default_operating_conditions")
    if name is None:
        raise TimedError(f"{what} has no default_operating_conditions")
    name = kits.text_of(name)
    groups = [group for group in library.get_groups("operating_conditions") if kits.text_of(group.args[0]) == name]
    if len(groups) != 1:
        raise TimedError(f"{what} has {len(groups) or 'no'} operating_conditions group{'s' if groups else ''} {name}")
    group = f"{what} operating_conditions {name}"
    nominal = {key: plain_number(library, key, what) for key in ("nom_voltage", "nom_temperature", "nom_process")}
    stated = {key: plain_number(groups[0], key, group) for key in ("voltage", "temperature", "process")}

    # The kit gives one process number to every corner, so the process corner is read from the group's name
    try:
        process = kits.parse_corner(name).process
    except kits.KitError:
        raise TimedError(f"{what}: operating_conditions {name} is not named as a corner, so its process "
                         f"is unknown") from None
    if not close(nominal["nom_process"], stated["process"]):
        raise TimedError(f"{what}: nom_process {nominal['nom_process']:.10g} differs from the process "
                         f"{stated['process']:.10g} of operating_conditions {name}")
    return Conditions(name, process, nominal["nom_voltage"], nominal["nom_temperature"], stated["voltage"],
                      stated["temperature"])


def plain_number(group, key, what):
    # The parser takes 1.8mV as the number 1.8 with a unit, so the text itself must be the number
    value = group.get(key)
    if value is None:
        raise TimedError(f"{what} has no {key}")
    text = str(value).strip('"')
    try:
        return float(text)
    except ValueError:
        raise TimedError(f"{what}: {key} is {text}, not a number") from None


def close(value, wanted):
    return abs(value - wanted) <= TOLERANCE * max(abs(value), abs(wanted))


def check_corner(library, corner):
    """Refuses LIBRARY unless its operating conditions are those of CORNER, naming both."""
    conditions = library.conditions
    group = f"operating_conditions {conditions.name}"
    differences = []
    if conditions.process != corner.process:
        differences.append(f"{group} is process {conditions.process} where the corner has {corner.process}")
    for label, value, wanted, unit in (("nom_voltage", conditions.nom_voltage, corner.vdd, "V"),
                                       (f"{group} voltage", conditions.voltage, corner.vdd, "V"),
                                       ("nom_temperature", conditions.nom_temperature, corner.temp, "C"),
                                       (f"{group} temperature", conditions.temperature, corner.temp, "C")):
        if not close(value, wanted):
            differences.append(f"{label} {value:.10g} {unit} where the corner has {wanted:.10g} {unit}")
    if differences:
        raise TimedError(f"Liberty {library.path} is not at corner {corner.name}: {'; '.join(differences)}")


def library_cell(group, path):
    name = kits.text_of(group.args[0])
    inputs, outputs = [], []
    for pin in group.get_groups("pin"):
        pin_name = kits.text_of(pin.args[0])
        direction = kits.text_of(pin.get("direction", ""))
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output" and pin.get("function") is not None:
            outputs.append((pin_name, pin))
    if len(outputs) != 1:
        return None

    output, pin = outputs[0]
    try:
        function = logic.parse(kits.text_of(pin.get("function")))
    except logic.LogicError as error:
        raise TimedError(f"Liberty {path}: cell {name} pin {output}: {error}") from None
    if unknown := sorted(function.names() - set(inputs)):
        raise TimedError(f"Liberty {path}: cell {name} pin {output} function names {', '.join(unknown)}, "
                         f"which are not its inputs")

    # delay tables from every input
    timed = set()
    for timing in pin.get_groups("timing"):
        if all(timing.get_groups(table) for table in TIMING_TABLES):
            timed |= set(kits.text_of(timing.get("related_pin", "")).split())
    if missing := [pin_name for pin_name in inputs if pin_name not in timed]:
        raise TimedError(f"Liberty {path} has no timing for cell {name}: pin {output} has no "
                         f"{' and '.join(TIMING_TABLES)} from {', '.join(missing)}")
    return LibraryCell(name, inputs, output, function)


# ----------------------------------------------------------------------------
# Own cell netlists
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class CellNetlist:
    path: Path                      # named in errors only, never in a deck
    ports: list
    text: str                       # the .subckt to .ends, carried inline by the deck


def cell_netlists(cells, folder):
    """A CellNetlist of each cell's own netlist, and a digest of the subcircuit text that the decks carry."""
    found, digest = {}, hashlib.sha256()
    for cell in sorted(cells):
        path = Path(folder).resolve() / f"{cell}.spice"
        try:
            ports, text = kits.subcircuit(path, cell)
        except OSError as error:
            raise TimedError(f"no netlist for cell {cell}: cannot read {path} ({error.strerror})") from None
        except kits.KitError as error:
            raise TimedError(str(error)) from None
        digest.update(text.encode())
        found[cell] = CellNetlist(path, ports, text)
    return found, digest.hexdigest()


def subcircuits(netlists):
    """The subcircuits of NETLISTS as one block of deck text, in cell order."""
    return "\n\n".join(netlists[cell].text.strip() for cell in sorted(netlists))


# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------

def bench_arguments(prog, description, argv):
    """The options that the timing benches share."""
    corner = kits.CORNERS[0]
    liberty = f"build/lib/{corner}/own_cells.lib"
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--liberty", default=liberty, help=f"own library with timing (default {liberty})")
    parser.add_argument("--corner", default=corner, help=f"corner (default {corner})")
    options.add_run_options(parser, sizing.CELLS_FOLDER)
    return parser.parse_args(argv)


# ----------------------------------------------------------------------------
# Kit of a bench run
# ----------------------------------------------------------------------------

def kit_at(corner_name, cells_folder, library):
    """(corner, kit) of a bench run on LIBRARY, the kit holding the run's model library of the own cells at that
    corner. As in the main run, a corner whose kit Liberty is not on this machine is refused, and so is a library
    whose operating conditions are not the corner's."""
    try:
        corner = kits.parse_corner(corner_name)
        kit = kits.open_kit(kits.KIT)
        kit.liberty_path(corner)
    except kits.KitError as error:
        raise TimedError(str(error)) from None
    check_corner(library, corner)
    models.attach(kit, models.library(kit, corner, models.run_netlists(kit, cells_folder)))
    return corner, kit


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def opensta(script, variables, report, log, what):
    """Run the Tcl SCRIPT in OpenSTA with the environment VARIABLES, which name its REPORT, and keep its output
    in LOG. An error or warning in the output or the report fails, naming WHAT was timed."""
    executable = shutil.which("sta")
    if executable is None:
        raise TimedError("sta (OpenSTA) is not on PATH")
    if not Path(script).is_file():
        raise TimedError(f"OpenSTA script {script} is missing")
    report.unlink(missing_ok=True)
    command = [executable, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    try:
        run = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, errors="replace", env={**os.environ, **variables}, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise TimedError(f"OpenSTA did not finish within {STA_TIMEOUT} s") from None
    except OSError as error:
        raise TimedError(f"cannot start OpenSTA: {error.strerror}") from None
    log.write_text(run.stdout)

    text = report.read_text(errors="replace") if report.is_file() else ""
    complaints = [line.strip() for line in (run.stdout + "\n" + text).splitlines()
                  if re.match(r"\s*(Error|Warning)\b", line)]
    if complaints:
        raise TimedError(f"OpenSTA on {what} said: {' | '.join(complaints[:4])}; log {log}")
    if run.returncode != 0:
        raise TimedError(f"OpenSTA exited with {run.returncode}: {run.stdout.strip()[-300:] or 'no output'}; log {log}")
    return report
