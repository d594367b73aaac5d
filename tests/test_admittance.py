# ----------------------------------------------------------------------------
# test_admittance.py : AC admittance against hand and transient values
# ----------------------------------------------------------------------------

import dataclasses
import os

import pytest

from weighpins.common.settings import DEFAULT
from weighpins.cells import logic
from weighpins.cells.logic import SideState
from weighpins.spice import ngspice as spice
from weighpins.spice.pool import Pool, Result
from weighpins.measure import admittance, pincap
from weighpins.measure.admittance import AcOutcome, AdmittanceError, Agreement, SLOTS, STRIDE, Sweep
from weighpins.measure.pincap import CellOutcome, PinValue, StateValue
from weighpins.spice import stimulus
from weighpins.spice.stimulus import Entry

from conftest import SAMPLE_CACHE

VDD   = 1.8
HOLD  = 2e-9
FEMTO = 1e-15
TAG   = "r000"
BASE  = list(range(0, SLOTS + 1, STRIDE))   # the 73 slots of the first round
SDF   = "sky130_fd_sc_hd__sdfxtp_1"
EBUFN = "sky130_fd_sc_hd__ebufn_4"


def near(value, rel=1e-9):
    # pytest.approx alone allows 1e-12 absolute, which is a thousand femtofarads
    return pytest.approx(value, rel=rel, abs=0)


def femto(value, rel=1e-9):
    return near(value * FEMTO, rel)


def quiet(text):
    pass


# ----------------------------------------------------------------------------
# Integration over the bias
# ----------------------------------------------------------------------------

def test_integrate_bent_curve_unsorted():
    # 2 fF up to 0.6 V, a straight rise to 4 fF at 1.2 V, then flat:
    # (0.6 x 2 + 0.6 x 3 + 0.6 x 4) fF V / 1.8 V = 3 fF
    bias = [1.2, 0.0, 1.8, 0.3, 0.9, 0.6, 1.5]
    values = [4.0, 2.0, 4.0, 2.0, 3.0, 2.0, 4.0]
    found = admittance.integrate(bias, [value * FEMTO for value in values], VDD)
    assert found == femto(3.0)


@pytest.mark.parametrize("bias", [[0.1, 0.9, 1.8], [0.0, 0.9, 1.7], [0.0], [1.8, 0.9]])
def test_integrate_needs_whole_swing(bias):
    with pytest.raises(AdmittanceError, match="does not span"):
        admittance.integrate(bias, [FEMTO] * len(bias), VDD)


# ----------------------------------------------------------------------------
# Ratio and the worst written state
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("capacitance, offset, expected", [
    (1.0, +0.101, 1.01),            # below 2 fF the 0.1 fF floor is the bound
    (1.0, -0.099, 0.99),
    (1.9, -0.101, 1.01),
    (4.0, +0.202, 1.01),            # above 2 fF the bound is 5 %
    (4.0, -0.198, 0.99),
    (2.5, -0.126, 1.008),
])
def test_ratio_either_side_of_floor(capacitance, offset, expected):
    found = admittance.ratio((capacitance + offset) * FEMTO, capacitance * FEMTO)
    assert found == near(expected, rel=1e-6)
    assert (found > 1) is (expected > 1)


def agreement(ac_value, written=True, pin="A1", label=1):
    state = SideState(pin, (("B1", label),), "switching")
    return Agreement("a21oi", pin, state, 4.0 * FEMTO, ac_value * FEMTO, written)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_larger_ratio(order):
    small, large = agreement(4.1, label=1), agreement(3.7, label=2)
    assert admittance.worst([small, large][::order]) is large


def test_worst_counts_written_states_only():
    written = agreement(4.1)
    unwritten = agreement(9.0, written=False, label=2)
    assert admittance.worst([unwritten, written]) is written
    with pytest.raises(AdmittanceError):
        admittance.worst([unwritten])


# ----------------------------------------------------------------------------
# Agreement with the transient method
# ----------------------------------------------------------------------------

def state_value(pin, label, settled):
    state = SideState(pin, (("B1", label),), "held")
    return StateValue(pin, state, HOLD, settled * FEMTO, settled * FEMTO, settled * FEMTO, settled * FEMTO, 0.0)


def sweep_of(value, capacitance):
    return Sweep(value.pin, value.state, [0.0, VDD], [capacitance * FEMTO] * 2, capacitance * FEMTO)


