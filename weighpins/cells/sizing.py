# ----------------------------------------------------------------------------
# sizing.py : own cells by the unit-resistance rule
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

UNIT_NMOS = 0.42                    # um
PMOS_RATIO = 2
LENGTH = 0.15                       # um
DIFFUSION = 0.29                    # um, contacted diffusion beside each device
GATE_PITCH = 0.46                   # um a gate column, for the area estimate
ROW_HEIGHT = 2.72                   # um
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
CELLS_FOLDER = Path(__file__).resolve().parents[2] / "cells"


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Series:
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


def devices(network, depth=1):
    """(input, stack depth) of every device, depth counting the series devices in its path."""
    if isinstance(network, str):
        return [(network, depth)]
    found = []
    for part in network.parts:
        found += devices(part, depth * len(network.parts) if isinstance(network, Series) else depth)
    return found


@dataclass(frozen=True)
class Stage:
    output: str
    pulldown: object                # network of inputs, NMOS from output to VGND
    pullup: object                  # network of inputs, PMOS from VPWR to output


@dataclass(frozen=True)
class OwnCell:
    name: str
    inputs: tuple
    output: str
    function: str
    stages: tuple
    about: str
    counterpart: str                # kit cell of the same function and pins, for the own cells' report

    @property
    def gates(self):
        return sum(len({name for name, _ in devices(stage.pulldown)}) for stage in self.stages)

    @property
    def area(self):
        return round(GATE_PITCH * (self.gates + 1) * ROW_HEIGHT, 6)


OWN_CELLS = [
    OwnCell("wp_inv_1", ("A",), "Y", "!A", (Stage("Y", "A", "A"),), "inverter", "sky130_fd_sc_hd__inv_1"),
    OwnCell("wp_nand2_1", ("A", "B"), "Y", "!(A&B)",
            (Stage("Y", Series(("A", "B")), Parallel(("A", "B"))),), "two-input NAND", "sky130_fd_sc_hd__nand2_1"),
    OwnCell("wp_nand3_1", ("A", "B", "C"), "Y", "!(A&B&C)",
            (Stage("Y", Series(("A", "B", "C")), Parallel(("A", "B", "C"))),), "three-input NAND",
            "sky130_fd_sc_hd__nand3_1"),
    OwnCell("wp_nor2_1", ("A", "B"), "Y", "!(A|B)",
            (Stage("Y", Parallel(("A", "B")), Series(("A", "B"))),), "two-input NOR", "sky130_fd_sc_hd__nor2_1"),
    OwnCell("wp_aoi21_1", ("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)",
            (Stage("Y", Parallel((Series(("A1", "A2")), "B1")), Series((Parallel(("A1", "A2")), "B1"))),),
            "AND-OR-invert, two and one", "sky130_fd_sc_hd__a21oi_1"),
    OwnCell("wp_buf_1", ("A",), "X", "A", (Stage("net_a_n", "A", "A"), Stage("X", "net_a_n", "net_a_n")),
            "buffer of two inverters", "sky130_fd_sc_hd__buf_1"),
]


def own_cell(name):
    for cell in OWN_CELLS:
        if cell.name == name:
            return cell
    raise KeyError(f"no own cell {name}; own cells: {', '.join(cell.name for cell in OWN_CELLS)}")


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def width(kind, depth):
    return round(UNIT_NMOS * (PMOS_RATIO if kind == "p" else 1) * depth, 6)


def figure(value):
    return f"{value:.6g}"


def device_line(name, drain, gate, source, bulk, model, size):
    area = size * DIFFUSION
    perimeter = 2 * (size + DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {bulk} {model} w={figure(size)} l={figure(LENGTH)} "
            f"ad={figure(area)} as={figure(area)} pd={figure(perimeter)} ps={figure(perimeter)}")


class _Nodes:
    def __init__(self, prefix):
        self.prefix = prefix
        self.count = 0

    def new(self):
        self.count += 1
        return f"{self.prefix}{self.count}"


def wire(network, top, bottom, kind, nodes, lines, depth=1):
    """Devices of network between top and bottom."""
    if isinstance(network, str):
        model, bulk = (PFET, "VPWR") if kind == "p" else (NFET, "VGND")
        lines.append(device_line(f"M{kind}{len(lines)}", top, network, bottom, bulk, model, width(kind, depth)))
        return
    if isinstance(network, Parallel):
        for part in network.parts:
            wire(part, top, bottom, kind, nodes, lines, depth)
        return
    points = [top] + [nodes.new() for _ in network.parts[:-1]] + [bottom]
    for part, upper, lower in zip(network.parts, points, points[1:]):
        wire(part, upper, lower, kind, nodes, lines, depth * len(network.parts))


def netlist(cell):
    ports = [*cell.inputs, cell.output, "VPWR", "VGND"]
    lines, nodes = [], _Nodes("net_")
    for stage in cell.stages:
        wire(stage.pulldown, stage.output, "VGND", "n", nodes, lines)
        wire(stage.pullup, "VPWR", stage.output, "p", nodes, lines)
    head = [
        "* " + "-" * 76,
        f"* {cell.name}.spice : {cell.about}, {cell.output} = {cell.function}",
        "* " + "-" * 76,
        "* Generated by weighpins/cells/sizing.py (python -m weighpins.cells.sizing). Widths follow the unit-resistance rule:",
        f"* NMOS {UNIT_NMOS} um, PMOS {PMOS_RATIO} x NMOS, each series device times its stack depth, L = {LENGTH} um,",
        f"* every diffusion contacted (AD = AS = W x {DIFFUSION} um, PD = PS = 2 (W + {DIFFUSION} um)).",
        "",
        f".subckt {cell.name} {' '.join(ports)}",
    ]
    return "\n".join(head + lines + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weighpins.cells.sizing", description="Write the own cells' netlists.")
    parser.add_argument("--out", default=str(CELLS_FOLDER), help="folder (default cells/)")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in OWN_CELLS:
        (folder / f"{cell.name}.spice").write_text(netlist(cell))
        print(f"wrote {folder / (cell.name + '.spice')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
