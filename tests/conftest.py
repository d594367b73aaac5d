# ----------------------------------------------------------------------------
# conftest.py : shared kit Liberty and hand-built cells
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import pytest

from weighpins import cells, cli, kit, logic

KIT = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
NAMED_CELLS = {f"{KIT}__a21oi_2", f"{KIT}__mux2i_1", f"{KIT}__ebufn_4", f"{KIT}__sdfxtp_1"}
SUPPLIES = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}


# ----------------------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------------------

@dataclass
class KitView:
    kit: kit.Kit
    corner: kit.Corner
    path: Path
    library: object
    header: kit.Header

    def cell(self, name):
        return cells.kit_cell(self.kit, self.header, name)


@pytest.fixture(scope="session")
def kit_view():
    # The kit Liberty is 12 MB. It is parsed once a session, with the command line's
    # own cell set, so that read_liberty's cache serves the in-process runs as well.
    opened = kit.open_kit(KIT)
    corner = kit.parse_corner(CORNER)
    path = opened.liberty_path(corner)
    library = kit.read_liberty(path, sorted(set(cli.KIT_CELLS) | NAMED_CELLS))
    return KitView(opened, corner, path, library, kit.read_header(library, path))


# ----------------------------------------------------------------------------
# Hand-built cells
# ----------------------------------------------------------------------------

def build_cell(name, inputs, outputs, three_state=None, subckt="", attributes=None):
    """A Cell from Liberty function text, with supplies as on every kit cell."""
    three_state = three_state or {}
    attributes = attributes or {}
    cell_logic = logic.CellLogic(name, list(inputs),
                                 {pin: logic.parse(text) for pin, text in outputs.items()},
                                 {pin: logic.parse(text) for pin, text in three_state.items()})
    classes = {pin: logic.pin_class(cell_logic, pin, attributes.get(pin, {})) for pin in [*inputs, *outputs]}
    ports = [*inputs, *outputs, *SUPPLIES]
    return cells.Cell(name, KIT, ports, subckt, cell_logic, classes, dict(SUPPLIES), 0.0)


@pytest.fixture(scope="session")
def hand_cell():
    return build_cell
