# ----------------------------------------------------------------------------
# test_release.py : the release report and its refusal
# ----------------------------------------------------------------------------

import hashlib
import json
import re
from pathlib import Path

import pytest

from weighpins import release
from weighpins.release import ReleaseError

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases" / "release"
REPORT  = ROOT / "reports" / "release_tt_025C_1v80.md"
EMPTY   = "# Open items of the specification\n\n# Corners\n"
ROW     = "unbuilt:corner/ss_100C_1v60    comes after the tt library is complete\n"
JUDGED  = re.compile(r"^## (?:\d+\. )?Libraries judged\n(.*?)(?=^## |\Z)", re.M | re.S)
LIBRARY = re.compile(r"\| (\S+) \| (\S+) \| ([0-9a-f]{16}) \|")


def run(tmp_path, reports, pending):
    path = tmp_path / "pending"
    path.write_text(pending)
    out = tmp_path / "release.md"
    code = release.main([*map(str, reports), "--pending", str(path), "--out", str(out), "--commit", "abc123def456"])
    return code, out


def test_pass_and_no_rows_releases(tmp_path, capsys):
    code, out = run(tmp_path, [CASES / "pass.json"], EMPTY)
    assert code == 0
    text = out.read_text()
    assert "| own_cells | SIGNOFF PASS | yes | none |" in text
    assert "| own_cells | fo4.error_ratio | 0.683 |" in text
    assert "holds no row" in text and "commit abc123def456" in text


def test_pending_row_refuses_a_passing_run(tmp_path, capsys):
    code, out = run(tmp_path, [CASES / "pass.json"], EMPTY + ROW)
    assert code == 1
    assert "holds 1 rows" in capsys.readouterr().err
    assert "| `unbuilt:corner/ss_100C_1v60` | comes after the tt library is complete |" in out.read_text()


@pytest.mark.parametrize("order", [("pass.json", "open.json"), ("open.json", "pass.json")])
def test_one_open_verdict_refuses_in_either_order(tmp_path, capsys, order):
    code, out = run(tmp_path, [CASES / name for name in order], EMPTY)
    assert code == 1
    assert "kit_cells is SIGNOFF OPEN" in capsys.readouterr().err
    text = out.read_text()
    assert "| kit_cells | liberty | sky130_fd_sc_hd__fa_1/tt_025C_1v80/present | open | left out \\| listed |" in text


def test_run_without_release_flag_refuses(tmp_path, capsys):
    report = (CASES / "pass.json").read_text().replace('"release": true', '"release": false')
    path = tmp_path / "report.json"
    path.write_text(report)
    assert run(tmp_path, [path], EMPTY)[0] == 1
    assert "was not run with --release" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [
    ("no_verdict.json", "verdict is missing"),
    ("garbled.json", "is not JSON"),
    ("absent.json", "cannot read"),
    ("no_not_run.json", "not_run is missing"),
    ("no_inputs.json", "inputs is missing"),
    ("silent_check.json", "check spec has no status and no items"),
])
def test_bad_report_fails(tmp_path, capsys, name, message):
    code, out = run(tmp_path, [CASES / name], EMPTY)
    assert code == 2
    error = capsys.readouterr().err
    assert message in error and name in error
    assert not out.exists()


@pytest.mark.parametrize("part, value, message", [
    ("inputs", {"build/lib/tt_025C_1v80/own_cells.lib": 5},
     "inputs: the digest of build/lib/tt_025C_1v80/own_cells.lib is 5, not hexadecimal text"),
    ("inputs", {"build/lib/tt_025C_1v80/own_cells.lib": "not a digest"},
     "inputs: the digest of build/lib/tt_025C_1v80/own_cells.lib is 'not a digest', not hexadecimal text"),
    ("notes", "bench crashed", "check spec has notes 'bench crashed', not a list of notes"),
    ("notes", ["bench crashed", 3], "check spec has notes ['bench crashed', 3], not a list of notes"),
], ids=["inputs_number", "inputs_text", "notes_string", "notes_number"])
def test_garbled_part_of_report_fails(tmp_path, capsys, part, value, message):
    report = json.loads((CASES / "pass.json").read_text())
    if part == "notes":
        report["verdict"] = "FAIL"
        report["checks"]["spec"] = {"status": "fail", "items": [], "notes": value}
    else:
        report[part] = value
    path = tmp_path / "garbled_part.json"
    path.write_text(json.dumps(report))
    code, out = run(tmp_path, [path], EMPTY)
    assert code == 2
    error = capsys.readouterr().err
    assert f"{path}: {message}" in error and error.count("\n") == 1
    assert not out.exists()


