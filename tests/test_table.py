# ----------------------------------------------------------------------------
# test_table.py : bilinear lookup against hand calculations
# ----------------------------------------------------------------------------

import math

import pytest

from weighpins.measure.table import line, SLACK, Table, TableError

PS = 1e-12
FF = 1e-15

SLEWS  = (10 * PS, 50 * PS, 250 * PS)
LOADS  = (1 * FF, 5 * FF, 20 * FF)
VALUES = ((20 * PS, 31 * PS, 68 * PS),
          (27 * PS, 41 * PS, 90 * PS),
          (52 * PS, 74 * PS, 139 * PS))
WHAT   = "wp_inv_1 A to Y cell_rise"


def table():
    return Table(SLEWS, LOADS, VALUES, WHAT)


def close(value):
    return pytest.approx(value, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_cases_are_not_planes():
    # a plane would pass a linear-only lookup by accident
    for i in range(2):
        for j in range(2):
            corners = (VALUES[i][j], VALUES[i][j + 1], VALUES[i + 1][j], VALUES[i + 1][j + 1])
            assert len(set(corners)) == 4
            assert VALUES[i][j] + VALUES[i + 1][j + 1] != pytest.approx(VALUES[i][j + 1] + VALUES[i + 1][j])
    assert len({value for row in VALUES for value in row}) == 9


def test_off_grid_in_first_cell():
    # slew 20 ps and load 2 fF sit a quarter into each axis:
    # 0.75*0.75*20 + 0.75*0.25*31 + 0.25*0.75*27 + 0.25*0.25*41 = 24.6875 ps
    assert table().lookup(20 * PS, 2 * FF) == close(24.6875 * PS)


def test_off_grid_in_last_interval_of_both_axes():
    # slew 200 ps is 0.75 into 50..250 and load 14 fF is 0.6 into 5..20:
    # 0.25*0.4*41 + 0.25*0.6*90 + 0.75*0.4*74 + 0.75*0.6*139 = 102.35 ps
    assert table().lookup(200 * PS, 14 * FF) == close(102.35 * PS)


def test_off_grid_mixed_cell():
    # slew 30 ps is 0.5 into 10..50 and load 17 fF is 0.8 into 5..20:
    # 0.5*0.2*31 + 0.5*0.8*68 + 0.5*0.2*41 + 0.5*0.8*90 = 70.4 ps
    assert table().lookup(30 * PS, 17 * FF) == close(70.4 * PS)


def test_grid_points_are_exact():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert table().lookup(slew, load) == VALUES[i][j]


def test_grid_lines():
    # slew on the 50 ps line, load 3 fF halfway between 27 and 41 ps
    assert table().lookup(50 * PS, 3 * FF) == close(34 * PS)

    # load on the 20 fF line, slew 30 ps halfway between 68 and 90 ps
    assert table().lookup(30 * PS, 20 * FF) == close(79 * PS)

    # outer lines
    assert table().lookup(250 * PS, 12.5 * FF) == close(106.5 * PS)
    assert table().lookup(150 * PS, 1 * FF) == close(39.5 * PS)


def test_line_interpolates_and_keeps_ends():
    assert line((1.0, 3.0, 7.0), (10.0, 20.0, 4.0), 5.0) == close(12.0)
    assert line((1.0, 3.0, 7.0), (10.0, 20.0, 4.0), 2.0) == close(15.0)
    assert line((1.0, 3.0, 7.0), (10.0, 20.0, 4.0), 7.0) == 4.0
    assert line((1.0, 3.0, 7.0), (10.0, 20.0, 4.0), 3.0) == 20.0


# ----------------------------------------------------------------------------
# Extrapolation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slew, load, expected", [
    (9 * PS, 2 * FF, "slew 9e-12 lies outside the table range 1e-11 to 2.5e-10"),
    (251 * PS, 2 * FF, "slew 2.51e-10 lies outside the table range 1e-11 to 2.5e-10"),
    (20 * PS, 0.9 * FF, "load 9e-16 lies outside the table range 1e-15 to 2e-14"),
    (20 * PS, 21 * FF, "load 2.1e-14 lies outside the table range 1e-15 to 2e-14"),
])
def test_extrapolation_is_refused(slew, load, expected):
    with pytest.raises(TableError) as caught:
        table().lookup(slew, load)
    assert str(caught.value) == f"{WHAT}: {expected}"


