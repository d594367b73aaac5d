# ----------------------------------------------------------------------------
# cell_list.py : cell list files and kit Liberty cell names
# ----------------------------------------------------------------------------

import re
from pathlib import Path


class CellListError(ValueError):
    pass


DEFAULT = Path(__file__).with_name("default_cells.txt")

CELL_NAME  = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
CELL_GROUP = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([^"\s()]+)"?[ \t]*\)', re.MULTILINE)


# ----------------------------------------------------------------------------
# Liberty cell names
# ----------------------------------------------------------------------------

_LIBERTY_CELLS = {}


def liberty_cells(path):
    """Cell names of a Liberty file in file order, found without a full parse."""
    key = str(Path(path).resolve())
    if key not in _LIBERTY_CELLS:
        try:
            text = Path(path).read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            cause = getattr(error, "strerror", None) or str(error)
            raise CellListError(f"cannot read Liberty {path}: {cause}") from None

        names = CELL_GROUP.findall(text)
        if not names:
            raise CellListError(f"Liberty {path} has no cell group")
        _LIBERTY_CELLS[key] = tuple(names)
    return list(_LIBERTY_CELLS[key])


# ----------------------------------------------------------------------------
# Cell list files
# ----------------------------------------------------------------------------

def read(path, kit_cells, own_cells):
    """Names of a cell list file in file order, each a kit or an own cell. With kit_cells None, every name that is
    no own cell is taken for a kit cell, to be checked against the kit later."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        cause = getattr(error, "strerror", None) or str(error)
        raise CellListError(f"cannot read cell list {path}: {cause}") from None

    kit_cells = None if kit_cells is None else set(kit_cells)
    own_cells = set(own_cells)
    first_line = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not CELL_NAME.fullmatch(text):
            raise CellListError(f"{path} line {number}: '{text}' is not one cell name")
        if text in first_line:
            raise CellListError(f"{path} line {number}: {text} is listed again (first on line {first_line[text]})")
        if kit_cells is not None and text not in kit_cells and text not in own_cells:
            raise CellListError(f"{path} line {number}: {text} is neither a cell of the kit's Liberty nor an own cell")
        first_line[text] = number

    if not first_line:
        raise CellListError(f"{path} lists no cell")
    return list(first_line)


def split(names, own_cells):
    own_cells = set(own_cells)
    parts = {"kit": [], "own": []}
    for name in names:
        parts["own" if name in own_cells else "kit"].append(name)
    return parts


# ----------------------------------------------------------------------------
# CI sample
# ----------------------------------------------------------------------------

# The sample takes the pin capacitance of every cell of the default list and every own timing table, but
# only the arc below of each combinational kit cell.
SAMPLE_CELLS = read(DEFAULT, None, ())
SAMPLE_ARCS = {
    "sky130_fd_sc_hd__a21oi_2": ("A1", "Y"),
    "sky130_fd_sc_hd__mux2i_1": ("S", "Y"),
    "sky130_fd_sc_hd__fa_1":    ("CIN", "COUT"),
    "sky130_fd_sc_hd__nor3_4":  ("A", "Y"),
    "sky130_fd_sc_hd__ebufn_4": ("A", "Z"),
    "sky130_fd_sc_hd__inv_1":   ("A", "Y"),
    "sky130_fd_sc_hd__buf_1":   ("A", "X"),
    "sky130_fd_sc_hd__nand2_1": ("A", "Y"),
}
