# ----------------------------------------------------------------------------
# test_refine.py : refinement rule on hand-built tables
# ----------------------------------------------------------------------------

import math

import pytest

from weighpins.measure import refine
from weighpins.measure.refine import decide, edges_wanted, error_of, Grid, half_bound_miss, mid, RefineError, wanted
from weighpins.measure.table import TableError

PS = 1e-12
NS = 1e-9
FF = 1e-15

S0, S1, S2 = 100 * PS, 300 * PS, 700 * PS
L0, L1     = 2 * FF, 8 * FF
CELL       = (S0, S1, L0, L1)
CENTRE     = (mid(S0, S1), mid(L0, L1))
SLEW_EDGE  = (mid(S0, S1), L0)
LOAD_EDGE  = (S0, mid(L0, L1))
TRANSITION = 50 * PS


def one_cell(centre, slew_edge=None, load_edge=None, corner=100 * PS, transition=TRANSITION):
    """Known delays of one cell, the edge centres on the line of the corners unless given."""
    known = {(slew, load): (corner, transition) for slew in (S0, S1) for load in (L0, L1)}
    known[CENTRE] = (centre, transition)
    known[SLEW_EDGE] = (corner if slew_edge is None else slew_edge, transition)
    known[LOAD_EDGE] = (corner if load_edge is None else load_edge, transition)
    return known


def grid():
    return Grid([S0, S1], [L0, L1])


class Recorder:
    """Simulates a function of (slew, load) and keeps every batch asked for."""

    def __init__(self, function):
        self.function = function
        self.batches = []

    def __call__(self, points):
        self.batches.append(list(points))
        return {point: self.function(*point) for point in points}

    def asked(self):
        return [point for batch in self.batches for point in batch]


# ----------------------------------------------------------------------------
# Half the bound
# ----------------------------------------------------------------------------

def test_share_and_floor_are_half_the_sign_off_bound():
    assert refine.SHARE == 0.05 / 2
    assert refine.FLOOR == pytest.approx(2 * PS / 2, rel=1e-15, abs=0)


def test_share_past_and_inside():
    # 2.5 % of 102.6 ps is 2.565 ps, of 102.5 ps is 2.5625 ps
    assert half_bound_miss(102.6 * PS, 100 * PS)
    assert not half_bound_miss(102.5 * PS, 100 * PS)
    assert error_of(102.6 * PS, 100 * PS) == pytest.approx(2.6 / 2.565)
    assert error_of(102.5 * PS, 100 * PS) == pytest.approx(2.5 / 2.5625)


def test_floor_past_and_inside():
    assert half_bound_miss(11.01 * PS, 10 * PS)
    assert not half_bound_miss(10.99 * PS, 10 * PS)
    assert error_of(11.01 * PS, 10 * PS) == pytest.approx(1.01)
    assert error_of(10.99 * PS, 10 * PS) == pytest.approx(0.99)


def test_worst_component_in_both_orders():
    assert error_of((102.6 * PS, 50 * PS), (100 * PS, 50.5 * PS)) == pytest.approx(2.6 / 2.565)
    assert error_of((50 * PS, 102.6 * PS), (50.5 * PS, 100 * PS)) == pytest.approx(2.6 / 2.565)
    assert half_bound_miss((102.6 * PS, 50 * PS), (100 * PS, 50 * PS))
    assert half_bound_miss((50 * PS, 102.6 * PS), (50 * PS, 100 * PS))


def test_component_count_mismatch_fails():
    with pytest.raises(RefineError, match="2 simulated values against 1"):
        error_of((1 * PS, 2 * PS), (1 * PS,))


# ----------------------------------------------------------------------------
# One check
# ----------------------------------------------------------------------------

def test_centre_just_past_half_bound_adds_a_point():
    decision = decide(grid(), one_cell(102.6 * PS))
    assert decision.slews == [S0, mid(S0, S1), S1]
    assert decision.loads == [L0, L1]
    assert decision.checked == set()
    assert decision.misses == [(CELL, pytest.approx(2.6 / 2.565))]
    assert decision.worst == pytest.approx(2.6 / 2.565)


def test_centre_just_inside_half_bound_passes():
    decision = decide(grid(), one_cell(102.5 * PS))
    assert decision.slews == [S0, S1]
    assert decision.loads == [L0, L1]
    assert decision.checked == {CELL}
    assert decision.misses == []
    assert decision.worst == pytest.approx(2.5 / 2.5625)


