# ----------------------------------------------------------------------------
# test_cases.py : generated fixtures, their notes and a fresh remake
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

CASES     = Path(__file__).parent / "cases"
GENERATOR = CASES / "make_cases.py"
WORKERS   = 2

sys.path.insert(0, str(CASES))
from make_cases import FIXTURES, HALF_POINTS, devices_job, markers, parts_job

from weighpins.spice import ngspice as spice, pool

from conftest import SAMPLE_CACHE

# remade together in a few seconds with two workers
COMPARED = ["matching", "fo4", "paths"]

# The CI sample runs the decks of these two, so they are held to the sample's cached result in place of a run
FROM_SAMPLE = ["devices", "parts"]

NOT_COMPARED = {}

# Only a raw file's Date and Command (ngspice version) header lines may differ.
# The markers and the OpenSTA reports hold no date, path or version, so they
# are compared byte for byte.
IGNORED = (b"Date:", b"Command:")


def note_command(fixture):
    """The command line of the note beside a fixture."""
    note = fixture.with_name(fixture.name + ".note")
    assert note.is_file(), f"{fixture} has no note {note.name}"
    found = re.findall(r"^command\s+(\S.*)$", note.read_text(), re.M)
    assert found, f"{note} names no command"
    return found[0]


def comparable(path, data):
    if path.suffix != ".raw":
        return data
    head, mark, body = data.partition(b"Binary:\n")
    assert mark, f"{path} is not a binary raw file"
    kept = [line for line in head.split(b"\n") if not line.startswith(IGNORED)]
    return b"\n".join(kept) + mark + body


# ----------------------------------------------------------------------------
# Notes
# ----------------------------------------------------------------------------

def test_every_fixture_compared_or_named():
    assert not set(COMPARED) & set(NOT_COMPARED) and not set(COMPARED) & set(FROM_SAMPLE)
    assert sorted(COMPARED + FROM_SAMPLE + list(NOT_COMPARED)) == sorted(FIXTURES)


@pytest.mark.parametrize("name", FIXTURES)
def test_note_names_the_command(name):
    command = note_command(CASES / FIXTURES[name])
    assert f"tests/cases/make_cases.py {name} --out " in command


def test_missing_note_fails(tmp_path):
    fixture = tmp_path / "sta_report.txt"
    fixture.write_text("Startpoint: a\n")
    with pytest.raises(AssertionError, match="has no note sta_report.txt.note"):
        note_command(fixture)


def test_note_without_command_fails(tmp_path):
    fixture = tmp_path / "sta_report.txt"
    fixture.with_name("sta_report.txt.note").write_text("commands  none\nscript    sta/paths.tcl\n")
    with pytest.raises(AssertionError, match="names no command"):
        note_command(fixture)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

RAW = CASES / FIXTURES["devices"]


def test_raw_date_and_version_ignored():
    data = RAW.read_bytes()
    changed = re.sub(rb"(?m)^Date:.*$", b"Date: Mon Jan  4 09:00:00  2027", data, count=1)
    changed = re.sub(rb"(?m)^Command: ngspice-\S+", b"Command: ngspice-99,", changed, count=1)
    assert changed != data
    assert comparable(RAW, changed) == comparable(RAW, data)


@pytest.mark.parametrize("how", ["point count", "last byte", "extra bytes"])
def test_raw_body_and_count_compared(how):
    data = RAW.read_bytes()
    if how == "point count":
        changed = data.replace(b"No. Points: 19", b"No. Points: 18", 1)
    elif how == "last byte":
        changed = data[:-1] + bytes([data[-1] ^ 1])
    else:
        changed = data + bytes(24)
    assert changed != data
    assert comparable(RAW, changed) != comparable(RAW, data)


def test_raw_without_binary_part_fails():
    with pytest.raises(AssertionError, match="not a binary raw file"):
        comparable(RAW, RAW.read_bytes().replace(b"Binary:\n", b"Values:\n"))


# ----------------------------------------------------------------------------
# Remake
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def remade(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases")
    run = subprocess.run([sys.executable, str(GENERATOR), *COMPARED, "--out", str(out), "--workers", str(WORKERS),
                          "--work", str(tmp_path_factory.mktemp("work"))],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"make_cases.py exited with {run.returncode}: {run.stderr.strip()[-2000:]}"
    return out


@pytest.mark.parametrize("name", COMPARED)
def test_remade_fixture_matches(remade, name):
    committed, fresh = CASES / FIXTURES[name], remade / FIXTURES[name]
    assert fresh.is_file(), f"make_cases.py wrote no {FIXTURES[name]}"
    assert comparable(fresh, fresh.read_bytes()) == comparable(committed, committed.read_bytes()), \
        f"{FIXTURES[name]} as remade differs from the committed file"


def sample_result(job):
    stored = pool.Cache(SAMPLE_CACHE).load(job.key())
    assert stored is not None, f"the sample's cache {SAMPLE_CACHE} holds no result of {job.label}; make sample runs it"
    return stored


def test_devices_fixture_is_the_sample_sweep(kit_view):
    vectors, _ = sample_result(devices_job(kit_view.kit, kit_view.corner, kit_view.header))
    committed = spice.read_raw(CASES / FIXTURES["devices"])
    swept = vectors["nfet_drain.raw"]
    assert sorted(committed) == sorted(swept)
    for name, values in committed.items():
        assert len(values) == HALF_POINTS and list(values) == list(swept[name][:HALF_POINTS]), name


def test_parts_fixture_is_the_sample_log(kit_view):
    _, log = sample_result(parts_job(kit_view.kit, kit_view.corner, kit_view.header))
    assert markers(log, keep_circuit=True) == (CASES / FIXTURES["parts"]).read_bytes()
