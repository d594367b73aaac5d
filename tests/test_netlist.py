# ----------------------------------------------------------------------------
# test_netlist.py : transistors read from cell netlists
# ----------------------------------------------------------------------------

import pytest

from weighpins.cells import netlist, sizing

KIT_NAND2 = """\
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_kit_netlist_in_micrometres():
    found = netlist.transistors(KIT_NAND2, "nand2")
    assert [(item.kind, item.w, item.l) for item in found] == [
        ("p", pytest.approx(1.0), pytest.approx(0.15)), ("p", pytest.approx(1.0), pytest.approx(0.15)),
        ("n", pytest.approx(0.65), pytest.approx(0.15)), ("n", pytest.approx(0.65), pytest.approx(0.15))]
    assert [item.name for item in netlist.on_gate(found, "A")] == ["X0", "X3"]
    assert [item.name for item in netlist.on_drain(found, "Y")] == ["X0", "X1", "X3"]


def test_own_netlist_in_micrometres():
    found = netlist.transistors(sizing.netlist(sizing.own_cell("wp_nand2_1")), "wp_nand2_1")
    assert sorted((item.kind, item.w) for item in found) == [("n", 0.84), ("n", 0.84), ("p", 0.84), ("p", 0.84)]


@pytest.mark.parametrize("line, message", [
    ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=150000u", "X0: a transistor without w or l"),
    ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=wide l=150000u", "cannot read the number 'wide'"),
    ("X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0 l=150000u", "must be positive"),
])
def test_garbled_transistor_fails(line, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.transistors(f".subckt c A Y\n{line}\n.ends\n", "c")


def test_netlist_without_transistors_fails():
    with pytest.raises(netlist.NetlistError, match="c: no transistor"):
        netlist.transistors(".subckt c A Y\nR1 A Y 1k\n.ends\n", "c")
