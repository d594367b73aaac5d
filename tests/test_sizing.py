# ----------------------------------------------------------------------------
# test_sizing.py : own cells against the unit-resistance rule
# ----------------------------------------------------------------------------

import itertools
import re

import pytest

from weighpins.kit import pdk as kits
from weighpins.cells import logic, sizing, views as cells


def widths(cell):
    """{(kind, input): [widths]} read back from the written netlist."""
    found = {}
    for line in sizing.netlist(cell).splitlines():
        words = line.split()
        if not words or not words[0].startswith("XM"):
            continue
        kind = "p" if "pfet" in words[5] else "n"
        size = float(re.search(r"\bw=([\d.]+)", line)[1])
        found.setdefault((kind, words[2]), []).append(size)
    return found


def test_committed_netlists_are_regenerated_unchanged(tmp_path):
    sizing.main(["--out", str(tmp_path)])
    for cell in sizing.OWN_CELLS:
        committed = (sizing.CELLS_FOLDER / f"{cell.name}.spice").read_text()
        assert (tmp_path / f"{cell.name}.spice").read_text() == committed, cell.name


# hand calculation of the rule: NMOS 0.42 um, PMOS twice, series devices times the stack depth
EXPECTED = {
    "wp_inv_1": {("n", "A"): [0.42], ("p", "A"): [0.84]},
    "wp_nand2_1": {("n", "A"): [0.84], ("n", "B"): [0.84], ("p", "A"): [0.84], ("p", "B"): [0.84]},
    "wp_nand3_1": {("n", pin): [1.26] for pin in "ABC"} | {("p", pin): [0.84] for pin in "ABC"},
    "wp_nor2_1": {("n", "A"): [0.42], ("n", "B"): [0.42], ("p", "A"): [1.68], ("p", "B"): [1.68]},
    "wp_aoi21_1": {("n", "A1"): [0.84], ("n", "A2"): [0.84], ("n", "B1"): [0.42],
                   ("p", "A1"): [1.68], ("p", "A2"): [1.68], ("p", "B1"): [1.68]},
    "wp_buf_1": {("n", "A"): [0.42], ("p", "A"): [0.84], ("n", "net_a_n"): [0.42], ("p", "net_a_n"): [0.84]},
}


@pytest.mark.parametrize("cell", sizing.OWN_CELLS, ids=lambda cell: cell.name)
def test_widths_follow_the_rule(cell):
    assert widths(cell) == EXPECTED[cell.name]


def test_nor2_series_pmos_and_nand2_parallel_pmos():
    assert widths(sizing.own_cell("wp_nor2_1"))[("p", "A")] == [1.68]
    assert widths(sizing.own_cell("wp_nand2_1"))[("p", "B")] == [0.84]


def test_contacted_diffusion():
    line = next(row for row in sizing.netlist(sizing.own_cell("wp_nor2_1")).splitlines() if "pfet" in row)
    assert "w=1.68" in line and "ad=0.4872" in line and "as=0.4872" in line
    assert "pd=3.94" in line and "ps=3.94" in line


def test_area_estimate():
    # 0.46 um a gate column plus one, times the 2.72 um row
    assert sizing.own_cell("wp_nand2_1").area == pytest.approx(0.46 * 3 * 2.72, rel=1e-9, abs=0)
    assert sizing.own_cell("wp_buf_1").area == pytest.approx(0.46 * 3 * 2.72, rel=1e-9, abs=0)
    assert sizing.own_cell("wp_aoi21_1").area == pytest.approx(0.46 * 4 * 2.72, rel=1e-9, abs=0)


def test_aoi21_b1_side_states():
    cell = cells.own_cell(sizing.own_cell("wp_aoi21_1"), sizing.CELLS_FOLDER)
    states = {state.label(): state.kind for state in logic.side_states(cell.logic, "B1")}
    assert states == {"A1=0 A2=0": "switching", "A1=0 A2=1": "switching",
                      "A1=1 A2=0": "switching", "A1=1 A2=1": "held"}
    assert cell.classes == {"A1": "data", "A2": "data", "B1": "data", "Y": "output"}


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(cells.KitError, match="wp_inv_1"):
        cells.own_cell(sizing.own_cell("wp_inv_1"), tmp_path)


def test_unknown_own_cell():
    with pytest.raises(KeyError, match="wp_xor9"):
        sizing.own_cell("wp_xor9")


# ----------------------------------------------------------------------------
# Kit counterparts
# ----------------------------------------------------------------------------

def test_own_cell_needs_a_counterpart():
    with pytest.raises(TypeError, match="counterpart"):
        sizing.OwnCell("wp_xor9_1", ("A", "B"), "Y", "A^B", (), "two-input XOR")


@pytest.mark.parametrize("cell", sizing.OWN_CELLS, ids=lambda cell: cell.name)
def test_counterpart_has_the_same_pins_and_function(cell, kit_view):
    group = kits.cell_group(kit_view.library, cell.counterpart)
    pins = {kits.text_of(pin.args[0]): pin for pin in group.get_groups("pin")}
    inputs = [name for name, pin in pins.items() if kits.text_of(pin.get("direction")) == "input"]
    assert sorted(inputs) == sorted(cell.inputs)
    own = logic.parse(cell.function)
    kit = logic.parse(kits.text_of(pins[cell.output].get("function")))
    for levels in itertools.product((0, 1), repeat=len(cell.inputs)):
        level_map = dict(zip(cell.inputs, levels))
        assert own.value(level_map) == kit.value(level_map), f"{cell.counterpart} at {level_map}"
