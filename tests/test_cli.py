# ----------------------------------------------------------------------------
# test_cli.py : the command line, end to end on one small cell
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from weighpins import cli, flow
from weighpins.common import options
from weighpins.kit import pdk as kits
from weighpins.bench import timed

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(autouse=True)
def started_from_shell(monkeypatch):
    monkeypatch.delenv("MAKELEVEL", raising=False)


def counts(build):
    line = (build / "scoped" / f"kit+{CELL}" / "counts_pincap.txt").read_text()
    return {name: int(value) for value, name in re.findall(r"(\d+) (decks|ngspice starts|cached)", line)}


def test_second_run_starts_no_ngspice(tmp_path, capsys, sample_cache):
    # The sample's cache serves the model library's identity decks and the cell's own decks, if it holds them
    build = tmp_path / "build"
    arguments = ["pincap", "--library", "kit", "--cell", CELL, "--build", str(build), "--cache", str(sample_cache)]
    assert cli.main(arguments) == 0
    first = counts(build)
    assert first["decks"] == 4 and first["ngspice starts"] + first["cached"] == 4
    assert cli.main(arguments) == 0
    second = counts(build)
    assert second["ngspice starts"] == 0 and second["cached"] == 4
    printed = capsys.readouterr().out
    assert printed.count(f"{CELL} A data: capacitance") == 2


