# ----------------------------------------------------------------------------
# test_clocked.py : clock to output tables of a flip-flop
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import replace
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from weighpins.cells import logic
from weighpins.cells.clocked import Capture
from weighpins.spice import models, ngspice
from weighpins.spice.pool import Job, Pool, Result
from weighpins.measure import clocked, refine, timing
from weighpins.measure.timing import TimingError

from conftest import SAMPLE_CACHE

PS  = 1e-12
FF  = 1e-15
NS  = 1e-9
VDD = 1.8

SDFXTP = "sky130_fd_sc_hd__sdfxtp_1"
D_LOW  = Capture("D", (("SCD", 0), ("SCE", 0)), True)
D_HIGH = Capture("D", (("SCD", 1), ("SCE", 0)), True)
PLAIN  = Capture("D", (), True)

RELAY = """\
.subckt relay CLK D Q VPWR VGND VPB VNB
B1 A VGND v = (v(CLK) > 0.9 && v(B) > 0.9) ? 0 : 1.8
R1 A B 1k
C1 B VGND 1p
RQ Q VGND 1k
.ends relay
"""


def thresholds(derate=1.0):
    return timing.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, derate)


def near(value, rel=1e-9):
    return pytest.approx(value, rel=rel, abs=0)


def flop(hand_cell, name="flop", outputs=None, subckt=""):
    cell = hand_cell(name, ["CLK", "D"], outputs or {"Q": "IQ"}, subckt=subckt)
    cell.logic.storage = logic.Storage("IQ", "IQ_N", logic.parse("CLK"), logic.parse("D"))
    cell.logic.clocks = ["CLK"]
    return cell


@pytest.fixture(scope="module")
def sdfxtp(kit_view):
    return kit_view.cell(SDFXTP)


@pytest.fixture(scope="module")
def plan(kit_view, sdfxtp):
    return clocked.plan_of(sdfxtp, kit_view.library, kit_view.header)


# ----------------------------------------------------------------------------
# Arcs and kit grids
# ----------------------------------------------------------------------------

def test_clock_arc_names_its_condition():
    plain = clocked.ClockArc("cell", "CLK", "Q", (D_LOW, D_HIGH))
    split = clocked.ClockArc("cell", "CLK", "Q", (D_LOW,), D_LOW.when(), D_LOW.sdf_cond())
    assert (plain.sense, plain.timing_type, plain.when, plain.sdf_cond) == ("non_unate", "rising_edge", "", "")
    assert plain.label() == "cell CLK to Q"
    assert split.label() == "cell CLK to Q when !SCD&!SCE"
    assert split.sdf_cond == "SCD == 1'b0 && SCE == 1'b0"
    table = clocked.ClockTable(split, "fall", D_LOW, refine.Grid([1, 2], [1, 2]))
    assert table.name() == "cell CLK to Q when !SCD&!SCE fall"
    assert table.point(1, 2) == clocked.ClockPoint("Q", D_LOW, "fall", 1, 2)


def kit_index(kit_view, edge):
    """Both indexes of the kit's sdfxtp_1 Q table, read here with a plain search of the text."""
    text = kit_view.path.read_text()
    block = text[text.index(f'cell ("{SDFXTP}")'):]
    block = block[block.index('pin ("Q")'):]
    group = block[block.index(f"cell_{edge} ("):]
    return [[float(word) * scale for word in re.search(rf'{key}\("([^"]+)"\)', group)[1].split(",")]
            for key, scale in (("index_1", NS), ("index_2", 1e-12))]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_grid_is_the_kit_rising_edge_index(kit_view, plan, edge):
    slews, loads = plan.grids["Q", edge]
    expected_slews, expected_loads = kit_index(kit_view, edge)
    assert len(slews) == len(loads) == 7
    assert slews == pytest.approx(expected_slews, rel=1e-5, abs=0)
    assert loads == pytest.approx(expected_loads, rel=1e-5, abs=0)


def test_grid_of_a_table_the_kit_lacks_fails(kit_view):
    with pytest.raises(TimingError, match=f"{SDFXTP} Q D rising_edge cell_rise: no such table"):
        clocked.kit_grid(kit_view.library, kit_view.header, SDFXTP, "D", "Q", "rise")


KIT_CELL = """library (kit) {
  cell ("flop") {
    pin ("Q") {
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        cell_rise ("t") { index_1 ("%s"); index_2 ("0.5, 2.0"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
"""


