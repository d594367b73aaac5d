# ----------------------------------------------------------------------------
# test_pincap.py : charge integration against hand calculations
# ----------------------------------------------------------------------------

import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from weighpins.common.settings import DEFAULT
from weighpins.kit.pdk import KitError
from weighpins.cells import sizing, views as cells
from weighpins.cells.logic import SideState
from weighpins.spice.pool import Pool
from weighpins.measure import pincap
from weighpins.measure.pincap import MeasureError, StateValue
from weighpins.spice import stimulus
from weighpins.spice.stimulus import Entry, StimulusError

from conftest import SAMPLE_CACHE

VDD     = 1.8
LEAD    = 0.1e-9
RAMP    = 0.1e-9 / 0.6
HOLD    = 2e-9
TAIL    = 0.5e-9                    # length of the settling tail after an edge
SLOPE   = 0.2e-9                    # length of the end-of-hold residual slope
NUDGE   = 1e-18                     # width of a current step
TAG     = "r000"
CURRENT = "i(va1)"
FEMTO   = 1e-15


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def entry(pin="A1", kind="switching"):
    return Entry(pin, SideState(pin, (("A2", 1), ("B1", 0)), kind), HOLD)


def run_current(rise=2 * FEMTO, fall=3 * FEMTO, rise_tail=0.0, fall_tail=0.0, low=0.0, high=0.0,
                rise_left=0.0, fall_left=0.0, points=2001):
    """(time, i(Vpin)) of one run in ngspice's sign: negative while the pin charges.

    Each edge draws C V / T for its capacitance. A triangular tail after the edge carries
    the charge of rise_tail or fall_tail (in farads at VDD). The DC current moves linearly
    from one level's value to the other's over each ramp, as a resistor's would.
    """
    rise_start, rise_end = LEAD, LEAD + RAMP
    fall_start, fall_end = rise_end + HOLD, rise_end + HOLD + RAMP
    stop = fall_end + HOLD
    rise_peak, fall_peak = rise * VDD / RAMP, fall * VDD / RAMP
    corners = [
        (0.0, low), (rise_start, low),
        (rise_start + NUDGE, low - rise_peak), (rise_end, high - rise_peak),
        (rise_end + NUDGE, high - 2 * rise_tail * VDD / TAIL), (rise_end + TAIL, high),
        (fall_start - SLOPE, high), (fall_start, high - rise_left * rise_peak),
        (fall_start + NUDGE, high + fall_peak), (fall_end, low + fall_peak),
        (fall_end + NUDGE, low + 2 * fall_tail * VDD / TAIL), (fall_end + TAIL, low),
        (stop - SLOPE, low), (stop, low + fall_left * fall_peak),
    ]
    times, values = zip(*corners)
    time = np.unique(np.concatenate((np.linspace(0.0, stop, points), times)))
    return time, np.interp(time, times, values)


def run_vectors(low=0.0, high=0.0, **shape):
    time, current = run_current(low=low, high=high, **shape)
    return {f"{TAG}_tran.raw": {"time": time, CURRENT: current},
            f"{TAG}_high.raw": {CURRENT: np.array([high])},
            f"{TAG}_low.raw": {CURRENT: np.array([low])}}


def measure(vectors, pin="A1"):
    return pincap.measure_entry(entry(pin), vectors, TAG, VDD, stimulus.Schedule(LEAD, RAMP, HOLD, pulse=False),
                                pincap.window_shares(0.2, 0.8))


def near(value, rel=1e-12):
    # pytest.approx alone allows 1e-12 absolute, which is a thousand femtofarads
    return pytest.approx(value, rel=rel, abs=0)


def femto(value):
    return near(value * FEMTO, rel=1e-6)


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

def test_ramp_into_capacitor():
    capacitance, ramp = 1 * FEMTO, 0.2e-9
    time = np.linspace(0.0, ramp, 101)
    current = np.full(time.shape, -capacitance * VDD / ramp)
    assert pincap.charge(time, current, 0.0, 0.0, ramp) == near(capacitance * VDD)


def test_settled_current_taken_off():
    capacitance, ramp, leak = 1 * FEMTO, 0.2e-9, 40e-9
    time = np.linspace(0.0, ramp, 101)
    current = np.full(time.shape, leak - capacitance * VDD / ramp)
    assert pincap.charge(time, current, leak, 0.0, ramp) == near(capacitance * VDD)


