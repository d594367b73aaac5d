# ----------------------------------------------------------------------------
# conftest.py : shared kit Liberty, hand-built cells and the sample's cache
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import pytest

from weighpins.kit import pdk as kit
from weighpins.cells import logic, sizing, views as cells
from weighpins.spice import models, pool
from weighpins import flow

NAMED_CELLS = {f"{kit.KIT}__a21oi_2", f"{kit.KIT}__mux2i_1", f"{kit.KIT}__ebufn_4", f"{kit.KIT}__sdfxtp_1"}
SUPPLIES = {"VPWR": "vdd", "VGND": "0", "VPB": "vdd", "VNB": "0"}
SAMPLE_CACHE = Path(__file__).resolve().parents[1] / "build" / "cache"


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
    opened = kit.open_kit(kit.KIT)
    corner = kit.parse_corner(kit.CORNERS[0])
    path = opened.liberty_path(corner)
    library = kit.read_liberty(path, sorted(set(flow.LIBERTY_CELLS) | NAMED_CELLS))
    models.attach(opened, models.library(opened, corner, models.run_netlists(opened, sizing.CELLS_FOLDER)))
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
    return cells.Cell(name, kit.KIT, ports, subckt, cell_logic, classes, dict(SUPPLIES), 0.0)


@pytest.fixture(scope="session")
def hand_cell():
    return build_cell


# ----------------------------------------------------------------------------
# Sample's cache
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def sample_cache():
    """The cache of the CI sample, which make test runs before the unit tests. A test that runs decks the sample
    also makes passes it to its pool."""
    return SAMPLE_CACHE


def refusing_held(simulate, cache):
    """SIMULATE, failing on a deck whose result CACHE already holds."""
    held = pool.Cache(cache)

    def guarded(job, folder, *arguments, **options):
        if held.path(job.key()).exists():
            raise AssertionError(f"{job.label}: the sample's cache {cache} holds this deck's result, so the test "
                                 "must read it from there (fixture sample_cache)")
        return simulate(job, folder, *arguments, **options)
    return guarded


@pytest.fixture(autouse=True, scope="session")
def no_sample_deck_again():
    """Fails a test that starts ngspice on a deck whose result the sample's cache already holds."""
    simulate = pool.simulate
    pool.simulate = refusing_held(simulate, SAMPLE_CACHE)
    yield
    pool.simulate = simulate
