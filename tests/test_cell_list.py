# ----------------------------------------------------------------------------
# test_cell_list.py : cell list files and Liberty cell names
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from weighpins.common import cell_list
from weighpins.kit import pdk as kit
from weighpins.cells import arcs, sizing

CASES     = Path(__file__).parent / "cases" / "cell_lists"
SIGNOFF   = Path(__file__).parent.parent / "signoff"
OWN_CELLS = {cell.name for cell in sizing.OWN_CELLS}
KIT_CELLS = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__nand2_1"}


@pytest.fixture(scope="module")
def kit_liberty():
    opened = kit.open_kit(kit.KIT)
    return opened.liberty_path(kit.parse_corner(kit.CORNERS[0]))


def failure(path, kit_cells=KIT_CELLS, own_cells=OWN_CELLS):
    with pytest.raises(cell_list.CellListError) as caught:
        cell_list.read(path, kit_cells, own_cells)
    return str(caught.value)


# ----------------------------------------------------------------------------
# Reading a list
# ----------------------------------------------------------------------------

def test_good_list_keeps_file_order():
    names = cell_list.read(CASES / "good.txt", KIT_CELLS, OWN_CELLS)
    assert names == ["wp_nor2_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "wp_inv_1"]


def test_split_keeps_list_order_in_each_part():
    names = ["wp_nor2_1", "sky130_fd_sc_hd__inv_1", "wp_inv_1", "sky130_fd_sc_hd__buf_1"]
    assert cell_list.split(names, OWN_CELLS) == {"kit": ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"],
                                           "own": ["wp_nor2_1", "wp_inv_1"]}
    assert cell_list.split(list(reversed(names)), OWN_CELLS) == {
        "kit": ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"], "own": ["wp_inv_1", "wp_nor2_1"]}


def test_split_has_both_keys_when_one_part_is_empty():
    assert cell_list.split(["wp_buf_1"], OWN_CELLS) == {"kit": [], "own": ["wp_buf_1"]}
    assert cell_list.split(["sky130_fd_sc_hd__inv_1"], OWN_CELLS) == {"kit": ["sky130_fd_sc_hd__inv_1"], "own": []}


# ----------------------------------------------------------------------------
# Bad lists
# ----------------------------------------------------------------------------

def test_unknown_cell_names_file_and_line():
    path = CASES / "unknown_cell.txt"
    assert failure(path) == (f"{path} line 5: nokit_cell_9 is neither a cell of the kit's Liberty "
                             "nor an own cell")


def test_own_cell_missing_from_own_set_is_unknown():
    path = CASES / "good.txt"
    assert failure(path, own_cells=OWN_CELLS - {"wp_nor2_1"}).startswith(f"{path} line 5: wp_nor2_1 is neither")


def test_duplicate_names_both_lines():
    path = CASES / "duplicate.txt"
    assert failure(path) == f"{path} line 7: sky130_fd_sc_hd__buf_1 is listed again (first on line 4)"


def test_comments_only_lists_no_cell():
    path = CASES / "comments_only.txt"
    assert failure(path) == f"{path} lists no cell"


def test_two_names_on_one_line():
    path = CASES / "two_names.txt"
    assert failure(path) == f"{path} line 5: 'wp_nand2_1 wp_nor2_1' is not one cell name"


def test_bad_character_in_name():
    path = CASES / "bad_character.txt"
    assert failure(path) == f"{path} line 5: 'sky130_fd_sc_hd__inv-1' is not one cell name"


def test_missing_list_names_file(tmp_path):
    path = tmp_path / "absent.txt"
    assert failure(path) == f"cannot read cell list {path}: No such file or directory"


# ----------------------------------------------------------------------------
# Default list
# ----------------------------------------------------------------------------

def test_default_list_reads_against_kit_liberty(kit_liberty):
    names = cell_list.read(cell_list.DEFAULT, cell_list.liberty_cells(kit_liberty), OWN_CELLS)
    assert len(names) == 15
    parts = cell_list.split(names, OWN_CELLS)
    assert len(parts["kit"]) == 9 and len(parts["own"]) == 6
    assert parts["own"] == [cell.name for cell in sizing.OWN_CELLS]


@pytest.mark.parametrize("part, config", [("kit", "kit_cells.toml"), ("own", "own_cells.toml")])
def test_default_list_matches_signoff(kit_liberty, part, config):
    names = cell_list.read(cell_list.DEFAULT, cell_list.liberty_cells(kit_liberty), OWN_CELLS)
    with open(SIGNOFF / config, "rb") as stream:
        listed = tomllib.load(stream)["library"]["cells"]
    assert cell_list.split(names, OWN_CELLS)[part] == listed


# ----------------------------------------------------------------------------
# CI sample
# ----------------------------------------------------------------------------

def test_sample_arcs_are_timed_arcs_of_sample_kit_cells(kit_view):
    kit_cells = cell_list.split(cell_list.SAMPLE_CELLS, OWN_CELLS)["kit"]
    combinational = [name for name in kit_cells if kit_view.cell(name).logic.storage is None]
    assert combinational
    assert sorted(cell_list.SAMPLE_ARCS) == sorted(combinational)
    for name, (related, output) in cell_list.SAMPLE_ARCS.items():
        assert name in kit_cells
        assert (related, output) in {(arc.pin, arc.output) for arc in arcs.timing_arcs(kit_view.cell(name))}, name
        pin = next(group for group in kit.cell_group(kit_view.library, name).get_groups("pin")
                   if kit.text_of(group.args[0]) == output)
        assert any(kit.text_of(timing.get("related_pin")) == related for timing in pin.get_groups("timing")), name


# ----------------------------------------------------------------------------
# Liberty cell names
# ----------------------------------------------------------------------------

def test_liberty_cells_in_file_order():
    assert cell_list.liberty_cells(Path(__file__).parent / "cases" / "four_cells.lib") == [
        "wp_inv_1", "wp_buf_1", "wp_nand2_1", "wp_nor2_1"]


def test_liberty_cells_quoted_and_bare_names():
    assert cell_list.liberty_cells(CASES / "bare_names.lib") == ["wp_nand2_1", "wp_inv_1"]


def test_kit_liberty_names_are_unique_and_in_file_order(kit_liberty):
    found = cell_list.liberty_cells(kit_liberty)
    assert found[:2] == ["sky130_fd_sc_hd__a2111o_1", "sky130_fd_sc_hd__a2111o_2"]
    assert len(found) == len(set(found))


def test_cached_names_are_not_changed_by_the_caller():
    path = CASES / "bare_names.lib"
    cell_list.liberty_cells(path).append("wp_nor2_1")
    assert cell_list.liberty_cells(path) == ["wp_nand2_1", "wp_inv_1"]


def test_missing_liberty_names_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(cell_list.CellListError) as caught:
        cell_list.liberty_cells(path)
    assert str(caught.value) == f"cannot read Liberty {path}: No such file or directory"


def test_liberty_without_cell_names_file():
    path = CASES / "no_cell.lib"
    with pytest.raises(cell_list.CellListError) as caught:
        cell_list.liberty_cells(path)
    assert str(caught.value) == f"Liberty {path} has no cell group"