@pytest.mark.parametrize("index, message", [("0.01, x", "index_1 or index_2 cannot be read"),
                                            ("0.01", "an index has fewer than two values")])
def test_garbled_kit_index_fails(index, message):
    library = parse_liberty(KIT_CELL % index)
    header = SimpleNamespace(source="kit.lib", time_unit=NS, capacitance_unit=1e-12)
    with pytest.raises(TimingError, match=f"kit Liberty kit.lib flop Q CLK rising_edge cell_rise: {message}"):
        clocked.kit_grid(library, header, "flop", "CLK", "Q", "rise")


# ----------------------------------------------------------------------------
# Stimulus and deck
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slew", [0.01 * NS, 1.5 * NS])
def test_timeline_leaves_the_data_settled_before_the_measured_edge(slew):
    limits = thresholds()
    times = clocked.timeline(limits, slew)
    clock = times.clock_points(VDD)
    data = times.data_points(0, VDD)
    # the loading pulse is high for LOAD_HIGH, and the data pin moves after it has fallen
    assert clock[3][0] - clock[2][0] == near(clocked.LOAD_HIGH)
    assert data[1][0] > clock[4][0]
    assert times.edge - data[2][0] == near(clocked.SETUP)
    assert data[2][0] - data[1][0] == near(limits.ramp(clocked.LOAD_SLEW))
    # the measured edge runs from 0 to VDD in slew / 0.6
    assert (clock[5], clock[6][1]) == ((times.edge, 0), VDD)
    assert clock[6][0] - clock[5][0] == near(slew / 0.6)


@pytest.mark.parametrize("state, is_state, edge, levels", [
    (D_LOW, True, "rise", (0, 1)),
    (D_LOW, True, "fall", (1, 0)),
    (Capture("SCE", (("D", 1), ("SCD", 0)), False), True, "rise", (1, 0)),
    (PLAIN, False, "rise", (1, 0)),
])
def test_data_levels_load_the_opposite_state(state, is_state, edge, levels):
    assert clocked.data_levels(state, edge, is_state) == levels


def test_run_holds_the_state_and_loads_the_other_outputs(kit_view, hand_cell):
    cell = hand_cell("scan", ["CLK", "D", "SCD", "SCE"], {"Q": "IQ", "Q_N": "IQ_N"})
    outputs = {"Q": True, "Q_N": False}
    plan = clocked.Plan("CLK", ["D", "SCD", "SCE"], outputs, [D_HIGH], {})
    point = clocked.ClockPoint("Q", D_HIGH, "fall", 0.01 * NS, 9 * FF)
    text = clocked.run_text(cell, plan, point, 0, 0, VDD, thresholds())
    times = clocked.timeline(thresholds(), 0.01 * NS)
    assert f"alter @VD[pwl] = [ 0 1.8 {times.data:.9g} 1.8 {times.data + times.load:.9g} 0 1 0 ]" in text
    assert "alter @VSCD[pwl] = [ 0 1.8 1 1.8 ]" in text and "alter @VSCE[pwl] = [ 0 0 1 0 ]" in text
    assert "alter CLQ 9e-15" in text and "alter CLQ_N 5e-15" in text
    assert "td=" in text and "WP_STOP t0000" in text


def test_deck_is_portable_and_counts_its_transients(kit_view, sdfxtp, plan):
    points = [clocked.ClockPoint("Q", D_LOW, edge, 0.01 * NS, 9 * FF) for edge in ("rise", "fall")]
    job = clocked.deck(sdfxtp, plan, points, kit_view.corner, kit_view.header, kit_view.kit, thresholds(), "timing")
    assert job.transients == job.states == 2
    # a clocked point is priced apart from a combinational transient
    assert job.ceiling() == 2 * clocked.SECONDS_A_POINT + 60 > 2 * 3 + 60
    assert job.deck.startswith(f"* weighpins clocked timing: {SDFXTP} at tt_025C_1v80\n")
    assert f".subckt {SDFXTP} " in job.deck and str(kit_view.kit.root) not in job.deck
    assert job.deck.count("echo WP_STATE") == 2


class RecordingPool:
    def __init__(self):
        self.jobs = []

    def run(self, jobs):
        self.jobs += jobs
        return [Result(job, {}, "", False) for job in jobs]


