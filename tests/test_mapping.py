# ----------------------------------------------------------------------------
# test_mapping.py : small design mapped with each written library
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from weighpins.kit import pdk as kits
from weighpins.bench.mapping import check_netlist, map_design, MappingError, prove
from weighpins import cli, flow

ROOT      = Path(__file__).resolve().parent.parent
BUILD     = ROOT / "build"
CASES     = Path(__file__).parent / "cases"
CORNER    = kits.CORNERS[0]
FOUR      = {"wp_inv_1", "wp_buf_1", "wp_nand2_1", "wp_nor2_1"}


# ----------------------------------------------------------------------------
# Written libraries
# ----------------------------------------------------------------------------

def written_library(file_name, options=()):
    """A library written by weighpins liberty into the repository's build folder, whose cache serves it."""
    argv = ["liberty", "--build", str(BUILD), "--corner", CORNER, *options]
    try:
        code = cli.main(argv)
    except SystemExit as stop:
        pytest.fail(f"weighpins {' '.join(argv)} was refused by the command line (exit {stop.code}), "
                    f"so {file_name} cannot be built")
    assert code == 0, f"weighpins {' '.join(argv)} exited with {code}"
    scope = "sample" if "--sample" in options else "lib"
    path = BUILD / "scoped" / file_name.split("_")[0] / scope / CORNER / file_name
    assert path.is_file(), f"weighpins {' '.join(argv)} wrote no {path}"
    return path


def assert_mapped(result, cells):
    assert result.proved
    assert result.cells, "no cell in the mapped netlist"
    assert set(result.cells) <= cells, f"cells outside the library: {set(result.cells) - cells}"
    assert all(count > 0 for count in result.cells.values())
    print(f"{result.liberty.name}: " + ", ".join(f"{name} x{count}" for name, count in result.cells.items()))


def test_kit_library_maps(tmp_path):
    path = written_library("kit_cells.lib", ["--sample", "--library", "kit"])
    assert_mapped(map_design(path, tmp_path), set(flow.KIT_CELLS))


def test_own_library_maps(tmp_path):
    path = written_library("own_cells.lib", ["--sample", "--library", "own"])
    assert_mapped(map_design(path, tmp_path), set(flow.OWN_CELLS))


# ----------------------------------------------------------------------------
# Mapping and proof on a case library
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def four_cells(tmp_path_factory):
    return map_design(CASES / "four_cells.lib", tmp_path_factory.mktemp("four_cells"))


def test_case_library_maps(four_cells):
    assert_mapped(four_cells, FOUR)
    assert "wp_inv_1" in four_cells.cells
    assert all(log.is_file() for log in four_cells.logs)


def test_changed_cell_fails_proof(four_cells, tmp_path):
    text = four_cells.netlist.read_text()
    at = text.index("  wp_nand2_1 ")
    broken = tmp_path / "broken.v"
    broken.write_text(text[:at] + text[at:].replace("wp_nand2_1", "wp_nor2_1", 1))
    with pytest.raises(MappingError, match="failed") as caught:
        prove(CASES / "four_cells.lib", broken, tmp_path)
    assert "proof did fail" in str(caught.value)
    assert str(tmp_path / "equiv.log") in str(caught.value)


def test_unknown_cell_fails_proof(four_cells, tmp_path):
    text = four_cells.netlist.read_text()
    at = text.index("  wp_nand2_1 ")
    broken = tmp_path / "unknown.v"
    broken.write_text(text[:at] + text[at:].replace("wp_nand2_1", "wp_and2_1", 1))
    with pytest.raises(MappingError, match="wp_and2_1"):
        prove(CASES / "four_cells.lib", broken, tmp_path)


# ----------------------------------------------------------------------------
# Libraries that ABC cannot map
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, missing, present", [
    ("no_buffer.lib",    "no buffer",            "no inverter"),
    ("no_inverter.lib",  "no inverter",          "no buffer"),
    ("no_two_input.lib", "no two-input AND or OR", "no buffer"),
])
def test_library_is_refused(case, missing, present, tmp_path):
    path = CASES / case
    with pytest.raises(MappingError) as caught:
        map_design(path, tmp_path / "out")
    text = str(caught.value)
    assert str(path) in text
    assert missing in text
    assert present not in text
    assert not (tmp_path / "out").exists(), "Yosys ran on a library that was refused"