def test_window_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, -2.0, -2.0, 0.0])
    assert pincap.charge(time, current, 0.0, 0.5, 2.5) == near(3.5)


@pytest.mark.parametrize("start, end", [(-1e-9, 1e-9), (1e-9, 5e-9), (2e-9, 1e-9), (1e-9, 1e-9)])
def test_window_outside_run(start, end):
    time = np.linspace(0.0, 4e-9, 41)
    with pytest.raises(MeasureError, match="outside the run"):
        pincap.charge(time, np.zeros(time.shape), 0.0, start, end)


# ----------------------------------------------------------------------------
# One side state
# ----------------------------------------------------------------------------

def test_ideal_capacitor_edges():
    value = measure(run_vectors(rise=2 * FEMTO, fall=3 * FEMTO))
    assert value.rise_edge == femto(2.0)
    assert value.fall_edge == femto(3.0)
    assert value.rise_settled == femto(2.0)
    assert value.fall_settled == femto(3.0)


def test_tails_only_in_settled_window():
    value = measure(run_vectors(rise_tail=0.5 * FEMTO, fall_tail=0.25 * FEMTO))
    assert (value.rise_edge, value.fall_edge) == (femto(2.0), femto(3.0))
    assert (value.rise_settled, value.fall_settled) == (femto(2.5), femto(3.25))
    assert value.settled == femto(3.25)


def test_settled_is_larger_edge_either_way():
    assert measure(run_vectors(rise=4 * FEMTO, fall=3 * FEMTO)).settled == femto(4.0)
    assert measure(run_vectors(rise=3 * FEMTO, fall=4 * FEMTO)).settled == femto(4.0)


@pytest.mark.parametrize("leak", [60e-9, -60e-9])
def test_leaky_capacitor_constant_current(leak):
    value = measure(run_vectors(low=leak, high=leak, rise_tail=0.5 * FEMTO))
    assert (value.rise_edge, value.fall_edge) == (femto(2.0), femto(3.0))
    assert (value.rise_settled, value.fall_settled) == (femto(2.5), femto(3.0))


def test_resistor_to_supply_hand_calculation():
    # A resistor to VPWR conducts during the ramp too, and only the end level's current
    # is taken off, so every window reads C - T / (2 R).
    resistance = 1e6
    value = measure(run_vectors(low=VDD / resistance, high=0.0))
    shortfall = RAMP / (2 * resistance) / FEMTO
    assert (value.rise_edge, value.rise_settled) == (femto(2.0 - shortfall), femto(2.0 - shortfall))
    assert (value.fall_edge, value.fall_settled) == (femto(3.0 - shortfall), femto(3.0 - shortfall))


# ----------------------------------------------------------------------------
# Settle bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("left, settled", [(0.00101, False), (0.00099, True)])
def test_settle_bound(left, settled):
    # The DC current is five times the bound, so a residual that kept it would never settle.
    peak = 2 * FEMTO * VDD / RAMP
    leak = 0.005 * peak
    time, current = run_current(low=leak, high=leak, rise_left=left)
    share = pincap.residual_share(time, current, leak, (LEAD, LEAD + RAMP), LEAD + RAMP + HOLD)
    assert share == near(left, rel=1e-6)
    assert (share < DEFAULT.settle_share) is settled


@pytest.mark.parametrize("rise_left, fall_left", [(0.002, 0.0005), (0.0005, 0.002)])
def test_residual_is_worse_hold(rise_left, fall_left):
    value = measure(run_vectors(rise_left=rise_left, fall_left=fall_left))
    assert value.residual == near(0.002, rel=1e-6)


def test_residual_without_edge_current():
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasureError, match="no current"):
        pincap.residual_share(time, np.zeros(time.shape), 0.0, (1e-9, 2e-9), 3e-9)


# ----------------------------------------------------------------------------
# Garbled and short runs
# ----------------------------------------------------------------------------

def test_run_cut_short():
    vectors = run_vectors()
    tran = vectors[f"{TAG}_tran.raw"]
    kept = tran["time"] < 3e-9
    tran["time"], tran[CURRENT] = tran["time"][kept], tran[CURRENT][kept]
    with pytest.raises(MeasureError, match="outside the run"):
        measure(vectors)


