# ----------------------------------------------------------------------------
# test_nldm.py : timing points, measures and output limits
# ----------------------------------------------------------------------------

import re
from dataclasses import replace
from types import SimpleNamespace

import pytest

from weighpins.kit.pdk import subcircuit
from weighpins.cells import arcs
from weighpins.cells.logic import SideState
from weighpins.spice.pool import Pool, Result
from weighpins.measure import nldm, refine, timing
from weighpins.measure.table import Table

from conftest import SAMPLE_CACHE

PS = 1e-12
FF = 1e-15
VDD = 1.8

FOLLOWER = """\
.subckt follower A Y VPWR VGND VPB VNB
EY Y VGND A VGND 1
.ends follower
"""


def thresholds(derate=1.0):
    return nldm.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, derate)


def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


# ----------------------------------------------------------------------------
# Ramp and step
# ----------------------------------------------------------------------------

def test_ramp_spans_the_slew_thresholds():
    # 20 % to 80 % in the index slew, so the full swing takes slew / 0.6
    assert thresholds().ramp(100 * PS) == near(100 * PS / 0.6)
    assert thresholds().input_middle(100 * PS, "rise") == near(50 * PS / 0.6)


def test_step_follows_the_ramp_and_the_reach():
    # the first point of a run goes by its ramp and 2 ns; a later one by its origin's reach and transition as well
    first = nldm.span_lines(3, 3, 16.7 * PS)
    assert "let span = 1.67e-11" in first and "let stop = 2.0167e-09" in first and "let follow = 0" in first
    later = nldm.span_lines(4, 2, 16.7 * PS)
    assert "let span = reaches[2]" in later and "let stop = 1.67e-11 + 20 * reaches[2]" in later
    assert "let follow = transitions[2]" in later


def test_origin_is_same_load_at_a_smaller_slew():
    state = SideState("A", (), "switching")
    points = [nldm.Point(0, state, "rise", slew, load) for slew in (10 * PS, 20 * PS) for load in (1 * FF, 2 * FF)]
    points.append(nldm.Point(0, state, "fall", 20 * PS, 2 * FF))
    assert nldm.origins(points) == [0, 0, 0, 1, 4]


def test_header_thresholds(kit_view):
    found = nldm.Thresholds.of(kit_view.header)
    assert (found.lower, found.upper, found.input_rise, found.output_fall, found.derate) == (0.2, 0.8, 0.5, 0.5, 1.0)


# ----------------------------------------------------------------------------
# Measures from the deck's log
# ----------------------------------------------------------------------------

@pytest.fixture
def inverter(hand_cell):
    cell = hand_cell("inverter", ["A"], {"Y": "!A"})
    return cell, arcs.arcs_of(cell)


def point(arc=0, edge="rise", slew=100 * PS, load=5 * FF):
    return nldm.Point(arc, SideState("A", (), "switching"), edge, slew, load)


def test_delay_and_transition_of_a_falling_output(inverter):
    cell, found = inverter
    start = thresholds().input_middle(100 * PS, "rise")
    log = f"WP_T t0000 {start + 30 * PS:.12e} {start + 45 * PS:.12e} {start + 20 * PS:.12e} 1.25e-12\n"
    value = nldm.measure(cell, found, [point()], log, VDD, thresholds())[point()]
    assert value.delay == near(30 * PS, 1e-6)
    assert value.transition == near(25 * PS, 1e-6)
    assert value.step == near(1.25 * PS)


def test_transition_is_divided_by_the_derate(inverter):
    cell, found = inverter
    log = "WP_T t0000 1e-10 1.5e-10 1e-10 1e-12\n"
    value = nldm.measure(cell, found, [point()], log, VDD, thresholds(derate=0.5))[point()]
    assert value.transition == near(100 * PS, 1e-6)


@pytest.mark.parametrize("log, message", [
    ("", "inverter A, A rise, slew 0.1 ns, load 5 fF: no crossing times were written"),
    ("WP_MISS t0000 1.8 1.7\n", "inverter A, A rise, slew 0.1 ns, load 5 fF: the output did not cross"),
    ("WP_T t0000 1e-10 1.5e-10 1e-10\n", "cannot read the crossing times"),
    ("WP_MISS t0000 1.8\n", "cannot read the missed crossing"),
    ("WP_T t0000 1e-10 nan(x) 1e-10 1e-12\n", "cannot read the crossing times"),
    ("WP_T t0000 1e-10 1.5e-10 1e-10 step\n", "cannot read the crossing times"),
    ("WP_T t0000 1e-10 1e-10 1.5e-10 1e-12\n", "out of order"),
])
def test_missing_or_garbled_measure_fails(inverter, log, message):
    cell, found = inverter
    with pytest.raises(nldm.TimingError, match=message.replace("(", r"\(").replace(")", r"\)")):
        nldm.measure(cell, found, [point()], log, VDD, thresholds())