def test_decks_hold_one_chain_of_at_most_the_part_size(kit_view, sdfxtp, plan, monkeypatch):
    monkeypatch.setattr(timing, "PART_TRANSIENTS", 3)
    points = [clocked.ClockPoint("Q", state, "rise", 0.01 * NS, load * FF) for state in (D_LOW, D_HIGH)
              for load in (1, 2, 3, 4)]
    pool = RecordingPool()
    outcome = clocked.ClockTiming(sdfxtp)
    clocked.run_points([sdfxtp], {SDFXTP: outcome}, {SDFXTP: plan}, {SDFXTP: points}, "round", kit_view.corner,
                       kit_view.header, kit_view.kit, thresholds(), pool)
    assert [job.transients for job in pool.jobs] == [3, 1, 3, 1]
    assert pool.jobs[0].label == f"{SDFXTP} round Q rise, D with SCD=0 SCE=0 part 1"
    assert "no crossing times were written" in outcome.failure


# ----------------------------------------------------------------------------
# Measures from the deck's log
# ----------------------------------------------------------------------------

POINT = clocked.ClockPoint("Q", D_LOW, "rise", 0.1 * NS, 5 * FF)
NAMED = "cell CLK to Q, D with SCD=0 SCE=0, Q rise, CLK slew 0.1 ns, load 5 fF"


def edge_middle(slew=0.1 * NS):
    return clocked.timeline(thresholds(), slew).edge + thresholds().input_middle(slew, "rise")


def crossings(delay=200 * PS, first=0.001):
    start = edge_middle()
    return f"WP_T t0000 {start + delay:.12e} {start + delay - 10 * PS:.12e} {start + delay + 20 * PS:.12e} 1e-12 {first}\n"


def measured(log, derate=1.0, point=POINT):
    return clocked.measure("cell", "CLK", [point], log, VDD, thresholds(derate))[point]


def test_delay_runs_from_the_clock_middle():
    value = measured(crossings())
    assert value.delay == near(200 * PS, 1e-6)
    assert value.transition == near(30 * PS, 1e-6)
    assert measured(crossings(), derate=0.5).transition == near(60 * PS, 1e-6)


def test_falling_output_transition():
    point = replace(POINT, edge="fall")
    start = edge_middle()
    log = f"WP_T t0000 {start + 100 * PS:.12e} {start + 110 * PS:.12e} {start + 90 * PS:.12e} 1e-12 1.79\n"
    assert measured(log, point=point).transition == near(20 * PS, 1e-6)


def test_retried_point_is_read():
    value = measured("WP_RETRY t0000 3.16e-09 1e-12\n" + crossings())
    assert value.delay == near(200 * PS, 1e-6)


@pytest.mark.parametrize("log, message", [
    ("", f"{NAMED}: no crossing times were written"),
    ("WP_STOP t0000 3.16e-09 7e-13\n", f"{NAMED}: ngspice stopped the transient at 3.16 ns, and again after a run "
                                       f"with 0.7 times the largest step \\(0.7 ps\\)"),
    ("WP_STOP t0000 3.16e-09\n", "cannot read the stopped transient"),
    ("WP_MISS t0000 0.001 1.2\n", f"{NAMED}: Q did not cross its thresholds"),
    ("WP_MISS t0000 1.7 1.8\n", f"{NAMED}: Q was 1.7 V just before the measured edge, so it did not hold the "
                                f"loaded 0"),
    ("WP_MISS t0000 0.1\n", "cannot read the missed crossing"),
    (crossings(first=0.19), "Q was 0.19 V just before the measured edge"),
    ("WP_T t0000 1e-10 1.5e-10 1e-10 1e-12\n", "cannot read the crossing times"),
    ("WP_T t0000 1e-10 1.5e-10 nan(x) 1e-12 0\n", "cannot read the crossing times"),
    ("WP_T t0000 1e-10 1.5e-10 1e-10 1e-12 0\n", "out of order"),
])
def test_missing_or_garbled_marker_fails(log, message):
    with pytest.raises(TimingError, match=message):
        measured(log)


def test_loaded_level_just_within_a_tenth_of_the_supply():
    assert measured(crossings(first=0.179)).delay == near(200 * PS, 1e-6)
    with pytest.raises(TimingError, match="did not hold the loaded 0"):
        measured(crossings(first=0.181))


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

STATES = [D_LOW, D_HIGH]
GRID = ([0.01 * NS, 0.5 * NS, 1.5 * NS], [1 * FF, 10 * FF, 100 * FF])


