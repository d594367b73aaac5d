# ----------------------------------------------------------------------------
# test_paths.py : whole timed paths, OpenSTA against ngspice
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
from weighpins.bench import paths
from weighpins.bench.mapping import map_design
from weighpins.bench.paths import PathResult, PathsError, Stage, TimedPath
from weighpins.bench.timed import opensta, read_library, TimedError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases" / "paths"
LIBRARY = CASES / "own_timing.lib"
REPORT  = CASES / "sta_report.txt"
TINY    = CASES / "tiny.v"
CORNER  = "tt_025C_1v80"                # of the hand values below
NS      = 1e-9
PS      = 1e-12
PF      = 1e-12


@pytest.fixture(scope="module")
def library():
    return read_library(LIBRARY)


@pytest.fixture(scope="module")
def tiny(library):
    return paths.read_netlist(TINY, library, top="tiny")


def stage(instance, cell, input_pin, edge):
    return Stage(instance, cell, input_pin, "Y", edge, 0.0, 0.0)


# a rising a reaches y1 only with b=0, c=1, d=0 and e=1
ONE   = TimedPath("a", "rise", "y1", "fall", [stage("_9_", "wp_nand3_1", "A", "fall")], 0.0)
# y2 is NAND(a, !a), which never moves
NONE  = TimedPath("a", "rise", "y2", "rise", [stage("_10_", "wp_inv_1", "A", "fall"),
                                              stage("_11_", "wp_nand2_1", "B", "rise")], 0.0)
# y3 is !a, which every vector lets through
EVERY = TimedPath("a", "rise", "y3", "fall", [stage("_12_", "wp_inv_1", "A", "fall")], 0.0)


# ----------------------------------------------------------------------------
# OpenSTA report
# ----------------------------------------------------------------------------

def test_report_paths():
    found = paths.read_report(REPORT, NS)
    assert [path.name for path in found] == ["a[3] fall to greater fall", "b[0] rise to sum[3] rise",
                                             "b[0] rise to carry_out rise"]
    assert [len(path.stages) for path in found] == [8, 8, 8]
    assert [path.delay for path in found] == pytest.approx([490.958 * PS, 474.490 * PS, 456.785 * PS], rel=1e-9, abs=0)

    first = found[0].stages[0]
    assert (first.instance, first.cell, first.input_pin, first.output_pin, first.edge) == \
        ("_47_", "wp_inv_1", "A", "Y", "rise")
    assert first.delay == pytest.approx(58.083 * PS, rel=1e-9, abs=0)
    last = found[0].stages[-1]
    assert (last.instance, last.cell, last.input_pin, last.output_pin, last.edge) == \
        ("_96_", "wp_aoi21_1", "B1", "Y", "fall")


def test_report_edges_alternate():
    path = paths.read_report(REPORT, NS)[0]
    edges = [path.start_edge] + [stage.edge for stage in path.stages]
    assert edges == ["fall", "rise"] * 4 + ["fall"]
    assert path.end_edge == edges[-1]


def test_report_stage_delays_add_up():
    for path in paths.read_report(REPORT, NS):
        assert sum(stage.delay for stage in path.stages) == pytest.approx(path.delay, rel=1e-5, abs=0)
        assert path.stages[-1].arrival == pytest.approx(path.delay, rel=1e-9, abs=0)


def garbled(text):
    lines = text.splitlines(keepends=True)
    arrival = next(at for at, line in enumerate(lines) if "data arrival time" in line)
    entered = next(at for at, line in enumerate(lines) if "_59_/B (wp_nor2_1)" in line)
    return {
        "empty":       ("", "holds no path"),
        "cut short":   ("".join(lines[:entered]), "cut short"),
        "no arrival":  ("".join(lines[:arrival] + lines[arrival + 1:]), "no data arrival time"),
        "bad line":    (text.replace("0.033633    0.091716 v _59_/Y", "0.033633    0.09x716 v _59_/Y", 1),
                        "cannot read the line"),
        "no input pin": ("".join(lines[:entered] + lines[entered + 1:]), "not by the output"),
        "two paths":   ("Startpoint:".join(text.split("Startpoint:")[:3]), "holds 2 paths"),
    }