@pytest.fixture
def transient(hand_cell):
    cell = hand_cell("a21oi", ["A1", "A2", "B1"], {"Y": "(!A1&!B1) | (!A2&!B1)"})
    states = [state_value("A1", 0, 4.0), state_value("A1", 1, 3.0)]
    value = PinValue(cell.name, "A1", "data", states, 4.0 * FEMTO, 4.0 * FEMTO, 4.0 * FEMTO, states[0].state)
    return cell, {cell.name: CellOutcome(cell, {"A1": value})}, states


def test_agreements_pair_every_state(transient):
    cell, outcomes, states = transient
    alternating = AcOutcome(cell, [sweep_of(states[1], 3.1), sweep_of(states[0], 4.1)])
    found = admittance.agreements(outcomes, alternating)
    assert [(item.state, item.written) for item in found] == [(states[0].state, True), (states[1].state, False)]
    assert [item.ac_value for item in found] == [femto(4.1), femto(3.1)]
    assert found[0].ratio == near(0.5, rel=1e-6)


def test_agreements_missing_sweep_names_state(transient):
    cell, outcomes, states = transient
    alternating = AcOutcome(cell, [sweep_of(states[0], 4.1)])
    with pytest.raises(AdmittanceError, match="a21oi A1 with B1=1: no AC sweep"):
        admittance.agreements(outcomes, alternating)


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------

def ac_lines(slots, value="1e-15", tag=TAG):
    return [f"WP_AC {tag} {slot} {slot * VDD / SLOTS!r} {value}" for slot in slots]


@pytest.fixture
def capacitor(hand_cell):
    cell = hand_cell("capcell", ["A"], {"Y": "A"})
    return cell, stimulus.entries(cell, DEFAULT)


def test_measure_flat_sweep(capacitor):
    cell, chosen = capacitor
    sweeps = admittance.measure(cell, chosen, "\n".join(ac_lines(BASE)) + "\n", VDD)
    assert [(sweep.pin, len(sweep.bias)) for sweep in sweeps] == [("A", len(BASE))]
    assert sweeps[0].capacitance == femto(1.0)


def test_measure_too_few_points(capacitor):
    cell, chosen = capacitor
    with pytest.raises(AdmittanceError, match="capcell A with -: 72 of at least 73"):
        admittance.measure(cell, chosen, "\n".join(ac_lines(BASE[:-1])), VDD)


@pytest.mark.parametrize("garbled, message", [("1.0e-15x", "cannot read"), ("nan", "not a number")])
def test_measure_garbled_value(capacitor, garbled, message):
    cell, chosen = capacitor
    lines = ac_lines(BASE)
    lines[30] = ac_lines([BASE[30]], garbled)[0]
    with pytest.raises(AdmittanceError, match=message):
        admittance.measure(cell, chosen, "\n".join(lines), VDD)


# ----------------------------------------------------------------------------
# Stored state along the sweep
# ----------------------------------------------------------------------------

@pytest.fixture
def flip_flop(hand_cell):
    cell = hand_cell("dff", ["CLK", "D"], {"Q": "IQ"})
    cell.logic.storage = logic.Storage("IQ", "IQ_N", logic.parse("CLK"), logic.parse("D"))
    cell.logic.clocks = ["CLK"]
    return cell


def clock_entry(data, stored):
    kind = "switching" if data != stored else "held"
    return Entry("CLK", SideState("CLK", (("D", data), ("IQ", stored)), kind), HOLD)


