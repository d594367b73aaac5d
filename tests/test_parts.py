# ----------------------------------------------------------------------------
# test_parts.py : delay line, markers and RC playback
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from weighpins.cells import arcs, sizing, views as cells
from weighpins.spice.pool import Pool
from weighpins.model import predict
from weighpins.measure import devices, parts
from weighpins.measure.parts import PartsError

from conftest import SAMPLE_CACHE

CASES = Path(__file__).parent / "cases" / "parts"
PS    = 1e-12
FF    = 1e-15
VDD   = 1.8
UA    = 1e-6

NFET  = "sky130_fd_pr__nfet_01v8"
PFET  = "sky130_fd_pr__pfet_01v8"



def line(a=10 * PS, b=2 * PS / FF):
    return [a + b * load for load in parts.LOADS]


def offset_for(share, at, sign):
    """The offset of point `at` whose residual after the fit is exactly `share` of its delay."""
    loads = np.asarray(parts.LOADS)
    leverage = 1 / len(loads) + (loads[at] - loads.mean()) ** 2 / ((loads - loads.mean()) ** 2).sum()
    delay = line()[at]
    return sign * share * delay / (1 - leverage - sign * share)


# ----------------------------------------------------------------------------
# Delay line
# ----------------------------------------------------------------------------

def test_line_recovered():
    a, b = parts.fit_line(parts.LOADS, line(), "wp_inv_1 Y fall")
    assert a == pytest.approx(10 * PS, rel=1e-9)
    assert b == pytest.approx(2 * PS / FF, rel=1e-9)


def test_parts_of_a_synthetic_line():
    r, load = parts.line_parts(10 * PS, 2 * PS / FF)
    assert r == pytest.approx(2898.55, rel=1e-5)
    assert load == pytest.approx(5 * FF, rel=1e-12)