# ----------------------------------------------------------------------------
# A bare ramp through ngspice (DR-19)
# ----------------------------------------------------------------------------

def test_bare_ramp_transition_is_the_index_slew(kit_view, hand_cell, tmp_path):
    # An ideal follower's output is the input ramp itself: its 20 % to 80 % time is the index
    # slew, never slew / 0.6, and the 50 % delay is zero.
    cell = hand_cell("follower", ["A"], {"Y": "A"}, subckt=FOLLOWER)
    found = arcs.arcs_of(cell)
    chosen = [nldm.Point(0, found[0].states[0], edge, 100 * PS, 5 * FF) for edge in ("rise", "fall")]
    limits = nldm.Thresholds.of(kit_view.header)
    job = nldm.deck(cell, found, chosen, kit_view.corner, kit_view.header, kit_view.kit, limits, "timing")
    with Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        result = pool.run([job])[0]
    values = nldm.measure(cell, found, chosen, result.log, VDD, limits)
    for item in chosen:
        assert values[item].transition == near(100 * PS, 0.005)
        assert abs(values[item].delay) < 0.5 * PS


# ----------------------------------------------------------------------------
# A fast output after a slow input (DR-35)
# ----------------------------------------------------------------------------

A31O = "sky130_fd_sc_hd__a31o_1"


@pytest.fixture(scope="module")
def a31o(kit_view, hand_cell):
    # the function is given here, so that the kit Liberty is not parsed again for one cell
    ports, text = subcircuit(kit_view.kit.path("spice"), A31O)
    cell = hand_cell(A31O, ["A1", "A2", "A3", "B1"], {"X": "(A1&A2&A3) | (B1)"})
    return replace(cell, ports=ports, subckt=text)


def test_step_follows_the_output_transition(kit_view, a31o, tmp_path):
    # B1 falling in 0.2823 ns with A1 high and 0.5 fF: X falls in about 16 ps, and a 10 ps step
    # read 18.75 ps. A review deck with a 0.5 ps largest step gave 16.12 ps, and one with 0.1 ps
    # 16.12 ps as well. The first point runs again at a twentieth of its first run's transition, and
    # the second follows the first one's transition without a second run.
    found = arcs.timing_arcs(a31o)
    arc = next(number for number, arc in enumerate(found) if arc.pin == "B1" and arc.when
               and arc.states[0].level_map() == {"A1": 1, "A2": 0, "A3": 0})
    state = found[arc].states[0]
    chosen = [nldm.Point(arc, state, "fall", 282.3 * PS, load * FF) for load in (0.5, 0.6)]
    limits = nldm.Thresholds.of(kit_view.header)
    job = nldm.deck(a31o, found, chosen, kit_view.corner, kit_view.header, kit_view.kit, limits, "timing")
    with Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        result = pool.run([job])[0]
    values = nldm.measure(a31o, found, chosen, result.log, VDD, limits)
    first, second = (values[item] for item in chosen)
    assert first.transition == near(16.12 * PS, 0.005)
    assert first.step < first.transition / 15
    assert second.step <= first.transition / nldm.STEPS_A_TRANSITION
    assert result.log.count("WP_TRAN t0000") == 2 and result.log.count("WP_TRAN t0001") == 1


# ----------------------------------------------------------------------------
# Output limits
# ----------------------------------------------------------------------------

SLEWS = (10 * PS, 100 * PS, 1000 * PS)
LOADS = (1 * FF, 10 * FF, 100 * FF)


def edge_table(output, transitions):
    arc = SimpleNamespace(output=output, cell="cell", pin="A")
    table = nldm.EdgeTable(arc, "rise", refine.Grid(list(SLEWS), list(LOADS), set()))
    table.transition = Table(SLEWS, LOADS, transitions)
    table.name = lambda: "cell A to Y rise"
    return table


LIMIT = 1.5e-9

# every corner differs: transitions grow with load and with slew
CROSSED = ((0.05e-9, 0.40e-9, 1.20e-9),
           (0.08e-9, 0.50e-9, 1.40e-9),
           (0.12e-9, 0.70e-9, 1.80e-9))


