# ----------------------------------------------------------------------------
# test_fo4.py : inverter into four NAND2 pins, OpenSTA against ngspice
# ----------------------------------------------------------------------------

import hashlib
import re
import time
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from weighpins.kit import pdk as kits
from weighpins.spice.pool import Failure, Job, Result
from weighpins.measure.table import Table
from weighpins.bench import fo4, timed
from weighpins.bench.fo4 import BenchLibrary, CaseResult, CASES, Fo4Error
from weighpins.bench.timed import TimedError

ROOT      = Path(__file__).resolve().parent.parent
FOLDER    = Path(__file__).parent / "cases" / "fo4"
REPORT    = FOLDER / "sta_report.txt"
CORNER    = "tt_025C_1v80"              # of the hand values below
COMMITTED = ROOT / "liberty" / CORNER / "own_cells.lib"
NS        = 1e-9
PS        = 1e-12
PF        = 1e-12

DIRECT, SHAPED, FAST, SLOW = CASES


def result(case, edge, sta_ps, spice_ps):
    return CaseResult(case, edge, sta_ps * PS, spice_ps * PS)


# ----------------------------------------------------------------------------
# Error ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sta, spice, expected", [
    (105.01, 100.0, 1.002),         # 5 % side, OpenSTA above ngspice, just past
    (94.99,  100.0, 1.002),         # OpenSTA below, just past
    (104.99, 100.0, 0.998),         # just inside
    (95.01,  100.0, 0.998),
    (32.01,  30.0,  1.005),         # 2 ps floor side, above and below, just past
    (27.99,  30.0,  1.005),
    (31.99,  30.0,  0.995),
    (28.01,  30.0,  0.995),
    (41.01,  39.0,  1.005),         # just under the knee at 40 ps the floor holds
    (43.06,  41.0,  2.06 / 2.05),   # just over it 5 % holds
    (38.96,  41.0,  2.04 / 2.05),
])
def test_error_ratio(sta, spice, expected):
    assert fo4.error_ratio(sta * PS, spice * PS) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("spice", [0.0, -5 * PS])
def test_error_ratio_needs_a_positive_delay(spice):
    with pytest.raises(Fo4Error, match="not positive"):
        fo4.error_ratio(100 * PS, spice)


# ----------------------------------------------------------------------------
# Figure and scored misses
# ----------------------------------------------------------------------------

def test_figure_takes_gated_cases_only():
    results = [result(DIRECT, "rise", 102, 100), result(FAST, "rise", 80, 60), result(SLOW, "fall", 300, 200)]
    assert fo4.figure(results) == pytest.approx(0.4)


@pytest.mark.parametrize("order", [1, -1])
def test_figure_is_the_largest_in_either_order(order):
    results = [result(DIRECT, "fall", 103, 100), result(SHAPED, "rise", 105.01, 100)][::order]
    assert fo4.figure(results) == pytest.approx(1.002)


def test_figure_needs_a_gated_case():
    with pytest.raises(Fo4Error, match="no gated case"):
        fo4.figure([result(FAST, "rise", 80, 60)])


def test_scored_misses_past_one_only():
    results = [result(FAST, "rise", 32.01, 30), result(FAST, "fall", 31.99, 30), result(SLOW, "rise", 210.05, 200),
               result(DIRECT, "rise", 200, 100)]
    assert fo4.scored_misses(results) == [
        "scored miss: 0.02 ns direct, Y rise, error ratio 1.005 (OpenSTA 32.01 ps, ngspice 30.00 ps)",
        "scored miss: 0.5 ns direct, Y rise, error ratio 1.005 (OpenSTA 210.05 ps, ngspice 200.00 ps)"]


