# ----------------------------------------------------------------------------
# test_sample.py : ngspice starts and transients of the CI sample
# ----------------------------------------------------------------------------

import types

import pytest

import weighpins
from weighpins import admittance, cells, cli, pincap, sizing
from weighpins.settings import DEFAULT

STARTS     = 100
TRANSIENTS = 12_000


def sample_builders():
    """{method: (entries, deck)} of every method the CI sample runs."""
    return {"pincap": (pincap.entries, pincap.deck), "admittance": (pincap.entries, admittance.deck)}


def command_methods():
    """Modules of weighpins that the command line imports and that build decks."""
    found = set()
    for value in vars(cli).values():
        if isinstance(value, types.ModuleType) and value.__name__.startswith(weighpins.__name__ + "."):
            if hasattr(value, "deck") and hasattr(value, "characterise"):
                found.add(value.__name__.rsplit(".", 1)[1])
    return found


def sample_cells(kit_view):
    """Every cell of the CI sample, kit and own."""
    found = [kit_view.cell(name) for name in cli.SAMPLE_CELLS["kit"]]
    found += [cells.own_cell(sizing.own_cell(name), sizing.CELLS_FOLDER) for name in cli.SAMPLE_CELLS["own"]]
    return found


@pytest.fixture(scope="module")
def sample_jobs(kit_view):
    jobs = []
    for cell in sample_cells(kit_view):
        for entries, deck in sample_builders().values():
            jobs.append(deck(cell, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, entries(cell, DEFAULT)))
    return jobs


def test_every_method_is_counted():
    # A method that the command line runs but this count leaves out would hide its starts
    assert command_methods() == set(sample_builders())


def test_one_deck_a_cell_and_method(sample_jobs):
    count = sum(len(names) for names in cli.SAMPLE_CELLS.values())
    assert len(sample_jobs) == count * len(sample_builders())


def test_sample_starts(sample_jobs):
    assert len(sample_jobs) < STARTS


def test_sample_transients(sample_jobs):
    assert sum(job.transients for job in sample_jobs) < TRANSIENTS