def test_floor_decides_small_values():
    missed = decide(grid(), one_cell(11.01 * PS, corner=10 * PS))
    assert missed.slews == [S0, mid(S0, S1), S1]
    assert missed.worst == pytest.approx(1.01)

    kept = decide(grid(), one_cell(10.99 * PS, corner=10 * PS))
    assert kept.slews == [S0, S1]
    assert kept.checked == {CELL}


@pytest.mark.parametrize("slew_edge, load_edge, slew_added, load_added", [
    (110 * PS, 100 * PS, True, False),
    (100 * PS, 110 * PS, False, True),
    (110 * PS, 110 * PS, True, True),
    (100 * PS, 100 * PS, True, False),
    (101 * PS, 102 * PS, False, True),
    (102 * PS, 101 * PS, True, False),
])
def test_axis_of_the_midpoint(slew_edge, load_edge, slew_added, load_added):
    decision = decide(grid(), one_cell(110 * PS, slew_edge, load_edge))
    assert decision.slews == ([S0, mid(S0, S1), S1] if slew_added else [S0, S1])
    assert decision.loads == ([L0, mid(L0, L1), L1] if load_added else [L0, L1])


def test_edge_centre_just_inside_half_bound_does_not_count():
    decision = decide(grid(), one_cell(110 * PS, slew_edge=102.5 * PS, load_edge=102.6 * PS))
    assert decision.slews == [S0, S1]
    assert decision.loads == [L0, mid(L0, L1), L1]


def test_transition_alone_adds_a_point():
    known = one_cell(100 * PS)
    known[CENTRE] = (100 * PS, 53 * PS)
    decision = decide(grid(), known)
    assert decision.slews == [S0, mid(S0, S1), S1]
    assert decision.misses == [(CELL, pytest.approx(3 / max(0.025 * 53, 1)))]


@pytest.mark.parametrize("first, second", [(102.6 * PS, 105 * PS), (105 * PS, 102.6 * PS)])
def test_worst_cell_in_both_orders(first, second):
    slews = [S0, S1, S2]
    known = {(slew, load): (100 * PS, TRANSITION) for slew in slews for load in (L0, L1)}
    for (low, high), centre in zip([(S0, S1), (S1, S2)], [first, second]):
        known[(mid(low, high), mid(L0, L1))] = (centre, TRANSITION)
        known[(mid(low, high), L0)] = (100 * PS, TRANSITION)
        known[(low, mid(L0, L1))] = (100 * PS, TRANSITION)
    decision = decide(Grid(slews, [L0, L1]), known)
    assert decision.worst == pytest.approx(5 / 2.625)
    assert [ratio for _, ratio in decision.misses] == [pytest.approx((first / PS - 100) / (0.025 * first / PS)),
                                                       pytest.approx((second / PS - 100) / (0.025 * second / PS))]
    assert decision.slews == [S0, mid(S0, S1), S1, mid(S1, S2), S2]


def test_passed_cell_stays_checked_until_split():
    slews = [S0, S1, S2]
    known = {(slew, load): (100 * PS, TRANSITION) for slew in slews for load in (L0, L1)}
    for low, high in [(S0, S1), (S1, S2)]:
        known[(mid(low, high), L0)] = (100 * PS, TRANSITION)
        known[(low, mid(L0, L1))] = (100 * PS, TRANSITION)
    known[(mid(S0, S1), mid(L0, L1))] = (100 * PS, TRANSITION)
    known[(mid(S1, S2), mid(L0, L1))] = (110 * PS, TRANSITION)

    # the miss splits the second cell along slew, the first one keeps its corners
    decision = decide(Grid(slews, [L0, L1]), known)
    assert decision.checked == {(S0, S1, L0, L1)}

    # a load midpoint splits both, so nothing stays checked
    known[(mid(S1, S2), L0)] = (100 * PS, TRANSITION)
    known[(S1, mid(L0, L1))] = (110 * PS, TRANSITION)
    decision = decide(Grid(slews, [L0, L1]), known)
    assert decision.loads == [L0, mid(L0, L1), L1]
    assert decision.checked == set()


def test_checked_cells_are_not_checked_again():
    known = one_cell(200 * PS)
    decision = decide(Grid([S0, S1], [L0, L1], {CELL}), known)
    assert decision.misses == [] and decision.worst == 0
    assert decision.checked == {CELL}


# ----------------------------------------------------------------------------
# Points of each round
# ----------------------------------------------------------------------------

def bowl(slew, load):
    across, along = (slew - S0) / (S1 - S0), (load - L0) / (L1 - L0)
    return (100 * PS * (1 + across ** 2 + along ** 2), TRANSITION)


def trough(slew, load):
    across = (slew - S0) / (S1 - S0)
    return (100 * PS * (1 + across ** 2), TRANSITION)