def garble(vectors, how):
    tran = vectors[f"{TAG}_tran.raw"]
    if how == "time backwards":
        tran["time"][[500, 501]] = tran["time"][[501, 500]]
    elif how == "NaN current":
        tran[CURRENT][700] = np.nan
    elif how == "NaN time":
        tran["time"][700] = np.nan
    elif how == "NaN operating point":
        vectors[f"{TAG}_high.raw"][CURRENT][0] = np.nan
    elif how == "infinite current":
        tran[CURRENT][700] = np.inf
    elif how == "no transient":
        del vectors[f"{TAG}_tran.raw"]
    elif how == "no low point":
        del vectors[f"{TAG}_low.raw"]
    elif how == "no pin current":
        del tran[CURRENT]
    elif how == "no time":
        del tran["time"]
    elif how == "few points":
        tran["time"], tran[CURRENT] = tran["time"][:5], tran[CURRENT][:5]
    return vectors


@pytest.mark.parametrize("how", ["time backwards", "NaN current", "NaN time", "NaN operating point",
                                 "infinite current", "no transient", "no low point", "no pin current",
                                 "no time", "few points"])
def test_garbled_vectors_name_pin(how):
    with pytest.raises(MeasureError, match="A1"):
        measure(garble(run_vectors(), how))


# ----------------------------------------------------------------------------
# Values over side states
# ----------------------------------------------------------------------------

def state_value(label, kind, rise_settled, fall_settled, rise_edge, fall_edge, pin="A1"):
    state = SideState(pin, (("B1", label),), kind)
    values = [value * FEMTO for value in (rise_settled, fall_settled, rise_edge, fall_edge)]
    return StateValue(pin, state, HOLD, *values, 0.0, windows={"edge": (values[2], values[3])})


@pytest.fixture
def a21oi(hand_cell):
    return hand_cell("a21oi", ["A1", "A2", "B1"], {"Y": "(!A1&!B1) | (!A2&!B1)"})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_each_attribute(a21oi, order):
    rise_top = state_value(1, "switching", 5.0, 4.0, 4.2, 3.0)
    fall_top = state_value(2, "held", 4.5, 4.4, 3.8, 3.9)
    settled_top = state_value(3, "switching", 5.5, 5.2, 4.0, 3.5)
    states = [rise_top, fall_top, settled_top][::order]
    value = pincap.pin_value(a21oi, "A1", states, "edge")
    assert value.rise_capacitance == femto(4.2)
    assert value.fall_capacitance == femto(3.9)
    assert value.capacitance == femto(5.5)
    assert value.capacitance_state == settled_top.state


@pytest.mark.parametrize("order", [1, -1])
def test_miller_part_hand_calculation(a21oi, order):
    states = [state_value(1, "switching", 5.0, 4.0, 4.0, 3.0),
              state_value(2, "switching", 3.0, 6.0, 2.0, 3.0),
              state_value(3, "held", 4.0, 3.5, 3.0, 3.0),
              state_value(4, "held", 3.0, 4.5, 3.0, 3.0)][::order]
    value = pincap.pin_value(a21oi, "A1", states, "edge")
    assert value.miller == femto(6.0 - 4.5)
    assert value.miller_note == ""


def test_miller_not_separable(a21oi):
    states = [state_value(1, "switching", 5.0, 4.0, 4.0, 3.0), state_value(2, "switching", 3.0, 6.0, 2.0, 3.0)]
    value = pincap.pin_value(a21oi, "A1", states, "edge")
    assert value.miller is None
    assert "not separable" in value.miller_note


def test_miller_without_switching_state(a21oi):
    states = [state_value(1, "held", 5.0, 4.0, 4.0, 3.0), state_value(2, "held", 3.0, 6.0, 2.0, 3.0)]
    value = pincap.pin_value(a21oi, "A1", states, "edge")
    assert value.miller is None
    assert "no switching" in value.miller_note


def test_three_state_output_carries_capacitance_only(hand_cell):
    cell = hand_cell("ebufn", ["A", "TE_B"], {"Z": "A"}, {"Z": "TE_B"})
    value = pincap.pin_value(cell, "Z", [state_value(1, "held", 2.0, 2.5, 1.0, 1.0, pin="Z")], "slew")
    assert value.capacitance == femto(2.5)
    assert (value.rise_capacitance, value.fall_capacitance) == (None, None)
    assert value.pin_class == "three-state output"