def side_plan(states=STATES):
    return clocked.Plan("CLK", ["D", "SCD", "SCE"], {"Q": True}, list(states), {("Q", "rise"): GRID, ("Q", "fall"): GRID})


def corner_values(delays):
    """DELAYS gives (delay of D_LOW, delay of D_HIGH) at every corner of both edges."""
    corners = clocked.corners_of(*GRID)
    return {("Q", edge): {corner: {D_LOW: (low, 10 * PS), D_HIGH: (high, 20 * PS)}
                          for corner, (low, high) in zip(corners, delays[edge])}
            for edge in ("rise", "fall")}


def uniform(low, high):
    return {edge: [(low, high)] * 4 for edge in ("rise", "fall")}


@pytest.mark.parametrize("fast", [98.99, 99.01])
@pytest.mark.parametrize("order", ["low slow", "high slow"])
def test_states_just_past_one_percent_are_split(fast, order):
    delays = uniform(100 * PS, fast * PS) if order == "low slow" else uniform(fast * PS, 100 * PS)
    # one corner only carries the difference
    for edge in delays:
        delays[edge] = [delays[edge][0]] + [(100 * PS, 100 * PS)] * 3
    tables, spread = clocked.groups("cell", side_plan(), corner_values(delays))
    assert spread == near((100 - fast) / 100, 1e-9)
    if fast < 99:
        assert [(table.arc.when, table.arc.sdf_cond, table.edge, table.state) for table in tables] == [
            ("!SCD&!SCE", "SCD == 1'b0 && SCE == 1'b0", "rise", D_LOW),
            ("!SCD&!SCE", "SCD == 1'b0 && SCE == 1'b0", "fall", D_LOW),
            ("SCD&!SCE", "SCD == 1'b1 && SCE == 1'b0", "rise", D_HIGH),
            ("SCD&!SCE", "SCD == 1'b1 && SCE == 1'b0", "fall", D_HIGH)]
        assert [table.arc.states for table in tables] == [(D_LOW,), (D_LOW,), (D_HIGH,), (D_HIGH,)]
    else:
        slow = D_LOW if order == "low slow" else D_HIGH
        assert [(table.arc.when, table.arc.sdf_cond, table.edge, table.state) for table in tables] == [
            ("", "", "rise", slow), ("", "", "fall", slow)]
        assert tables[0].arc.states == (D_LOW, D_HIGH)


@pytest.mark.parametrize("states", [STATES, STATES[::-1]])
@pytest.mark.parametrize("slow", [D_LOW, D_HIGH])
def test_one_group_takes_the_slowest_state_of_each_edge(states, slow):
    other = D_HIGH if slow == D_LOW else D_LOW
    values = {}
    for edge, picked in (("rise", slow), ("fall", other)):
        values[edge] = [{picked: 100.5 * PS, (other if picked == slow else slow): 100 * PS}] * 4
    delays = {edge: [(row[D_LOW], row[D_HIGH]) for row in rows] for edge, rows in values.items()}
    tables, spread = clocked.groups("cell", side_plan(states), corner_values(delays))
    assert spread == near(0.5 / 100.5, 1e-9)
    assert {table.edge: table.state for table in tables} == {"rise": slow, "fall": other}
    # the corners of the chosen state fill the table, with that state's own transition
    transition = 10 * PS if slow == D_LOW else 20 * PS
    assert tables[0].known[(0.01 * NS, 1 * FF)] == (100.5 * PS, transition)
    assert len(tables[0].known) == 4


def test_corner_without_every_state_fails():
    values = corner_values(uniform(100 * PS, 100 * PS))
    del values["Q", "fall"][(1.5 * NS, 100 * FF)][D_HIGH]
    with pytest.raises(TimingError, match=r"cell CLK to Q fall: the corner \(slew 1.5 ns, load 100 fF\) lacks a state"):
        clocked.groups("cell", side_plan(), values)


def test_delay_that_is_not_positive_fails():
    with pytest.raises(TimingError, match="is not positive"):
        clocked.groups("cell", side_plan(), corner_values(uniform(0.0, 0.0)))


# ----------------------------------------------------------------------------
# The whole flow on logs of a model flip-flop
# ----------------------------------------------------------------------------