def test_three_state_buffer_is_not_a_buffer(tmp_path):
    text = (CASES / "four_cells.lib").read_text()
    cell = text.index('cell ("wp_buf_1")')
    output = text.index('    pin ("X") {', cell)
    enable = ('    pin ("EN") {\n      direction : "input";\n      capacitance : 0.0019;\n    }\n')
    text = text[:output] + enable + text[output:].replace('function : "A";', 'function : "A";\n      three_state : "!EN";', 1)
    path = tmp_path / "three_state.lib"
    path.write_text(text)
    with pytest.raises(MappingError, match="no buffer"):
        map_design(path, tmp_path / "out")


@pytest.mark.parametrize("text, message", [
    (None,                         "cannot read"),
    ("library (wp_cut) {\n  cell (", "cannot parse"),
    ("library (wp_empty) {\n}\n",  "no cell"),
])
def test_bad_liberty_is_refused(text, message, tmp_path):
    path = tmp_path / "bad.lib"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MappingError, match=message) as caught:
        map_design(path, tmp_path / "out")
    assert str(path) in str(caught.value)


# ----------------------------------------------------------------------------
# Mapped netlist check
# ----------------------------------------------------------------------------

NETLIST = """/* Generated by Yosys */
module adder_compare(a, b, y);
  input [1:0] a;
  wire [1:0] a;
  input [1:0] b;
  output y;
  wire _0_;
  wire _1_;
  wp_nand2_1 _2_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_0_)
  );
  wp_inv_1 _3_ (
    .A(_0_),
    .Y(_1_)
  );
  wp_inv_1 _4_ (
    .A(a[1]),
    .Y(y)
  );
  assign _5_ = 1'h0;
  assign z = _1_;
endmodule
"""


def test_netlist_cells_counted():
    assert check_netlist(NETLIST, FOUR) == {"wp_inv_1": 2, "wp_nand2_1": 1}


def test_internal_cell_is_refused():
    text = NETLIST.replace("  assign z = _1_;", "  \\$_AND_ _6_ (\n    .A(a[1]),\n    .B(b[1]),\n    .Y(z)\n  );")
    with pytest.raises(MappingError, match=r"internal cells \$_AND_ x1"):
        check_netlist(text, FOUR, "mapped.v")


def test_expression_is_refused():
    text = NETLIST.replace("assign z = _1_;", "assign z = a[1] & b[1];")
    with pytest.raises(MappingError, match="expressions"):
        check_netlist(text, FOUR)


def test_unknown_module_is_refused():
    text = NETLIST.replace("wp_nand2_1 _2_", "sky130_fd_sc_hd__nand2_1 _2_")
    with pytest.raises(MappingError, match="not in the library sky130_fd_sc_hd__nand2_1 x1"):
        check_netlist(text, FOUR)


def test_netlist_without_cells_is_refused():
    text = "module adder_compare(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"
    with pytest.raises(MappingError, match="no library cell"):
        check_netlist(text, FOUR)


# ----------------------------------------------------------------------------
# Tool failures and the command line
# ----------------------------------------------------------------------------

def test_missing_yosys(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_design(CASES / "four_cells.lib", tmp_path / "out")


def test_timeout(tmp_path):
    with pytest.raises(MappingError, match="did not finish within") as caught:
        map_design(CASES / "four_cells.lib", tmp_path, timeout=0.001)
    assert str(tmp_path / "map.log") in str(caught.value)


def test_command_line_exit_code(tmp_path):
    path = CASES / "no_buffer.lib"
    done = subprocess.run([sys.executable, "-m", "weighpins.bench.mapping", str(path), str(tmp_path)],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode == 1
    assert str(path) in done.stderr and "no buffer" in done.stderr
    assert not done.stdout