def test_largest_first_of_equals():
    first, second = (1, "first"), (1, "second")
    assert pincap.largest([first, second], lambda item: item[0]) is first


def test_largest_of_nothing():
    with pytest.raises(MeasureError):
        pincap.largest([], lambda item: item)


def test_pin_without_states(a21oi):
    with pytest.raises(MeasureError, match="a21oi A1"):
        pincap.pin_value(a21oi, "A1", [], "slew")


# ----------------------------------------------------------------------------
# Second simulation in ngspice
# ----------------------------------------------------------------------------

CAPACITOR = """\
.subckt {name} A Y VPWR VGND VPB VNB
C1 A VGND 1f
{leak}EY Y VGND A VGND 1
.ends {name}
"""
LEAKS = {"capcell": "", "leak20meg": "R2 A VPWR 20meg\n", "leak1meg": "R2 A VPWR 1meg\n"}


@pytest.fixture(scope="module")
def simulated(kit_view, hand_cell, tmp_path_factory):
    cells = [hand_cell(name, ["A"], {"Y": "A"}, subckt=CAPACITOR.format(name=name, leak=leak))
             for name, leak in LEAKS.items()]
    pool = Pool(tmp_path_factory.mktemp("build"), workers=len(cells), say=lambda text: None, cache=SAMPLE_CACHE)
    outcomes = pincap.characterise(cells, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool)
    assert pool.counts.decks == len(cells) + 2     # and the model library's two identity decks
    failures = [outcome.failure for outcome in outcomes.values() if outcome.failure]
    assert not failures, failures
    return outcomes


def test_ideal_capacitor_second_simulation(simulated):
    value = simulated["capcell"].pins["A"]
    for found in (value.capacitance, value.rise_capacitance, value.fall_capacitance):
        assert found == near(1 * FEMTO, rel=0.01)
    assert "not separable" in value.miller_note


def test_leaky_capacitor_settles_on_dc_current(simulated):
    # 90 nA flows at the low level, 0.8 % of the 10.8 uA edge peak, so the first hold
    # settles only when i_DC is taken off.
    value = simulated["leak20meg"].pins["A"]
    assert value.capacitance == near(1 * FEMTO, rel=0.01)
    assert all(state.hold == DEFAULT.hold and state.residual < DEFAULT.settle_share for state in value.states)


def test_leak_during_ramp_second_simulation(kit_view, simulated):
    # A linear leak conducts during the ramp as well, and only the end level's i_DC is
    # taken off, so 1 Mohm reads C - T / (2 R), 8 % low.
    ramp = stimulus.ramp_time(DEFAULT, kit_view.header)
    value = simulated["leak1meg"].pins["A"]
    assert value.capacitance == near(1 * FEMTO - ramp / (2 * 1e6), rel=0.001)


# ----------------------------------------------------------------------------
# Floating nodes and the preconditioning pulse (DR-24)
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def floating(kit_view, hand_cell, tmp_path_factory):
    cell = hand_cell("floating_node", ["A"], {"Y": "A"}, subckt=(CASES / "floating_node.spice").read_text())
    pool = Pool(tmp_path_factory.mktemp("build"), workers=1, say=lambda text: None, cache=SAMPLE_CACHE)
    outcome = pincap.characterise([cell], kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool)["floating_node"]
    assert not outcome.failure, outcome.failure
    return outcome.pins["A"]


def test_first_edge_charges_the_floating_node(floating):
    # the first rise also charges C2 to VDD, where it stays
    state = floating.states[0]
    assert state.first["rise_settled"] == near(3 * FEMTO, rel=0.01)
    assert state.first["fall_settled"] == near(2 * FEMTO, rel=0.01)
    assert state.first["rise_settled"] - state.rise_settled == near(1 * FEMTO, rel=0.02)


def test_written_value_follows_the_pulse(floating):
    for found in (floating.capacitance, floating.rise_capacitance, floating.fall_capacitance):
        assert found == near(2 * FEMTO, rel=0.01)