def model_delay(point):
    # bilinear in slew and load, so that bilinear interpolation meets every centre
    offset = {"D": 0.0, "SCD": 0.5 * PS}[point.state.pin]
    base = 150 * PS if point.edge == "rise" else 120 * PS
    return base + offset + 0.2 * point.slew + 8 * PS / FF * point.load + 1e-3 * point.slew * point.load / FF


def model_transition(point):
    return 10 * PS + 0.1 * point.slew + 9 * PS / FF * point.load


class ModelPool:
    """Answers each deck with the log that the model flip-flop gives its points."""

    def __init__(self, delay=model_delay, transition=model_transition, confirmed=1.0):
        self.delay, self.transition, self.confirmed = delay, transition, confirmed
        self.jobs = []

    def run(self, jobs):
        self.jobs += jobs
        found = []
        for job in jobs:
            lines = []
            for number, point in enumerate(job.points):
                start = clocked.timeline(thresholds(), point.slew).edge + thresholds().input_middle(point.slew, "rise")
                middle = start + self.delay(point)
                transition = self.transition(point) * (self.confirmed if "max_capacitance" in job.label else 1)
                lower, upper = middle - transition / 2, middle + transition / 2
                if point.edge == "fall":
                    lower, upper = upper, lower
                first = 0 if point.edge == "rise" else VDD
                lines.append(f"WP_T {timing.tag_of(number)} {middle:.15e} {lower:.15e} {upper:.15e} 1e-12 {first}")
            found.append(Result(job, {}, "\n".join(lines) + "\n", False))
        return found

    def points(self):
        return [point for job in self.jobs for point in job.points]


@pytest.fixture
def model_decks(monkeypatch):
    def deck(cell, plan, points, corner, header, kit, thresholds, label):
        job = Job(f"{cell.name} {label}", "", [], len(points), states=len(points))
        job.points = points
        return job
    monkeypatch.setattr(clocked, "deck", deck)


def characterise(kit_view, cells, pool, rounds=clocked.ROUNDS):
    return clocked.characterise(cells, kit_view.corner, kit_view.header, kit_view.kit, kit_view.library, pool, rounds)


def test_flop_tables_from_the_corners_to_the_limit(kit_view, sdfxtp, hand_cell, model_decks):
    pool = ModelPool()
    inverter = hand_cell("inverter", ["A"], {"Y": "!A"})
    outcomes = characterise(kit_view, [inverter, sdfxtp], pool)
    assert list(outcomes) == [SDFXTP]
    outcome = outcomes[SDFXTP]
    assert outcome.failure == "" and outcome.misses() == []
    # the largest share is at the fastest corner, the fall at the smallest slew and load
    fastest = model_delay(clocked.ClockPoint("Q", Capture("SCD", (), True), "fall", 0.01 * NS, 0.5 * FF))
    assert outcome.state_spread == near(0.5 * PS / fastest, 1e-6)

    # one group, filled in the slower scan path, passed after the base grid
    assert [(table.arc.when, table.edge, table.state.pin, table.passed, table.rounds) for table in outcome.tables] == [
        ("", "rise", "SCD", True, 0), ("", "fall", "SCD", True, 0)]
    table = outcome.tables[0]
    assert table.delay.lookup(0.01 * NS, 0.5 * FF) == near(model_delay(table.point(0.01 * NS, 0.5 * FF)), 1e-9)

    # every state runs at the corners only, and no point runs twice
    run = pool.points()
    corner_runs = [point for point in run if point.state.pin == "D"]
    assert len(corner_runs) == 2 * 2 * 4
    assert len(run) == len(set(run))

    # max_capacitance where the rise transition at 1.5 ns reaches 1.5 ns, confirmed by one run
    limit = (1.5 * NS - 10 * PS - 0.15 * NS) / (9 * PS / FF)
    assert outcome.max_capacitance == {"Q": near(limit, 1e-6)}
    confirm = [job for job in pool.jobs if "max_capacitance" in job.label]
    assert len(confirm) == 1 and confirm[0].points[0].slew == near(1.5 * NS)
    assert outcome.limits["Q"].checked == near(1.5 * NS, 1e-6)


@pytest.mark.parametrize("confirmed, failed", [(1.049, False), (1.051, True)])
def test_direct_run_within_five_percent_of_the_limit(kit_view, sdfxtp, model_decks, confirmed, failed):
    outcome = characterise(kit_view, [sdfxtp], ModelPool(confirmed=confirmed))[SDFXTP]
    assert bool(outcome.failure) is failed
    if failed:
        assert outcome.failure.startswith(f"{SDFXTP} Q: max_capacitance ")
        assert outcome.max_capacitance == {}


