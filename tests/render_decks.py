# ----------------------------------------------------------------------------
# render_decks.py : every kind of sample deck from one tree, as JSON
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import weighpins
from weighpins.common.settings import DEFAULT
from weighpins.kit import pdk as kits
from weighpins.cells import arcs as arc_rules, sizing, views
from weighpins.spice import models
from weighpins.spice.stimulus import entries
from weighpins.measure import admittance, devices, nldm, parts, pincap
from weighpins.bench import fo4, paths, timed
from weighpins.bench.paths import Stage, TimedPath

CORNER   = "tt_025C_1v80"
OWN_CELL = "wp_nand2_1"
KIT_CELL = f"{kits.KIT}__nand2_1"
LIBERTY  = Path("liberty") / CORNER / "own_cells.lib"
NETLIST  = Path("tests") / "cases" / "paths" / "tiny.v"

# a rising a reaches y1 only with b=0, c=1, d=0 and e=1
PATH = TimedPath("a", "rise", "y1", "fall", [Stage("_9_", "wp_nand3_1", "A", "Y", "fall", 0.0, 0.0)], 0.0)


def timing_points(cell, slews, loads):
    """Two slews and two loads of every arc and input edge."""
    return [nldm.Point(number, state, edge, slew, load)
            for number, arc in enumerate(arc_rules.timing_arcs(cell)) for state in arc.states
            for edge in ("rise", "fall") for slew in slews[::3][:2] for load in loads[::3][:2]]


def render(root):
    cells_folder = root / "cells"
    kit = kits.open_kit(kits.KIT)
    corner = kits.parse_corner(CORNER)
    kit_path = kit.liberty_path(corner)
    kit_library = kits.read_liberty(kit_path, [nldm.BASE_CELL, KIT_CELL])
    header = kits.read_header(kit_library, kit_path)
    models.attach(kit, models.library(kit, corner, models.run_netlists(kit, cells_folder)))
    own = views.own_cell(sizing.own_cell(OWN_CELL), cells_folder)
    shipped = views.kit_cell(kit, header, KIT_CELL)
    slews, loads = nldm.base_grid(kit_library, header)
    thresholds = nldm.Thresholds.of(header)

    # The identity decks of the model library are left out: they read the kit's full library by its path on this
    # machine, and they run on the local pool only.
    decks = {}
    for cell in (own, shipped):
        chosen = entries(cell, DEFAULT)
        arcs = arc_rules.timing_arcs(cell)
        decks[f"pincap/{cell.name}"] = pincap.deck(cell, corner, header, kit, DEFAULT, chosen).deck
        decks[f"pincap ac/{cell.name}"] = admittance.deck(cell, corner, header, kit, DEFAULT, chosen).deck
        decks[f"timing/{cell.name}"] = nldm.deck(cell, arcs, timing_points(cell, slews, loads), corner, header, kit,
                                                 thresholds, "timing round 0").deck
    decks["devices"] = devices.deck(corner, header, kit).deck
    points = parts.points_of(arc_rules.drives(own))
    decks[f"parts/{OWN_CELL}"] = parts.deck(own, points, corner, header, kit).deck
    playback = [(parts.point_label(own.name, point), point.edge, 2e3, point.load + 2e-15) for point in points]
    decks["parts playback"] = parts.playback_deck(playback, corner, header.voltage).deck

    # benches
    decks["fo4"] = fo4.deck(fo4.read_library(root / LIBERTY), cells_folder, corner, kit).deck
    library = timed.read_library(root / LIBERTY)
    netlist = paths.read_netlist(root / NETLIST, library, top="tiny")
    decks["paths"] = paths.deck(1, PATH, [5], netlist, library, cells_folder, corner, kit).deck
    return decks


def main():
    root = Path(sys.argv[1]).resolve()
    package = Path(weighpins.__file__).resolve()
    if root not in package.parents:
        print(f"weighpins is imported from {package}, not from {root}", file=sys.stderr)
        return 1
    json.dump(render(root), sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