def test_schedule_places_the_pulse_first():
    schedule = stimulus.Schedule(LEAD, RAMP, HOLD)
    assert schedule.start == near(LEAD + 2 * RAMP + 2 * HOLD)
    assert schedule.first().rise == (LEAD, LEAD + RAMP)
    assert schedule.first().stop == near(schedule.start)
    points = schedule.edges(VDD)
    assert [level for _, level in points] == [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0]
    assert points[-1][0] == near(schedule.stop)
    assert stimulus.Schedule(LEAD, RAMP, HOLD, pulse=False).start == LEAD
    with pytest.raises(StimulusError, match="no preconditioning pulse"):
        stimulus.Schedule(LEAD, RAMP, HOLD, pulse=False).first()


def test_clock_of_a_storage_cell_has_no_pulse(kit_view):
    cell = kit_view.cell("sky130_fd_sc_hd__sdfxtp_1")
    assert not stimulus.preconditioned(cell, "CLK")
    assert stimulus.preconditioned(cell, "D")


# ----------------------------------------------------------------------------
# Side-state class held in the simulation
# ----------------------------------------------------------------------------

def test_missing_nmos_fails_the_switching_state(kit_view, tmp_path):
    cell = cells.own_cell(sizing.own_cell("wp_nand2_1"), CASES / "nand2_without_nmos")
    pool = Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE)
    outcome = pincap.characterise([cell], kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool)["wp_nand2_1"]
    assert re.search(r"wp_nand2_1 A with B=1 \(switching\): Y is 1\.\d+ V after the rise, but the function gives 0",
                     outcome.failure), outcome.failure


def class_vectors(levels, pin="Y"):
    """A run whose output sits at the given levels before the rise, after the rise and after the fall."""
    schedule = stimulus.Schedule(LEAD, RAMP, HOLD)
    moments = [0, schedule.start, schedule.rise[1], schedule.rise_hold_end, schedule.fall[1], schedule.stop]
    volts = [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]]
    time = np.unique(np.concatenate((np.linspace(0, schedule.stop, 4001), moments)))
    return schedule, {f"{TAG}_tran.raw": {"time": time, f"v({pin.lower()})": np.interp(time, moments, volts)}}


@pytest.mark.parametrize("kind, levels, message", [
    ("switching", (1.8, 0.0, 1.8), None),
    ("switching", (1.8, 0.85, 1.8), None),
    ("switching", (1.8, 0.95, 1.8), "Y is 0.950 V after the rise"),
    ("switching", (1.8, 0.0, 0.85), "Y is 0.850 V after the fall"),
    ("held", (1.8, 1.8, 1.8), None),
    ("held", (1.8, 0.95, 1.8), None),
    ("held", (1.8, 0.85, 1.8), "crosses 50 %"),
])
def test_class_check_at_half_supply(hand_cell, kind, levels, message):
    # an inverter's only state switches Y; a NAND with B low holds Y high
    if kind == "switching":
        cell, state = hand_cell("inverter", ["A"], {"Y": "!A"}), SideState("A", (), kind)
    else:
        cell, state = hand_cell("nand", ["A", "B"], {"Y": "!(A&B)"}), SideState("A", (("B", 0),), kind)
    schedule, vectors = class_vectors(levels)
    entry = Entry("A", state, HOLD)
    if message is None:
        stimulus.check_class(cell, entry, vectors, TAG, VDD, schedule)
    else:
        with pytest.raises(StimulusError, match=message):
            stimulus.check_class(cell, entry, vectors, TAG, VDD, schedule)


def test_class_check_needs_the_output(hand_cell):
    cell = hand_cell("inverter", ["A"], {"Y": "!A"})
    schedule, vectors = class_vectors((1.8, 0.0, 1.8), pin="Z")
    with pytest.raises(StimulusError, match=r"A with - \(switching\): no vector"):
        stimulus.check_class(cell, Entry("A", SideState("A", (), "switching"), HOLD), vectors, TAG, VDD, schedule)


# ----------------------------------------------------------------------------
# Windows of the edge
# ----------------------------------------------------------------------------

def ramped_vectors(total, points=8001):
    """A run whose pin current grows linearly over each ramp, carrying `total` coulombs an edge, and is zero elsewhere."""
    schedule = stimulus.Schedule(LEAD, RAMP, HOLD, pulse=False)
    time = np.linspace(0, schedule.stop, points)
    current = np.zeros_like(time)
    for start, sign in ((schedule.rise[0], -1), (schedule.fall[0], 1)):
        inside = (time >= start) & (time <= start + RAMP)
        current[inside] = sign * 2 * total / RAMP * (time[inside] - start) / RAMP
    return schedule, {f"{TAG}_tran.raw": {"time": time, CURRENT: current},
                      f"{TAG}_high.raw": {CURRENT: np.array([0.0])}, f"{TAG}_low.raw": {CURRENT: np.array([0.0])}}


