# ----------------------------------------------------------------------------
# mapping.py : small design mapped with one written library
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import re
import shutil
import signal
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..kit.pdk import text_of
from ..cells import logic

SYNTH   = Path(__file__).resolve().parents[2] / "synth"
TOP     = "adder_compare"
TIMEOUT = 240                       # seconds a Yosys run

STORAGE_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}
VERILOG_WORDS  = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign",
                  "parameter", "localparam", "supply0", "supply1", "tri", "always", "initial"}


class MappingError(Exception):
    pass


@dataclass
class Mapping:
    liberty: Path
    netlist: Path
    cells: dict                     # library cell -> instances
    proved: bool
    logs: list


# ----------------------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------------------

@dataclass
class GateCell:
    """A one-output combinational cell, as ABC's mapper can use it."""
    name: str
    inputs: list
    output: str
    table: tuple                    # output for each input row, first input slowest

    def role(self):
        if len(self.inputs) == 1:
            return {(1, 0): "inverter", (0, 1): "buffer"}.get(self.table)
        if len(self.inputs) == 2 and sum(self.table) in (1, 3):
            return "two-input gate"
        return None


ROLES = {
    "inverter":       "inverter (one input, function !A)",
    "buffer":         "buffer (one input, function A)",
    "two-input gate": "two-input AND or OR gate with any inversions (such as NAND2 or NOR2)",
}


def read_library(path):
    """Every cell name of a Liberty file, and its cells that ABC can map to."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MappingError(f"cannot read Liberty {path}: {error.strerror}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise MappingError(f"cannot parse Liberty {path}: {error}") from None
    names = []
    gates = []
    for cell in library.get_groups("cell"):
        name = text_of(cell.args[0])
        names.append(name)
        if gate := gate_cell(name, cell):
            gates.append(gate)
    if not names:
        raise MappingError(f"Liberty {path} has no cell")
    return names, gates


def gate_cell(name, cell):
    # ABC drops sequential, three-state, multi-output and dont_use cells
    if text_of(cell.get("dont_use", "false")).lower() == "true":
        return None
    if any(group.group_name in STORAGE_GROUPS for group in cell.groups):
        return None
    inputs, outputs = [], []
    for pin in cell.get_groups("pin"):
        direction = text_of(pin.get("direction", ""))
        if direction not in ("input", "output"):
            return None
        for pin_name in (text_of(arg) for arg in pin.args):
            (inputs if direction == "input" else outputs).append((pin_name, pin))
    if len(outputs) != 1:
        return None
    output, pin = outputs[0]
    function = pin.get("function")
    if function is None or pin.get("three_state") is not None:
        return None
    try:
        expr = logic.parse(text_of(function))
    except logic.LogicError:
        return None
    inputs = [name for name, _ in inputs]
    if not expr.names() <= set(inputs):
        return None
    table = tuple(expr.value(dict(zip(inputs, row))) for row in itertools.product((0, 1), repeat=len(inputs)))
    return GateCell(name, inputs, output, table)


def check_library(path):
    """The cells that fill each role ABC needs, or MappingError naming the file and what is missing."""
    names, gates = read_library(path)
    found = {role: [gate.name for gate in gates if gate.role() == role] for role in ROLES}
    if missing := [role for role in ROLES if not found[role]]:
        usable = ", ".join(f"{gate.name} ({', '.join(gate.inputs)} to {gate.output})" for gate in gates) or "none"
        raise MappingError(f"Liberty {path} cannot be mapped by ABC: it has no "
                           + " and no ".join(ROLES[role] for role in missing)
                           + f". One-output combinational cells: {usable}")
    return names, found


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------

_IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_INSTANCE   = re.compile(rf"\s*({_IDENTIFIER})\s*(?:#|{_IDENTIFIER}\s*\()")
_OPERATOR   = re.compile(r"[~&|^!?+\-*/<>%]")


def check_netlist(text, library, where="netlist"):
    """Cell counts of a mapped netlist, which must instantiate library cells only."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", ";", text)
    modules = re.findall(rf"\bmodule\s+({_IDENTIFIER})", text)
    if TOP not in modules:
        raise MappingError(f"{where}: no module {TOP}")
    if others := [name for name in modules if name != TOP]:
        raise MappingError(f"{where}: modules other than {TOP}: {', '.join(others)}")

    used = Counter()
    internal = Counter()
    unknown = Counter()
    expressions = []
    for statement in text.split(";"):
        words = statement.split()
        if not words:
            continue
        if words[0] == "assign":
            # write_verilog -noexpr leaves plain connections only
            right = statement.split("=", 1)[-1]
            if _OPERATOR.search(re.sub(r"\d+'[bodhBODH][0-9a-fA-FxXzZ_]+", "", right)):
                expressions.append(" ".join(words))
            continue
        if words[0] in VERILOG_WORDS:
            continue
        match = _INSTANCE.match(statement)
        if not match:
            raise MappingError(f"{where}: cannot read statement {' '.join(words)[:80]!r}")
        kind = match.group(1).lstrip("\\")
        if kind.startswith("$"):
            internal[kind] += 1
        elif kind in library:
            used[kind] += 1
        else:
            unknown[kind] += 1

    problems = []
    if internal:
        problems.append("Yosys internal cells " + ", ".join(f"{name} x{count}" for name, count in sorted(internal.items())))
    if unknown:
        problems.append("modules not in the library " + ", ".join(f"{name} x{count}" for name, count in sorted(unknown.items())))
    if expressions:
        problems.append("logic left as expressions: " + "; ".join(expressions[:3]))
    if problems:
        raise MappingError(f"{where} holds " + " and ".join(problems))
    if not used:
        raise MappingError(f"{where} instantiates no library cell")
    return dict(sorted(used.items()))


