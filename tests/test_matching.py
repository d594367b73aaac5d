# ----------------------------------------------------------------------------
# test_matching.py : delay-matching capacitance against known pins
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from weighpins.common.settings import DEFAULT
from weighpins.kit.pdk import KitError
from weighpins.cells import sizing, views as cells
from weighpins.spice.pool import Failure, Pool
from weighpins.measure import matching, pincap
from weighpins.measure.matching import HIGH, LOW, MatchError
from weighpins.spice import stimulus

from conftest import SAMPLE_CACHE

FEMTO   = 1e-15
PICO    = 1e-12
CASES   = Path(__file__).parent / "cases" / "matching"
SDF     = "sky130_fd_sc_hd__sdfxtp_1"
AGREE   = 0.15                      # matching against pincap's edge value, same side state
MARKERS = (CASES / "capacitor_2f_markers.txt").read_text()


def near(value, rel):
    # pytest.approx alone allows 1e-12 absolute, which is a thousand femtofarads
    return pytest.approx(value, rel=rel, abs=0)


def quiet(text):
    pass


# ----------------------------------------------------------------------------
# Search arithmetic
# ----------------------------------------------------------------------------

def test_interpolation_on_a_line():
    first, second = (1 * FEMTO, 40 * PICO), (3 * FEMTO, 60 * PICO)
    assert matching.interpolate(first, second, 50 * PICO) == near(2 * FEMTO, 1e-12)
    assert matching.interpolate(second, first, 50 * PICO) == near(2 * FEMTO, 1e-12)
    assert matching.interpolate(first, second, 70 * PICO) == near(4 * FEMTO, 1e-12)


def test_interpolation_without_slope():
    with pytest.raises(MatchError, match="same delay"):
        matching.interpolate((1 * FEMTO, 40 * PICO), (3 * FEMTO, 40 * PICO), 50 * PICO)


@pytest.mark.parametrize("third, expected", [(2.0, 0), (4.5, 1), (2.9, 0), (3.1, 1)])
def test_nearer_bracket_point_either_order(third, expected):
    points = [(1.0, 10.0), (5.0, 30.0)]
    assert matching.nearer(points[0], points[1], (third, 0.0)) == points[expected]
    assert matching.nearer(points[1], points[0], (third, 0.0)) == points[expected]


def test_nearer_takes_the_first_of_equals():
    assert matching.nearer((1.0, 10.0), (5.0, 30.0), (3.0, 0.0)) == (1.0, 10.0)
    assert matching.nearer((5.0, 30.0), (1.0, 10.0), (3.0, 0.0)) == (5.0, 30.0)


@pytest.mark.parametrize("third, target, expected", [((2.0, 16.0), 15.0, 2.0 - 1 / 6), ((4.0, 26.0), 27.0, 4.25)])
def test_refinement_hand_calculation(third, target, expected):
    # low (1, 10) and high (5, 30); the third point pairs with the nearer of them
    low, high = (1.0, 10.0), (5.0, 30.0)
    assert matching.refined(low, high, third, target) == near(expected, 1e-12)
    assert matching.refined(high, low, third, target) == near(expected, 1e-12)


def test_refinement_on_the_target():
    assert matching.refined((1.0, 10.0), (5.0, 30.0), (1.0, 10.0), 10.0) == 1.0


# ----------------------------------------------------------------------------
# Marker lines
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def follower(hand_cell):
    return hand_cell("follower", ["A"], {"Y": "A"})


def chosen(cell):
    return matching.input_entries(cell, DEFAULT)


def test_markers_give_both_edges(follower):
    values = matching.measure(follower, chosen(follower), MARKERS)
    [(pin, state)] = values
    assert (pin, state.label()) == ("A", "-")
    rise, fall = values[(pin, state)]
    assert rise == near(2 * FEMTO, 0.005)
    assert fall == near(2 * FEMTO, 0.005)