def test_windows_of_a_current_that_grows_over_the_ramp():
    # i grows as t / T: the first half of the ramp carries a quarter of the charge, over half the swing, so the
    # half window reads half the edge value; 20 % to 80 % carries 0.6 of it over 0.6 of the swing
    schedule, vectors = ramped_vectors(2 * FEMTO * VDD)
    value = pincap.measure_entry(entry(), vectors, TAG, VDD, schedule, shares=pincap.window_shares(0.2, 0.8))
    assert value.windows["edge"] == (pytest.approx(2 * FEMTO, rel=0.01, abs=0), pytest.approx(2 * FEMTO, rel=0.01, abs=0))
    assert value.windows["half"] == (pytest.approx(1 * FEMTO, rel=0.01, abs=0), pytest.approx(1 * FEMTO, rel=0.01, abs=0))
    assert value.windows["slew"] == (pytest.approx(2 * FEMTO, rel=0.01, abs=0), pytest.approx(2 * FEMTO, rel=0.01, abs=0))


def test_written_window_follows_the_setting(a21oi):
    low = StateValue("A1", SideState("A1", (("A2", 0), ("B1", 0)), "held"), HOLD, 3e-15, 3e-15, 2e-15, 2e-15, 0.0,
                     windows={"edge": (2e-15, 2.1e-15), "half": (1.5e-15, 2.5e-15)})
    high = StateValue("A1", SideState("A1", (("A2", 1), ("B1", 0)), "switching"), HOLD, 4e-15, 4e-15, 2.2e-15, 2e-15, 0.0,
                      windows={"edge": (2.2e-15, 2e-15), "half": (1.2e-15, 2.4e-15)})
    for states in ([low, high], [high, low]):
        assert pincap.pin_value(a21oi, "A1", states, "edge").rise_capacitance == 2.2e-15
        value = pincap.pin_value(a21oi, "A1", states, "half")
        assert (value.rise_capacitance, value.fall_capacitance) == (1.5e-15, 2.5e-15)
    with pytest.raises(MeasureError, match="a21oi A1: no capacitance window named 'quarter' was measured"):
        pincap.pin_value(a21oi, "A1", [low, high], "quarter")


def shaped_vectors(rise=2 * FEMTO, fall=3 * FEMTO, rise_tail=0.5 * FEMTO, fall_tail=0.25 * FEMTO, points=20001):
    """A run whose rising edge draws a current that grows as x^2 over the ramp (x from 0 to 1) and whose falling
    edge draws one that dies away as (1 - x)^2, each carrying its capacitance times VDD, with a triangular tail
    after each ramp that carries the rest of the settled charge."""
    schedule = stimulus.Schedule(LEAD, RAMP, HOLD, pulse=False)
    edges = [*schedule.rise, *schedule.fall]
    time = np.unique(np.concatenate((np.linspace(0, schedule.stop, points), edges,
                                     [moment + side * NUDGE for moment in edges for side in (-1, 1)])))
    current = np.zeros_like(time)
    for (start, end), capacitance, tail, sign, shape in (
            (schedule.rise, rise, rise_tail, -1, lambda x: 3 * x ** 2),
            (schedule.fall, fall, fall_tail, 1, lambda x: 3 * (1 - x) ** 2)):
        inside = (time >= start) & (time <= end)
        current[inside] = sign * capacitance * VDD / RAMP * shape((time[inside] - start) / RAMP)
        after = (time > end) & (time < end + TAIL)
        current[after] = sign * 2 * tail * VDD / TAIL * (1 - (time[after] - end) / TAIL)
    return schedule, {f"{TAG}_tran.raw": {"time": time, CURRENT: current},
                      f"{TAG}_high.raw": {CURRENT: np.array([0.0])}, f"{TAG}_low.raw": {CURRENT: np.array([0.0])}}


