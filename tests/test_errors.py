# ----------------------------------------------------------------------------
# test_errors.py : damaged ngspice output and bad kit input
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from weighpins.kit import pdk as kits
from weighpins.spice import ngspice as spice
from weighpins.spice.pool import Failure, Job, JobFailed, Result, finished, simulate

from decks import rc_deck

KIT      = kits.KIT
ONE_CELL = Path(__file__).parent / "cases" / "one_cell.lib"


def run_deck(folder, control, outputs=("x.raw",)):
    return simulate(Job("rc", rc_deck(control), list(outputs)), folder)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def raw_bytes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_deck(folder, ["tran 10p 8n", "write x.raw v(out)", "echo WP_DONE"])
    return (folder / "x.raw").read_bytes()


def test_raw_reads_back(raw_bytes, tmp_path):
    (tmp_path / "x.raw").write_bytes(raw_bytes)
    vectors = spice.read_raw(tmp_path / "x.raw")
    assert sorted(vectors) == ["time", "v(out)"]
    assert len(vectors["time"]) == len(vectors["v(out)"]) > 100


def test_raw_cut_in_the_data(raw_bytes, tmp_path):
    (tmp_path / "cut.raw").write_bytes(raw_bytes[:-100])
    with pytest.raises(spice.SpiceError, match=r"cut\.raw is cut short"):
        spice.read_raw(tmp_path / "cut.raw")


def test_raw_cut_in_the_header(raw_bytes, tmp_path):
    (tmp_path / "cut.raw").write_bytes(raw_bytes[:raw_bytes.find(b"Variables:")])
    with pytest.raises(spice.SpiceError, match=r"cut\.raw"):
        spice.read_raw(tmp_path / "cut.raw")


@pytest.mark.parametrize("old, new", [
    (b"\t1\tv(out)\tvoltage\n", b""),
    (b"No. Points:", b"No. Points: many\nWas:"),
    (b"No. Variables: 2", b"No. Variables: two"),
    (b"\t1\tv(out)\tvoltage\n", b"\t1\n"),
], ids=["variable missing", "points not a number", "count not a number", "variable unnamed"])
def test_raw_garbled_header(raw_bytes, tmp_path, old, new):
    assert old in raw_bytes
    (tmp_path / "garbled.raw").write_bytes(raw_bytes.replace(old, new, 1))
    with pytest.raises(spice.SpiceError, match=r"garbled\.raw"):
        spice.read_raw(tmp_path / "garbled.raw")


def test_raw_missing(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"absent\.raw was not written"):
        spice.read_raw(tmp_path / "absent.raw")


# ----------------------------------------------------------------------------
# Log markers and results
# ----------------------------------------------------------------------------

def test_markers_in_order_and_only_at_line_start():
    log = ("WP_T t001 1 2\n"
           "note: WP_T t009 written by a comment\n"
           "WP_T\n"
           "WP_TRAN t001\n"
           "  WP_T t000 3\n"
           "WP_T t001 4\n")
    assert spice.markers(log, "WP_T") == [("t001", ["1", "2"]), ("t000", ["3"]), ("t001", ["4"])]
    assert spice.markers(log, "WP_MISS") == []
    assert spice.markers("", "WP_T") == []


class Owner:
    def __init__(self, failure=""):
        self.failure = failure


def test_finished_passes_over_failed_owners_and_decks():
    jobs = [Job(f"rc {number}", f"* deck {number}\n", []) for number in range(3)]
    owners = [Owner(), Owner("refused earlier"), Owner()]
    results = [Result(jobs[0], {}, "", False), Result(jobs[1], {}, "", False), Failure(jobs[2], "rc 2: no convergence")]
    found = list(finished(range(3), results, lambda at: owners[at]))
    assert [(owner, result.job.label) for owner, _, result in found] == [(0, "rc 0")]
    assert owners[1].failure == "refused earlier" and owners[2].failure == "rc 2: no convergence"
    with pytest.raises(ValueError):
        list(finished(range(2), results, lambda at: Owner()))


def test_tagged_names_the_deck():
    job = Job("rc", "* deck\n", [])
    assert Result(job, {}, "", False).tagged("inv_1 A: no crossing") == f"inv_1 A: no crossing (deck {job.key()[:12]})"


# ----------------------------------------------------------------------------
# Runs that end badly
# ----------------------------------------------------------------------------