@pytest.mark.parametrize("case", ["empty", "cut short", "no arrival", "bad line", "no input pin", "two paths"])
def test_garbled_report_fails(case, tmp_path):
    text, message = garbled(REPORT.read_text())[case]
    report = tmp_path / "sta_report.txt"
    report.write_text(text)
    with pytest.raises(PathsError, match=message) as caught:
        paths.read_report(report, NS)
    assert str(report) in str(caught.value)


def test_missing_report_fails(tmp_path):
    with pytest.raises(PathsError, match=r"cannot read OpenSTA report .*sta_report\.txt"):
        paths.read_report(tmp_path / "sta_report.txt", NS)


def test_sta_error_fails(library, tmp_path):
    netlist = tmp_path / "adder_compare_mapped.v"
    netlist.write_text("module adder_compare(a, y);\n  input a;\n  output y;\n  wp_xor9_1 _0_ (.A(a), .Y(y));\nendmodule\n")
    with pytest.raises(PathsError, match="OpenSTA .* said: .*wp_xor9_1"):
        paths.run_sta(library, netlist, tmp_path)


# ----------------------------------------------------------------------------
# Library and netlist
# ----------------------------------------------------------------------------

def test_untimed_cell_is_refused(tmp_path):
    text = LIBRARY.read_text()
    start = text.index('cell ("wp_nor2_1")')
    end = text.index('cell ("wp_aoi21_1")')
    untimed = tmp_path / "untimed.lib"
    untimed.write_text(text[:start] + text[start:end].replace("cell_fall (", "fall_power (") + text[end:])
    message = "no timing for cell wp_nor2_1: pin Y has no cell_rise and cell_fall from A, B"
    with pytest.raises(TimedError, match=message):
        read_library(untimed)


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(TimedError, match=r"cannot read Liberty .*none\.lib"):
        read_library(tmp_path / "none.lib")


def test_garbled_library_is_refused(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text().replace("{", "", 1))
    with pytest.raises(TimedError, match=f"cannot parse Liberty {re.escape(str(garbled))}"):
        read_library(garbled)


def test_library_units(library):
    assert library.time_unit == pytest.approx(NS, abs=0)
    assert library.capacitance_unit == pytest.approx(PF, abs=0)
    assert library.cells["wp_aoi21_1"].inputs == ["A1", "A2", "B1"]
    assert library.cells["wp_buf_1"].output == "X"


def test_netlist_with_unknown_cell_is_refused(library, tmp_path):
    netlist = tmp_path / "tiny.v"
    netlist.write_text(TINY.read_text().replace("wp_nand2_1 _11_", "wp_xor2_1 _11_"))
    with pytest.raises(PathsError, match="instance _11_ is a wp_xor2_1"):
        paths.read_netlist(netlist, library, top="tiny")


def test_path_off_the_netlist_is_refused(library, tiny):
    moved = TimedPath("b", "rise", "y1", "fall", [stage("_9_", "wp_nand3_1", "A", "fall")], 0.0)
    with pytest.raises(PathsError, match=r"path b rise to y1 fall: _9_/A is not on net b"):
        paths.sensitising(moved, tiny, library)


# ----------------------------------------------------------------------------
# Vector search
# ----------------------------------------------------------------------------

def test_one_vector_sensitises(library, tiny):
    assert paths.sensitising(ONE, tiny, library) == [0b0101]
    assert paths.vector_text(tiny, "a", 0b0101) == "a=x b=0 c=1 d=0 e=1"


def test_wrong_edge_finds_no_vector(library, tiny):
    rising = TimedPath("a", "rise", "y1", "rise", [stage("_9_", "wp_nand3_1", "A", "rise")], 0.0)
    assert paths.sensitising(rising, tiny, library) == []


