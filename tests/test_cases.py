# ----------------------------------------------------------------------------
# test_cases.py : fixtures and written cases, their notes, a remake
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

CASES     = Path(__file__).parent / "cases"
ROOT      = CASES.parent.parent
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

# Folders of cases written for their tests and not made by a command. Every file in them has a note.
WRITTEN        = ["kit_timing"]
WRITTEN_SOURCE = "written for the test, not made by a command"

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


def note_fields(note):
    """{field: value} of the field lines of a note, a name and its value apart by two spaces or more."""
    return dict(re.findall(r"^(\w+(?: by)?) {2,}(\S.*)$", note.read_text(), re.M))


def check_written(folder):
    """Each file of a folder of written cases has a note that says so, with the commit that added it and its
    readers, and each note has its file."""
    cases = sorted(path for path in folder.iterdir() if path.is_file() and path.suffix != ".note")
    assert cases, f"{folder} holds no case"
    for case in cases:
        note = case.with_name(case.name + ".note")
        assert note.is_file(), f"{case} has no note {note.name}"
        fields = note_fields(note)
        assert "command" not in fields, f"{note} names a command, and the file was written for the test"
        for field in ("holds", "source", "made", "read by"):
            assert field in fields, f"{note} has no field {field}"
        assert fields["source"] == WRITTEN_SOURCE, f"{note}: source is not '{WRITTEN_SOURCE}'"
        assert re.fullmatch(r"\d{4}-\d{2}-\d{2} in commit [0-9a-f]{7,40}", fields["made"]), \
            f"{note}: made '{fields['made']}' is not a date and the commit that added the file"
        for reader in fields["read by"].split(", "):
            assert (ROOT / reader).is_file(), f"{note}: reader {reader} is not a file"
            assert case.name in (ROOT / reader).read_text(), f"{note}: reader {reader} does not name {case.name}"
    for note in sorted(folder.glob("*.note")):
        assert note.with_suffix("").is_file(), f"{note} is beside no file"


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
    generated = {Path(path).parts[0] for path in FIXTURES.values()}
    assert not set(WRITTEN) & generated
    noted = {note.parent.name for note in CASES.glob("*/*.note")}
    assert noted <= generated | set(WRITTEN), f"notes in {sorted(noted - generated - set(WRITTEN))} are held by no list"


@pytest.mark.parametrize("name", WRITTEN)
def test_written_cases_have_notes(name):
    check_written(CASES / name)


@pytest.mark.parametrize("name", FIXTURES)
def test_note_names_the_command(name):
    command = note_command(CASES / FIXTURES[name])
    assert f"tests/cases/make_cases.py {name} --out " in command


def test_missing_note_fails(tmp_path):
    fixture = tmp_path / "sta_report.txt"
    fixture.write_text("Startpoint: a\n")
    with pytest.raises(AssertionError, match="has no note sta_report.txt.note"):
        note_command(fixture)


@pytest.mark.parametrize("garble, message", [
    ("no note", "tables.csv has no note tables.csv.note"),
    ("command", "tables.csv.note names a command"),
    ("no reader", "tables.csv.note has no field read by"),
    ("no commit", "made '2026-12-20' is not a date and the commit"),
    ("other source", "tables.csv.note: source is not"),
    ("absent reader", "reader tests/test_nokit.py is not a file"),
    ("reader without the file", "reader tests/test_fo4.py does not name tables.csv"),
    ("stray note", "extra.csv.note is beside no file"),
])
def test_garbled_written_notes_fail(tmp_path, garble, message):
    folder = tmp_path / "kit_timing"
    shutil.copytree(CASES / "kit_timing", folder)
    note = folder / "tables.csv.note"
    text = note.read_text()
    if garble == "no note":
        note.unlink()
    elif garble == "command":
        note.write_text("command   .venv/bin/python tests/cases/make_cases.py kit_timing --out tests/cases\n" + text)
    elif garble == "no reader":
        note.write_text(re.sub(r"(?m)^read by.*\n", "", text))
    elif garble == "no commit":
        note.write_text(re.sub(r"(?m)^made .*$", "made      2026-12-20", text))
    elif garble == "other source":
        note.write_text(text.replace(WRITTEN_SOURCE, "made by make sample"))
    elif garble == "absent reader":
        note.write_text(text.replace("tests/test_kit_timing.py", "tests/test_nokit.py"))
    elif garble == "reader without the file":
        note.write_text(text.replace("tests/test_kit_timing.py", "tests/test_kit_timing.py, tests/test_fo4.py"))
    else:
        (folder / "extra.csv.note").write_text(text)
    with pytest.raises(AssertionError, match=re.escape(message)):
        check_written(folder)


def test_written_folder_without_cases_fails(tmp_path):
    with pytest.raises(AssertionError, match="holds no case"):
        check_written(tmp_path)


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