def test_table_that_still_misses_is_done_with_its_worst_error(kit_view, sdfxtp, model_decks):
    def curved(point):
        return 100 * PS + 1 * NS * (point.load / (163 * FF)) ** 3 + 0.2 * point.slew
    outcome = characterise(kit_view, [sdfxtp], ModelPool(delay=curved), rounds=0)[SDFXTP]
    assert outcome.failure == ""
    assert [(table.done, table.passed) for table in outcome.tables] == [(True, False)] * 2
    assert all(table.worst > 1 for table in outcome.tables) and outcome.misses() == outcome.tables
    assert all(table.delay is None for table in outcome.tables)


def test_falling_clock_fails_the_cell(kit_view, hand_cell, model_decks):
    cell = flop(hand_cell)
    cell.logic.storage = replace(cell.logic.storage, clocked_on=logic.parse("!CLK"))
    pool = ModelPool()
    outcome = characterise(kit_view, [cell], pool)["flop"]
    assert outcome.failure.startswith("flop: clocked_on is not one input pin") and pool.jobs == []


def test_output_function_that_cannot_be_read_fails_the_cell(kit_view, hand_cell, model_decks):
    cell = flop(hand_cell, outputs={"Q": "IQ&D"})
    outcome = characterise(kit_view, [cell], ModelPool())["flop"]
    assert outcome.failure.startswith("flop")


def test_missing_measure_fails_the_cell_named(kit_view, sdfxtp, model_decks):
    class Silent(ModelPool):
        def run(self, jobs):
            return [replace(result, log="") for result in super().run(jobs)]
    outcome = characterise(kit_view, [sdfxtp], Silent())[SDFXTP]
    assert re.match(rf"{SDFXTP} CLK to Q, D with SCD=0 SCE=0, Q rise, CLK slew 0.01 ns, load 0.5 fF: no crossing "
                    rf"times were written \(deck [0-9a-f]{{12}}\)", outcome.failure)
    assert outcome.tables == []


# ----------------------------------------------------------------------------
# A transient that ngspice stops (DR-38)
# ----------------------------------------------------------------------------

def test_stopped_transient_is_run_again_and_then_fails_named(kit_view, hand_cell, tmp_path):
    # The relay has no hysteresis, so ngspice stops with "timestep too small" when the loading
    # edge arms it, whatever the step. The point is run again once at 0.7 times its step and then
    # fails by name, while the deck itself ends normally.
    cell = flop(hand_cell, "relay", subckt=RELAY)
    cell = replace(cell, ports=["CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"])
    plan = clocked.Plan("CLK", ["D"], {"Q": True}, [PLAIN], {})
    point = clocked.ClockPoint("Q", PLAIN, "rise", 0.01 * NS, 1 * FF)
    limits = timing.Thresholds.of(kit_view.header)
    job = clocked.deck(cell, plan, [point], kit_view.corner, kit_view.header, kit_view.kit, limits, "timing")
    with Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        result = pool.run([job])[0]
    assert isinstance(result, Result)
    (_, retry), = [(tag, words) for tag, words in ngspice.markers(result.log, "WP_RETRY")]
    (_, stop), = [(tag, words) for tag, words in ngspice.markers(result.log, "WP_STOP")]
    assert float(stop[1]) == near(0.7 * float(retry[1]), 1e-6)
    assert result.log.count("WP_TRAN t0000") == 2
    with pytest.raises(TimingError, match=r"relay CLK to Q, D with -, Q rise, CLK slew 0.01 ns, load 1 fF: ngspice "
                                          r"stopped the transient at 0\.\d+ ns, and again"):
        clocked.measure("relay", "CLK", [point], result.log, VDD, limits)


# ----------------------------------------------------------------------------
# An RC output through the deck's extension and finer step
# ----------------------------------------------------------------------------

CHARGER = """\
.subckt charger CLK D Q VPWR VGND VPB VNB
BQ VGND Q i = v(CLK) > 0.9 ? (1.8 - v(Q)) / {resistance} : -v(Q) / 10
CQ Q VGND 1p
.ends charger
"""