def test_unsensitised_path_is_reported(library, tiny, capsys):
    with pytest.raises(PathsError, match=r"no vector sensitises path 2 \(a rise to y2 rise\)"):
        paths.choose_vectors([ONE, NONE, EVERY], tiny, library)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["path 1: a rise to y1 fall, 1 stages: 1 sensitising vectors, 1 simulated (limit 8)",
                     "path 2: a rise to y2 rise, 2 stages: no vector sensitises it",
                     "path 3: a rise to y3 fall, 1 stages: 16 sensitising vectors, 8 simulated (limit 8)"]


def test_vectors_in_order_and_limited(library, tiny, capsys):
    assert paths.sensitising(EVERY, tiny, library) == list(range(16))
    results = paths.choose_vectors([EVERY, ONE], tiny, library)
    assert results[0].vectors == list(range(16))
    assert results[0].simulated == list(range(paths.MAX_VECTORS))
    assert results[1].simulated == [0b0101]
    assert "16 sensitising vectors, 8 simulated (limit 8)" in capsys.readouterr().out


def test_limit_keeps_the_first_vectors():
    assert paths.simulated_vectors([3, 5, 9]) == [3, 5, 9]
    assert paths.simulated_vectors(list(range(2, 20, 2))) == [2, 4, 6, 8, 10, 12, 14, 16]


# ----------------------------------------------------------------------------
# Delays and error
# ----------------------------------------------------------------------------

def result(number, sta, delays):
    path = TimedPath("a", "rise", "y3", "fall", [], sta)
    return PathResult(number, path, sorted(delays), sorted(delays), dict(delays),
                      {vector: f"vector {vector}" for vector in delays})


@pytest.mark.parametrize("sta, spice, expected", [
    (110.01, 100.0, 10.01),         # OpenSTA above ngspice, just past
    (89.99, 100.0, 10.01),          # OpenSTA below ngspice, just past
    (109.99, 100.0, 9.99),          # just inside
    (90.01, 100.0, 9.99),
])
def test_error_against_ngspice(sta, spice, expected):
    assert paths.error_pct(sta * PS, spice * PS) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("spice", [0.0, -5 * PS])
def test_error_needs_a_positive_delay(spice):
    with pytest.raises(PathsError, match="not positive"):
        paths.error_pct(100 * PS, spice)


@pytest.mark.parametrize("delays, vector", [({3: 200 * PS, 5: 300 * PS}, 5), ({3: 300 * PS, 5: 200 * PS}, 3),
                                            ({3: 300 * PS, 5: 300 * PS}, 3)])
def test_largest_delay_is_taken(delays, vector):
    assert paths.worst_delay(delays) == (vector, delays[vector])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_over_paths(order):
    results = [result(1, 110.01 * PS, {0: 100 * PS}), result(2, 95 * PS, {0: 100 * PS})][::order]
    assert paths.worst_error(results) == pytest.approx(10.01)


def test_markdown_table():
    results = [result(1, 110.01 * PS, {2: 100 * PS, 6: 90 * PS}), result(2, 95 * PS, {0: 100 * PS})]
    lines = paths.markdown(results)
    assert lines[0].startswith("Each path below") and lines[1] == ""
    assert lines[2] == "| Path | Start | End | Stages | OpenSTA (ps) | ngspice (ps) | Error (%) | Vector |"
    assert lines[4] == "| 1 | a rise | y3 fall | 0 | 110.0 | 100.0 | 10.0 | `vector 2` |"
    assert lines[5] == "| 2 | a rise | y3 fall | 0 | 95.0 | 100.0 | 5.0 | `vector 0` |"


# ----------------------------------------------------------------------------
# Decks and their output
# ----------------------------------------------------------------------------

