# ----------------------------------------------------------------------------
# test_gates.py : accuracy gates against pending rows
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from weighpins import gates
from weighpins.gates import GateError

ROOT = Path(__file__).resolve().parent.parent

LIMITS = """\
[[corner]]
name = "tt_025C_1v80"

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


def test_signoff_configurations_pass(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert gates.main(["signoff/pending", "signoff/kit_cells.toml", "signoff/own_cells.toml"]) == 0
    assert "accuracy gates stands on signoff/pending" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Configurations missing a part or garbled
# ----------------------------------------------------------------------------

CORNER = '[[corner]]\nname = "tt_025C_1v80"\n'
SPEC   = '[[spec]]\nname = "ac_agreement"\nfigure = "pincap.ac_worst_ratio"\nmax = 1\n'


@pytest.mark.parametrize("config_text, limits_text, message", [
    ("",                                 None,   "kit_cells.toml has no include, no [[spec]] row and no [[corner]]"),
    (CORNER + SPEC,                      None,   "kit_cells.toml has no include"),
    ('include = "{limits}"\n',           CORNER, "kit_cells.toml has no [[spec]] row"),
    ('include = "{limits}"\n',           SPEC,   "kit_cells.toml has no [[corner]]"),
    ('include = "{limits}"\n' + CORNER,  "",     "kit_cells.toml has no [[spec]] row"),
    ("include = []\n" + CORNER + SPEC,   None,   "kit_cells.toml has no include"),
], ids=["empty", "no_include", "no_spec", "no_corner", "empty_limits", "include_empty"])
def test_config_without_part_fails(tmp_path, capsys, config_text, limits_text, message):
    limits = tmp_path / "kit_cells.limits.toml"
    if limits_text is not None:
        limits.write_text(limits_text)
    config = tmp_path / "kit_cells.toml"
    config.write_text(config_text.format(limits=limits))
    assert gates.main([pending(tmp_path, "unbuilt:bench/fo4  inverter chain not built yet\n"), str(config)]) == 2
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1


def test_missing_included_file_fails(tmp_path, capsys):
    config = tmp_path / "kit_cells.toml"
    config.write_text(f'include = "{tmp_path / "absent.limits.toml"}"\n' + CORNER + SPEC)
    assert gates.main([pending(tmp_path, "unbuilt:bench/fo4  inverter chain not built yet\n"), str(config)]) == 2
    error = capsys.readouterr().err
    assert "kit_cells.toml" in error and "absent.limits.toml" in error and error.count("\n") == 1


@pytest.mark.parametrize("broken, message", [
    ("pending",      "pending is not text"),
    ("config",       "kit_cells.toml is not text"),
    ("limits",       "kit_cells.limits.toml is not text"),
    ("no_name",      "kit_cells.limits.toml: [[spec]] row 1 has no name"),
    ("spec_number",  "kit_cells.toml: spec = 3 is not an array of [[spec]] tables"),
    ("spec_values",  "kit_cells.toml: spec holds 3, not a [[spec]] table"),
    ("limits_spec",  "kit_cells.limits.toml: spec = 3 is not an array of [[spec]] tables"),
    ("corner",       "kit_cells.toml: corner = 'tt' is not an array of [[corner]] tables"),
    ("include",      "kit_cells.toml: include = 3 is not a file or a list of files"),
    ("stretch",      "kit_cells.toml: [[spec]] row ac_agreement has stretch = 'no', not true or false"),
    ("config_name",  "kit_cells.toml: name = 3 is not text"),
], ids=["pending", "config", "limits", "no_name", "spec_number", "spec_values", "limits_spec", "corner", "include",
        "stretch", "config_name"])
def test_garbled_input_fails(config, tmp_path, capsys, broken, message):
    path = pending(tmp_path, "unbuilt:bench/fo4  inverter chain not built yet\n")
    limits = tmp_path / "kit_cells.limits.toml"
    if broken == "pending":
        Path(path).write_bytes(b"\xff\xfe\x00binary\x80")
    elif broken == "config":
        config.write_bytes(b"\xff\xfe\x00binary\x80")
    elif broken == "limits":
        limits.write_bytes(b"\xff\xfe\x00binary\x80")
    elif broken == "no_name":
        limits.write_text(LIMITS.replace('name = "capacitance_median_error"', 'about = "capacitance"'))
    elif broken == "spec_number":
        config.write_text(f'include = "{limits}"\nspec = 3\n')
    elif broken == "spec_values":
        config.write_text(f'include = "{limits}"\nspec = [3]\n')
    elif broken == "limits_spec":
        limits.write_text(CORNER.replace("[[corner]]", "spec = 3\n[[corner]]"))
    elif broken == "corner":
        config.write_text(f'include = "{limits}"\ncorner = "tt"\n')
    elif broken == "include":
        config.write_text("include = 3\n" + CORNER + SPEC)
    elif broken == "stretch":
        config.write_text(config.read_text() + 'stretch = "no"\n')
    else:
        config.write_text("name = 3\n" + config.read_text())
    assert gates.main([path, str(config)]) == 2
    error = capsys.readouterr().err
    assert message in error and error.count("\n") == 1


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