@pytest.mark.parametrize("resistance, slew, run", [(3e3, 0.01 * NS, "extended"), (10, 1.5 * NS, "refined")])
def test_rc_output_against_its_time_constant(kit_view, hand_cell, tmp_path, resistance, slew, run):
    # Q charges through RESISTANCE from the clock's 50 % crossing and discharges quickly while the
    # clock is low, so the delay is RC ln 2 and the transition RC ln 4. The slow output outlasts the
    # first stop time, and the fast one after a slow clock needs a step finer than the ramp's.
    cell = flop(hand_cell, "charger", subckt=CHARGER.format(resistance=resistance))
    cell = replace(cell, ports=["CLK", "D", "Q", "VPWR", "VGND", "VPB", "VNB"])
    plan = clocked.Plan("CLK", ["D"], {"Q": True}, [PLAIN], {})
    point = clocked.ClockPoint("Q", PLAIN, "rise", slew, 1 * FF)
    limits = timing.Thresholds.of(kit_view.header)
    job = clocked.deck(cell, plan, [point], kit_view.corner, kit_view.header, kit_view.kit, limits, "timing")
    with Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        result = pool.run([job])[0]
    assert f"WP_TRAN t0000 {run}" in result.log
    value = clocked.measure("charger", "CLK", [point], result.log, VDD, limits)[point]
    constant = resistance * 1.001e-12
    assert value.delay == pytest.approx(constant * math.log(2), rel=2e-3, abs=0.1 * PS)
    assert value.transition == pytest.approx(constant * math.log(4), rel=2e-3, abs=0.1 * PS)


# ----------------------------------------------------------------------------
# Second simulation of one entry
# ----------------------------------------------------------------------------

def plain_deck(kit_view, cell, slew, load):
    """A transient of sdfxtp_1 written out here: Q is loaded low by a first clock pulse with D low, D rises at
    4 ns, and the clock rises again at 7 ns in slew / 0.6."""
    fields = models.of(kit_view.kit, kit_view.corner).fields()
    ramp = slew / 0.6
    supplies = [f"VS{port} {port} 0 {VDD if level == 'vdd' else 0}" for port, level in cell.supplies.items()]
    return "\n".join([
        "* weighpins test: plain CLK to Q transient",
        f'.lib "{fields["models"]}" {fields["section"]}',
        f".temp {kit_view.header.temperature}",
        cell.subckt,
        *supplies,
        f"VCLK CLK 0 pwl(0 0 1n 0 1.05n {VDD} 3n {VDD} 3.05n 0 7n 0 {7e-9 + ramp:.6e} {VDD})",
        f"VD D 0 pwl(0 0 4n 0 4.05n {VDD})",
        "VSCD SCD 0 0",
        "VSCE SCE 0 0",
        f"CQ Q 0 {load:.6e}",
        f"X1 {' '.join(cell.ports)} {cell.name}",
        ".control",
        "set noaskquit",
        "tran 0.5p 8.5n",
        f"meas tran t_clock when v(clk)={VDD / 2} rise=2",
        f"meas tran t_q when v(q)={VDD / 2} rise=1 td=6.9n",
        "echo WP_PLAIN p0 $&t_clock $&t_q",
        "echo WP_DONE",
        "quit",
        ".endc",
        ".end",
        ""])


def test_clock_to_q_against_a_plain_transient(kit_view, sdfxtp, plan, tmp_path):
    slews, loads = plan.grids["Q", "rise"]
    slew, load = slews[0], loads[len(loads) // 2]
    point = clocked.ClockPoint("Q", D_LOW, "rise", slew, load)
    limits = timing.Thresholds.of(kit_view.header)
    product = clocked.deck(sdfxtp, plan, [point], kit_view.corner, kit_view.header, kit_view.kit, limits, "timing")
    plain = Job(f"{SDFXTP} plain", plain_deck(kit_view, sdfxtp, slew, load), [], 1,
                models=models.of(kit_view.kit, kit_view.corner))
    with Pool(tmp_path, workers=2, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        ours, theirs = pool.run([product, plain])
    value = clocked.measure(SDFXTP, "CLK", [point], ours.log, VDD, limits)[point]
    (_, words), = ngspice.markers(theirs.log, "WP_PLAIN")
    expected = float(words[1]) - float(words[0])
    assert abs(value.delay - expected) <= max(0.01 * expected, 1 * PS), (value.delay, expected)
    # ngspice's own text of a run that reached its stop time reaches the pool
    assert "Initial Transient Solution" in ours.log
