# ----------------------------------------------------------------------------
# test_predict.py : hand-model predictions from a cell's netlist
# ----------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from weighpins.cells import netlist, sizing, views as cells
from weighpins.cells.arcs import Drive
from weighpins.cells.logic import SideState
from weighpins.model import hand, predict

FF = 1e-15

# round made-up parameters, per um and per um^2
NMOS = SimpleNamespace(i_dsat=400e-6, lam=0.1, vt=0.7, k_prime=700e-6, c_gdo=0.25 * FF, c_gso=0.25 * FF, c_ox=7 * FF, c_db=0.5 * FF)
PMOS = SimpleNamespace(i_dsat=100e-6, lam=0.4, vt=0.8, k_prime=200e-6, c_gdo=0.08 * FF, c_gso=0.08 * FF, c_ox=8 * FF, c_db=0.45 * FF)
SWEPT = {"sky130_fd_pr__nfet_01v8": NMOS, "sky130_fd_pr__pfet_01v8": PMOS, "sky130_fd_pr__pfet_01v8_hvt": PMOS}


# drive parameters, per um
DRIVE_NMOS  = SimpleNamespace(i_dsat=500e-6, lam=0.1, vt=0.45, k_prime=300e-6, c_gdo=0.25 * FF, c_db=0.8 * FF,
                              c_gso=0.25 * FF, c_ox=7 * FF)
DRIVE_PMOS  = SimpleNamespace(i_dsat=250e-6, lam=0.2, vt=0.45, k_prime=120e-6, c_gdo=0.3 * FF, c_db=0.9 * FF,
                              c_gso=0.3 * FF, c_ox=8 * FF)
DRIVE_SWEPT = {"sky130_fd_pr__nfet_01v8": DRIVE_NMOS, "sky130_fd_pr__pfet_01v8": DRIVE_PMOS}
VDD         = 1.8
PARTS_CASES = Path(__file__).parent / "cases" / "parts"


def own(name):
    return cells.own_cell(sizing.own_cell(name), sizing.CELLS_FOLDER)


def test_inverter_by_hand():
    # A: NMOS 0.42 um (0.5 x 0.42 + 7 x 0.42 x 0.15 = 0.651 fF) and PMOS 0.84 um (0.16 x 0.84 + 8 x 0.84 x 0.15 = 1.1424 fF)
    # Y: NMOS 2 x 0.25 x 0.42 + 0.5 x 0.42 = 0.42 fF, PMOS 2 x 0.08 x 0.84 + 0.45 x 0.84 = 0.5124 fF
    found = predict.predict(own("wp_inv_1"), SWEPT)
    assert found.inputs["A"] == pytest.approx(1.7934 * FF, rel=1e-9, abs=0)
    assert found.overlap["A"] == pytest.approx((0.5 * 0.42 + 0.16 * 0.84) * FF, rel=1e-9, abs=0)
    assert found.outputs["Y"] == pytest.approx(0.9324 * FF, rel=1e-9, abs=0)


def test_special_device_borrows_its_kind(kit_view):
    found = predict.predict(kit_view.cell("sky130_fd_sc_hd__sdfxtp_1"), SWEPT)
    assert found.borrowed == ["sky130_fd_pr__special_nfet_01v8"]
    assert set(found.inputs) == {"CLK", "D", "SCD", "SCE"}


def test_device_without_sweep_fails():
    with pytest.raises(predict.PredictError, match="wp_inv_1 XMp1: no device sweep gives parameters for sky130_fd_pr__pfet_01v8"):
        predict.predict(own("wp_inv_1"), {"sky130_fd_pr__nfet_01v8": NMOS})


