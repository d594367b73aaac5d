# ----------------------------------------------------------------------------
# test_outputs.py : where runs write, and what survives a failure
# ----------------------------------------------------------------------------

import hashlib
import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from weighpins.common import files
from weighpins.common.settings import DEFAULT, Settings
from weighpins.kit import pdk as kits
from weighpins.kit.pdk import text_of
from weighpins.spice import pool
from weighpins.write import kit_timing, liberty_writer, report
from weighpins.write.liberty_writer import LibertyWriteError
from weighpins.write.report import Comparison
from weighpins.bench import fo4, paths
from weighpins.bench.timed import TimedError
from weighpins import cli, flow

ROOT     = Path(__file__).resolve().parent.parent
CORNER   = kits.CORNERS[0]
UNBUILT  = "ss_100C_1v60"
INVERTER = "sky130_fd_sc_hd__inv_1"
NAND     = "sky130_fd_sc_hd__nand2_1"
SENTINEL = "output of the full run\n"

FULL_OUTPUTS = [f"build/lib/{CORNER}/kit_cells.lib", f"build/lib/{CORNER}/own_cells.lib",
                f"build/reports/pincap_error_data_{CORNER}.png", "build/counts_run.txt",
                f"reports/pincap_{CORNER}.md", f"reports/own_cells_{CORNER}.md", f"reports/findings_{CORNER}.md"]


# ----------------------------------------------------------------------------
# Fake stages
# ----------------------------------------------------------------------------