def outputs(levels, slots=BASE):
    """(slot, [Q volts]) at each slot, one level a run of slots."""
    size = -(-len(slots) // len(levels))
    return [(slot, [VDD * levels[number // size]]) for number, slot in enumerate(slots)]


def check(cell, entry, checked, count=None):
    count = len(checked) if count is None else count
    admittance.check_states(cell, entry, checked, count, VDD, "dff CLK")


def test_clock_edge_loads_next_state(flip_flop):
    check(flip_flop, clock_entry(1, 0), outputs([0, 1]))


def test_held_state_stays(flip_flop):
    check(flip_flop, clock_entry(0, 0), outputs([0]))


def test_state_changing_back_fails(flip_flop):
    with pytest.raises(AdmittanceError, match="neither the loaded state"):
        check(flip_flop, clock_entry(1, 0), outputs([0, 1, 0, 1]))


def test_wrong_state_at_zero_fails(flip_flop):
    with pytest.raises(AdmittanceError, match="at 0 V .* Q = 1.800 V, not the loaded state"):
        check(flip_flop, clock_entry(1, 0), outputs([1]))


def test_wrong_state_at_supply_fails(flip_flop):
    with pytest.raises(AdmittanceError, match="at 1.8 V .* Q = 0.000 V, not the state after the edge"):
        check(flip_flop, clock_entry(1, 0), outputs([0]))


@pytest.mark.parametrize("dropped, message", [(0, "at 0 V"), (-1, "at 1.8 V")])
def test_missing_end_point_fails(flip_flop, dropped, message):
    checked = outputs([0, 1])
    del checked[dropped]
    with pytest.raises(AdmittanceError, match=message):
        check(flip_flop, clock_entry(1, 0), checked)


@pytest.mark.parametrize("count", [len(BASE) - 1, len(BASE) + 1])
def test_point_count_must_match(flip_flop, count):
    with pytest.raises(AdmittanceError, match=f"{len(BASE)} operating points were checked for {count} AC points"):
        check(flip_flop, clock_entry(1, 0), outputs([0, 1]), count)


def flip_flop_log(checked):
    lines = ac_lines(BASE)
    lines += [f"WP_OP {TAG} {slot} 0 " + " ".join(f"{volts!r}" for volts in shown) for slot, shown in checked]
    return "\n".join(lines) + "\n"


def test_measure_reads_operating_points(flip_flop):
    chosen = [clock_entry(1, 0)]
    sweeps = admittance.measure(flip_flop, chosen, flip_flop_log(outputs([0, 1])), VDD)
    assert sweeps[0].capacitance == femto(1.0)
    with pytest.raises(AdmittanceError, match="not the state after the edge"):
        admittance.measure(flip_flop, chosen, flip_flop_log(outputs([0])), VDD)


# ----------------------------------------------------------------------------
# Ideal capacitor in ngspice (DR-7)
# ----------------------------------------------------------------------------

CAPACITOR = """\
.subckt capcell A Y VPWR VGND VPB VNB
C1 A VGND 1f
R1 Y VGND 1k
.ends capcell
"""


def test_ideal_capacitor_is_positive(kit_view, hand_cell, tmp_path):
    cell = hand_cell("capcell", ["A"], {"Y": "A"}, subckt=CAPACITOR)
    pool = Pool(tmp_path / "build", workers=1, say=quiet, cache=SAMPLE_CACHE)
    outcomes = admittance.characterise([cell], kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool)
    outcome = outcomes["capcell"]
    assert pool.counts.decks == 1 + 2          # and the model library's two identity decks
    assert outcome.failure == ""
    assert [sweep.pin for sweep in outcome.sweeps] == ["A"]
    assert outcome.sweeps[0].capacitance == femto(1.0, rel=0.01)
    assert all(value == femto(1.0, rel=0.01) for value in outcome.sweeps[0].values)


# ----------------------------------------------------------------------------
# Flip-flop clock in every side state (DR-3)
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def clock_runs(kit_view, tmp_path_factory):
    # The 16 side states of CLK run as four AC decks of four states beside the transient deck, one worker a core,
    # as no deck of the sample holds them.
    cell = kit_view.cell(SDF)
    chosen = [entry for entry in stimulus.entries(cell, DEFAULT) if entry.pin == "CLK"]
    parts = [chosen[start:start + 4] for start in range(0, len(chosen), 4)]
    header = kit_view.header
    jobs = [admittance.deck(cell, kit_view.corner, header, kit_view.kit, DEFAULT, part, f"pincap ac part {number}")
            for number, part in enumerate(parts)]
    jobs.append(pincap.deck(cell, kit_view.corner, header, kit_view.kit, DEFAULT, chosen))
    pool = Pool(tmp_path_factory.mktemp("build"), workers=max(2, os.cpu_count() or 2), say=quiet, cache=SAMPLE_CACHE)
    *alternating, transient = pool.run(jobs)
    assert pool.counts.decks == len(jobs) + 2     # and the model library's two identity decks
    for result in (*alternating, transient):
        assert isinstance(result, Result), result.reason
    return cell, chosen, list(zip(parts, alternating)), transient


def clock_sweeps(cell, alternating, vdd):
    return [sweep for part, result in alternating for sweep in admittance.measure(cell, part, result.log, vdd)]


def operating_points(log):
    """{tag: {slot: [output volts]}} from the WP_OP lines."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["WP_OP"]:
            found.setdefault(words[1], {})[int(round(float(words[2])))] = [float(word) for word in words[4:]]
    return found


def test_clock_has_sixteen_side_states(clock_runs):
    cell, chosen, _, _ = clock_runs
    assert len(chosen) == 16
    assert sorted(entry.state.kind for entry in chosen) == ["held"] * 8 + ["switching"] * 8


def test_clock_sweeps_measure_without_failure(kit_view, clock_runs):
    cell, chosen, alternating, _ = clock_runs
    sweeps = clock_sweeps(cell, alternating, kit_view.header.voltage)
    assert [(sweep.pin, sweep.state) for sweep in sweeps] == [(entry.pin, entry.state) for entry in chosen]


def test_clock_state_checked_at_both_ends(kit_view, clock_runs):
    # Q must show the loaded state at 0 V and next_state = (D & !SCE) | (SCD & SCE) at VDD.
    cell, chosen, alternating, _ = clock_runs
    vdd = kit_view.header.voltage
    checked = [(entry, operating_points(result.log)[entry.tag(number)])
               for part, result in alternating for number, entry in enumerate(part)]
    assert [entry for entry, _ in checked] == chosen
    for entry, points in checked:
        levels = entry.state.level_map()
        after = (levels["D"] and not levels["SCE"]) or (levels["SCD"] and levels["SCE"])
        assert {0, SLOTS} <= set(points), entry.state.label()
        assert points[0] == [pytest.approx(vdd * levels["IQ"], abs=0.1 * vdd)], entry.state.label()
        assert points[SLOTS] == [pytest.approx(vdd * after, abs=0.1 * vdd)], entry.state.label()


def test_clock_ac_near_settled(kit_view, clock_runs):
    cell, chosen, alternating, transient = clock_runs
    header = kit_view.header
    ramp = stimulus.ramp_time(DEFAULT, header)
    sweeps = clock_sweeps(cell, alternating, header.voltage)
    assert len(sweeps) == len(chosen)
    for number, (entry, sweep) in enumerate(zip(chosen, sweeps)):
        schedule = stimulus.schedule_of(cell, entry, DEFAULT, ramp)
        value = pincap.measure_entry(entry, transient.vectors, entry.tag(number), header.voltage, schedule,
                                     pincap.window_shares(*header.slew_thresholds))
        assert sweep.capacitance == near(value.settled, rel=0.05), entry.state.label()


# ----------------------------------------------------------------------------
# Load on the pin under test (DR-5)
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def loaded_and_bare(kit_view, tmp_path_factory):
    runs = {}
    for load in (DEFAULT.output_load, 0.0):
        settings = dataclasses.replace(DEFAULT, output_load=load)
        names = [EBUFN, "sky130_fd_sc_hd__inv_1"]
        pool = Pool(tmp_path_factory.mktemp("build"), workers=2, say=quiet, cache=SAMPLE_CACHE)
        outcomes = pincap.characterise([kit_view.cell(name) for name in names], kit_view.corner,
                                       kit_view.header, kit_view.kit, settings, pool)
        for name in names:
            assert outcomes[name].failure == "", outcomes[name].failure
        runs[load] = outcomes
    return runs[DEFAULT.output_load], runs[0.0]


def test_three_state_output_ignores_load(loaded_and_bare):
    loaded, bare = loaded_and_bare
    change = loaded[EBUFN].pins["Z"].capacitance - bare[EBUFN].pins["Z"].capacitance
    assert abs(change) < 0.1 * FEMTO


def test_ebufn_inputs_barely_see_load(loaded_and_bare):
    # A reaches Z only through an inverter, and TE_B drives the enable inverter and the
    # header devices on the internal node a_320_309#, so no gate of A or TE_B faces Z.
    # The 5 fF on Z moves them by about 0.01 fF, below the 0.1 fF that Z is held to.
    # The load still reaches the runs: it is in the decks (below), and inv_1 A, whose
    # gate drives its output directly, moves well past 0.1 fF.
    loaded, bare = loaded_and_bare
    for pin in ("A", "TE_B"):
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
            change = getattr(loaded[EBUFN].pins[pin], attribute) - getattr(bare[EBUFN].pins[pin], attribute)
            assert abs(change) < 0.1 * FEMTO, (pin, attribute)
    inverter = "sky130_fd_sc_hd__inv_1"
    change = bare[inverter].pins["A"].fall_capacitance - loaded[inverter].pins["A"].fall_capacitance
    assert change > 0.1 * FEMTO


@pytest.mark.parametrize("load", [DEFAULT.output_load, 0.0])
def test_decks_load_other_pins_only(kit_view, load):
    cell = kit_view.cell(EBUFN)
    settings = dataclasses.replace(DEFAULT, output_load=load)
    chosen = stimulus.entries(cell, settings)
    for entry in chosen:
        wanted = f"alter CLZ {spice.number(0 if entry.pin == 'Z' else load)}"
        tran = pincap.deck(cell, kit_view.corner, kit_view.header, kit_view.kit, settings, [entry]).deck
        setup = admittance.setup_lines(cell, entry, entry.state.level_map(), VDD, settings)
        assert wanted in tran.splitlines(), entry
        assert wanted in setup, entry
