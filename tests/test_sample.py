# ----------------------------------------------------------------------------
# test_sample.py : the CI sample's counts against its budget
# ----------------------------------------------------------------------------

import pytest

from weighpins.common import budget

LINE = ("counts: 90 decks, {starts} ngspice starts, 0 cached, {failed} failed, {transients} transient points and "
        "3175 AC points simulated, 2950 worker-s, {wall} s wall")


def counts(starts=150, transients=16000, failed=0, wall=1800):
    return budget.read_counts(LINE.format(starts=starts, transients=transients, failed=failed, wall=wall), "counts")


def test_line_of_the_pool_is_read():
    assert counts() == {"decks": 90, "starts": 150, "cached": 0, "failed": 0, "transients": 16000,
                        "ac_points": 3175, "worker_seconds": 2950, "wall": 1800}


@pytest.mark.parametrize("changes, message", [
    ({}, None),
    ({"starts": 151}, "151 ngspice starts, above 150"),
    ({"transients": 16001}, "16001 transient points, above 16000"),
    ({"wall": 1801}, "1801 s wall, above 30 minutes"),
    ({"failed": 1}, "1 failed decks"),
])
def test_each_limit_just_past(changes, message):
    found = budget.over(counts(**changes), starts=150, transients=16000, minutes=30)
    assert found == ([] if message is None else [message])


def test_second_run_with_no_start():
    assert budget.over(counts(starts=0, transients=0), starts=0) == []
    assert budget.over(counts(starts=1, transients=0), starts=0) == ["1 ngspice starts, above 0"]


@pytest.mark.parametrize("text", ["", "counts: 1 decks\n", LINE + "\n" + LINE, "counts: x decks, 1 ngspice starts"])
def test_garbled_counts_fail(text):
    with pytest.raises(budget.BudgetError, match="counts"):
        budget.read_counts(text.format(starts=1, transients=1, failed=0, wall=1) if "{" in text else text, "counts")


def test_missing_counts_file_fails(tmp_path, capsys):
    assert budget.main([str(tmp_path / "counts_run.txt"), "--starts", "150"]) == 2
    assert "counts_run.txt" in capsys.readouterr().err