def test_pin_without_gate_fails(hand_cell):
    cell = hand_cell("loose", ["A", "B"], {"Y": "!A"}, subckt=".subckt loose A B Y VPWR VGND VPB VNB\n"
                     "XM1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    with pytest.raises(predict.PredictError, match="loose B: no gate on the pin"):
        predict.predict(cell, SWEPT)


@pytest.mark.parametrize("order", [0, 1])
def test_measured_input_takes_the_largest_held_state(order):
    held = [SimpleNamespace(settled=2 * FF, state=SimpleNamespace(kind="held")),
            SimpleNamespace(settled=3 * FF, state=SimpleNamespace(kind="held"))]
    switching = [SimpleNamespace(settled=4 * FF, state=SimpleNamespace(kind="switching"))]
    states = (held if order == 0 else held[::-1]) + switching
    assert predict.measured_input(SimpleNamespace(states=states)) == 3 * FF
    assert predict.measured_input(SimpleNamespace(states=switching)) == 4 * FF


# ----------------------------------------------------------------------------
# Conducting network of an output edge
# ----------------------------------------------------------------------------

def test_series_sum():
    assert predict.resistance([("Y", "n1", 3e3), ("n1", "VGND", 5e3)], "Y", "VGND", "c Y") == pytest.approx(8e3)


def test_parallel_half():
    assert predict.resistance([("Y", "VGND", 4e3), ("VGND", "Y", 4e3)], "Y", "VGND", "c Y") == pytest.approx(2e3)


def test_no_path_names_cell_and_output():
    with pytest.raises(predict.PredictError, match="wp_open Y: no conducting path from Y to VGND"):
        predict.resistance([("Y", "n1", 1e3)], "Y", "VGND", "wp_open Y")


def model(cell, drive):
    devices_of = netlist.transistors(cell.subckt, cell.name)
    return predict.output_model(cell, devices_of, drive, DRIVE_SWEPT, VDD, 1 * FF)


def test_aoi21_rising_network():
    cell = own("wp_aoi21_1")
    state = SideState("B1", (("A1", 0), ("A2", 0)), "switching")
    found = model(cell, Drive("Y", "B1", state, "fall", "rise"))
    r = hand.r_eq(DRIVE_PMOS, VDD, 1.68)
    assert found.r == pytest.approx(r / 2 + r, rel=1e-12)


def test_nand2_stack_doubles():
    cell = own("wp_nand2_1")
    state = SideState("A", (("B", 1),), "switching")
    found = model(cell, Drive("Y", "A", state, "rise", "fall"))
    assert found.r == pytest.approx(2 * hand.r_eq(DRIVE_NMOS, VDD, 0.84), rel=1e-12)
    # two devices of 0.84 um in series act as one of 0.42 um
    assert found.gain == pytest.approx(DRIVE_NMOS.k_prime * 0.42, rel=1e-12)


def test_buffer_second_stage_follows_its_gate_net():
    cell = own("wp_buf_1")
    found = model(cell, Drive("X", "A", SideState("A", (), "switching"), "fall", "fall"))
    assert found.r == pytest.approx(hand.r_eq(DRIVE_NMOS, VDD, 0.42), rel=1e-12)


def test_open_pulldown_names_cell_and_output(hand_cell):
    cell = hand_cell("wp_open", ["A"], {"Y": "!A"}, subckt=(PARTS_CASES / "open_pulldown.spice").read_text())
    with pytest.raises(predict.PredictError, match="wp_open Y: no conducting path from Y to VGND"):
        model(cell, Drive("Y", "A", SideState("A", (), "switching"), "rise", "fall"))


def test_transition_takes_the_edge_of_its_drive():
    # unequal gains and thresholds, so swapped models or a dropped intrinsic load show
    state = SideState("A", (), "switching")
    fall = predict.OutputModel(Drive("Y", "A", state, "rise", "fall"), 7e3, 1 * FF, 3e-4, 0.45)
    rise = predict.OutputModel(Drive("Y", "A", state, "fall", "rise"), 9e3, 1.5 * FF, 1e-4, 0.6)
    assert fall.transition(2 * FF, VDD) == pytest.approx(hand.t_fall(3 * FF, 3e-4, 0.45, VDD), rel=1e-12)
    assert rise.transition(2 * FF, VDD) == pytest.approx(hand.t_rise(3.5 * FF, 1e-4, 0.6, VDD), rel=1e-12)


def test_outputs_of_the_inverter_in_drive_order():
    inverter = own("wp_inv_1")
    found = predict.outputs(inverter, predict.predict(inverter, DRIVE_SWEPT), DRIVE_SWEPT, VDD)
    assert found.failure == ""
    assert [(model.drive.output, model.drive.input_edge, model.drive.edge) for model in found.models] == [
        ("Y", "rise", "fall"), ("Y", "fall", "rise")]
    assert found.models[0].r == pytest.approx(hand.r_eq(DRIVE_NMOS, VDD, 0.42), rel=1e-12)
    assert found.models[1].r == pytest.approx(hand.r_eq(DRIVE_PMOS, VDD, 0.84), rel=1e-12)


def test_outputs_drive_through_the_first_side_state():
    # B1 first in port order; with A1 and A2 low both parallel PMOS conduct, where A1=1 A2=0 would leave one
    cell = own("wp_aoi21_1")
    cell.ports = ["B1", "A1", "A2", "Y", "VPWR", "VGND"]
    found = predict.outputs(cell, predict.predict(cell, DRIVE_SWEPT), DRIVE_SWEPT, VDD)
    assert found.failure == ""
    assert [model.drive.state for model in found.models] == [SideState("B1", (("A1", 0), ("A2", 0)), "switching")] * 2
    r = hand.r_eq(DRIVE_PMOS, VDD, 1.68)
    assert found.models[0].r == pytest.approx(hand.r_eq(DRIVE_NMOS, VDD, 0.42), rel=1e-12)
    assert found.models[1].r == pytest.approx(r / 2 + r, rel=1e-12)


def test_outputs_read_the_prediction_of_the_cell():
    # a prediction with one device less and another intrinsic load is taken as it stands, not read again
    inverter = own("wp_inv_1")
    prediction = predict.predict(inverter, DRIVE_SWEPT)
    prediction.outputs["Y"] = 3 * FF
    found = predict.outputs(inverter, prediction, DRIVE_SWEPT, VDD)
    assert [model.load for model in found.models] == [3 * FF, 3 * FF]
    prediction.devices = [device for device in prediction.devices if device.kind == "p"]
    assert "no conducting path from Y to VGND" in predict.outputs(inverter, prediction, DRIVE_SWEPT, VDD).failure


def test_outputs_give_the_reason_and_never_raise(hand_cell):
    opened = hand_cell("wp_open", ["A"], {"Y": "!A"}, subckt=(PARTS_CASES / "open_pulldown.spice").read_text())
    found = predict.outputs(opened, predict.predict(opened, DRIVE_SWEPT), DRIVE_SWEPT, VDD)
    assert "wp_open Y: no conducting path from Y to VGND" in found.failure
    inverter = own("wp_inv_1")
    unswept = predict.outputs(inverter, predict.predict(inverter, DRIVE_SWEPT), {}, VDD)
    assert "no device sweep gives parameters" in unswept.failure

    # the hand formulas raise a bare ValueError on a device without gain
    flat = {**DRIVE_SWEPT, "sky130_fd_pr__nfet_01v8": SimpleNamespace(**{**vars(DRIVE_NMOS), "k_prime": 0.0})}
    gainless = predict.outputs(inverter, predict.predict(inverter, DRIVE_SWEPT), flat, VDD)
    assert gainless.failure == "wp_inv_1 Y fall: XMn0 k_prime must be positive, got 0.0"
    assert gainless.models == []