def test_unknown_library_is_refused(tmp_path, capsys):
    assert cli.main(["figures", "--library", "nokit", "--build", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_miller_share_out_of_range(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["findings", "--miller-share", "1.5", "--build", str(tmp_path)])
    assert stop.value.code == 2
    assert "1.5" in capsys.readouterr().err


@pytest.mark.parametrize("command", list(flow.COMMANDS))
def test_help_of_cell_and_deadline(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "may be given more than once" in text
    assert "--deadline MINUTES" in text


# ----------------------------------------------------------------------------
# Shared options and defaults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("command", list(flow.COMMANDS))
def test_benches_share_the_run_options(command):
    ran = cli.parser().parse_args([command])
    benched = timed.bench_arguments("bench", "", [])
    for key in ("build", "cache", "cells"):
        assert getattr(benched, key) == getattr(ran, key), key


def test_bench_corner_follows_the_built_corners(monkeypatch):
    monkeypatch.setattr(kits, "CORNERS", ["ff_n40C_1v95", *kits.CORNERS])
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    benched = timed.bench_arguments("bench", "", [])
    assert (benched.corner, benched.liberty) == ("ff_n40C_1v95", "build/lib/ff_n40C_1v95/own_cells.lib")
    assert flow.corners_of(cli.parser().parse_args(["run"])) == ["ff_n40C_1v95"]


def test_default_kit_holds_every_built_corner():
    kit = kits.open_kit(kits.KIT)
    for name in kits.CORNERS:
        assert kit.liberty_path(kits.parse_corner(name)).is_file()


def test_say_writes_a_line_to_stderr(capsys):
    options.say("wrote build/reports")
    assert capsys.readouterr() == ("", "wrote build/reports\n")


SAID_SIDE_BY_SIDE = """
import sys, threading
from weighpins.common.options import say
sys.setswitchinterval(1e-6)
def report():
    for line in range(2000):
        say(f"[{line}/2000] deck: cached")
threads = [threading.Thread(target=report) for _ in range(4)]
[thread.start() for thread in threads]
[thread.join() for thread in threads]
"""


def test_lines_said_side_by_side_stay_whole(tmp_path):
    # the pool's threads report progress through say, into a file under make
    with open(tmp_path / "stderr.txt", "w") as stream:
        subprocess.run([sys.executable, "-c", SAID_SIDE_BY_SIDE], stderr=stream, timeout=60, check=True, cwd=ROOT)
    lines = (tmp_path / "stderr.txt").read_text().splitlines()
    assert len(lines) == 8000
    assert all(re.fullmatch(r"\[\d+/2000\] deck: cached", line) for line in lines)


# ----------------------------------------------------------------------------
# Workers and environment
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, words", [
    ("9", "9 workers are more than the 8 cores of this machine"),
    ("0", "0 workers run nothing, it must be at least 1"),
    ("-1", "-1 workers run nothing, it must be at least 1"),
    ("two", "'two' is not a whole number of workers"),
])
def test_workers_refused(tmp_path, monkeypatch, capsys, value, words):
    monkeypatch.setattr(cli.os, "cpu_count", lambda: 8)
    with pytest.raises(SystemExit) as stop:
        cli.main(["figures", "--kit", "nokit", "--workers", value, "--build", str(tmp_path / "build")])
    assert stop.value.code == 2
    assert f"argument --workers: {words}" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_one_worker_a_core_is_taken(tmp_path, monkeypatch, capsys):
    # the unknown kit ends the run before any pool is made
    monkeypatch.setattr(cli.os, "cpu_count", lambda: 8)
    assert cli.main(["figures", "--kit", "nokit", "--workers", "8", "--build", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert "nokit" in error and "--workers" not in error


@pytest.mark.parametrize("value, refused", [("2", False), ("3", True)])
def test_two_workers_on_one_core(tmp_path, monkeypatch, capsys, value, refused):
    # make test gives the pool one worker a core, and at least two
    monkeypatch.setattr(cli.os, "cpu_count", lambda: 1)
    arguments = ["figures", "--kit", "nokit", "--workers", value, "--build", str(tmp_path / "build")]
    if refused:
        with pytest.raises(SystemExit):
            cli.main(arguments)
        assert "3 workers are more than the 1 cores" in capsys.readouterr().err
    else:
        assert cli.main(arguments) == 2
        assert "--workers" not in capsys.readouterr().err


def test_bad_signoff_corner_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "bogus")
    assert cli.main(["figures", "--build", str(tmp_path / "build")]) == 2
    assert "weighpins figures: SIGNOFF_CORNER is 'bogus', and corner 'bogus' is not named" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("value", ["", " "], ids=["empty", "blank"])
def test_empty_signoff_corner_is_refused(tmp_path, monkeypatch, capsys, value):
    monkeypatch.setenv("SIGNOFF_CORNER", value)
    monkeypatch.setitem(flow.COMMANDS, "figures", lambda args, run: pytest.fail(f"ran at {run.corners}"))
    assert cli.main(["figures", "--build", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err.splitlines()[-1] == (
        f"weighpins figures: SIGNOFF_CORNER is set but empty; set it to a corner, or unset it for the default "
        f"{kits.CORNERS[0]}")
    assert not (tmp_path / "build").exists()


def test_corner_option_passes_over_an_empty_signoff_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    assert flow.corners_of(cli.parser().parse_args(["run", "--corner", "ss_100C_1v60"])) == ["ss_100C_1v60"]


def test_empty_pdk_root_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", "")
    assert cli.main(["figures", "--build", str(tmp_path / "build")]) == 2
    assert capsys.readouterr().err.startswith("weighpins figures: PDK_ROOT is set but empty")
    assert not (tmp_path / "build").exists()


# ----------------------------------------------------------------------------
# Model library
# ----------------------------------------------------------------------------

def test_model_include_that_points_nowhere(tmp_path, monkeypatch, capsys):
    full = tmp_path / "kit" / "top.lib"
    full.parent.mkdir()
    full.write_text('* models\n.lib tt\n.include "absent.spice"\n.endl tt\n')
    monkeypatch.setitem(kits.KITS[kits.KIT], "models", str(full))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert cli.main(["pincap", "--library", "kit", "--cell", CELL, "--build", str(tmp_path / "build")]) == 2
    error = capsys.readouterr().err
    assert f"weighpins pincap: model file {full.parent / 'absent.spice'} is missing, named in {full}\n" in error
    assert "Traceback" not in error


def test_model_library_path_that_is_a_folder(tmp_path, monkeypatch, capsys, sample_cache):
    taken = tmp_path / "build" / "models" / f"{kits.CORNERS[0]}.spice"
    taken.mkdir(parents=True)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    arguments = ["pincap", "--library", "kit", "--cell", CELL, "--build", str(tmp_path / "build"),
                 "--cache", str(sample_cache)]
    assert cli.main(arguments) == 2
    assert f"weighpins pincap: {taken}: Is a directory\n" in capsys.readouterr().err
    assert taken.is_dir() and not list(taken.parent.glob(".*.tmp"))


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def test_decks_are_declared_package_data(tmp_path):
    # setuptools warns at length of a data folder that is importable and not a listed package
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    shutil.copytree(ROOT / "weighpins", tmp_path / "weighpins", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run([sys.executable, "-c", "import setuptools; setuptools.setup()", "build_py", "-d", "out"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "weighpins.spice.decks" not in done.stdout + done.stderr
    decks = sorted(path.name for path in (ROOT / "weighpins" / "spice" / "decks").glob("*.sp"))
    built = tmp_path / "out" / "weighpins"
    assert decks and sorted(path.name for path in (built / "spice" / "decks").glob("*.sp")) == decks
    assert (built / "common" / "default_cells.txt").is_file()
    modules = sorted(path.relative_to(ROOT).as_posix() for path in (ROOT / "weighpins").rglob("*.py"))
    assert sorted(path.relative_to(tmp_path / "out").as_posix() for path in built.rglob("*.py")) == modules