def test_windows_of_unequal_edges(a21oi):
    # DR-37. The rise carries 2 fF with the charge late in the ramp (x^2: a share b^3 - a^3 of it
    # between a and b), the fall 3 fF with the charge early ((1 - x)^2: a share (1 - a)^3 - (1 - b)^3).
    #   rise: edge 2, half 0.125 x 2 / 0.5 = 0.5, slew 0.504 x 2 / 0.6 = 1.68, settled 2 + 0.5 = 2.5
    #   fall: edge 3, half 0.875 x 3 / 0.5 = 5.25, slew 0.504 x 3 / 0.6 = 2.52, settled 3 + 0.25 = 3.25
    # Any change of the window's shares or a swap of the edges moves a written value.
    schedule, vectors = shaped_vectors()
    value = pincap.measure_entry(entry(), vectors, TAG, VDD, schedule, pincap.window_shares(0.2, 0.8))
    hand = {"edge": (2.0, 3.0), "half": (0.5, 5.25), "slew": (1.68, 2.52)}
    for window, (rise, fall) in hand.items():
        assert value.windows[window] == (near(rise * FEMTO, 1e-3), near(fall * FEMTO, 1e-3)), window
    assert (value.rise_edge, value.fall_edge) == (near(2.0 * FEMTO, 1e-3), near(3.0 * FEMTO, 1e-3))
    assert (value.rise_settled, value.fall_settled) == (near(2.5 * FEMTO, 1e-3), near(3.25 * FEMTO, 1e-3))
    written = pincap.pin_value(a21oi, "A1", [value], "slew")
    assert (written.rise_capacitance, written.fall_capacitance) == (near(1.68 * FEMTO, 1e-3), near(2.52 * FEMTO, 1e-3))
    assert written.capacitance == near(3.25 * FEMTO, 1e-3)


@pytest.mark.parametrize("shares", [{"slew": (0.8, 0.2)}, {"slew": (-0.1, 0.8)}, {"slew": (0.2, 1.1)}])
def test_window_outside_the_swing_fails(shares):
    schedule, vectors = shaped_vectors()
    with pytest.raises(MeasureError, match="A1 with A2=1 B1=0: window slew runs from"):
        pincap.measure_entry(entry(), vectors, TAG, VDD, schedule, shares)


def test_written_window_missing_fails(a21oi):
    # no fall back to the edge window when the named window was not measured
    schedule, vectors = shaped_vectors()
    value = pincap.measure_entry(entry(), vectors, TAG, VDD, schedule, {"edge": (0.0, 1.0)})
    with pytest.raises(MeasureError, match="a21oi A1: no capacitance window named 'slew' was measured"):
        pincap.pin_value(a21oi, "A1", [value], "slew")
    value.windows = None
    with pytest.raises(MeasureError, match="a21oi A1: no capacitance window named 'edge' was measured"):
        pincap.pin_value(a21oi, "A1", [value], "edge")


def test_window_missing_from_one_state_fails(a21oi):
    schedule, vectors = shaped_vectors()
    full = pincap.measure_entry(entry(), vectors, TAG, VDD, schedule, pincap.window_shares(0.2, 0.8))
    short = pincap.measure_entry(entry(), vectors, TAG, VDD, schedule, {"edge": (0.0, 1.0)})
    for states in ([full, short], [short, full]):
        with pytest.raises(MeasureError, match="a21oi A1: window"):
            pincap.pin_value(a21oi, "A1", states, "slew")


@pytest.mark.parametrize("changed", [{"slew_lower_threshold_pct_fall": 30.0}, {"slew_upper_threshold_pct_fall": 70.0},
                                     {"slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 70.0}])
def test_rise_and_fall_slew_thresholds_must_agree(kit_view, hand_cell, changed, tmp_path):
    # the windows take one pair of thresholds for both edges, so a header that gives two pairs is refused
    header = replace(kit_view.header, thresholds={**kit_view.header.thresholds, **changed})
    cell = hand_cell("capcell", ["A"], {"Y": "A"}, subckt=CAPACITOR.format(name="capcell", leak=""))
    pool = Pool(tmp_path, workers=1, say=lambda text: None, cache=SAMPLE_CACHE)
    with pytest.raises(KitError, match=f"{re.escape(str(kit_view.header.source))}: rise and fall slew thresholds differ"):
        pincap.characterise([cell], kit_view.corner, header, kit_view.kit, DEFAULT, pool)
    assert pool.counts.starts == 0