@pytest.fixture(autouse=True)
def started_from_shell(monkeypatch):
    # pytest under make would otherwise tie itself to make for every main() below
    monkeypatch.delenv("MAKELEVEL", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


@pytest.fixture
def stages(monkeypatch):
    """Stages that start no ngspice. Returns the comments given to the Liberty writer."""
    comments = []

    def characterise(self, library, corner_name, names):
        return flow.Characterised(library, kits.parse_corner(corner_name), None, {}, {}, {})

    def write(path, name, header, cells, comment, timing=None):
        comments.append(comment)
        files.write_text(path, f"library ({name}) {{\n}}\n")

    found = [Comparison(INVERTER, "A", "data", attribute, 1.1e-15, 1e-15) for attribute in report.ATTRIBUTES]
    monkeypatch.setattr(flow.Run, "characterise", characterise)
    monkeypatch.setattr(liberty_writer, "write", write)
    monkeypatch.setattr(report, "comparisons", lambda measured, shipped: found)
    monkeypatch.setattr(flow, "bench_figures", lambda result: {"ac_worst_ratio": 0.5})
    return comments


@pytest.fixture
def benches(monkeypatch):
    """fo4 and paths benches that start nothing, with tables and timing reports as plain text. Returns the
    libraries the benches were given, and takes an error for a bench to raise."""
    given, errors = [], {}

    def bench(name):
        def run_bench(liberty, corner_name, build, cells_folder, say, pool=None):
            given.append((name, Path(liberty)))
            if name in errors:
                raise errors[name]
            return []
        return run_bench

    monkeypatch.setattr(fo4, "bench", bench("fo4"))
    monkeypatch.setattr(paths, "bench", bench("paths"))
    for module, figure in ((fo4, "figure"), (paths, "worst_error")):
        monkeypatch.setattr(module, figure, lambda results: 1.0)
        monkeypatch.setattr(module, "markdown", lambda results: [])
    monkeypatch.setattr(fo4, "scored_misses", lambda results: [])
    monkeypatch.setattr(kit_timing, "write_tables", lambda path, timing: files.write_text(path, "cell,arc\n"))
    monkeypatch.setattr(report, "timing_markdown", lambda result, lines, *rest: "\n".join(lines) + "\n")
    return SimpleNamespace(given=given, errors=errors)


def timed(failing=()):
    """A characterise whose own library is timed, and which leaves the FAILING cells out."""
    def characterise(self, library, corner_name, names):
        result = flow.Characterised(library, kits.parse_corner(corner_name), None, {}, {}, {},
                                   timing={name: "tables" for name in names} if library == "own" else {})
        result.failures = {name: "ngspice said: unknown model pfet_01v8x" for name in names if name in failing}
        return result
    return characterise


def run(tmp_path, *options, command="run"):
    arguments = [command, "--build", str(tmp_path / "build"), *options]
    if command in ("run", "findings"):
        arguments += ["--reports", str(tmp_path / "reports")]
    return cli.main(arguments)


def leftovers(folder):
    return sorted(str(path) for path in Path(folder).rglob("*.tmp"))


# ----------------------------------------------------------------------------
# Scope of a run
# ----------------------------------------------------------------------------

def test_narrowed_run_keeps_full_outputs(tmp_path, stages, capsys):
    assert run(tmp_path) == 0
    for name in FULL_OUTPUTS:
        assert (tmp_path / name).is_file(), name
        (tmp_path / name).write_text(SENTINEL)
    capsys.readouterr()

    assert run(tmp_path, "--library", "own") == 0
    for name in FULL_OUTPUTS:
        assert (tmp_path / name).read_text() == SENTINEL, f"{name} was replaced by a narrowed run"
    scoped = tmp_path / "build" / "scoped" / "own"
    assert sorted(str(path.relative_to(scoped)) for path in scoped.rglob("*") if path.is_file()) == [
        "counts_run.txt", f"lib/{CORNER}/own_cells.lib", f"reports/findings_{CORNER}.md", f"reports/own_cells_{CORNER}.md"]
    assert str(scoped) in capsys.readouterr().err


def test_cell_scope_holds_reports_and_histograms(tmp_path, stages):
    assert run(tmp_path, "--library", "kit", "--cell", INVERTER) == 0
    scoped = tmp_path / "build" / "scoped" / f"kit+{INVERTER}"
    for name in (f"lib/{CORNER}/kit_cells.lib", f"reports/pincap_{CORNER}.md", f"reports/findings_{CORNER}.md",
                 f"reports/pincap_error_data_{CORNER}.png", "counts_run.txt"):
        assert (scoped / name).is_file(), name
    assert not (tmp_path / "reports").exists()
    assert not (tmp_path / "build" / "lib").exists()


def test_cell_scope_names_only_libraries_with_cells(tmp_path, stages):
    assert run(tmp_path, "--cell", INVERTER, command="pincap") == 0
    assert (tmp_path / "build" / "scoped" / f"kit+{INVERTER}" / "counts_pincap.txt").is_file()


@pytest.mark.parametrize("options", [
    ["--cell", NAND, "--cell", INVERTER, "--library", "own", "--library", "kit"],
    ["--library", "kit", "--library", "own", "--cell", INVERTER, "--cell", NAND],
])
def test_scope_name_ignores_order(tmp_path, stages, options):
    assert run(tmp_path, *options, command="pincap") == 0
    assert (tmp_path / "build" / "scoped" / f"kit+{INVERTER}+{NAND}" / "counts_pincap.txt").is_file()


def test_both_libraries_in_any_order_are_full(tmp_path, stages):
    assert run(tmp_path, "--library", "own", "--library", "kit") == 0
    assert (tmp_path / "build" / "counts_run.txt").is_file()
    assert not (tmp_path / "build" / "scoped").exists()


@pytest.mark.parametrize("options", [["--sample"], ["--scope", "sample"]])
def test_sample_is_full_and_apart(tmp_path, stages, options):
    assert run(tmp_path, *options) == 0
    for library in ("kit", "own"):
        assert (tmp_path / "build" / "sample" / CORNER / f"{library}_cells.lib").is_file()
    assert not (tmp_path / "build" / "lib").exists()
    assert (tmp_path / "reports" / f"findings_{CORNER}.md").is_file()
    assert not (tmp_path / "build" / "scoped").exists()


@pytest.mark.parametrize("options", [[], ["--scope", "lib"]])
def test_complete_library_apart_from_the_sample(tmp_path, stages, options):
    assert run(tmp_path, *options) == 0
    for library in ("kit", "own"):
        assert (tmp_path / "build" / "lib" / CORNER / f"{library}_cells.lib").is_file()
    assert not (tmp_path / "build" / "sample").exists()


def test_sample_and_scope_lib_contradict(tmp_path, stages, capsys):
    assert run(tmp_path, "--sample", "--scope", "lib") == 2
    assert "contradict" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_sample_of_a_narrowed_run_is_apart(tmp_path, stages):
    assert run(tmp_path, "--sample", "--library", "kit", "--cell", INVERTER) == 0
    scoped = tmp_path / "build" / "scoped" / f"kit+{INVERTER}"
    assert (scoped / "sample" / CORNER / "kit_cells.lib").is_file()
    assert not (scoped / "lib").exists()


def test_library_of_another_window_is_apart(tmp_path, stages):
    # a full liberty run with the half window must not replace the written library of the slew window
    assert run(tmp_path, command="liberty") == 0
    full = tmp_path / "build" / "lib" / CORNER / "own_cells.lib"
    full.write_text(SENTINEL)
    assert run(tmp_path, "--window", "half", command="liberty") == 0
    assert full.read_text() == SENTINEL
    scoped = tmp_path / "build" / "scoped" / "kit+own+half-window" / "lib" / CORNER
    assert (scoped / "own_cells.lib").is_file() and (scoped / "kit_cells.lib").is_file()
    assert "pin's 50 % point" in stages[-1] and "pin's 50 % point" not in stages[0]


def test_unknown_window_is_refused(tmp_path, stages, capsys):
    with pytest.raises(SystemExit):
        run(tmp_path, "--window", "quarter", command="liberty")
    assert "invalid choice: 'quarter'" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_scope_name_at_and_past_its_length():
    at_limit = flow.scope_name(["kit"], ["c" * 96])
    assert at_limit == "kit+" + "c" * 96 and len(at_limit) == flow.SCOPE_LENGTH
    whole = "kit+own+" + "c" * 93
    past = flow.scope_name(["kit", "own"], ["c" * 93])
    assert past == "kit+own+" + hashlib.sha256(whole.encode()).hexdigest()[:12]


def test_long_cell_scope_is_hashed(tmp_path, stages):
    chosen = flow.KIT_CELLS[:5]
    assert len("+".join(["kit", *chosen])) > flow.SCOPE_LENGTH
    assert run(tmp_path, *[item for name in chosen for item in ("--cell", name)], command="pincap") == 0
    digest = hashlib.sha256("+".join(["kit", *chosen]).encode()).hexdigest()[:12]
    assert (tmp_path / "build" / "scoped" / f"kit+{digest}" / "counts_pincap.txt").is_file()


def test_cell_outside_the_library_fails(tmp_path, stages, capsys):
    assert run(tmp_path, "--library", "own", "--cell", INVERTER) == 2
    assert "own" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Incomplete libraries
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("library, failing", [("own", ["wp_nand2_1"]), ("kit", flow.KIT_CELLS)],
                         ids=["one own cell", "every kit cell"])
def test_incomplete_library_keeps_the_complete_one(tmp_path, stages, benches, monkeypatch, capsys, library, failing):
    folder = tmp_path / "build" / "lib" / CORNER
    complete, tables = folder / f"{library}_cells.lib", folder / f"{library}_cells.tables.csv"
    incomplete = folder / f"{library}_cells.incomplete.lib"
    monkeypatch.setattr(flow.Run, "characterise", timed())
    assert run(tmp_path) == 0
    complete.write_text(SENTINEL)
    tables.write_text(SENTINEL)
    benches.given.clear()
    capsys.readouterr()

    monkeypatch.setattr(flow.Run, "characterise", timed(failing))
    assert run(tmp_path) == 1
    assert complete.read_text() == SENTINEL and tables.read_text() == SENTINEL
    assert incomplete.is_file() and incomplete.with_suffix(".tables.csv").is_file() == (library == "own")
    assert f"{complete} kept; the incomplete library is at {incomplete}" in capsys.readouterr().err
    assert all(liberty.name == "own_cells.lib" for _, liberty in benches.given)

    # a complete run replaces the library and removes the incomplete one
    monkeypatch.setattr(flow.Run, "characterise", timed())
    assert run(tmp_path) == 0
    assert complete.read_text() != SENTINEL
    assert not incomplete.exists() and not incomplete.with_suffix(".tables.csv").exists()


def test_incomplete_library_without_a_complete_one(tmp_path, stages, benches, monkeypatch, capsys):
    monkeypatch.setattr(flow.Run, "characterise", timed(["wp_nand2_1"]))
    assert run(tmp_path) == 1
    folder = tmp_path / "build" / "lib" / CORNER
    assert not (folder / "own_cells.lib").exists() and (folder / "own_cells.incomplete.lib").is_file()
    assert (folder / "kit_cells.lib").is_file()
    error = capsys.readouterr().err
    assert "no complete own_cells.lib is written" in error and "wp_nand2_1" in error
    assert benches.given == []


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def test_bench_that_cannot_run_on_a_narrowed_run_is_a_note(tmp_path, stages, benches, monkeypatch, capsys):
    monkeypatch.setattr(flow.Run, "characterise", timed())
    benches.errors["fo4"] = fo4.Fo4Error("Liberty own_cells.lib has no timed cell wp_nand2_1")
    benches.errors["paths"] = TimedError("Liberty own_cells.lib has no combinational cell with one output")
    listed = tmp_path / "cells.txt"
    listed.write_text(f"wp_inv_1\n{INVERTER}\n")
    assert run(tmp_path, "--cell-list", str(listed)) == 0
    error = capsys.readouterr().err
    assert "note: the fo4 bench cannot run on this narrowed run: Liberty own_cells.lib has no timed cell" in error
    assert "note: the paths bench cannot run on this narrowed run" in error
    assert "left out" not in error.lower()
    timing = tmp_path / "build" / "scoped" / f"kit+own+{INVERTER}+wp_inv_1" / "reports" / f"own_timing_{CORNER}.md"
    assert "The fo4 bench cannot run on this narrowed run" in timing.read_text()


@pytest.mark.parametrize("bench, fault", [("fo4", fo4.Fo4Error), ("fo4", TimedError), ("paths", paths.PathsError),
                                          ("paths", TimedError)])
@pytest.mark.parametrize("options", [[], ["--library", "own"]], ids=["full", "every own cell"])
def test_bench_failure_fails_a_run_of_every_own_cell(tmp_path, stages, benches, monkeypatch, capsys, bench, fault,
                                                     options):
    monkeypatch.setattr(flow.Run, "characterise", timed())
    benches.errors[bench] = fault("OpenSTA exited with 1")
    assert run(tmp_path, *options) == 1
    error = capsys.readouterr().err
    assert f"benches failed: {bench}: OpenSTA exited with 1" in error
    assert "left out" not in error.lower()


# ----------------------------------------------------------------------------
# Files replaced whole
# ----------------------------------------------------------------------------

def failing(*arguments):
    raise OSError(28, "No space left on device")


def test_write_text_failing_half_way_keeps_old_file(tmp_path, monkeypatch):
    target = tmp_path / "findings.md"
    target.write_text("old report\n")
    monkeypatch.setattr(files.os, "fsync", failing)
    with pytest.raises(OSError, match="No space left"):
        files.write_text(target, "new report, cut short\n")
    assert target.read_text() == "old report\n"
    assert [path.name for path in tmp_path.iterdir()] == ["findings.md"]


def test_save_figure_failing_keeps_old_file(tmp_path, monkeypatch):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    target = tmp_path / "histogram.png"
    target.write_bytes(b"old image")
    figure, _ = pyplot.subplots()
    monkeypatch.setattr(files.os, "replace", failing)
    try:
        with pytest.raises(OSError):
            files.save_figure(figure, target)
    finally:
        pyplot.close(figure)
    assert target.read_bytes() == b"old image"
    assert [path.name for path in tmp_path.iterdir()] == ["histogram.png"]


def test_full_disk_names_the_file(tmp_path, stages, monkeypatch, capsys):
    monkeypatch.setattr(files.os, "fsync", failing)
    assert run(tmp_path) == 2
    library = tmp_path / "build" / "lib" / CORNER / "kit_cells.lib"
    assert f"weighpins run: {library}: No space left on device" in capsys.readouterr().err.splitlines()
    assert leftovers(tmp_path) == []


def test_output_that_is_a_folder_is_named(tmp_path):
    # the rename fails, and the temporary file that it names is gone by then
    target = tmp_path / "kit_cells.lib"
    target.mkdir()
    with pytest.raises(IsADirectoryError) as raised:
        files.write_text(target, "library\n")
    assert (raised.value.filename, raised.value.filename2) == (str(target), None)
    assert leftovers(tmp_path) == []


def test_write_text_replaces_whole(tmp_path):
    target = tmp_path / "deeper" / "counts_run.txt"
    files.write_text(target, "first\n")
    files.write_text(target, "second\n")
    assert target.read_text() == "second\n"
    assert leftovers(tmp_path) == []


def test_liberty_write_failing_keeps_old_library(kit_view, tmp_path, monkeypatch):
    target = tmp_path / "kit_cells.lib"
    target.write_text("old library\n")
    monkeypatch.setattr(files.os, "replace", failing)
    with pytest.raises(OSError):
        liberty_writer.write(target, "weighpins_test", kit_view.header, [], "no cells")
    assert target.read_text() == "old library\n"
    assert leftovers(tmp_path) == []


def test_failed_run_keeps_old_reports_and_counts(tmp_path, stages, monkeypatch, capsys):
    assert run(tmp_path) == 0
    kept = [name for name in FULL_OUTPUTS if name.endswith((".md", ".txt"))]
    for name in kept:
        (tmp_path / name).write_text(SENTINEL)
    replace = os.replace

    def failing_text(source, target):
        if str(target).endswith((".md", ".txt")):
            failing()
        replace(source, target)

    monkeypatch.setattr(files.os, "replace", failing_text)
    capsys.readouterr()

    assert run(tmp_path) == 2
    for name in kept:
        assert (tmp_path / name).read_text() == SENTINEL, name
    assert leftovers(tmp_path) == []
    error = capsys.readouterr().err
    assert "No space left on device" in error and "Traceback" not in error


# ----------------------------------------------------------------------------
# Build folder faults
# ----------------------------------------------------------------------------

def test_build_that_is_a_file(tmp_path, stages, capsys):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    assert cli.main(["pincap", "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert f"weighpins pincap: {build}" in error
    assert "Traceback" not in error
    assert build.read_text() == "not a folder\n"


def test_cache_that_is_a_file(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    cache = build / "cache"
    cache.write_text("not a folder\n")
    code = cli.main(["pincap", "--library", "kit", "--cell", INVERTER, "--build", str(build)])
    error = capsys.readouterr().err
    assert code == 2, error
    assert f"weighpins pincap: {cache}" in error
    assert "Traceback" not in error
    assert cache.read_text() == "not a folder\n"


def test_second_run_on_one_build_is_refused(tmp_path, stages, capsys):
    build = tmp_path / "build"
    held = pool.Pool(build, 1, lambda text: None)
    assert held is not None
    assert cli.main(["pincap", "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert "weighpins pincap: " in error and str(os.getpid()) in error
    assert "Traceback" not in error


# ----------------------------------------------------------------------------
# Make, kit root and corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level, followed", [("1", 1), (None, 0)])
def test_follow_make_only_under_make(tmp_path, stages, monkeypatch, level, followed):
    calls = []
    monkeypatch.setattr(pool, "follow_parent", lambda: calls.append(True))
    if level is not None:
        monkeypatch.setenv("MAKELEVEL", level)
    assert run(tmp_path, command="pincap") == 0
    assert len(calls) == followed


def test_first_line_names_default_kit_root(tmp_path, stages, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run(tmp_path, command="pincap") == 0
    default = kits.pdk_root()
    first = capsys.readouterr().err.splitlines()[0]
    assert first == (f"weighpins pincap: kit sky130_fd_sc_hd at {default / 'sky130A'} "
                     f"(PDK_ROOT unset, so the default {default})")


def test_first_line_names_kit_root_from_environment(tmp_path, stages, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert run(tmp_path, command="figures") == 0
    first = capsys.readouterr().err.splitlines()[0]
    assert first == f"weighpins figures: kit sky130_fd_sc_hd at {tmp_path / 'pdk' / 'sky130A'} (PDK_ROOT={tmp_path / 'pdk'})"


@pytest.mark.parametrize("corners", [[CORNER, UNBUILT], [UNBUILT, CORNER]])
def test_unbuilt_corner_noted_after_first_line(tmp_path, stages, capsys, corners):
    assert run(tmp_path, *[item for name in corners for item in ("--corner", name)], command="pincap") == 0
    lines = capsys.readouterr().err.splitlines()
    assert lines[0].startswith("weighpins pincap: kit sky130_fd_sc_hd at ")
    assert lines[1] == (f"note: corner {UNBUILT} is not built yet; its pin capacitance runs, but no signoff "
                        "configuration or committed library covers it")
    assert not any(line.startswith("note:") for line in lines[2:])


def test_built_corner_has_no_note(tmp_path, stages, capsys):
    assert run(tmp_path, "--corner", CORNER, command="pincap") == 0
    assert "note:" not in capsys.readouterr().err


def test_unknown_kit_fails_first(tmp_path, stages, capsys):
    assert run(tmp_path, "--kit", "nokit", command="pincap") == 2
    assert capsys.readouterr().err.splitlines()[0].startswith("weighpins pincap: kit 'nokit' is not known here")


# ----------------------------------------------------------------------------
# Commit of the reports
# ----------------------------------------------------------------------------

def git(folder, *arguments):
    identity = ["-c", "user.name=weighpins tests", "-c", "user.email=tests@localhost", "-c", "commit.gpgsign=false"]
    done = subprocess.run(["git", *identity, *arguments], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.strip()


@pytest.fixture
def repository(tmp_path, monkeypatch):
    folder = tmp_path / "tree"
    (folder / "reports").mkdir(parents=True)
    for name in (f"pincap_{CORNER}.md", f"own_cells_{CORNER}.md", f"findings_{CORNER}.md"):
        (folder / "reports" / name).write_text("report of an earlier run\n")
    git(folder, "init", "-q")
    git(folder, "add", "reports")
    git(folder, "commit", "-q", "-m", "reports")
    monkeypatch.chdir(folder)
    return folder


REPORTS = [f"pincap_{CORNER}.md", f"own_cells_{CORNER}.md", f"findings_{CORNER}.md"]


def test_full_run_writes_reports_beside_its_histograms(repository, stages):
    assert cli.main(["run", "--build", str(repository / "build")]) == 0
    for name in [*REPORTS, f"pincap_error_data_{CORNER}.png"]:
        assert (repository / "build" / "reports" / name).is_file(), name
    assert git(repository, "status", "--porcelain", "reports") == ""


def test_clean_tree_stays_clean_in_reports(repository, stages):
    commit = git(repository, "rev-parse", "--short=12", "HEAD")
    assert cli.main(["run", "--build", str(repository / "build"), "--reports", "reports"]) == 0
    for name in (f"pincap_{CORNER}.md", f"own_cells_{CORNER}.md", f"findings_{CORNER}.md"):
        text = (repository / "reports" / name).read_text()
        assert f"at commit {commit}" in text, name
        assert "uncommitted changes" not in text, name


def test_changed_tree_is_marked_in_reports(repository, stages):
    (repository / "reports" / f"findings_{CORNER}.md").write_text("changed outside the run\n")
    assert cli.main(["run", "--build", str(repository / "build"), "--reports", "reports"]) == 0
    for name in (f"pincap_{CORNER}.md", f"own_cells_{CORNER}.md", f"findings_{CORNER}.md"):
        assert "with uncommitted changes" in (repository / "reports" / name).read_text(), name


# ----------------------------------------------------------------------------
# Deadline
# ----------------------------------------------------------------------------

class RecordingPool:
    made = []

    def __init__(self, build, workers, say, deadline=None, cache=None):
        self.counts = pool.Counts()
        RecordingPool.made.append(deadline)

    def close(self):
        pass


@pytest.mark.parametrize("options, seconds", [([], None), (["--deadline", "40"], 2400), (["--deadline", "0.01"], 0.6)])
def test_deadline_reaches_pool(tmp_path, stages, monkeypatch, options, seconds):
    RecordingPool.made = []
    monkeypatch.setattr(pool, "Pool", RecordingPool)
    assert run(tmp_path, *options, command="figures") == 0
    assert RecordingPool.made == [pytest.approx(seconds) if seconds else None]


@pytest.mark.parametrize("value", ["0", "-1", "forty", ""])
def test_deadline_refused(tmp_path, value, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["figures", "--deadline", value, "--build", str(tmp_path)])
    assert stop.value.code == 2
    assert "--deadline" in capsys.readouterr().err


def test_deadline_missed_ends_with_counts(tmp_path, stages, monkeypatch, capsys):
    def late(self, library, corner_name, names):
        raise pool.DeadlineMissed("deadline of 40 minutes passed with 3 decks left")

    monkeypatch.setattr(flow.Run, "characterise", late)
    assert run(tmp_path, "--deadline", "40") == 1
    lines = capsys.readouterr().err.splitlines()
    assert "weighpins run: deadline of 40 minutes passed with 3 decks left" in lines
    assert lines[-1].startswith("counts: ")
    assert (tmp_path / "build" / "counts_run.txt").read_text().startswith("counts: ")


@pytest.mark.parametrize("cores, workers", [("1", 2), ("2", 2), ("3", 3), ("8", 8)])
def test_sample_target_has_deadline_and_a_worker_a_core(tmp_path, cores, workers):
    # nproc is replaced by a script that prints the number of cores
    (tmp_path / "nproc").write_text(f"#!/bin/sh\necho {cores}\n")
    (tmp_path / "nproc").chmod(0o755)
    environment = {**os.environ, "PATH": f"{tmp_path}:{os.environ['PATH']}"}
    done = subprocess.run(["make", "-n", "-s", "sample", "PYTHON=python"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=environment)
    assert done.returncode == 0, done.stderr
    assert f"-m weighpins run --sample --workers {workers} --deadline 38" in done.stdout


def recipe(target):
    """The recipe of one Makefile target, read as text: make -n would run a recipe that calls $(MAKE)."""
    lines = (ROOT / "Makefile").read_text().splitlines()
    start = next((number for number, line in enumerate(lines) if line.startswith(f"{target}:")), None)
    assert start is not None, f"the Makefile has no target {target}"
    body = []
    for line in lines[start + 1:]:
        if not line.startswith("\t"):
            break
        body.append(line)
    return "\n".join(body)


@pytest.mark.parametrize("target, steps", [
    ("test", ["$(MAKE) --no-print-directory sample", "$(MAKE) --no-print-directory unit",
              "$(MAKE) --no-print-directory signoff", "weighpins.write.kit_timing",
              "weighpins.common.budget build/counts_sample.txt --starts 150 --transients 16000",
              "weighpins.common.budget build/counts_rerun.txt --starts 0", "weighpins.gates signoff/pending $(CONFIGS)",
              "--tables build/sample/$(CORNER)/kit_cells.tables.csv"]),
    ("release", ["--release -D scope=lib", "weighpins.write.kit_timing", "weighpins.release --pending signoff/pending",
                 "run --workers $(WORKERS) --reports build/release/lib_reports",
                 "--out reports/kit_timing_$(CORNER).md", "--out reports/release_$(CORNER).md"]),
    ("reports", ["run --workers $(WORKERS) --reports reports", "run --sample --workers $(SAMPLE_WORKERS) --deadline $(DEADLINE)",
                 "cp build/sample/$(CORNER)/kit_cells.lib build/sample/$(CORNER)/own_cells.lib liberty/$(CORNER)/"]),
])
def test_targets_hold_their_steps(target, steps):
    text = recipe(target)
    for step in steps:
        assert step in text, f"make {target} lacks {step}"


@pytest.mark.parametrize("target", ["lib", "sample"])
def test_targets_leave_committed_reports_alone(target):
    assert "--reports" not in recipe(target)


def test_missing_target_is_named():
    with pytest.raises(AssertionError, match="no target nosuchtarget"):
        recipe("nosuchtarget")


# ----------------------------------------------------------------------------
# Liberty header
# ----------------------------------------------------------------------------

def test_comment_takes_slew_from_settings():
    assert "(0.1 ns slew)" in liberty_writer.method_comment(DEFAULT, CORNER)
    assert "(0.25 ns slew)" in liberty_writer.method_comment(Settings(capacitance_slew=0.25e-9), CORNER)


def test_run_writes_method_comment(tmp_path, stages):
    assert run(tmp_path, command="liberty") == 0
    assert stages == [liberty_writer.method_comment(DEFAULT, CORNER)] * 2


def test_comment_read_back(kit_view, tmp_path):
    comment = liberty_writer.method_comment(DEFAULT, CORNER)
    path = tmp_path / "kit_cells.lib"
    liberty_writer.write(path, "weighpins_test", kit_view.header, [], comment)
    assert text_of(parse_liberty(path.read_text()).get("comment")) == comment
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0 and "warning" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr


def test_comment_with_quote_refused(kit_view, tmp_path):
    path = tmp_path / "kit_cells.lib"
    with pytest.raises(LibertyWriteError, match="double quote"):
        liberty_writer.write(path, "weighpins_test", kit_view.header, [], 'a "quoted" note')
    assert not path.exists()


# ----------------------------------------------------------------------------
# Cells by name and by list
# ----------------------------------------------------------------------------

LISTS = ROOT / "tests" / "cases" / "cell_lists"


@pytest.mark.parametrize("name, message", [
    ("unknown_cell.txt", "unknown_cell.txt line 5: nokit_cell_9 is neither a cell of the kit's Liberty"),
    ("duplicate.txt", "duplicate.txt line 7: sky130_fd_sc_hd__buf_1 is listed again (first on line 4)"),
    ("comments_only.txt", "comments_only.txt lists no cell"),
    ("two_names.txt", "two_names.txt line 5: 'wp_nand2_1 wp_nor2_1' is not one cell name"),
    ("bad_character.txt", "bad_character.txt line 5: 'sky130_fd_sc_hd__inv-1' is not one cell name"),
    ("absent.txt", "cannot read cell list"),
])
def test_bad_cell_list_fails_first(tmp_path, stages, capsys, name, message):
    assert run(tmp_path, "--cell-list", str(LISTS / name)) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_cell_list_takes_any_kit_cell(tmp_path, stages):
    assert run(tmp_path, "--cell-list", str(LISTS / "three_extra.txt"), command="pincap") == 0
    # the default list's cells come first, then the others by name
    scope = f"kit+{INVERTER}+sky130_fd_sc_hd__nand3_1+sky130_fd_sc_hd__xor2_1"
    assert (tmp_path / "build" / "scoped" / scope / "counts_pincap.txt").is_file()


def test_cell_and_cell_list_together(tmp_path, stages):
    assert run(tmp_path, "--cell-list", str(LISTS / "good.txt"), "--cell", "wp_nand3_1", command="pincap") == 0
    scope = f"kit+own+{INVERTER}+{NAND}+wp_inv_1+wp_nand3_1+wp_nor2_1"
    assert (tmp_path / "build" / "scoped" / scope / "counts_pincap.txt").is_file()


@pytest.mark.parametrize("options, message", [
    (["--cell", "nokit_cell_9"], "cell nokit_cell_9 is neither a cell of the kit's Liberty nor an own cell"),
    (["--cell", INVERTER, "--cell", INVERTER], f"cell {INVERTER} is named twice"),
    (["--sample", "--cell", "sky130_fd_sc_hd__xor2_1"], "cell sky130_fd_sc_hd__xor2_1 is not in the CI sample"),
])
def test_bad_cell_name_fails_first(tmp_path, stages, capsys, options, message):
    assert run(tmp_path, *options) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_refused_cell_is_named_and_the_others_run(tmp_path, capsys):
    """A latch is refused before any run, and the inverter beside it is characterised. The project's cache is
    shared, as it is keyed by the deck's text, so the inverter's two decks run only where no sample ran before."""
    latch = "sky130_fd_sc_hd__dlxtp_1"
    build = tmp_path / "build"
    assert cli.main(["pincap", "--cell", latch, "--cell", INVERTER, "--build", str(build),
                     "--cache", str(ROOT / "build" / "cache")]) == 1
    printed = capsys.readouterr()
    assert f"REFUSED {latch}: {latch}: latches and state tables are not characterised" in printed.err
    assert f"LEFT OUT {latch}: refused:" in printed.err
    assert f"{INVERTER} A data: capacitance" in printed.out


def test_only_refused_cells_stop_the_run(tmp_path, capsys):
    assert cli.main(["pincap", "--cell", "sky130_fd_sc_hd__dfrtp_1", "--build", str(tmp_path / "build")]) == 2
    assert "the ff group has clear, which is not characterised" in capsys.readouterr().err