def test_binary_pending_fails(tmp_path, capsys):
    pending = tmp_path / "pending"
    out = tmp_path / "release.md"
    pending.write_bytes(b"\xff\xfe\x00binary\x80")
    code = release.main([str(CASES / "pass.json"), "--pending", str(pending), "--out", str(out), "--commit", "abc"])
    assert code == 2
    error = capsys.readouterr().err
    assert f"{pending} is not text" in error and error.count("\n") == 1
    assert not out.exists()


def test_unknown_verdict_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text((CASES / "pass.json").read_text().replace('"PASS"', '"MAYBE"'))
    with pytest.raises(ReleaseError, match="verdict 'MAYBE'"):
        release.read_report(path)


def test_pending_row_without_reason_fails(tmp_path, capsys):
    code, _ = run(tmp_path, [CASES / "pass.json"], "unbuilt:corner/ss_100C_1v60\n")
    assert code == 2
    assert "needs its reason" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Libraries judged by the committed release report
# ----------------------------------------------------------------------------

def check_judged(text, root):
    """Holds each file of the section Libraries judged outside build/ to its digest. Returns the files checked."""
    section = JUDGED.search(text)
    assert section, "no section Libraries judged"
    rows = [line for line in section.group(1).splitlines() if line.startswith("|")]
    assert rows[:2] == ["| configuration | file | sha256 |", "|---|---|---|"], "the section holds no table of files"
    checked = []
    for line in rows[2:]:
        row = LIBRARY.fullmatch(line)
        assert row, f"row not parsed: {line}"
        name, digest = row.group(2), row.group(3)
        if name.startswith("build/"):
            continue
        path = root / name
        assert path.is_file(), f"{name} is named but absent"
        now = hashlib.sha256(path.read_bytes()).hexdigest()[:16]
        assert now == digest, f"{name} has digest {now} now, the report names {digest}"
        checked.append(name)
    assert checked, "no file outside build/ is named"
    return checked


def test_release_report_digests_match_the_tree():
    """Files named outside build/ match their digests; build/ rows cannot be checked from the tree, so are skipped."""
    checked = check_judged(REPORT.read_text(), ROOT)
    assert "liberty/tt_025C_1v80/kit_cells.lib" in checked and "cells/wp_inv_1.spice" in checked


@pytest.mark.parametrize("rows, problem", [
    (None, "no section Libraries judged"),
    (["| kit_cells | cells/wp_inv_1.spice | 939258af |"], "row not parsed"),
    (["| kit_cells | cells/absent.spice | 0123456789abcdef |"], "cells/absent.spice is named but absent"),
    (["| kit_cells | cells/wp_inv_1.spice | 0123456789abcdef |"], "cells/wp_inv_1.spice has digest"),
    (["| kit_cells | build/lib/tt_025C_1v80/kit_cells.lib | 0123456789abcdef |"], "no file outside build/"),
])
def test_judged_files_garbled_or_changed(tmp_path, rows, problem):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "wp_inv_1.spice").write_text(".subckt wp_inv_1 A Y VPWR VGND\n.ends\n")
    text = "# Release sign-off\n\n## 4. Pending rows\n\n`signoff/pending` holds no row.\n"
    if rows is not None:
        text += "\n## 5. Libraries judged\n\n| configuration | file | sha256 |\n|---|---|---|\n" + "\n".join(rows) + "\n"
    with pytest.raises(AssertionError, match=re.escape(problem)):
        check_judged(text, tmp_path)
