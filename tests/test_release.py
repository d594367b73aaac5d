# ----------------------------------------------------------------------------
# test_release.py : the release report and its refusal
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from weighpins import release
from weighpins.release import ReleaseError

CASES = Path(__file__).resolve().parent / "cases" / "release"
EMPTY = "# Open items of the specification\n\n# Corners\n"
ROW   = "unbuilt:corner/ss_100C_1v60    comes after the tt library is complete\n"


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
])
def test_bad_report_fails(tmp_path, capsys, name, message):
    code, out = run(tmp_path, [CASES / name], EMPTY)
    assert code == 2
    error = capsys.readouterr().err
    assert message in error and name in error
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