def test_table_and_markdown():
    results = [result(DIRECT, "rise", 101.77, 98.13), result(FAST, "fall", 57.78, 57.19)]
    rows = fo4.table(results)
    assert rows[1].split() == ["0.1", "direct", "Y", "rise", "101.77", "98.13", "0.742", "gated"]
    assert rows[2].split() == ["0.02", "direct", "Y", "fall", "57.78", "57.19", "0.206", "scored"]
    lines = fo4.markdown(results)
    assert lines[0].startswith("Each row below") and lines[1] == ""
    assert lines[2] == "| Slew (ns) | Drive | u1 output | OpenSTA (ps) | ngspice (ps) | Error ratio | Use |"
    assert lines[4] == "| 0.1 | direct | rise | 101.8 | 98.1 | 0.74 | gated |"
    assert lines[5] == "| 0.02 | direct | fall | 57.8 | 57.2 | 0.21 | scored |"


# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

def log_of(skip=(), replace=None):
    lines = []
    for index in range(len(CASES)):
        lines.append(f"WP_TRAN fo4 {index}")
        for edge in fo4.EDGES:
            value = f"{50 + 10 * index + (5 if edge == 'rise' else 0)}E-12"
            if (index, edge) in skip:
                continue
            if replace and (index, edge) == replace[0]:
                value = replace[1]
            lines.append(f"WP_DELAY fo4 {index} {edge} {value}")
        lines.append(f"WP_STATE fo4 {index}")
    return "\n".join(lines + ["WP_DONE"]) + "\n"


def outcome(log):
    return Result(Job("fo4", "", []), {}, log, False)


def test_gathered_delays():
    delays = fo4.gather(outcome(log_of()))
    assert len(delays) == 8
    assert delays[SHAPED, "rise"] == pytest.approx(65 * PS, abs=0)
    assert delays[SLOW, "fall"] == pytest.approx(80 * PS, abs=0)


@pytest.mark.parametrize("log, message", [
    ("",                                     r"case 0\.1 ns direct, Y rise: ngspice gave no delay"),
    (log_of(skip={(2, "fall")}),             r"^case 0\.02 ns direct, Y fall: ngspice gave no delay$"),
    (log_of(replace=((1, "fall"), "6.1E-1x")), r"case 0\.1 ns shaped, Y fall: cannot read the ngspice line"),
    (log_of(replace=((3, "rise"), "none")),  r"^case 0\.5 ns direct, Y rise: u1/A or u1/Y does not cross 50% of VDD$"),
    (log_of() + "WP_DELAY fo4 -1 rise 5E-11\n",  r"^cannot read the ngspice line 'WP_DELAY fo4 -1 rise 5E-11'$"),
    (log_of() + "WP_DELAY fo4 4 rise 5E-11\n",   r"^cannot read the ngspice line 'WP_DELAY fo4 4 rise 5E-11'$"),
    (log_of() + "WP_DELAY fo4 inf rise 5E-11\n", r"^cannot read the ngspice line 'WP_DELAY fo4 inf rise 5E-11'$"),
    (log_of() + "WP_DELAY fo4 0 rise\n",         r"^case 0\.1 ns direct: cannot read the ngspice line"),
])
def test_short_or_garbled_log_fails(log, message):
    with pytest.raises(Fo4Error, match=message):
        fo4.gather(outcome(log))


def test_failed_deck_fails():
    with pytest.raises(Fo4Error, match="ngspice exited with 1"):
        fo4.gather(Failure(Job("fo4", "", []), "fo4 (4 cases): ngspice exited with 1"))


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

def test_report_delays():
    delays = fo4.read_report(REPORT, NS)
    assert len(delays) == 8
    assert delays[DIRECT, "rise"] == pytest.approx(101.773 * PS, rel=1e-9, abs=0)
    assert delays[DIRECT, "fall"] == pytest.approx(87.444 * PS, rel=1e-9, abs=0)
    assert delays[SHAPED, "rise"] == pytest.approx(74.097 * PS, rel=1e-9, abs=0)
    assert delays[SLOW, "fall"] == pytest.approx(172.914 * PS, rel=1e-9, abs=0)


