# ----------------------------------------------------------------------------
# test_cli.py : the command line, end to end on one small cell
# ----------------------------------------------------------------------------

import re

import pytest

from weighpins import cli

CELL = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(autouse=True)
def started_from_shell(monkeypatch):
    monkeypatch.delenv("MAKELEVEL", raising=False)


def counts(build):
    line = (build / "scoped" / f"kit+{CELL}" / "counts_pincap.txt").read_text()
    return {name: int(value) for value, name in re.findall(r"(\d+) (decks|ngspice starts|cached)", line)}


def test_second_run_starts_no_ngspice(tmp_path, capsys):
    build = tmp_path / "build"
    arguments = ["pincap", "--library", "kit", "--cell", CELL, "--build", str(build)]
    assert cli.main(arguments) == 0
    first = counts(build)
    assert first["ngspice starts"] == first["decks"] == 2
    assert cli.main(arguments) == 0
    second = counts(build)
    assert second["ngspice starts"] == 0 and second["cached"] == 2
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


@pytest.mark.parametrize("command", list(cli.COMMANDS))
def test_help_of_cell_and_deadline(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([command, "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    assert "may be given more than once" in text
    assert "--deadline MINUTES" in text