def test_max_capacitance_in_the_last_interval():
    # largest slew: 0.70 ns at 10 fF, 1.80 ns at 100 fF, so 1.5 ns lies 0.8 / 1.1 of the way
    found = timing.max_capacitance(SimpleNamespace(tables=[edge_table("Y", CROSSED)]), LIMIT)["Y"]
    assert found.load == near((10 + 90 * 0.8 / 1.1) * FF)
    assert (found.slew, found.beyond) == (SLEWS[-1], False)


def test_max_capacitance_in_a_middle_interval():
    # largest slew: 0.12 ns at 1 fF, 1.62 ns at 10 fF, so 1.5 ns lies 1.38 / 1.5 of the way
    values = CROSSED[:2] + ((0.12e-9, 1.62e-9, 1.9e-9),)
    found = timing.max_capacitance(SimpleNamespace(tables=[edge_table("Y", values)]), LIMIT)["Y"]
    assert found.load == near((1 + 9 * 1.38 / 1.5) * FF)


def test_max_capacitance_is_the_least_over_slews():
    # the middle slew reaches the limit first: 0.5 ns at 10 fF, 2.5 ns at 100 fF, half way
    values = (CROSSED[0], (0.08e-9, 0.50e-9, 2.50e-9), CROSSED[2])
    found = timing.max_capacitance(SimpleNamespace(tables=[edge_table("Y", values)]), LIMIT)["Y"]
    assert found.load == near(55 * FF) and found.slew == SLEWS[1]


@pytest.mark.parametrize("last, beyond", [(1.5e-9, True), (1.5001e-9, False)])
def test_max_capacitance_at_the_grid_end(last, beyond):
    values = CROSSED[:2] + ((0.12e-9, 0.70e-9, last),)
    found = timing.max_capacitance(SimpleNamespace(tables=[edge_table("Y", values)]), LIMIT)["Y"]
    assert found.beyond is beyond
    assert found.load == near(100 * FF) if beyond else found.load == near((10 + 90 * 0.8 / 0.8001) * FF)


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_is_the_least_over_tables(order):
    late = CROSSED[:2] + ((0.12e-9, 0.70e-9, 1.6e-9),)
    tables = [edge_table("Y", CROSSED), edge_table("Y", late)]
    found = timing.max_capacitance(SimpleNamespace(tables=tables if order == 0 else tables[::-1]), LIMIT)["Y"]
    assert found.load == near((10 + 90 * 0.8 / 1.1) * FF)
    assert found.table.transition.values == CROSSED


def test_max_capacitance_past_the_limit_at_the_smallest_load_fails():
    too_slow = CROSSED[:2] + ((1.6e-9, 2e-9, 2.5e-9),)
    with pytest.raises(nldm.TimingError, match="cell A to Y rise: the transition at 1 ns passes 1.5 ns already at the "
                                               "smallest grid load"):
        timing.max_capacitance(SimpleNamespace(tables=[edge_table("Y", too_slow)]), LIMIT)


@pytest.mark.parametrize("checked, passes", [
    (1.574e-9, True), (1.576e-9, False), (1.426e-9, True), (1.424e-9, False),
])
def test_direct_run_within_five_percent_of_the_limit(checked, passes):
    found = timing.Limit(150 * FF, edge_table("Y", CROSSED), SLEWS[-1], False, checked)
    if passes:
        nldm.check_limit("cell", "Y", found, LIMIT)
    else:
        with pytest.raises(nldm.TimingError, match=r"cell Y: max_capacitance 150 fF from cell A to Y rise at 1 ns, "
                                                   r"where a direct run gives a transition of 1\.\d+ ns"):
            nldm.check_limit("cell", "Y", found, LIMIT)


class LogPool:
    """Gives each job the log that a direct run at its load would write, with the transition `given(load)`."""

    def __init__(self, given):
        self.given, self.jobs = given, []

    def run(self, jobs):
        self.jobs += jobs
        found = []
        for job in jobs:
            load = float(re.search(r"alter CLY (\S+)", job.deck)[1])
            transition = self.given(load)
            found.append(Result(job, {}, f"WP_T t0000 2e-9 {1e-9 + transition:.12e} 1e-9 1e-12\n", cached=False))
        return found