def block_removed(text, mark):
    start = text.index(mark)
    end = text.find("WP_ARC", start + 1)
    return text[:start] + (text[end:] if end >= 0 else "")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Delay = 0.087444\n", ""),
     r"case 0\.1 ns direct, u1/Y fall: OpenSTA gave no delay"),
    (lambda text: text.replace("Slew = 0.030150\n", ""),
     r"case 0\.1 ns shaped, u0/Y fall: OpenSTA gave no slew"),
    (lambda text: block_removed(text, "WP_ARC 0.5ns_direct u1"),
     r"case 0\.5 ns direct, Y rise: no delay of u1; case 0\.5 ns direct, Y fall: no delay of u1$"),
    (lambda text: block_removed(text, "WP_ARC 0.1ns_shaped u0"),
     r"case 0\.1 ns shaped, Y rise: no slew of u0 Y fall"),
    (lambda text: "",
     r"case 0\.1 ns direct, Y rise: no delay of u1"),
])
def test_report_with_a_line_missing_fails(change, message, tmp_path):
    report = tmp_path / "sta_report.txt"
    report.write_text(change(REPORT.read_text()))
    with pytest.raises(Fo4Error, match=message) as caught:
        fo4.read_report(report, NS)
    assert str(report) in str(caught.value)


def test_shaped_input_slew_must_come_from_u0(tmp_path):
    # the port's slew in place of u0's, as if u1 were driven straight from the port
    text = REPORT.read_text()
    start = text.index("WP_ARC 0.1ns_shaped u1")
    end = text.index("WP_ARC", start + 1)
    report = tmp_path / "sta_report.txt"
    report.write_text(text[:start] + text[start:end].replace("input_net_transition = 0.030150",
                                                             "input_net_transition = 0.100000") + text[end:])
    with pytest.raises(Fo4Error, match=r"case 0\.1 ns shaped, Y rise: u1 input slew 0\.1 is not the u0 output "
                                       r"slew 0\.03015"):
        fo4.read_report(report, NS)


def test_direct_input_slew_must_be_the_port_slew(tmp_path):
    report = tmp_path / "sta_report.txt"
    report.write_text(REPORT.read_text().replace("input_net_transition = 0.020000", "input_net_transition = 0.020002"))
    with pytest.raises(Fo4Error, match=r"case 0\.02 ns direct, Y fall: u1 input slew 0\.020002 is not the port slew"):
        fo4.read_report(report, NS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(Fo4Error, match=r"cannot read OpenSTA report .*sta_report\.txt"):
        fo4.read_report(tmp_path / "sta_report.txt", NS)


def test_sta_error_fails(tmp_path):
    text = COMMITTED.read_text()
    start = text.index('cell ("wp_nand2_1")')
    end = text.index("  cell (", start + 1)
    library = tmp_path / "no_nand2.lib"
    library.write_text(text[:start] + text[end:])
    with pytest.raises(Fo4Error, match="OpenSTA on .* said: .*wp_nand2_1"):
        fo4.run_sta(BenchLibrary(library, NS, PF, 0.6, fo4.read_library(COMMITTED).conditions), tmp_path / "sta")


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def test_committed_library_is_taken():
    library = fo4.read_library(COMMITTED)
    assert (library.time_unit, library.capacitance_unit) == (pytest.approx(NS, abs=0), pytest.approx(PF, abs=0))
    assert library.slew_span == pytest.approx(0.6)


def edited(tmp_path, old, new):
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "own_cells.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 10.0;",
     "slew_lower_threshold_pct_rise is 10.0"),
    ("slew_upper_threshold_pct_fall : 80.0;\n", "", "states no slew_upper_threshold_pct_fall"),
    ("slew_derate_from_library : 1.0;", "slew_derate_from_library : 0.5;", "slew_derate_from_library is 0.5"),
    ('cell ("wp_nand2_1")', 'cell ("wp_nand2_2")', "has no timed cell wp_nand2_1"),
    ('function : "!A";', 'function : "A";', "cell wp_inv_1 does not invert A"),
])
def test_unfit_library_is_refused(tmp_path, old, new, message):
    with pytest.raises(Fo4Error, match=message) as caught:
        fo4.read_library(edited(tmp_path, old, new))
    assert str(tmp_path / "own_cells.lib") in str(caught.value)


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(Fo4Error, match=r"cannot read Liberty .*none\.lib"):
        fo4.read_library(tmp_path / "none.lib")