def test_first_round_is_grid_and_centre():
    assert wanted(grid(), {}) == sorted([(S0, L0), (S0, L1), (S1, L0), (S1, L1), CENTRE])


def test_edge_centres_only_where_the_centre_misses():
    known = one_cell(102.6 * PS)
    del known[SLEW_EDGE], known[LOAD_EDGE]
    assert edges_wanted(grid(), known) == sorted([SLEW_EDGE, LOAD_EDGE])
    known = one_cell(102.5 * PS)
    del known[SLEW_EDGE], known[LOAD_EDGE]
    assert edges_wanted(grid(), known) == []


def test_edge_centres_of_a_checked_cell_are_not_wanted():
    known = one_cell(110 * PS)
    del known[SLEW_EDGE], known[LOAD_EDGE]
    assert edges_wanted(Grid([S0, S1], [L0, L1], {(S0, S1, L0, L1)}), known) == []


def first_check(shape):
    """Known values after a first round: grid and centre, then the edge centres that the centre asks for."""
    known = {point: shape(*point) for point in wanted(grid(), {})}
    known.update({point: shape(*point) for point in edges_wanted(grid(), known)})
    return known


def test_second_round_reuses_former_centres_after_both_axes_grow():
    known = first_check(bowl)
    assert SLEW_EDGE in known and LOAD_EDGE in known
    decision = decide(grid(), known)
    assert decision.slews == [S0, mid(S0, S1), S1]
    assert decision.loads == [L0, mid(L0, L1), L1]

    # 9 grid points less the 7 known leaves (S1, mid load) and (mid slew, L1), and each of the 4 new cells adds a centre
    ms, ml = mid(S0, S1), mid(L0, L1)
    qs, qs3 = mid(S0, ms), mid(ms, S1)
    ql, ql3 = mid(L0, ml), mid(ml, L1)
    expected = [(S1, ml), (ms, L1), (qs, ql), (qs, ql3), (qs3, ql), (qs3, ql3)]
    second = wanted(decision.grid(), known)
    assert len(second) == 6
    assert second == sorted(expected)
    assert not set(second) & set(known)


def test_second_round_reuses_former_centres_after_slew_grows():
    known = first_check(trough)
    decision = decide(grid(), known)
    assert decision.slews == [S0, mid(S0, S1), S1]
    assert decision.loads == [L0, L1]

    # (mid slew, L0) was the slew edge centre, so (mid slew, L1) and the two new centres are left
    ms, ml = mid(S0, S1), mid(L0, L1)
    expected = [(ms, L1), (mid(S0, ms), ml), (mid(ms, S1), ml)]
    second = wanted(decision.grid(), known)
    assert second == sorted(expected)


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

BASE_SLEWS = [10 * PS, 100 * PS, 500 * PS, 1500 * PS]
BASE_LOADS = [0.5 * FF, 10 * FF, 181 * FF]


def plane(slew, load):
    return (20 * PS + 0.4 * slew + 900 * load, 10 * PS + 0.2 * slew + 2500 * load)


def curve(slew, load):
    return (1 * PS * math.exp(slew / (0.3 * NS)), 5 * PS + 0.1 * slew + 1000 * load)


def step(slew, load):
    return (100 * PS if slew < 0.33 * NS else 200 * PS, 30 * PS + 1000 * load)


def never_twice(recorder):
    asked = recorder.asked()
    assert len(asked) == len(set(asked))


def test_plane_ends_after_one_check():
    simulate = Recorder(plane)
    outcome = refine.refine(Grid(BASE_SLEWS, BASE_LOADS), simulate)
    assert outcome.passed
    assert outcome.rounds_run == 0
    assert outcome.worst < 1e-6
    assert (outcome.grid.slews, outcome.grid.loads) == (BASE_SLEWS, BASE_LOADS)

    # 12 grid points and a centre for each of the 6 cells, and no edge centre as no centre misses
    assert len(simulate.batches) == 1
    cells = refine.cells_of(BASE_SLEWS, BASE_LOADS)
    expected = {(slew, load) for slew in BASE_SLEWS for load in BASE_LOADS}
    expected |= {refine.check_points(cell)[0] for cell in cells}
    assert len(expected) == 12 + 6
    assert simulate.batches[0] == sorted(expected)
    assert outcome.grid.checked == set(cells)