def test_run_without_done(tmp_path):
    with pytest.raises(JobFailed, match="did not reach its end"):
        run_deck(tmp_path, ["tran 10p 8n", "write x.raw v(out)"])


def test_failed_measure(tmp_path):
    # v(out) never reaches 5 V, so the measurement has no trigger
    with pytest.raises(JobFailed, match=r"ngspice said: .*measure.*wp_never.*out of interval"):
        run_deck(tmp_path, ["tran 10p 8n", "meas tran wp_never when v(out)=5 rise=1",
                            "write x.raw v(out)", "echo WP_DONE"])


def test_error_in_output(tmp_path):
    with pytest.raises(JobFailed, match="ngspice said: Error: wp forced stop"):
        run_deck(tmp_path, ["tran 10p 8n", "write x.raw v(out)", "echo Error: wp forced stop", "echo WP_DONE"])


def test_raw_not_written(tmp_path):
    with pytest.raises(JobFailed, match=r"x\.raw was not written"):
        run_deck(tmp_path, ["tran 10p 8n", "echo WP_DONE"])


# ----------------------------------------------------------------------------
# Kit input
# ----------------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.open_kit("nokit")


@pytest.mark.parametrize("name", ["tt_025C", "typical_025C_1v80", "tt_025C_1.80", "TT_025C_1v80", "tt_25_1v80"])
def test_malformed_corner(name):
    with pytest.raises(kits.KitError, match=name.replace(".", r"\.")):
        kits.parse_corner(name)


def test_corner_not_on_this_machine():
    kit = kits.open_kit(KIT)
    with pytest.raises(kits.KitError, match=r"tt_025C_9v99 .*sky130_fd_sc_hd__tt_025C_9v99\.lib"):
        kit.liberty_path(kits.parse_corner("tt_025C_9v99"))


def test_kit_files_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match=rf"not on this machine: no file {tmp_path}"):
        kits.open_kit(KIT)


@pytest.mark.parametrize("value", ["", " "], ids=["empty", "blank"])
def test_empty_pdk_root_is_refused(monkeypatch, value):
    monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(kits.KitError, match="PDK_ROOT is set but empty"):
        kits.open_kit(KIT)


def test_relative_pdk_root_is_made_absolute(tmp_path, monkeypatch):
    # a deck runs in its worker's folder, where a relative kit path would name nothing
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "kits")
    assert kits.pdk_root() == tmp_path / "kits"


def test_kit_liberty_not_utf8(tmp_path):
    path = tmp_path / "latin.lib"
    path.write_bytes(b"library (latin) { comment : \"caf\xe9\"; }\n")
    with pytest.raises(kits.KitError, match=rf"kit Liberty {path} is not UTF-8 text: byte 0xe9 at offset 32"):
        kits.read_liberty(path, ["wp_inv_1"])


@pytest.mark.parametrize("what", ["netlist", "LEF"])
def test_netlist_and_lef_not_utf8(tmp_path, what):
    path = tmp_path / "latin.spice"
    path.write_bytes(b"* caf\xe9\n.subckt wp_inv_1 A Y\n.ends\n")
    read = {"netlist": kits.subcircuit, "LEF": kits.lef_size}[what]
    with pytest.raises(kits.KitError, match=rf"{what} {path} is not UTF-8 text: byte 0xe9 at offset 5"):
        read(path, "wp_inv_1")


def test_kit_liberty_missing(tmp_path):
    with pytest.raises(kits.KitError, match=r"cannot read kit Liberty .*absent\.lib"):
        kits.read_liberty(tmp_path / "absent.lib", ["wp_inv_1"])


def test_liberty_lacks_a_cell():
    with pytest.raises(kits.KitError, match="no cell wp_nand2_1"):
        kits.read_liberty(ONE_CELL, ["wp_inv_1", "wp_nand2_1"])


def test_liberty_garbled(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(ONE_CELL.read_text().replace("pin (A) {", "pin (A {"))
    with pytest.raises(kits.KitError, match=r"cannot parse kit Liberty .*garbled\.lib"):
        kits.read_liberty(garbled, ["wp_inv_1"])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("options, named", [
    (["--kit", "nokit"], "nokit"),
    (["--corner", "tt_025C_9v99"], "tt_025C_9v99"),
])
def test_figures_refuses(tmp_path, options, named):
    run = subprocess.run([sys.executable, "-m", "weighpins", "figures", *options, "--build", str(tmp_path / "build")],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 2, run.stderr
    assert named in run.stderr