@pytest.mark.parametrize("how, message", [
    ("letters",  "rise edge: cannot read the values"),
    ("nan",      "rise edge: cannot read the values"),
    ("short",    "rise edge: cannot read the values"),
    ("long",     "rise edge: cannot read the values"),
    ("no fall",  "fall edge: no matching values were written"),
    ("none",     "rise edge: no matching values were written"),
    ("twice",    "the rise edge of m000 was written twice"),
])
def test_garbled_or_missing_markers_name_the_cell(follower, how, message):
    lines = MARKERS.splitlines()
    rise = next(at for at, line in enumerate(lines) if line.startswith("WP_M m000 rise"))
    words = lines[rise].split()
    if how == "letters":
        lines[rise] = " ".join(words[:4] + ["abc"] + words[5:])
    elif how == "nan":
        lines[rise] = " ".join(words[:4] + ["nan"] + words[5:])
    elif how == "short":
        lines[rise] = " ".join(words[:-1])
    elif how == "long":
        lines[rise] = " ".join(words + ["1e-11"])
    elif how == "no fall":
        lines = [line for line in lines if not line.startswith("WP_M m000 fall")]
    elif how == "none":
        lines = [line for line in lines if not line.startswith("WP_M")]
    elif how == "twice":
        lines.insert(rise, lines[rise])
    with pytest.raises(MatchError, match=f"^follower\\b.*{re.escape(message)}"):
        matching.measure(follower, chosen(follower), "\n".join(lines))


def test_miss_marker_names_pin_state_and_run(follower):
    log = "WP_MISS m000 fall low 1.79 1.2\nWP_STATE m000\nWP_DONE\n"
    with pytest.raises(MatchError, match=r"follower A with -, fall edge: the driver output did not cross its delay "
                                         r"threshold with the lumped 1\.5 fF \(1\.79 V to 1\.2 V\)"):
        matching.measure(follower, chosen(follower), log)


def test_out_of_range_marker(follower):
    log = "WP_OUT m000 rise 4E-11 5E-11 4.9E-11\nWP_STATE m000\n"
    with pytest.raises(MatchError, match="follower A with -, rise edge: the lumped delays do not reach a positive"):
        matching.measure(follower, chosen(follower), log)


@pytest.mark.parametrize("farads, passes", [(1e-20, True), (0.0, False), (-1e-20, False)])
def test_value_must_be_positive(follower, farads, passes):
    # the third run on the target returns its own capacitance, so the sign can be set exactly
    words = f"5E-11 4E-11 7E-11 {farads:g} 5E-11".split()
    if passes:
        assert matching.edge_value("follower A with -", "rise", words) == farads
    else:
        with pytest.raises(MatchError, match="follower A with -, rise edge: .* is not positive"):
            matching.edge_value("follower A with -", "rise", words)


# ----------------------------------------------------------------------------
# Decks and parts
# ----------------------------------------------------------------------------

class RecordingPool:
    def __init__(self):
        self.jobs = []

    def run(self, jobs):
        self.jobs += jobs
        return [Failure(job, f"{job.label}: not run") for job in jobs]


@pytest.fixture(scope="module")
def nand2():
    return cells.own_cell(sizing.own_cell("wp_nand2_1"), sizing.CELLS_FOLDER)


@pytest.mark.parametrize("part_states, labels, states", [
    (4, ["wp_nand2_1 matching"], [4]),
    (3, ["wp_nand2_1 matching part 1 of 2", "wp_nand2_1 matching part 2 of 2"], [3, 1]),
])
def test_deck_split_by_side_states(kit_view, nand2, monkeypatch, part_states, labels, states):
    # the NAND has four side states, so three a deck is just past the limit
    monkeypatch.setattr(matching, "PART_STATES", part_states)
    pool = RecordingPool()
    outcome = matching.characterise([nand2], kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool,
                                    sizing.CELLS_FOLDER)["wp_nand2_1"]
    assert [job.label for job in pool.jobs] == labels
    assert [job.states for job in pool.jobs] == states
    assert all(job.transients == matching.RUNS * job.states for job in pool.jobs)
    assert outcome.failure == f"{labels[0]}: not run"


