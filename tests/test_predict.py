# ----------------------------------------------------------------------------
# test_predict.py : hand-model predictions from a cell's netlist
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from weighpins.cells import sizing, views as cells
from weighpins.model import predict

FF = 1e-15

# round made-up parameters, per um and per um^2
NMOS = SimpleNamespace(i_dsat=400e-6, lam=0.1, vt=0.7, k_prime=700e-6, c_gdo=0.25 * FF, c_gso=0.25 * FF, c_ox=7 * FF, c_db=0.5 * FF)
PMOS = SimpleNamespace(i_dsat=100e-6, lam=0.4, vt=0.8, k_prime=200e-6, c_gdo=0.08 * FF, c_gso=0.08 * FF, c_ox=8 * FF, c_db=0.45 * FF)
SWEPT = {"sky130_fd_pr__nfet_01v8": NMOS, "sky130_fd_pr__pfet_01v8": PMOS, "sky130_fd_pr__pfet_01v8_hvt": PMOS}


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
