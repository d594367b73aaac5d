# ----------------------------------------------------------------------------
# test_gates.py : accuracy gates against pending rows
# ----------------------------------------------------------------------------

import pytest

from weighpins import gates
from weighpins.gates import GateError

LIMITS = """\
[[spec]]
name = "capacitance_median_error"
figure = "pincap.capacitance_median_error_pct"
max = 25

[[spec]]
name = "rise_capacitance_median_error"
figure = "pincap.rise_capacitance_median_error_pct"
max = 25
stretch = true
"""

CONFIG = """\
include = "{limits}"

[[spec]]
name = "ac_agreement"
figure = "pincap.ac_worst_ratio"
max = 1
"""


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "kit_cells.limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "kit_cells.toml"
    path.write_text(CONFIG.format(limits=limits))
    return path


def standing(config, text):
    return gates.standing(gates.pending_rows(text), gates.gate_keys(config))


# ----------------------------------------------------------------------------
# Gate keys and pending rows
# ----------------------------------------------------------------------------

def test_gate_keys_include_limits(config):
    assert gates.gate_keys(config) == ["kit_cells:spec:ac_agreement", "kit_cells:spec:capacitance_median_error",
                                       "kit_cells:reference:", "kit_cells:arcs:"]


@pytest.mark.parametrize("key, gate", [
    ("kit_cells:spec:ac_agreement", "kit_cells:spec:ac_agreement"),
    ("kit_cells:spec:capacitance_median_error", "kit_cells:spec:capacitance_median_error"),
    ("kit_cells:spec:*", "kit_cells:spec:ac_agreement"),
    ("kit_cells:reference", "kit_cells:reference"),
    ("*:arcs", "kit_cells:arcs"),
])
def test_gate_on_pending_list_stands(config, key, gate):
    found = standing(config, f"{key}  reason in words\n")
    assert found == [(key, "reason in words", gate)]


@pytest.mark.parametrize("key", ["unbuilt:bench/fo4", "kit_cells:spec:rise_capacitance_median_error",
                                 "own_cells:spec:ac_agreement", "kit_cells:bench"])
def test_other_rows_do_not_stand(config, key):
    assert standing(config, f"{key}  not built yet\n") == []


def test_comments_and_blank_lines_skipped(config):
    text = "# open items\n\n   # indented note\nunbuilt:bench/fo4   inverter chain not built yet\n"
    assert gates.pending_rows(text) == [("unbuilt:bench/fo4", "inverter chain not built yet")]


@pytest.mark.parametrize("line", ["kit_cells:spec:ac_agreement  two words", "kit_cells:spec:ac_agreement"])
def test_short_reason_raises(line):
    with pytest.raises(GateError, match=r"pending:2: kit_cells:spec:ac_agreement needs its reason"):
        gates.pending_rows(f"# open items\n{line}\n", "pending")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return str(path)


def test_main_fails_on_standing_gate(config, tmp_path, capsys):
    rows = "unbuilt:bench/fo4  inverter chain not built yet\nkit_cells:spec:ac_agreement  AC method not wired in\n"
    assert gates.main([pending(tmp_path, rows), str(config)]) == 1
    assert "kit_cells:spec:ac_agreement stands on the pending list" in capsys.readouterr().err


def test_main_passes_without_standing_gate(config, tmp_path, capsys):
    assert gates.main([pending(tmp_path, "unbuilt:bench/fo4  inverter chain not built yet\n"), str(config)]) == 0
    assert "none of 4 accuracy gates stands" in capsys.readouterr().out


def test_main_missing_pending_file(config, tmp_path, capsys):
    assert gates.main([str(tmp_path / "absent"), str(config)]) == 2
    assert "gates:" in capsys.readouterr().err


@pytest.mark.parametrize("broken", ["config", "limits", "absent"])
def test_main_unreadable_config(config, tmp_path, capsys, broken):
    if broken == "config":
        config.write_text("include = [\n")
    elif broken == "limits":
        (tmp_path / "kit_cells.limits.toml").write_text("[[spec]\n")
    else:
        config = tmp_path / "absent.toml"
    assert gates.main([pending(tmp_path, "unbuilt:bench/fo4  inverter chain not built yet\n"), str(config)]) == 2
    assert "cannot read" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Arcs left out
# ----------------------------------------------------------------------------

TABLES = """\
cell,arc,sense,edge,slews,loads,rounds,transients,centre_error,written
fa,CIN-COUT@!A&B,positive_unate,rise,9,10,3,612,1.51,no
fa,CIN-COUT@!A&B,positive_unate,fall,8,7,1,364,0.45,yes
inv,A-Y,negative_unate,rise,7,7,0,157,0.84,yes
inv,A-Y,negative_unate,fall,7,7,0,157,0.52,yes
"""
MISSED = "miss:arc/fa/CIN-COUT@!A&B"


@pytest.fixture
def tables(tmp_path):
    path = tmp_path / "kit_cells.tables.csv"
    path.write_text(TABLES)
    return path


def run_gates(config, tmp_path, tables, rows):
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}    {reason}\n" for key, reason in rows))
    return gates.main([str(pending), str(config), "--tables", str(tables)])


def test_listed_miss_passes(config, tmp_path, tables, capsys):
    assert run_gates(config, tmp_path, tables, [(MISSED, "rise table 1.51 of half the bound after three rounds")]) == 0
    assert "every arc left out is listed" in capsys.readouterr().out


def test_unlisted_miss_fails(config, tmp_path, tables, capsys):
    assert run_gates(config, tmp_path, tables, []) == 1
    assert f"{MISSED} was left out of the library" in capsys.readouterr().err


def test_row_of_a_written_arc_is_stale(config, tmp_path, tables, capsys):
    rows = [(MISSED, "rise table 1.51 of half the bound"), ("miss:arc/inv/A-Y", "left out by an earlier run")]
    assert run_gates(config, tmp_path, tables, rows) == 1
    assert "miss:arc/inv/A-Y stands on" in capsys.readouterr().err


def test_row_of_an_arc_the_run_did_not_cover_is_not_judged(config, tmp_path, tables):
    rows = [(MISSED, "rise table 1.51 of half the bound"), ("miss:arc/fa/A-SUM@!B&!CIN", "missed in the complete run")]
    assert run_gates(config, tmp_path, tables, rows) == 0


def test_missing_tables_file_fails(config, tmp_path, capsys):
    assert run_gates(config, tmp_path, tmp_path / "absent.csv", []) == 2
    assert "absent.csv" in capsys.readouterr().err