def test_missing_driver_netlist(kit_view, nand2, tmp_path):
    with pytest.raises(KitError, match=f"no netlist {re.escape(str(tmp_path))}/wp_inv_1.spice"):
        matching.characterise([nand2], kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, RecordingPool(),
                              tmp_path)


def test_cell_without_inputs(kit_view, hand_cell):
    cell = hand_cell("tie", [], {"Y": "1"})
    pool = RecordingPool()
    outcome = matching.characterise([cell], kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool,
                                    sizing.CELLS_FOLDER)["tie"]
    assert outcome.failure == "tie: no input pin to match"
    assert pool.jobs == []


def pwl_points(text):
    return [float(word) for word in text.strip("[] ").split()]


def assigned(deck_text, source):
    """Times and levels, in turn, of the last PWL given to a source before the first transient."""
    head = deck_text[:deck_text.index("\ntran ")]
    found = re.findall(rf"^alter @{source}\[pwl\] = (\[.*\])$", head, re.M)
    assert found, f"no PWL for {source}"
    return pwl_points(found[-1])


@pytest.mark.parametrize("pin, state", [("D", "CLK=0 SCD=0 SCE=0 IQ=1"), ("CLK", "D=1 SCD=0 SCE=0 IQ=0")])
def test_storage_driver_inverts_the_pincap_waveform(kit_view, pin, state):
    cell = kit_view.cell(SDF)
    [entry] = [item for item in matching.input_entries(cell, DEFAULT) if (item.pin, item.state.label()) == (pin, state)]
    driver = matching.reference_driver(sizing.CELLS_FOLDER)
    ours = matching.deck(cell, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, [entry], driver).deck
    theirs = pincap.deck(cell, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, [entry]).deck
    wanted = assigned(theirs, f"V{pin}")
    vdd = kit_view.header.voltage
    assert assigned(ours, f"V{pin}") == wanted
    inverted = [value if at % 2 == 0 else vdd - value for at, value in enumerate(wanted)]
    assert assigned(ours, "Vmatch_in") == inverted
    for other in cell.inputs:
        if other != pin:
            assert assigned(ours, f"V{other}") == assigned(theirs, f"V{other}")


# ----------------------------------------------------------------------------
# Hand cells in ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(kit_view, hand_cell, tmp_path_factory):
    made = [hand_cell(path.stem, ["A"], {"Y": "A"}, subckt=path.read_text()) for path in sorted(CASES.glob("*.spice"))]
    pool = Pool(tmp_path_factory.mktemp("build"), workers=2, say=quiet, cache=SAMPLE_CACHE)
    outcomes = matching.characterise(made, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool,
                                     sizing.CELLS_FOLDER)
    assert pool.counts.decks == len(made) + 2  # and the model library's two identity decks
    return {cell.name: cell for cell in made}, outcomes, pool


def test_ideal_capacitor_matches_both_edges(simulated):
    _, outcomes, _ = simulated
    outcome = outcomes["capacitor_2f"]
    assert not outcome.failure, outcome.failure
    [(rise, fall)] = outcome.values.values()
    assert rise == near(2 * FEMTO, 0.005)
    assert fall == near(2 * FEMTO, 0.005)