def test_curvature_along_slew_adds_slews_only():
    simulate = Recorder(curve)
    outcome = refine.refine(Grid(BASE_SLEWS, BASE_LOADS), simulate)
    assert outcome.passed
    assert 1 <= outcome.rounds_run <= 3
    # each round that misses asks for its edge centres in a second batch
    assert len(simulate.batches) == 2 * outcome.rounds_run + 1
    assert outcome.grid.loads == BASE_LOADS
    assert len(outcome.grid.slews) > len(BASE_SLEWS)
    assert set(BASE_SLEWS) <= set(outcome.grid.slews)
    never_twice(simulate)

    # every cell of the final grid passes when checked afresh
    final = decide(Grid(outcome.grid.slews, outcome.grid.loads), outcome.known)
    assert final.misses == []
    assert outcome.worst <= final.worst <= 1


def test_step_stops_after_three_rounds():
    simulate = Recorder(step)
    outcome = refine.refine(Grid([100 * PS, 600 * PS], BASE_LOADS), simulate, rounds=3)
    assert not outcome.passed
    assert outcome.rounds_run == 3
    assert len(simulate.batches) == 8
    never_twice(simulate)

    # the step lies in 287.5..350 ps at the last check, whose centre at 318.75 ps is 50 ps below the corners' mean
    assert outcome.grid.slews == pytest.approx([100 * PS, 225 * PS, 287.5 * PS, 350 * PS, 600 * PS], rel=1e-12)
    assert outcome.grid.loads == BASE_LOADS
    assert outcome.worst == pytest.approx(50 / (0.025 * 100))
    failed = {cell for cell in outcome.grid.cells() if cell[0] == pytest.approx(287.5 * PS)}
    assert len(failed) == 2
    assert outcome.grid.checked == set(outcome.grid.cells()) - failed


def test_rounds_limit_is_honoured():
    simulate = Recorder(step)
    outcome = refine.refine(Grid([100 * PS, 600 * PS], BASE_LOADS), simulate, rounds=1)
    assert (outcome.passed, outcome.rounds_run, len(simulate.batches)) == (False, 1, 4)

    simulate = Recorder(step)
    outcome = refine.refine(Grid([100 * PS, 600 * PS], BASE_LOADS), simulate, rounds=0)
    assert (outcome.passed, outcome.rounds_run, len(simulate.batches)) == (False, 0, 2)
    assert outcome.grid.slews == [100 * PS, 600 * PS]


# ----------------------------------------------------------------------------
# Garbled calls
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", [CENTRE, SLEW_EDGE, LOAD_EDGE, (S1, L1)])
def test_missing_check_point_fails(missing):
    # the centre misses, so its edge centres are read
    known = one_cell(110 * PS)
    del known[missing]
    with pytest.raises(RefineError) as caught:
        decide(grid(), known)
    assert refine.describe(missing) in str(caught.value)
    assert "has not been simulated" in str(caught.value)


def test_missing_point_is_named_in_units():
    known = one_cell(100 * PS)
    del known[CENTRE]
    with pytest.raises(RefineError, match=r"point \(slew 2e-10 s, load 5e-15 F\) has not been simulated"):
        decide(grid(), known)


@pytest.mark.parametrize("garbled, expected", [
    ((math.nan, TRANSITION), "non-finite"),
    ((), "empty"),
    ((100 * PS,), "holds 1 values where the others hold 2"),
    (("slow", TRANSITION), "not numbers"),
    (None, "not numbers"),
])
def test_garbled_result_fails(garbled, expected):
    known = one_cell(100 * PS)
    known[CENTRE] = garbled
    with pytest.raises(RefineError) as caught:
        decide(grid(), known)
    assert refine.describe(CENTRE) in str(caught.value)
    assert expected in str(caught.value)


def test_simulation_that_drops_a_point_fails():
    def short(points):
        return {point: plane(*point) for point in points[1:]}

    with pytest.raises(RefineError, match=r"returned nothing for point \(slew 1e-11 s, load 5e-16 F\)"):
        refine.refine(Grid(BASE_SLEWS, BASE_LOADS), short)


@pytest.mark.parametrize("slews, loads, expected", [
    ([S1, S0], [L0, L1], "slews are not strictly increasing"),
    ([S0, S0], [L0, L1], "slews are not strictly increasing"),
    ([S0], [L0, L1], "slew axis has 1 point"),
    ([S0, S1], [L0, math.nan], "not finite"),
])
def test_garbled_grid_fails(slews, loads, expected):
    with pytest.raises(TableError, match=expected):
        Grid(slews, loads)


@pytest.mark.parametrize("rounds", [-1, 1.5, True])
def test_bad_round_count_fails(rounds):
    with pytest.raises(RefineError, match="rounds"):
        refine.refine(grid(), Recorder(plane), rounds=rounds)
