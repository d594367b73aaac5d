# ----------------------------------------------------------------------------
# test_kit_timing.py : kit timing report against hand counts
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from weighpins.cells import arcs
from weighpins.cells.logic import SideState
from weighpins.measure.nldm import CellTiming, EdgeTable
from weighpins.measure.refine import Grid
from weighpins.write import kit_timing
from weighpins.write.kit_timing import KitTimingError

CASES     = Path(__file__).parent / "cases" / "kit_timing"
TABLES    = CASES / "tables.csv"
REFERENCE = CASES / "reference.tt_025C_1v80.csv"
COMPARED  = CASES / "compared.tt_025C_1v80.csv"
CORNER    = "tt_025C_1v80"
HEADER    = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
INV_ROW   = "sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,0 0,{own},{kit}\n"
SLEWS     = [0.01e-9, 0.05e-9, 0.2e-9]
LOADS     = [0.5e-15, 2e-15]
INV_EDGES = "inv,A-Y,negative_unate,rise,7,7,1,85,0.4,yes\ninv,A-Y,negative_unate,fall,7,7,1,85,0.4,yes\n"


def near(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def entry(own, kit, table="cell_rise"):
    return {"cell": "inv", "arc": "A-Y", "timing_type": "combinational", "table": table,
            "index": (0, 0), "own_ps": own, "kit_ps": kit}


def write(path, text):
    path.write_text(text)
    return path


def report_tables(text):
    """{first column name: rows as {column: cell}} of each Markdown table of a report."""
    found, header = {}, None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if header is None:
            header = cells
            found[header[0]] = []
        elif set(line) - set("|-"):
            found[header[0]].append(dict(zip(header, cells, strict=True)))
    return found


def inv_report(tmp_path, entries):
    """Report tables of the inverter's two edges against (table, index, own_ps, kit_ps) entries."""
    tables = write(tmp_path / "tables.csv", ",".join(kit_timing.TABLE_COLUMNS) + "\n" + INV_EDGES)
    reference = write(tmp_path / "reference.csv", HEADER + "".join(
        f"inv,A-Y,combinational,{table},{index},{own},{kit}\n" for table, index, own, kit in entries))
    text = kit_timing.markdown(kit_timing.read_tables(tables), kit_timing.read_reference(reference), CORNER,
                               "test", "0" * 12)
    return report_tables(text)


def below_shares(found):
    overall = {row["entries"]: row["below kit (%)"] for row in found["entries"]}
    per_table = {row["edge"]: (row["delay below kit (%)"], row["transition below kit (%)"]) for row in found["cell"]}
    return overall, per_table


# ----------------------------------------------------------------------------
# Errors, medians and worst
# ----------------------------------------------------------------------------

def test_error_of_one_entry():
    assert kit_timing.error(110, 100) == near(0.10)
    assert kit_timing.percent(kit_timing.error(110, 100)) == "10.0"
    assert kit_timing.error(90, 120) == near(0.25)
    assert kit_timing.signed_error(90, 120) == near(-0.25)


@pytest.mark.parametrize("owns", [(102, 110, 95), (95, 110, 102)])
def test_median_and_worst_in_either_order(owns):
    count, median, worst = kit_timing.summary([entry(own, 100) for own in owns])
    assert count == 3
    assert median == near(0.05)
    assert worst == near(0.10)


def test_no_rows_give_no_summary():
    assert kit_timing.summary([]) is None


# ----------------------------------------------------------------------------
# Tables file
# ----------------------------------------------------------------------------

def test_tables_round_trip(hand_cell, tmp_path):
    mux = hand_cell("mux2i", ["A0", "A1", "S"], {"Y": "!((A0&!S) | (A1&S))"})
    select = [arc for arc in arcs.timing_arcs(mux) if arc.pin == "S" and arc.sense == "negative_unate"]
    assert len(select) == 1
    inverter = arcs.Arc("inv", "A", "Y", "negative_unate", (SideState("A", (), "switching"),), (False,))

    # the transients count each known point once a side state
    known = {(slew, load): (1e-11, 2e-11) for slew in SLEWS for load in LOADS}
    outcomes = {"inv": CellTiming(None, [EdgeTable(inverter, "rise", Grid(SLEWS, LOADS), rounds=1, worst=0.42,
                                                   passed=True, known=dict(known))]),
                "mux2i": CellTiming(None, [EdgeTable(select[0], "fall", Grid(SLEWS + [0.5e-9], LOADS), rounds=3,
                                                     worst=1.31, passed=False, known=dict(list(known.items())[:5]))])}
    path = kit_timing.write_tables(tmp_path / "tables.csv", outcomes)

    assert kit_timing.read_tables(path) == [
        {"cell": "inv", "arc": "A-Y", "sense": "negative_unate", "edge": "rise", "slews": 3, "loads": 2,
         "rounds": 1, "transients": 6, "centre_error": near(0.42), "written": True},
        {"cell": "mux2i", "arc": "S-Y@!A0&A1", "sense": "negative_unate", "edge": "fall", "slews": 4, "loads": 2,
         "rounds": 3, "transients": 5, "centre_error": near(1.31), "written": False}]


def test_passing_edge_of_a_missed_arc_is_not_written(tmp_path):
    inverter = arcs.Arc("inv", "A", "Y", "negative_unate", (SideState("A", (), "switching"),), (False,))
    known = {(slew, load): (1e-11, 2e-11) for slew in SLEWS for load in LOADS}
    tables = [EdgeTable(inverter, "rise", Grid(SLEWS, LOADS), rounds=3, worst=1.2, passed=False, known=dict(known)),
              EdgeTable(inverter, "fall", Grid(SLEWS, LOADS), rounds=1, worst=0.4, passed=True, known=dict(known))]
    path = kit_timing.write_tables(tmp_path / "tables.csv", {"inv": CellTiming(None, tables)})
    assert [(row["edge"], row["written"]) for row in kit_timing.read_tables(path)] == [("rise", False), ("fall", False)]


def test_arc_label_drops_spaces_of_the_condition():
    state = SideState("S", (("A0", 0), ("A1", 1)), "switching")
    arc = arcs.Arc("mux2i", "S", "Y", "negative_unate", (state,), (False,), (state,))
    assert kit_timing.arc_label(arc) == "S-Y@!A0&A1"


def test_missing_tables_file(tmp_path):
    with pytest.raises(KitTimingError, match=r"absent\.csv: cannot read"):
        kit_timing.read_tables(tmp_path / "absent.csv")


def test_tables_without_a_column(tmp_path):
    path = write(tmp_path / "tables.csv", "cell,arc,sense,edge,slews,loads,rounds,transients,written\n"
                                          "inv,A-Y,negative_unate,rise,7,7,1,85,yes\n")
    with pytest.raises(KitTimingError, match=r"tables\.csv:1: no column centre_error"):
        kit_timing.read_tables(path)


@pytest.mark.parametrize("row, problem", [
    ("inv,A-Y,negative_unate,rise,7,7,x,85,0.4,yes", "rounds 'x' is not a whole number"),
    ("inv,A-Y,negative_unate,rise,7,7,1,85,0.4z,yes", "centre_error '0.4z' is not a number"),
    ("inv,A-Y,negative_unate,rise,1,7,1,85,0.4,yes", "slews 1 is below 2"),
    ("inv,A-Y,negative_unate,up,7,7,1,85,0.4,yes", "edge 'up'"),
    ("inv,A-Y,negative_unate,rise,7,7,1,85,0.4,maybe", "written 'maybe'"),
    ("inv,A-Y,negative_unate,rise,7,7,1,0,0.4,yes", "transients 0 is below 1"),
])
def test_garbled_tables_row(tmp_path, row, problem):
    good = "inv,A-Y,negative_unate,fall,7,7,1,85,0.4,yes"
    path = write(tmp_path / "tables.csv", ",".join(kit_timing.TABLE_COLUMNS) + f"\n{good}\n{row}\n")
    with pytest.raises(KitTimingError, match=r"tables\.csv:3: ") as caught:
        kit_timing.read_tables(path)
    assert problem in str(caught.value)


# ----------------------------------------------------------------------------
# Reference file
# ----------------------------------------------------------------------------

def test_reference_rows_are_typed():
    rows = kit_timing.read_reference(REFERENCE)
    assert len(rows) == 8
    assert rows[1]["index"] == (0, 1)
    assert rows[1]["own_ps"] == near(95.0)
    assert rows[1]["kit_ps"] == near(100.0)


def test_missing_reference_file(tmp_path):
    with pytest.raises(KitTimingError, match=r"absent\.csv: cannot read"):
        kit_timing.read_reference(tmp_path / "absent.csv")


def test_reference_without_a_column(tmp_path):
    path = write(tmp_path / "reference.csv", "cell,arc,timing_type,table,index,own_ps\n"
                                             "inv,A-Y,combinational,cell_rise,0 0,110\n")
    with pytest.raises(KitTimingError, match=r"reference\.csv:1: no column kit_ps"):
        kit_timing.read_reference(path)


def test_garbled_reference_number(tmp_path):
    path = write(tmp_path / "reference.csv", HEADER + INV_ROW.format(own=110, kit=100) + INV_ROW.format(own="1l0", kit=100))
    with pytest.raises(KitTimingError, match=r"reference\.csv:3: own_ps '1l0' is not a number"):
        kit_timing.read_reference(path)


@pytest.mark.parametrize("kit", ["0", "-0.0"])
def test_kit_value_of_zero(tmp_path, kit):
    path = write(tmp_path / "reference.csv", HEADER + INV_ROW.format(own=110, kit=kit))
    with pytest.raises(KitTimingError, match=rf"reference\.csv:2: kit_ps {kit} of sky130_fd_sc_hd__inv_1 A-Y"):
        kit_timing.read_reference(path)


def test_negative_kit_value_is_taken_over_its_magnitude(tmp_path):
    # the kit's cell_fall of a21oi_2 B1 reads -15.08 ps at its slowest ramp and lightest load
    path = write(tmp_path / "reference.csv", HEADER + INV_ROW.format(own=-12, kit=-15))
    row = kit_timing.read_reference(path)[0]
    assert kit_timing.error(row["own_ps"], row["kit_ps"]) == near(0.2)
    assert kit_timing.signed_error(row["own_ps"], row["kit_ps"]) == near(0.2)
    assert kit_timing.signed_error(-18, -15) == near(-0.2)


def test_small_kit_value_is_kept(tmp_path):
    path = write(tmp_path / "reference.csv", HEADER + INV_ROW.format(own=0.002, kit=0.001))
    assert kit_timing.read_reference(path)[0]["kit_ps"] == near(0.001)


def test_empty_reference(tmp_path):
    path = write(tmp_path / "reference.csv", HEADER)
    with pytest.raises(KitTimingError, match=r"reference\.csv: no rows below the header"):
        kit_timing.read_reference(path)


def test_reference_arc_missing_from_tables(tmp_path):
    row = "sky130_fd_sc_hd__mux2i_1,S-Y@A0&!A1,combinational,cell_rise,0 0,110,100\n"
    path = write(tmp_path / "reference.csv", REFERENCE.read_text() + row)
    with pytest.raises(KitTimingError, match=r"reference\.csv:10: sky130_fd_sc_hd__mux2i_1 S-Y@A0&!A1 cell_rise"):
        kit_timing.markdown(kit_timing.read_tables(TABLES), kit_timing.read_reference(path), CORNER, "test", "0" * 12)


# ----------------------------------------------------------------------------
# Report and histograms
# ----------------------------------------------------------------------------

def test_main_writes_report_and_histograms(tmp_path, capsys):
    out, images = tmp_path / "kit_timing.md", tmp_path / "images"
    code = kit_timing.main(["--tables", str(TABLES), "--reference", str(COMPARED), "--corner", CORNER,
                            "--out", str(out), "--images", str(images), "--command", "make kit-timing"])
    assert code == 0

    text = out.read_text()
    assert text.startswith(f"# Kit cell timing at {CORNER}\n\nMade by `make kit-timing` at commit ")
    assert "| delays and transitions | 9 | 10.0 | 33.3 |" in text
    assert "| delays | 5 | 10.0 | 60.0 |" in text
    assert "| transitions | 4 | 10.0 | 0.0 |" in text
    assert ("| sky130_fd_sc_hd__inv_1 | `A-Y` | rise | negative_unate | 7 x 7 | 1 | 85 | 0.42 | yes | 3 | 5.0 | 33.3 | "
            "10.0 | 12.5 | 0.0 | 25.0 |") in text
    assert ("| sky130_fd_sc_hd__mux2i_1 | `S-Y@!A0&A1` | fall | negative_unate | 7 x 9 | 3 | 110 | 0.70 | yes | 1 | 20.0 | "
            "100.0 | 20.0 | 20.0 | 0.0 | 20.0 |") in text
    assert "| 9 x 9 | 3 | 160 | 1.31 | no | not compared | - | - | - | - | - | - |" in text

    assert sorted(path.name for path in images.iterdir()) == [f"kit_timing_{CORNER}_combinational_delay.png",
                                                              f"kit_timing_{CORNER}_combinational_transition.png"]
    assert str(out) in capsys.readouterr().out


# 3 of 4 delays and 1 of 4 transitions below, with the rise transition's 40 ps equal to the kit's
HAND = [("cell_rise", "0 0", 90, 100), ("cell_rise", "0 1", 95, 100),
        ("cell_fall", "0 0", 80, 100), ("cell_fall", "0 1", 120, 100),
        ("rise_transition", "0 0", 40, 40), ("rise_transition", "0 1", 50, 40),
        ("fall_transition", "0 0", 20, 30), ("fall_transition", "0 1", 33, 30)]


@pytest.mark.parametrize("swapped, overall, per_table", [
    (False, {"delays and transitions": "50.0", "delays": "75.0", "transitions": "25.0"},
     {"rise": ("100.0", "0.0"), "fall": ("50.0", "50.0")}),
    (True, {"delays and transitions": "37.5", "delays": "25.0", "transitions": "50.0"},
     {"rise": ("0.0", "50.0"), "fall": ("50.0", "50.0")}),
])
def test_share_below_the_kit_by_hand(tmp_path, swapped, overall, per_table):
    entries = [(table, index, kit, own) if swapped else (table, index, own, kit) for table, index, own, kit in HAND]
    assert below_shares(inv_report(tmp_path, entries)) == (overall, per_table)


FLOP_EDGES = "flop,CLK-Q,non_unate,rise,7,7,0,85,0.8,yes\nflop,CLK-Q,non_unate,fall,7,7,0,85,0.8,yes\n"


@pytest.mark.parametrize("owns", [(70, 110), (110, 70)])
def test_errors_by_arc_type(tmp_path, owns):
    # the flop's two delays lie 30 % and 10 % off the kit, its transitions 20 % above and 5 % below
    entries = [("combinational", "inv,A-Y", "cell_rise", 105, 100), ("combinational", "inv,A-Y", "rise_transition", 40, 40),
               ("rising_edge", "flop,CLK-Q", "cell_rise", owns[0], 100), ("rising_edge", "flop,CLK-Q", "cell_fall", owns[1], 100),
               ("rising_edge", "flop,CLK-Q", "rise_transition", 60, 50), ("rising_edge", "flop,CLK-Q", "fall_transition", 38, 40)]
    inverter_rise = INV_EDGES.splitlines(keepends=True)[0]
    tables = write(tmp_path / "tables.csv", ",".join(kit_timing.TABLE_COLUMNS) + "\n" + inverter_rise + FLOP_EDGES)
    reference = write(tmp_path / "reference.csv", HEADER + "".join(
        f"{arc},{kind},{table},0 0,{own},{kit}\n" for kind, arc, table, own, kit in entries))
    text = kit_timing.markdown(kit_timing.read_tables(tables), kit_timing.read_reference(reference), CORNER,
                               "test", "0" * 12)
    found = {(row["timing type"], row["entries"]): (row["count"], row["median error (%)"], row["worst error (%)"],
                                                    row["below kit (%)"])
             for row in report_tables(text)["timing type"]}
    assert found == {("combinational", "delays"): ("1", "5.0", "5.0", "0.0"),
                     ("combinational", "transitions"): ("1", "0.0", "0.0", "0.0"),
                     ("rising_edge", "delays"): ("2", "20.0", "30.0", "50.0"),
                     ("rising_edge", "transitions"): ("2", "12.5", "20.0", "50.0")}


def test_negative_kit_delay_is_compared_by_sign(tmp_path):
    # own -20 ps lies below the kit's -10 ps though its magnitude is larger
    entries = [("cell_rise", "0 0", -20, -10), ("cell_fall", "0 0", -10, -20),
               ("rise_transition", "0 0", 30, 30), ("fall_transition", "0 0", 30, 30)]
    overall, per_table = below_shares(inv_report(tmp_path, entries))
    assert per_table == {"rise": ("100.0", "0.0"), "fall": ("0.0", "0.0")}
    assert overall == {"delays and transitions": "25.0", "delays": "50.0", "transitions": "0.0"}


@pytest.mark.parametrize("written, reference, missing", [
    ("no", REFERENCE, ["S-Y@!A0&A1 fall_transition"]),
    ("yes", COMPARED, ["S-Y@!A0&A1 cell_rise", "S-Y@!A0&A1 rise_transition"]),
])
def test_written_table_not_compared_fails(tmp_path, capsys, written, reference, missing):
    tables = write(tmp_path / "tables.csv", TABLES.read_text().replace("1.31,no", f"1.31,{written}"))
    out = tmp_path / "kit_timing.md"
    code = kit_timing.main(["--tables", str(tables), "--reference", str(reference), "--corner", CORNER,
                            "--out", str(out), "--images", str(tmp_path)])
    assert code == 1
    error = capsys.readouterr().err
    assert "never compared" in error
    assert all(f"sky130_fd_sc_hd__mux2i_1 {table}" in error for table in missing)
    assert not out.exists()


def test_histograms_one_file_a_class(tmp_path):
    rows = [entry(110, 100), entry(90, 100, "fall_transition"),
            {**entry(120, 100), "timing_type": "three_state_enable"}]
    written = kit_timing.histograms(rows, tmp_path, CORNER)
    assert [path.name for path in written] == [f"kit_timing_{CORNER}_combinational_delay.png",
                                               f"kit_timing_{CORNER}_combinational_transition.png",
                                               f"kit_timing_{CORNER}_three_state_enable_delay.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in written)
    assert not list(tmp_path.glob(".*.tmp"))


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    code = kit_timing.main(["--tables", str(tmp_path / "absent.csv"), "--reference", str(REFERENCE), "--corner", CORNER,
                            "--out", str(tmp_path / "kit_timing.md"), "--images", str(tmp_path)])
    assert code == 1
    assert "absent.csv: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "kit_timing.md").exists()


# ----------------------------------------------------------------------------
# Corner and output paths
# ----------------------------------------------------------------------------

def run_main(tmp_path, tables=TABLES, reference=COMPARED, corner=CORNER, out=None, images=None):
    out = out or tmp_path / "kit_timing.md"
    images = images or tmp_path / "images"
    return kit_timing.main(["--tables", str(tables), "--reference", str(reference), "--corner", corner,
                            "--out", str(out), "--images", str(images)])


def one_error_line(capsys):
    captured = capsys.readouterr()
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert "wrote" not in captured.out
    return lines[0]


@pytest.mark.parametrize("corner, message", [
    ("nokit", "corner 'nokit' is not named as the kit's Liberty files end"),
    ("tt_099C_1v80", "corner tt_099C_1v80 is not on this machine for kit sky130_fd_sc_hd: no file "),
])
def test_main_refuses_a_corner_without_kit_liberty(tmp_path, capsys, corner, message):
    assert run_main(tmp_path, corner=corner) == 1
    assert message in one_error_line(capsys)
    assert sorted(tmp_path.iterdir()) == []


def test_main_refuses_a_reference_of_another_corner(tmp_path, capsys):
    reference = write(tmp_path / "reference.tt_100C_1v80.csv", COMPARED.read_text())
    assert run_main(tmp_path, reference=reference) == 1
    assert one_error_line(capsys) == (f"kit_timing: {reference} is of corner tt_100C_1v80, and the report is "
                                      f"of corner {CORNER}")
    assert sorted(tmp_path.iterdir()) == [reference]


def test_main_refuses_tables_of_another_corner(tmp_path, capsys):
    (tmp_path / "tt_100C_1v80").mkdir()
    tables = write(tmp_path / "tt_100C_1v80" / "kit_cells.tables.csv", TABLES.read_text())
    assert run_main(tmp_path, tables=tables) == 1
    assert one_error_line(capsys) == (f"kit_timing: {tables} is of corner tt_100C_1v80, and the report is "
                                      f"of corner {CORNER}")
    assert sorted(tmp_path.iterdir()) == [tmp_path / "tt_100C_1v80"]


def test_main_takes_files_of_its_own_corner(tmp_path):
    (tmp_path / CORNER).mkdir()
    tables = write(tmp_path / CORNER / "kit_cells.tables.csv", TABLES.read_text())
    reference = write(tmp_path / f"reference.{CORNER}.csv", COMPARED.read_text())
    assert run_main(tmp_path, tables=tables, reference=reference) == 0


@pytest.mark.parametrize("case", ["images a file", "images below a file", "out a folder", "out below a file"])
def test_main_replaces_nothing_when_an_output_cannot_be_written(tmp_path, capsys, case):
    out = write(tmp_path / "kit_timing.md", "the report of an earlier run\n")
    plain = write(tmp_path / "plain.png", "not a folder\n")
    images = tmp_path / "images"
    if case == "images a file":
        images, named = plain, f"--images {plain} is not a folder"
    elif case == "images below a file":
        images, named = plain / "images", f"--images {plain / 'images'} cannot be made, as {plain} is not a folder"
    elif case == "out a folder":
        out, named = tmp_path / "report", f"--out {tmp_path / 'report'} is a folder"
        out.mkdir()
    else:
        out, named = plain / "kit_timing.md", f"--out {plain / 'kit_timing.md'} cannot be written, as {plain} is not a folder"
    before = {path: path.read_bytes() for path in tmp_path.iterdir() if path.is_file()}

    assert run_main(tmp_path, out=out, images=images) == 1
    assert one_error_line(capsys) == f"kit_timing: {named}"
    assert {path: path.read_bytes() for path in tmp_path.iterdir() if path.is_file()} == before
    assert not images.exists() or images == plain