@pytest.mark.parametrize("name, farads, inside", [("capacitor_3f", 3 * FEMTO, True), ("capacitor_12f", 12 * FEMTO, False)])
def test_deck_interpolates_the_bracket(kit_view, simulated, name, farads, inside):
    made, outcomes, pool = simulated
    cell = made[name]
    assert not outcomes[name].failure, outcomes[name].failure
    driver = matching.reference_driver(sizing.CELLS_FOLDER)
    job = matching.deck(cell, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, chosen(cell), driver)
    [result] = pool.run([job])
    assert result.cached
    found = dict(zip(("rise", "fall"), next(iter(outcomes[name].values.values()))))
    for edge in ("rise", "fall"):
        [line] = re.findall(rf"^WP_M m000 {edge} (.*)$", result.log, re.M)
        target, low, high, third_farads, _ = (float(word) for word in line.split())
        # the echo keeps six digits
        assert third_farads == near(matching.interpolate((LOW, low), (HIGH, high), target), 2e-5)
        assert (LOW < third_farads < HIGH) is inside
        # The delay bends below about 6 fF, so one refinement leaves a small secant error,
        # which must still be less than the first interpolation's.
        assert abs(found[edge] - farads) < abs(third_farads - farads)
        assert found[edge] == near(farads, 0.015)


def test_resistor_pin_fails_with_the_pin_named(simulated):
    _, outcomes, _ = simulated
    outcome = outcomes["resistor_100"]
    assert re.match(r"resistor_100 A with -, rise edge: the driver output did not cross its delay threshold "
                    r"with the pin on the driver \(\S+ V to \S+ V\)", outcome.failure), outcome.failure
    assert outcome.values == {}


# ----------------------------------------------------------------------------
# Own and kit cells in ngspice
# ----------------------------------------------------------------------------

def pincap_edges(cell, entry, kit_view, pool):
    """pincap's edge values of one side state, from its own deck."""
    vdd, ramp = kit_view.header.voltage, stimulus.ramp_time(DEFAULT, kit_view.header)
    job = pincap.deck(cell, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, [entry])
    [result] = pool.run([job])
    assert not isinstance(result, Failure), result.reason
    value = pincap.measure_entry(entry, result.vectors, entry.tag(0), vdd, stimulus.schedule_of(cell, entry, DEFAULT, ramp),
                                 pincap.window_shares(*kit_view.header.slew_thresholds))
    return value.rise_edge, value.fall_edge


def test_nand2_every_side_state(kit_view, nand2, tmp_path):
    pool = Pool(tmp_path, workers=1, say=quiet, cache=SAMPLE_CACHE)
    outcome = matching.characterise([nand2], kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, pool,
                                    sizing.CELLS_FOLDER)["wp_nand2_1"]
    assert not outcome.failure, outcome.failure
    assert sorted((pin, state.label()) for pin, state in outcome.values) == [("A", "B=0"), ("A", "B=1"), ("B", "A=0"),
                                                                             ("B", "A=1")]
    [entry] = [item for item in chosen(nand2) if (item.pin, item.state.label()) == ("A", "B=1")]
    matched = outcome.values[("A", entry.state)]
    for found, charge in zip(matched, pincap_edges(nand2, entry, kit_view, pool)):
        assert found == near(charge, AGREE)


def test_storage_state_loads_through_the_driver(kit_view, tmp_path):
    cell = kit_view.cell(SDF)
    [entry] = [item for item in chosen(cell) if (item.pin, item.state.label()) == ("D", "CLK=0 SCD=0 SCE=0 IQ=1")]
    pool = Pool(tmp_path, workers=1, say=quiet, cache=SAMPLE_CACHE)
    driver = matching.reference_driver(sizing.CELLS_FOLDER)
    [result] = pool.run([matching.deck(cell, kit_view.corner, kit_view.header, kit_view.kit, DEFAULT, [entry], driver)])
    assert not isinstance(result, Failure), result.reason
    ramp = stimulus.ramp_time(DEFAULT, kit_view.header)
    schedule = stimulus.schedule_of(cell, entry, DEFAULT, ramp)
    matching.check_levels(cell, entry, result.vectors, matching.tag_of(0), kit_view.header.voltage, schedule)
    matched = matching.measure(cell, [entry], result.log)[(entry.pin, entry.state)]
    for found, charge in zip(matched, pincap_edges(cell, entry, kit_view, pool)):
        assert found == near(charge, AGREE)