@pytest.mark.parametrize("transition, failed", [(1.55e-9, False), (1.6e-9, True)])
def test_direct_run_confirms_the_written_load(kit_view, hand_cell, transition, failed):
    cell = hand_cell("inverter", ["A"], {"Y": "!A"}, subckt=FOLLOWER.replace("follower", "inverter"))
    found = arcs.timing_arcs(cell)
    table = nldm.EdgeTable(found[0], "fall", refine.Grid(list(SLEWS), list(LOADS), set()))
    table.transition = Table(SLEWS, LOADS, CROSSED)
    outcome = nldm.CellTiming(cell, [table])
    outcome.limits = timing.max_capacitance(outcome, LIMIT)
    pool = LogPool(lambda load: transition)
    nldm.confirm_limits([cell], {"inverter": outcome}, {"inverter": found}, kit_view.corner, kit_view.header,
                        kit_view.kit, thresholds(), pool, LIMIT)
    assert len(pool.jobs) == 1 and "A rise, slew 1 ns" in pool.jobs[0].deck
    assert outcome.limits["Y"].checked == near(transition, 1e-9)
    assert bool(outcome.failure) is failed
    if failed:
        assert "inverter Y: max_capacitance 75.45 fF" in outcome.failure and "+6.7%" in outcome.failure


def test_no_direct_run_where_the_limit_lies_beyond_the_grid(kit_view, hand_cell):
    cell = hand_cell("inverter", ["A"], {"Y": "!A"})
    found = arcs.timing_arcs(cell)
    table = nldm.EdgeTable(found[0], "fall", refine.Grid(list(SLEWS), list(LOADS), set()))
    table.transition = Table(SLEWS, LOADS, CROSSED[:2] + ((0.12e-9, 0.70e-9, 1.4e-9),))
    outcome = nldm.CellTiming(cell, [table])
    outcome.limits = timing.max_capacitance(outcome, LIMIT)
    pool = LogPool(lambda load: 0.0)
    nldm.confirm_limits([cell], {"inverter": outcome}, {"inverter": found}, kit_view.corner, kit_view.header,
                        kit_view.kit, thresholds(), pool, LIMIT)
    assert pool.jobs == [] and outcome.limits["Y"].beyond and outcome.limits["Y"].checked is None


# ----------------------------------------------------------------------------
# Slowest state at each point
# ----------------------------------------------------------------------------

@pytest.fixture
def aoi21(hand_cell):
    cell = hand_cell("aoi21", ["A1", "A2", "B1"], {"Y": "!((A1&A2) | B1)"})
    found = arcs.arcs_of(cell)
    return cell, found, next(arc for arc in found if arc.pin == "B1")


@pytest.mark.parametrize("slow", [0, 2])
def test_each_entry_is_the_slowest_state_with_its_own_transition(aoi21, slow):
    cell, found, arc = aoi21
    table = nldm.EdgeTable(arc, "fall", refine.Grid([10 * PS, 20 * PS], [1 * FF, 2 * FF], set()))
    measured = {}
    for slew, load in refine.wanted(table.grid, {}):
        for place, state in enumerate(arc.states):
            delay = (50 if place == slow else 40) * PS
            transition = (30 if place == slow else 90) * PS
            measured[nldm.Point(found.index(arc), state, "rise", slew, load)] = nldm.Measured(delay, transition, 1 * PS)
    nldm.fold(table, found, measured)
    timing.judge(table, 0, nldm.ROUNDS)
    assert len(arc.states) == 3
    assert set(table.known.values()) == {(50 * PS, 30 * PS)}
    assert table.passed and table.done


def test_missing_state_at_a_point_fails(aoi21):
    cell, found, arc = aoi21
    table = nldm.EdgeTable(arc, "fall", refine.Grid([10 * PS, 20 * PS], [1 * FF, 2 * FF], set()))
    point = nldm.Point(found.index(arc), arc.states[0], "rise", 10 * PS, 1 * FF)
    with pytest.raises(nldm.TimingError, match="aoi21 B1 to Y fall: 1 of 3 side states"):
        nldm.fold(table, found, {point: nldm.Measured(40 * PS, 30 * PS, 1 * PS)})


# ----------------------------------------------------------------------------
# A cell whose output never moves
# ----------------------------------------------------------------------------

STUCK = """\
.subckt stuck A Y VPWR VGND VPB VNB
C1 A VGND 1f
R1 Y VGND 1k
.ends stuck
"""