# ----------------------------------------------------------------------------
# Yosys
# ----------------------------------------------------------------------------

def yosys(script, liberty, netlist, log, timeout):
    executable = shutil.which("yosys")
    if executable is None:
        raise MappingError("yosys is not on PATH")
    if not script.is_file():
        raise MappingError(f"Yosys script {script} is missing")

    # ABC hangs where TERM is unset or dumb, or where TMPDIR is a long path
    environment = dict(os.environ, TMPDIR="/tmp", LIBERTY=str(liberty), NETLIST=str(netlist),
                       YOSYS_MAX_THREADS="1", OMP_NUM_THREADS="1")
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    command = [executable, "-q", "-l", str(log), "-c", str(script)]
    try:
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, env=environment,
                                   start_new_session=True)
    except OSError as error:
        raise MappingError(f"cannot start yosys: {error.strerror}") from None
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        # yosys-abc runs as a child, so the whole session is ended
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise MappingError(f"yosys {script.name} did not finish within {timeout:g} s; log {log}") from None
    if process.returncode != 0:
        raise MappingError(f"yosys {script.name} failed (exit {process.returncode}): {errors_of(log, output)}; log {log}")
    return log.read_text(errors="replace") if log.is_file() else ""


def errors_of(log, output):
    text = log.read_text(errors="replace") if log.is_file() else ""
    lines = [line.strip() for line in (text + "\n" + output).splitlines()
             if "ERROR" in line or "Assertion" in line]
    unique = list(dict.fromkeys(line for line in lines if "TCL interpreter returned an error" not in line))
    return " | ".join(unique[:4]) or (output.strip().splitlines() or ["no message"])[-1]


def prove(liberty, netlist, folder, timeout=TIMEOUT):
    """Prove the mapped netlist equal to the RTL, with cell models from the Liberty functions."""
    log = Path(folder) / "equiv.log"
    text = yosys(SYNTH / "equiv.tcl", Path(liberty).resolve(), Path(netlist).resolve(), log, timeout)
    if "SAT proof finished - no model found: SUCCESS!" not in text:
        raise MappingError(f"{netlist} is not proved equal to {TOP} RTL; log {log}")
    return log


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def map_design(liberty_path, out_folder, timeout=TIMEOUT):
    """Map the small design with one library, check its cells and prove it equal to the RTL."""
    liberty = Path(liberty_path).resolve()
    folder = Path(out_folder)
    names, _ = check_library(liberty)

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}_mapped.v"
    netlist.unlink(missing_ok=True)
    map_log = folder / "map.log"
    yosys(SYNTH / "map.tcl", liberty, netlist.resolve(), map_log, timeout)
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist {netlist}; log {map_log}")

    cells = check_netlist(netlist.read_text(), set(names), str(netlist))
    equiv_log = prove(liberty, netlist, folder, timeout)
    return Mapping(liberty, netlist, cells, True, [map_log, equiv_log])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weighpins.bench.mapping",
                                     description=f"Map {TOP} with one Liberty library and prove it equal to the RTL.")
    parser.add_argument("liberty", help="Liberty file")
    parser.add_argument("out", help="folder for the netlist and the Yosys logs")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help=f"seconds a Yosys run (default {TIMEOUT})")
    args = parser.parse_args(argv)
    try:
        result = map_design(args.liberty, args.out, args.timeout)
    except MappingError as error:
        print(f"weighpins.bench.mapping: {error}", file=sys.stderr)
        return 1
    print(f"{result.liberty}: {TOP} mapped to {sum(result.cells.values())} cells, proved equal to the RTL")
    for name, count in result.cells.items():
        print(f"  {name:32} {count:4}")
    print(f"netlist {result.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
