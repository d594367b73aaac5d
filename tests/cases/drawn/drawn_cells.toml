# ----------------------------------------------------------------------------
# drawn_cells.toml : sign-off of the five drawn kit cells
# ----------------------------------------------------------------------------
# The library is the one that a run narrowed to tests/cases/drawn/cells.txt writes:
#   .venv/bin/python -m weighpins run --library kit --cell-list tests/cases/drawn/cells.txt
#   signoff run tests/cases/drawn/drawn_cells.toml
# Only signoff's own checks of kind models run here, because the pin capacitance rows of the kit limits
# need the bench of the nine listed kit cells.
name = "drawn_cells"
kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/scoped/kit+ad215d14b8e8/lib/tt_025C_1v80/kit_cells.lib"]

[library]
cells = [
    "sky130_fd_sc_hd__a31o_1",
    "sky130_fd_sc_hd__a21boi_1",
    "sky130_fd_sc_hd__a32o_2",
    "sky130_fd_sc_hd__o21ba_1",
    "sky130_fd_sc_hd__a311o_4",
]