def test_output_that_never_crosses_fails_the_cell(kit_view, hand_cell, tmp_path):
    cell = hand_cell("stuck", ["A"], {"Y": "!A"}, subckt=STUCK)
    with Pool(tmp_path, workers=2, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        outcome = nldm.characterise([cell], kit_view.corner, kit_view.header, kit_view.kit, kit_view.library, pool)["stuck"]
    # the rising output comes first, from the falling input
    assert "stuck A, A fall, slew 0.01 ns, load 0.5 fF: the output did not cross its thresholds" in outcome.failure


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

MUX   = "sky130_fd_sc_hd__mux2i_1"
EBUFN = "sky130_fd_sc_hd__ebufn_4"


def kit_index(kit_view, cell, output, related, sense, table):
    """The kit's index of one timing group, read here with a plain search of the parsed groups."""
    from weighpins.kit.pdk import cell_group, text_of
    for pin in cell_group(kit_view.library, cell).get_groups("pin"):
        if text_of(pin.args[0]) != output:
            continue
        for timing in pin.get_groups("timing"):
            if (text_of(timing.get("related_pin")), text_of(timing.get("timing_sense"))) == (related, sense):
                group = timing.get_groups(table)[0]
                return [float(word) * kit_view.header.capacitance_unit
                        for word in text_of(group.get("index_2")[0]).split(",")]
    raise AssertionError(f"{cell} has no {related} {sense} group")


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_kit_grid_is_the_index_of_the_same_sense(kit_view, sense):
    view = kit_view.cell(MUX)
    arc = [arc for arc in arcs.timing_arcs(view) if arc.pin == "S" and arc.sense == sense][0]
    slews, loads = nldm.kit_grid(kit_view.library, kit_view.header, arc, "rise")
    assert len(slews) == len(loads) == 7
    assert slews[0] == pytest.approx(0.01e-9, rel=1e-6, abs=0) and slews[-1] == pytest.approx(1.5e-9, rel=1e-6, abs=0)
    assert loads == pytest.approx(kit_index(kit_view, MUX, "Y", "S", sense, "cell_rise"), rel=1e-5, abs=0)


def test_kit_grid_of_an_arc_the_kit_lacks_fails(kit_view):
    view = kit_view.cell(MUX)
    arc = [arc for arc in arcs.timing_arcs(view) if arc.pin == "A0"][0]
    wrong = arcs.Arc(arc.cell, arc.pin, arc.output, "positive_unate", arc.states, (True,) * len(arc.states))
    with pytest.raises(nldm.kits.KitError, match=f"{MUX} Y A0 positive_unate cell_fall: no such table"):
        nldm.kit_grid(kit_view.library, kit_view.header, wrong, "fall")


def test_enabled_driver_holds_the_enable_low(kit_view):
    view = kit_view.cell(EBUFN)
    found = arcs.timing_arcs(view)
    assert [(arc.pin, arc.output) for arc in found] == [("A", "Z")]
    text = nldm.run_text(view, found, nldm.Point(0, found[0].states[0], "rise", 100 * PS, 5 * FF), 0, 0, 1.8,
                         nldm.Thresholds.of(kit_view.header))
    assert "alter @VTE_B[pwl] = [ 0 0 1 0 ]" in text.splitlines()


def test_sample_arc_is_chosen_by_pin_and_output(kit_view):
    view = kit_view.cell(MUX)
    found = nldm.chosen_arcs(view, arcs.timing_arcs(view), {MUX: ("S", "Y")})
    assert [(arc.pin, arc.sense) for arc in found] == [("S", "negative_unate"), ("S", "positive_unate")]
    assert nldm.chosen_arcs(view, arcs.timing_arcs(view), {"other": ("A", "Y")}) == arcs.timing_arcs(view)
    with pytest.raises(nldm.TimingError, match=f"{MUX}: no arc from B to Y"):
        nldm.chosen_arcs(view, arcs.timing_arcs(view), {MUX: ("B", "Y")})


def test_cell_with_storage_gets_no_tables_and_no_failure(kit_view, tmp_path):
    view = kit_view.cell("sky130_fd_sc_hd__sdfxtp_1")
    with Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        outcome = nldm.characterise([view], kit_view.corner, kit_view.header, kit_view.kit, kit_view.library,
                                    pool)[view.name]
    assert outcome.tables == [] and outcome.failure == ""
    assert "clocked" in outcome.untimed
    assert pool.counts.starts == 0


def test_unknown_grid_start_fails(kit_view, tmp_path):
    with Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        with pytest.raises(nldm.TimingError, match="grid start 'kitt'"):
            nldm.characterise([], kit_view.corner, kit_view.header, kit_view.kit, kit_view.library, pool, start="kitt")