def test_deck_holds_netlist_and_vectors(library, tiny, kit_view):
    corner = kits.parse_corner(CORNER)
    kit = kit_view.kit
    job = paths.deck(1, ONE, [5, 7], tiny, library, ROOT / "cells", corner, kit)
    assert (job.transients, job.states) == (2, 2)
    text = job.deck
    assert text.startswith("* weighpins path delay: a rise to y1 fall at tt_025C_1v80\n")
    assert re.search(r"(?m)^\* models [0-9a-f]{64}$", text)
    subckts = [kits.subcircuit(ROOT / "cells" / f"{cell}.spice", cell)[1]
               for cell in ("wp_inv_1", "wp_nand2_1", "wp_nand3_1", "wp_nor2_1")]
    assert f"* cells {hashlib.sha256(''.join(subckts).encode()).hexdigest()}\n" in text
    assert "\n" + "\n\n".join(subckt.strip() for subckt in subckts) + "\n" in text
    assert ".subckt wp_buf_1" not in text
    assert ".include" not in text and str(ROOT) not in text
    assert "Va a 0 pwl(0 0 1e-10 0 2.66666667e-10 1.8)" in text
    for output in ("y1", "y2", "y3"):
        assert f"C{output} {output} 0 5e-15" in text
    assert "compose vectors values 5 7" in text
    assert "compose level_e values 1.8 1.8" in text and "compose level_d values 0 1.8" in text
    assert "meas tran delay trig v(a) val=0.9 rise=1 targ v(y1) val=0.9 fall=last" in text
    assert text.count("echo WP_TRAN path1 ") == 1 and text.count("echo WP_STATE path1 ") == 1


def test_deck_needs_cell_netlists(library, tiny, tmp_path, kit_view):
    corner = kits.parse_corner(CORNER)
    with pytest.raises(TimedError, match=r"no netlist for cell wp_inv_1: cannot read .*wp_inv_1\.spice"):
        paths.deck(1, ONE, [5], tiny, library, tmp_path, corner, kit_view.kit)


def outcome(log):
    return Result(Job("path 1", "", []), {}, log, False)


def test_missing_crossing_names_path_and_vector(library, tiny, capsys):
    results = paths.choose_vectors([EVERY], tiny, library)
    log = "".join(f"WP_DELAY path1 {vector} {'none' if vector == 6 else f'{40 + vector}E-12'}\n" for vector in range(8))
    with pytest.raises(PathsError, match=r"path 1 \(a rise to y3 fall\): y3 does not cross 50% of VDD with a fall "
                                         r"under vector a=x b=0 c=1 d=1 e=0"):
        paths.gather(results, [outcome(log)])


def test_gathered_delays(library, tiny, capsys):
    results = paths.choose_vectors([EVERY], tiny, library)
    log = "".join(f"WP_DELAY path1 {vector:.5E} {40 + vector}E-12\n" for vector in range(8))
    paths.gather(results, [outcome(log)])
    assert results[0].worst == (7, pytest.approx(47 * PS, abs=0))


@pytest.mark.parametrize("log, message", [
    ("WP_DELAY path1 0 4.1E-11\n", "no delay for vector a=x b=0 c=0 d=0 e=1"),
    ("WP_DELAY path1 0 4.1E-1x\n", "cannot read the ngspice line"),
    ("WP_DELAY path1 0 4.1E-11 1\n", "^path1: cannot read the ngspice line 'WP_DELAY path1 0 4.1E-11 1'$"),
    ("WP_DELAY path1 inf 4.1E-11\n", "^path1: cannot read the ngspice line 'WP_DELAY path1 inf 4.1E-11'$"),
])
def test_short_or_garbled_log_fails(library, tiny, capsys, log, message):
    results = paths.choose_vectors([EVERY], tiny, library)
    with pytest.raises(PathsError, match=message):
        paths.gather(results, [outcome(log)])


def test_failed_deck_fails(library, tiny, capsys):
    results = paths.choose_vectors([ONE], tiny, library)
    with pytest.raises(PathsError, match="path 1: ngspice exited with 1"):
        paths.gather(results, [Failure(Job("path 1", "", []), "path 1: ngspice exited with 1")])