def test_rounding_slack_is_accepted_and_just_past_it_refused():
    span = SLEWS[-1] - SLEWS[0]
    assert table().lookup(SLEWS[-1] + 0.5 * SLACK * span, LOADS[0]) == VALUES[-1][0]
    assert table().lookup(SLEWS[0] - 0.5 * SLACK * span, LOADS[0]) == VALUES[0][0]
    with pytest.raises(TableError, match="slew"):
        table().lookup(SLEWS[-1] + 1.5 * SLACK * span, LOADS[0])
    with pytest.raises(TableError, match="slew"):
        table().lookup(SLEWS[0] - 1.5 * SLACK * span, LOADS[0])

    span = LOADS[-1] - LOADS[0]
    assert table().lookup(SLEWS[0], LOADS[-1] + 0.5 * SLACK * span) == VALUES[0][-1]
    with pytest.raises(TableError, match="load"):
        table().lookup(SLEWS[0], LOADS[-1] + 1.5 * SLACK * span)


def test_line_refuses_extrapolation():
    with pytest.raises(TableError, match="outside"):
        line((1.0, 3.0), (10.0, 20.0), 0.5)
    with pytest.raises(TableError, match="outside"):
        line((1.0, 3.0), (10.0, 20.0), 3.5)


@pytest.mark.parametrize("slew, load", [(math.nan, 2 * FF), (20 * PS, math.inf), ("fast", 2 * FF)])
def test_garbled_point_fails(slew, load):
    with pytest.raises(TableError, match=WHAT):
        table().lookup(slew, load)


# ----------------------------------------------------------------------------
# Garbled tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slews, loads, values, expected", [
    ((50 * PS, 10 * PS, 250 * PS), LOADS, VALUES, "slews are not strictly increasing: 5e-11, 1e-11"),
    ((10 * PS, 10 * PS, 250 * PS), LOADS, VALUES, "slews are not strictly increasing: 1e-11, 1e-11"),
    (SLEWS, (1 * FF, 5 * FF, 5 * FF), VALUES, "loads are not strictly increasing: 5e-15, 5e-15"),
    (SLEWS, LOADS, VALUES[:2], "2 row"),
    (SLEWS, LOADS, (VALUES[0], VALUES[1][:2], VALUES[2]), "row at slew 5e-11 has 2 entries"),
    (SLEWS, LOADS, (VALUES[0], (27 * PS, math.nan, 90 * PS), VALUES[2]), "slew 5e-11, load 5e-15 is not finite"),
    ((10 * PS,), LOADS, VALUES[:1], "slew axis has 1 point"),
    (SLEWS, (1 * FF,), tuple(row[:1] for row in VALUES), "load axis has 1 point"),
    ((10 * PS, math.inf, 250 * PS), LOADS, VALUES, "not finite"),
    (SLEWS, LOADS, (VALUES[0], (27 * PS, "slow", 90 * PS), VALUES[2]), "not a number"),
    (SLEWS, LOADS, None, "not a list of rows"),
])
def test_garbled_table_fails(slews, loads, values, expected):
    with pytest.raises(TableError) as caught:
        Table(slews, loads, values, WHAT)
    assert str(caught.value).startswith(WHAT + ": ")
    assert expected in str(caught.value)


def test_close_unequal_axis_values_are_told_apart():
    with pytest.raises(TableError, match=r"1\.0000000000001e-11, 1e-11"):
        Table((1.0000000000001e-11, 1e-11, 250 * PS), LOADS, VALUES, WHAT)


def test_garbled_line_fails():
    with pytest.raises(TableError, match="2 values for 3"):
        line((1.0, 3.0, 7.0), (10.0, 20.0), 2.0)
    with pytest.raises(TableError, match="not strictly increasing"):
        line((3.0, 1.0), (10.0, 20.0), 2.0)
    with pytest.raises(TableError, match="not finite"):
        line((1.0, 3.0), (10.0, math.nan), 2.0)


def test_lists_are_stored_as_tuples():
    stored = Table(list(SLEWS), list(LOADS), [list(row) for row in VALUES])
    assert stored.slews == SLEWS and stored.loads == LOADS and stored.values == VALUES
    assert stored.lookup(20 * PS, 2 * FF) == close(24.6875 * PS)
