# ----------------------------------------------------------------------------
# test_refused.py : cells whose logic the side states cannot model
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from weighpins.kit.pdk import KitError, text_of
from weighpins.cells import views as cells

CASE = Path(__file__).resolve().parent / "cases" / "refused" / "refused.lib"


@pytest.fixture(scope="module")
def groups():
    library = parse_liberty(CASE.read_text())
    return {text_of(group.args[0]): group for group in library.get_groups("cell")}


@pytest.mark.parametrize("name, reason", [
    ("wp_latch", "wp_latch: latches and state tables are not characterised"),
    ("wp_dff_clear", "wp_dff_clear: the ff group has clear, which is not characterised"),
    ("wp_dff_both", "wp_dff_both: the ff group has clear and preset, which is not characterised"),
    ("wp_tie", "wp_tie: the cell has no input pin, so there is nothing to measure"),
])
def test_refused_with_the_cell_and_reason(groups, name, reason):
    with pytest.raises(KitError) as caught:
        cells.cell_logic(groups[name])
    assert str(caught.value) == reason


def test_plain_flip_flop_is_kept(groups):
    found = cells.cell_logic(groups["wp_dff"])
    assert found.inputs == ["CLK", "D"] and found.clocks == ["CLK"]