# ----------------------------------------------------------------------------
# Netlists and deck
# ----------------------------------------------------------------------------

def test_verilog_nets():
    direct = fo4.verilog("direct")
    shaped = fo4.verilog("shaped")
    assert "module fo4_direct (a, y2, y3, y4, y5);" in direct and " u0 " not in direct
    assert "wp_inv_1 u1 (.A(a), .Y(n1));" in direct
    assert "wp_inv_1 u0 (.A(a), .Y(n0));" in shaped and "wp_inv_1 u1 (.A(n0), .Y(n1));" in shaped
    for text in (direct, shaped):
        assert text.count("(.A(n1), .B(1'b1), .Y(y") == 4


def test_deck_holds_both_nets_and_every_case(kit_view):
    library = fo4.read_library(COMMITTED)
    job = fo4.deck(library, ROOT / "cells", kits.parse_corner(CORNER), kit_view.kit)
    assert (job.transients, job.states) == (4, 4)
    text = job.deck
    assert text.startswith("* weighpins fo4: wp_inv_1 u1 into 4 wp_nand2_1 A pins at tt_025C_1v80\n")
    assert re.search(r"(?m)^\* models [0-9a-f]{64}$", text)
    subckts = [kits.subcircuit(ROOT / "cells" / f"{cell}.spice", cell)[1] for cell in ("wp_inv_1", "wp_nand2_1")]
    assert f"* cells {hashlib.sha256(''.join(subckts).encode()).hexdigest()}\n" in text
    assert f"\n{subckts[0].strip()}\n\n{subckts[1].strip()}\n" in text
    assert ".include" not in text and str(ROOT) not in text
    assert "compose fulls values 1.66666667e-10 1.66666667e-10 3.33333333e-11 8.33333333e-10" in text
    assert "compose drives values 1 0 1 1" in text
    assert "Xu0_shaped a_shaped in_shaped vpwr 0 wp_inv_1" in text
    assert "Xu1_direct in_direct y_direct vpwr 0 wp_inv_1" in text
    assert "Xu2_direct y_direct vpwr z2_direct vpwr 0 wp_nand2_1" in text
    assert len(re.findall(r"(?m)^C\d_\w+ z\d_\w+ 0 5e-15$", text)) == 8
    assert "fall=1 td=$&rise_from targ u1_out val=0.9 rise=1" in text


def test_deck_needs_cell_netlists(tmp_path, kit_view):
    library = fo4.read_library(COMMITTED)
    with pytest.raises(TimedError, match=r"no netlist for cell wp_inv_1: cannot read .*wp_inv_1\.spice"):
        fo4.deck(library, tmp_path, kits.parse_corner(CORNER), kit_view.kit)


def test_garbled_cell_netlist_is_refused(tmp_path):
    (tmp_path / "wp_inv_1.spice").write_text(".subckt wp_nand2_1 A B Y VPWR VGND\n.ends\n")
    with pytest.raises(TimedError, match=re.escape(str(tmp_path / "wp_inv_1.spice"))):
        timed.cell_netlists({"wp_inv_1"}, tmp_path)


# ----------------------------------------------------------------------------
# OpenSTA against the table
# ----------------------------------------------------------------------------