@pytest.mark.parametrize("at", [1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_bad_point_refused(at, sign):
    delays = line()
    delays[at] += offset_for(0.0301, at, sign)
    load = f"{parts.LOADS[at] * 1e15:g} fF"
    with pytest.raises(PartsError, match=f"wp_inv_1 Y fall at {load}: the delay lies 3.01 % off"):
        parts.fit_line(parts.LOADS, delays, "wp_inv_1 Y fall")


@pytest.mark.parametrize("at", [1, 2, 3])
@pytest.mark.parametrize("sign", [1, -1])
def test_point_just_inside_kept(at, sign):
    delays = line()
    delays[at] += offset_for(0.0299, at, sign)
    parts.fit_line(parts.LOADS, delays, "wp_inv_1 Y fall")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_named_in_either_order(order):
    delays = line()
    big, small = (1, 3)[::order]
    delays[big] += 4 * PS
    delays[small] += 1 * PS
    with pytest.raises(PartsError, match=f"at {parts.LOADS[big] * 1e15:g} fF"):
        parts.fit_line(parts.LOADS, delays, "wp_nand2_1 Y rise")


@pytest.mark.parametrize("delays, text", [
    ([12 * PS, 14 * PS, float("nan"), 30 * PS, 50 * PS], "positive number"),
    ([12 * PS, 14 * PS, 20 * PS, 30 * PS], "4 delays at 5 loads"),
])
def test_garbled_delays_fail(delays, text):
    with pytest.raises(PartsError, match=f"wp_inv_1 Y fall: .*{text}"):
        parts.fit_line(parts.LOADS, delays, "wp_inv_1 Y fall")


def own(name):
    return cells.own_cell(sizing.own_cell(name), sizing.CELLS_FOLDER)


# ----------------------------------------------------------------------------
# Markers
# ----------------------------------------------------------------------------

def inverter_points():
    return parts.points_of(arcs.drives(own("wp_inv_1")))


HEADER = SimpleNamespace(slew_span=0.6)


def test_markers_read():
    found = parts.measure("wp_inv_1", inverter_points(), (CASES / "inv_markers.log").read_text(), HEADER)
    assert found[0] == (pytest.approx(2.58755e-11 - 10 * PS / 0.6 / 2), pytest.approx(3.60975e-11 - 1.84927e-11))
    assert found[5] == (pytest.approx(2.7857e-11 - 10 * PS / 0.6 / 2), pytest.approx(4.60752e-11 - 1.88535e-11))


@pytest.mark.parametrize("old, new, text", [
    ("WP_PART p006 3.46792E-11 2.04267E-11 6.18719E-11", "WP_PART p006 3.46792E-11 nan?", "cannot read the crossing times"),
    ("WP_PART p006 3.46792E-11 2.04267E-11 6.18719E-11", "", "no crossing times were written"),
    ("WP_PART p006 3.46792E-11 2.04267E-11 6.18719E-11", "WP_MISS p006 0 0.4", "did not cross 10 % and 90 %"),
    ("WP_PART p006 3.46792E-11 2.04267E-11 6.18719E-11", "WP_PART p006 3.46792E-11 6.18719E-11 2.04267E-11", "must be positive"),
])
def test_bad_marker_names_cell_output_edge_load(old, new, text):
    log = (CASES / "inv_markers.log").read_text().replace(old, new)
    with pytest.raises(PartsError, match=f"wp_inv_1 Y rise at 2 fF: .*{text}"):
        parts.measure("wp_inv_1", inverter_points(), log, HEADER)


def test_missing_playback_marker_names_the_point():
    entries = [("wp_inv_1 Y fall at 1 fF", "fall", 7e3, 2 * FF), ("wp_inv_1 Y fall at 2 fF", "fall", 7e3, 3 * FF)]
    with pytest.raises(PartsError, match="playback of wp_inv_1 Y fall at 2 fF: no 50 % crossing"):
        parts.playback_delays(entries, "WP_PLAY q000 1.0e-11\n")
    with pytest.raises(PartsError, match="playback of wp_inv_1 Y fall at 1 fF: cannot read"):
        parts.playback_delays(entries, "WP_PLAY q000 garbled\nWP_PLAY q001 1e-11\n")


# ----------------------------------------------------------------------------
# Cells without a hand model
# ----------------------------------------------------------------------------

class RecordingPool:
    def __init__(self):
        self.jobs = []

    def run(self, jobs):
        self.jobs += jobs
        return []


def test_cell_without_hand_model_runs_no_deck(kit_view):
    inverter = own("wp_inv_1")
    hands = {inverter.name: predict.Outputs(failure="wp_inv_1 Y: no conducting path from Y to VGND")}
    pool = RecordingPool()
    outcomes = parts.characterise([inverter], kit_view.corner, kit_view.header, kit_view.kit, hands, pool)
    assert outcomes["wp_inv_1"].failure == "wp_inv_1 Y: no conducting path from Y to VGND"
    assert outcomes["wp_inv_1"].rows == [] and pool.jobs == []


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_errors_take_model_against_measured():
    row = parts.Row("wp_inv_1", "Y", "A", "-", "fall", parts.LOADS, tuple(line()), 7e3, 2 * FF, 6.3e3, 1 * FF,
                    tuple(20 * PS for _ in parts.LOADS), tuple(25 * PS for _ in parts.LOADS),
                    tuple(line(b=1.8 * PS / FF)))
    found = parts.errors({"wp_inv_1": parts.PartsOutcome([row])})
    assert found[0] == ("wp_inv_1", "Y", "fall", "R_eq", 6.3e3, 7e3, pytest.approx(-0.1))
    assert found[1] == ("wp_inv_1", "Y", "fall", "intrinsic load", 1 * FF, 2 * FF, pytest.approx(-0.5))
    assert found[2][3:] == ("transition at 1 fF", 25 * PS, 20 * PS, pytest.approx(0.25))
    assert found[3][3:] == ("playback delay at 1 fF", pytest.approx(11.8 * PS), pytest.approx(12 * PS),
                            pytest.approx(-0.2 / 12))
    assert len(found) == 2 + 2 * len(parts.LOADS)


# ----------------------------------------------------------------------------
# tt run of wp_inv_1
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def inverter(kit_view, tmp_path_factory):
    with Pool(tmp_path_factory.mktemp("build"), workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        swept = devices.characterise(kit_view.corner, kit_view.header, kit_view.kit, pool)
        assert swept.failure == ""
        inverter = own("wp_inv_1")
        prediction = predict.predict(inverter, swept.devices)
        hands = {inverter.name: predict.outputs(inverter, prediction, swept.devices, kit_view.header.voltage)}
        outcomes = parts.characterise([inverter], kit_view.corner, kit_view.header, kit_view.kit, hands, pool)
    print("\n".join(parts.markdown(outcomes)))
    return outcomes["wp_inv_1"], swept.devices


def test_inverter_run(inverter):
    outcome, _ = inverter
    assert outcome.failure == ""
    assert [row.edge for row in outcome.rows] == ["fall", "rise"]
    for row in outcome.rows:
        assert row.delays[0] < row.delays[-1] and row.transitions[0] < row.transitions[-1]


def swing_resistance(device, width):
    """Average of V / (I_DSAT W (1 + lambda V)) over V from VDD/2 to VDD (ohm), R_eq of Performance
    Characterization (Propagation Delay) before its expansion in lambda VDD."""
    lam = device.lam
    integral = (VDD / 2 - np.log((1 + lam * VDD) / (1 + lam * VDD / 2)) / lam) / lam
    return integral / (device.i_dsat * width) / (VDD / 2)


@pytest.mark.parametrize("edge, model, width", [("fall", NFET, 0.42), ("rise", PFET, 0.84)])
def test_inverter_resistance_against_hand(inverter, edge, model, width):
    outcome, swept = inverter
    row = next(row for row in outcome.rows if row.edge == edge)
    device = swept[model]
    expanded = 0.75 * VDD / (device.i_dsat * width) * (1 - 7 / 9 * device.lam * VDD)
    assert row.model_r == pytest.approx(expanded, rel=1e-9, abs=0)

    # The expansion is 32 % low on the PMOS (lambda VDD = 0.75), so the delay line is held to the
    # integral instead. It leaves out the bend of I_D near VDD/2 and the input ramp, 6 % on the fall and
    # 3 % on the rise at tt. A swapped edge lands at least 23 % off and a doubled R_eq at least 50 %.
    assert row.fit_r == pytest.approx(swing_resistance(device, width), rel=0.15, abs=0)


def test_inverter_playback_is_the_rc_delay(inverter):
    outcome, _ = inverter
    for row in outcome.rows:
        for load, played in zip(row.loads, row.playback):
            assert played == pytest.approx(np.log(2) * row.model_r * (row.model_load + load), rel=0.01)