# ----------------------------------------------------------------------------
# First stage against the table
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def timed(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("paths")
    mapped = map_design(LIBRARY, folder)
    netlist = paths.read_netlist(mapped.netlist, library)
    return netlist, paths.read_report(paths.run_sta(library, mapped.netlist, folder), library.time_unit)


def case_table(cell, related, output, kind):
    """One delay table and every pin capacitance of the case library, read apart from the bench's reader."""
    parsed = parse_liberty(LIBRARY.read_text())
    template = next(group for group in parsed.get_groups("lu_table_template")
                    if kits.text_of(group.args[0]) == "delay_2x2")
    slews, loads = ([float(word) for word in kits.text_of(template.get(key)[0]).split(",")]
                    for key in ("index_1", "index_2"))
    output_pin = next(pin for pin in kits.cell_group(parsed, cell).get_groups("pin")
                      if kits.text_of(pin.args[0]) == output)
    timing = next(group for group in output_pin.get_groups("timing")
                  if kits.text_of(group.get("related_pin")) == related)
    rows = [[float(word) * NS for word in kits.text_of(row).split(",")] for row in timing.get_groups(kind)[0].get("values")]

    capacitance = {}
    for group in parsed.get_groups("cell"):
        for pin in group.get_groups("pin"):
            if pin.get("capacitance") is not None:
                capacitance[kits.text_of(group.args[0]), kits.text_of(pin.args[0])] = float(kits.text_of(pin.get("capacitance")))
    return Table([slew * NS for slew in slews], [load * PF for load in loads], rows), capacitance


def test_first_stage_against_table(timed):
    netlist, found = timed
    path = found[0]
    first = path.stages[0]
    table, capacitance = case_table(first.cell, first.input_pin, first.output_pin,
                                    "cell_rise" if first.edge == "rise" else "cell_fall")

    # load on the stage's net
    net = netlist.instances[first.instance].pins[first.output_pin]
    load = sum(capacitance[instance.cell, pin] * PF for instance in netlist.instances.values()
               for pin, pin_net in instance.pins.items() if pin_net == net and pin != instance.output)
    load += paths.OUTPUT_LOAD * sum(1 for bit in netlist.outputs if netlist.net(bit) == net)

    expected = table.lookup(paths.INPUT_SLEW, load)
    assert first.delay == pytest.approx(expected, rel=0.01, abs=0)
    print(f"{first.instance} {first.cell} {first.input_pin} to {first.output_pin} {first.edge}: load {load / 1e-15:.2f} fF, "
          f"OpenSTA {first.delay / PS:.3f} ps, table {expected / PS:.3f} ps")


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------

def test_bench_runs_on_case_library(tmp_path, capsys, sample_cache):
    # 3 decks of at most 8 transients on 2 workers, and the identity deck of the model library from the sample
    started = time.monotonic()
    code = paths.main(["--liberty", str(LIBRARY), "--build", str(tmp_path), "--cells", str(ROOT / "cells"),
                       "--cache", str(sample_cache)])
    elapsed = time.monotonic() - started
    captured = capsys.readouterr()
    print(captured.out)
    assert code == 0, captured.err
    lines = captured.out.splitlines()
    assert len([line for line in lines if re.match(r"path \d: .* stages: \d+ sensitising vectors", line)]) == 3
    rows = [line for line in lines if re.match(r"\s+\d\s+\S+ (rise|fall)\s", line)]
    assert len(rows) == 3
    assert re.fullmatch(r"worst_error_pct = \d+\.\d\d", lines[-1])
    assert elapsed < 120, f"the bench took {elapsed:.0f} s"


def test_bench_refuses_bad_corner(tmp_path, capsys):
    assert paths.main(["--liberty", str(LIBRARY), "--build", str(tmp_path), "--corner", "typical"]) == 1
    assert "corner 'typical'" in capsys.readouterr().err


def test_bench_refuses_missing_library(tmp_path, capsys):
    assert paths.main(["--liberty", str(tmp_path / "own_cells.lib"), "--build", str(tmp_path)]) == 1
    assert f"cannot read Liberty {tmp_path / 'own_cells.lib'}" in capsys.readouterr().err


def test_bench_refuses_library_not_in_utf8(tmp_path, capsys):
    library = tmp_path / "own_timing.lib"
    library.write_bytes(LIBRARY.read_bytes().replace(b"Made-up values", b"Made-up \xe9 values", 1))
    build = tmp_path / "build"
    assert paths.main(["--liberty", str(library), "--build", str(build)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert re.fullmatch(rf"weighpins\.bench\.paths: Liberty {re.escape(str(library))} is not UTF-8 text: "
                        r"byte 0xe9 at offset \d+", lines[0])
    assert not build.exists()


COMMITTED = ROOT / "liberty" / CORNER / "own_cells.lib"


def written_table(parsed, cell, related, output, kind):
    """One table of a written library, with the index values that the table group itself carries."""
    output_pin = next(pin for pin in kits.cell_group(parsed, cell).get_groups("pin") if kits.text_of(pin.args[0]) == output)
    timing = next(group for group in output_pin.get_groups("timing") if kits.text_of(group.get("related_pin")) == related)
    group = timing.get_groups(kind)[0]
    slews, loads = ([float(word) for word in kits.text_of(group.get(key)[0]).split(",")] for key in ("index_1", "index_2"))
    rows = [[float(word) * NS for word in kits.text_of(row).split(",")] for row in group.get("values")]
    return Table([slew * NS for slew in slews], [load * PF for load in loads], rows)


def test_first_stage_on_the_committed_library(tmp_path):
    # A second calculation of one reported figure: OpenSTA's first stage against table.py at the
    # input slew and the sum of the written rise or fall capacitances on the stage's net.
    library = read_library(COMMITTED)
    mapped = map_design(COMMITTED, tmp_path)
    netlist = paths.read_netlist(mapped.netlist, library)
    first = paths.read_report(paths.run_sta(library, mapped.netlist, tmp_path), library.time_unit)[0].stages[0]
    parsed = parse_liberty(COMMITTED.read_text())
    table = written_table(parsed, first.cell, first.input_pin, first.output_pin,
                          "cell_rise" if first.edge == "rise" else "cell_fall")

    attribute = f"{first.edge}_capacitance"
    net = netlist.instances[first.instance].pins[first.output_pin]
    load = 0.0
    for instance in netlist.instances.values():
        for pin, pin_net in instance.pins.items():
            if pin_net == net and pin != instance.output:
                group = next(item for item in kits.cell_group(parsed, instance.cell).get_groups("pin")
                             if kits.text_of(item.args[0]) == pin)
                load += float(kits.text_of(group.get(attribute))) * PF
    load += paths.OUTPUT_LOAD * sum(1 for bit in netlist.outputs if netlist.net(bit) == net)

    expected = table.lookup(paths.INPUT_SLEW, load)
    print(f"{first.instance} {first.cell} {first.input_pin} to {first.output_pin} {first.edge}: load {load / 1e-15:.3f} fF, "
          f"OpenSTA {first.delay / PS:.3f} ps, table {expected / PS:.3f} ps")
    assert first.delay == pytest.approx(expected, rel=0.01, abs=0)


# ----------------------------------------------------------------------------
# OpenSTA runs of both benches
# ----------------------------------------------------------------------------

def opensta_in(folder, script_text, what="the test script"):
    script = folder / "script.tcl"
    script.write_text(script_text)
    report = folder / "report.txt"
    return opensta(script, {"REPORT": str(report)}, report, folder / "sta.log", what)


def test_opensta_warning_in_the_report_fails(tmp_path):
    text = 'set out [open $::env(REPORT) w]\nputs $out "Warning: written by the test script"\nclose $out\n'
    with pytest.raises(TimedError, match="OpenSTA on the test script said: Warning: written by the test script"):
        opensta_in(tmp_path, text)


def test_opensta_clean_report_is_returned(tmp_path):
    text = 'set out [open $::env(REPORT) w]\nputs $out "slack 0.1"\nclose $out\n'
    assert opensta_in(tmp_path, text).read_text() == "slack 0.1\n"


def test_opensta_missing_tool_or_script_is_named(tmp_path, monkeypatch):
    with pytest.raises(TimedError, match=r"OpenSTA script .*absent\.tcl is missing"):
        opensta(tmp_path / "absent.tcl", {}, tmp_path / "report.txt", tmp_path / "sta.log", "nothing")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TimedError, match=r"sta \(OpenSTA\) is not on PATH"):
        opensta_in(tmp_path, "exit\n")