def written_table(parsed, cell, related, output, kind):
    """One table of a written library, with the index values that the table group itself carries."""
    output_pin = next(pin for pin in kits.cell_group(parsed, cell).get_groups("pin") if kits.text_of(pin.args[0]) == output)
    timing = next(group for group in output_pin.get_groups("timing") if kits.text_of(group.get("related_pin")) == related)
    group = timing.get_groups(kind)[0]
    slews, loads = ([float(word) for word in kits.text_of(group.get(key)[0]).split(",")] for key in ("index_1", "index_2"))
    rows = [[float(word) * NS for word in kits.text_of(row).split(",")] for row in group.get("values")]
    return Table([slew * NS for slew in slews], [load * PF for load in loads], rows)


@pytest.mark.parametrize("edge", fo4.EDGES)
def test_direct_delay_against_the_table(edge, tmp_path):
    # A second calculation of one reported figure: OpenSTA's u1 delay in the 0.1 ns direct case against
    # table.py at 0.1 ns and four written A pin capacitances of wp_nand2_1 for the edge on u1's output.
    library = fo4.read_library(COMMITTED)
    delay = fo4.read_report(fo4.run_sta(library, tmp_path), library.time_unit)[DIRECT, edge]
    parsed = parse_liberty(COMMITTED.read_text())
    table = written_table(parsed, "wp_inv_1", "A", "Y", f"cell_{edge}")
    pin = next(group for group in kits.cell_group(parsed, "wp_nand2_1").get_groups("pin")
               if kits.text_of(group.args[0]) == "A")
    load = 4 * float(kits.text_of(pin.get(f"{edge}_capacitance"))) * PF

    expected = table.lookup(0.1 * NS, load)
    print(f"u1 Y {edge}: load {load / 1e-15:.3f} fF, OpenSTA {delay / PS:.3f} ps, table {expected / PS:.3f} ps")
    assert delay == pytest.approx(expected, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def test_bench_on_the_committed_library(tmp_path, capsys, sample_cache):
    # one deck of 4 transients, which the sample's cache holds when the committed library is the sample's
    started = time.monotonic()
    code = fo4.main(["--liberty", str(COMMITTED), "--build", str(tmp_path), "--cells", str(ROOT / "cells"),
                     "--cache", str(sample_cache)])
    elapsed = time.monotonic() - started
    captured = capsys.readouterr()
    print(captured.out)
    assert code == 0, captured.err
    lines = captured.out.splitlines()
    rows = [line for line in lines if re.match(r"\s*[\d.]+\s+(direct|shaped)\s+Y (rise|fall)\s", line)]
    assert len(rows) == 8
    assert sum(row.endswith("gated") for row in rows) == 4
    assert re.fullmatch(r"error_ratio = \d+\.\d{3}", lines[-1])
    assert elapsed < 120, f"the bench took {elapsed:.0f} s"


def test_bench_refuses_bad_corner(tmp_path, capsys):
    assert fo4.main(["--liberty", str(COMMITTED), "--build", str(tmp_path), "--corner", "typical"]) == 1
    assert "corner 'typical'" in capsys.readouterr().err


def test_bench_refuses_missing_library(tmp_path, capsys):
    assert fo4.main(["--liberty", str(tmp_path / "own_cells.lib"), "--build", str(tmp_path)]) == 1
    assert f"cannot read Liberty {tmp_path / 'own_cells.lib'}" in capsys.readouterr().err


def test_bench_refuses_library_not_in_utf8(tmp_path, capsys):
    library = tmp_path / "own_cells.lib"
    text = COMMITTED.read_bytes()
    offset = text.index(b"Weigh-Pins") + len(b"Weigh-Pins")
    library.write_bytes(text[:offset] + b"\xb5" + text[offset:])
    build = tmp_path / "build"
    assert fo4.main(["--liberty", str(library), "--build", str(build)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"weighpins.bench.fo4: Liberty {library} is not UTF-8 text: byte 0xb5 at offset {offset}"]
    assert not build.exists()


def test_bench_refuses_missing_cells(tmp_path, capsys):
    assert fo4.main(["--liberty", str(COMMITTED), "--build", str(tmp_path), "--cells", str(tmp_path / "none")]) == 1
    assert "own cell wp_inv_1: no netlist" in capsys.readouterr().err
