# ----------------------------------------------------------------------------
# test_hand.py : first-order estimates against worked numbers
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from weighpins.model import hand

FF   = 1e-15
PS   = 1e-12
UA   = 1e-6
VDD  = 1.8

# Every approx sets abs=0, because its default absolute tolerance of 1e-12 passes any
# femtofarad or picosecond value.

# ----------------------------------------------------------------------------
# Round device parameters
# ----------------------------------------------------------------------------

# The two kinds differ in every value so that a swapped kind shows up in the result.
NMOS = SimpleNamespace(i_dsat=500 * UA, lam=0.1, vt=0.45, k_prime=200 * UA,
                       c_gdo=0.30 * FF, c_gso=0.30 * FF, c_ox=10 * FF, c_db=1.0 * FF)
PMOS = SimpleNamespace(i_dsat=250 * UA, lam=0.2, vt=0.45, k_prime=80 * UA,
                       c_gdo=0.25 * FF, c_gso=0.25 * FF, c_ox=10 * FF, c_db=1.2 * FF)
PARAMS = {"n": NMOS, "p": PMOS}


def device(name, kind, w, gate, drain, source, l=0.15):
    return SimpleNamespace(name=name, kind=kind, w=w, l=l, gate=gate, drain=drain, source=source)


INV_N    = device("wp_inv_1 XMn0", "n", 0.42, "A", "Y", "VGND")
INV_P    = device("wp_inv_1 XMp1", "p", 0.84, "A", "Y", "VPWR")
NAND_N0  = device("wp_nand2_1 XMn0", "n", 0.84, "A", "Y", "net_1")
NAND_N1  = device("wp_nand2_1 XMn1", "n", 0.84, "B", "net_1", "VGND")


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

def test_intrinsic_load_of_wp_inv_1_Y():
    # 2 x 0.30 fF x 0.42 + 2 x 0.25 fF x 0.84 + 1.0 fF x 0.42 + 1.2 fF x 0.84
    # = 0.252 + 0.420 + 0.420 + 1.008 = 2.100 fF
    load = hand.intrinsic_load([INV_N, INV_P], PARAMS)
    assert load == pytest.approx(2.100 * FF, rel=1e-9, abs=0), f"wp_inv_1 Y intrinsic load {load / FF:.4f} fF, expected 2.100 fF"


def test_input_capacitance_of_wp_inv_1_A():
    # NMOS (0.30 + 0.30) fF x 0.42 + 10 fF x 0.42 x 0.15 = 0.252 + 0.630 = 0.882 fF
    # PMOS (0.25 + 0.25) fF x 0.84 + 10 fF x 0.84 x 0.15 = 0.420 + 1.260 = 1.680 fF
    assert hand.input_capacitance([INV_N, INV_P], PARAMS) == pytest.approx(2.562 * FF, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Resistance and delay
# ----------------------------------------------------------------------------

def test_r_eq_of_one_device():
    # 0.75 x 1.8 V / (500 uA x 1 um) x (1 - 7/9 x 0.1 x 1.8) = 2700 x 0.86 = 2322 ohm
    assert hand.r_eq(NMOS, VDD, 1.0) == pytest.approx(2322.0, rel=1e-9, abs=0)


def test_r_path_of_wp_nand2_1_stack():
    # one 0.84 um device: 0.75 x 1.8 / (500 uA x 0.84) x 0.86 = 2764.2857 ohm, two in series 5528.5714 ohm
    single = hand.r_eq(NMOS, VDD, 0.84)
    assert single == pytest.approx(2764.2857, rel=1e-6, abs=0)
    assert hand.r_path([NAND_N0, NAND_N1], PARAMS, VDD) == pytest.approx(5528.5714, rel=1e-6, abs=0)


def test_t_plh_of_wp_inv_1():
    # R_eq,p = 0.75 x 1.8 / (250 uA x 0.84) x (1 - 7/9 x 0.2 x 1.8) = 6428.571 x 0.72 = 4628.571 ohm
    # t_pLH = 0.69 x 4628.571 ohm x (2.100 fF + 10 fF) = 38.644 ps
    assert hand.t_plh(INV_N, INV_P, PARAMS, VDD, 10 * FF) == pytest.approx(38.644 * PS, rel=1e-4, abs=0)


def test_t_phl_of_wp_inv_1():
    # R_eq,n = 0.75 x 1.8 / (500 uA x 0.42) x 0.86 = 5528.571 ohm
    # t_pHL = 0.69 x 5528.571 ohm x 12.1 fF = 46.158 ps
    assert hand.t_phl(INV_N, INV_P, PARAMS, VDD, 10 * FF) == pytest.approx(46.158 * PS, rel=1e-4, abs=0)


def test_t_p_unequal_in_both_orders():
    assert hand.t_p(1000.0, 2 * FF, 8 * FF) == pytest.approx(6.9 * PS, rel=1e-9, abs=0)
    assert hand.t_p(1000.0, 8 * FF, 2 * FF) == pytest.approx(6.9 * PS, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Transition time
# ----------------------------------------------------------------------------

def test_k_factor_at_quarter():
    # n = 0.25: (1 / 0.75) x (2 x 0.15 / 0.75 + ln 14) = 1.33333 x (0.4 + 2.639057) = 4.052076
    assert hand.k_factor(0.25) == pytest.approx(4.052076, rel=1e-6, abs=0)


def test_t_fall_with_gain():
    # k_n = 200 uA/V^2/um x 0.42 um = 84 uA/V^2, n = 0.45 / 1.8 = 0.25
    # t_f = 4.052076 x 10 fF / (84 uA/V^2 x 1.8 V) = 267.994 ps
    k_n = hand.gain(PARAMS, INV_N)
    assert k_n == pytest.approx(84 * UA, rel=1e-9, abs=0)
    assert hand.t_fall(10 * FF, k_n, 0.45, VDD) == pytest.approx(267.994 * PS, rel=1e-5, abs=0)


def test_t_rise_takes_threshold_magnitude():
    # k_p = 80 uA/V^2/um x 0.84 um = 67.2 uA/V^2, t_r = 4.052076 x 10 fF / (67.2 uA/V^2 x 1.8 V) = 334.993 ps
    k_p = hand.gain(PARAMS, INV_P)
    assert hand.t_rise(10 * FF, k_p, -0.45, VDD) == pytest.approx(334.993 * PS, rel=1e-5, abs=0)
    assert hand.t_rise(10 * FF, k_p, 0.45, VDD) == pytest.approx(334.993 * PS, rel=1e-5, abs=0)


# ----------------------------------------------------------------------------
# Interconnect
# ----------------------------------------------------------------------------

def test_wire_delay_of_5000_um_line():
    # 700 ohm x 515 fF / 2 + 700 ohm x 5 fF = 180.25 + 3.5 = 183.75 ps
    assert hand.wire_delay(700.0, 515 * FF, 5 * FF) == pytest.approx(183.75 * PS, rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("n", [0.0, 0.5, -0.1, math.nan, "0.25", None])
def test_k_factor_refuses_n(n):
    with pytest.raises(ValueError, match="threshold ratio n"):
        hand.k_factor(n)


@pytest.mark.parametrize("n", [1e-6, 0.5 - 1e-6])
def test_k_factor_takes_n_just_inside(n):
    assert math.isfinite(hand.k_factor(n))


@pytest.mark.parametrize("w", [0.0, -0.42, None])
def test_width_refused_naming_device(w):
    bad = device("wp_inv_1 XMn0", "n", w, "A", "Y", "VGND")
    with pytest.raises(ValueError, match="wp_inv_1 XMn0 width"):
        hand.intrinsic_load([bad, INV_P], PARAMS)
    with pytest.raises(ValueError, match="width"):
        hand.r_eq(NMOS, VDD, w)


def test_tiny_width_taken():
    assert hand.intrinsic_load([device("tiny", "n", 1e-9, "A", "Y", "VGND")], PARAMS) > 0


@pytest.mark.parametrize("call, what", [
    (lambda: hand.wire_delay(0.0, 515 * FF, 5 * FF), "wire resistance"),
    (lambda: hand.wire_delay(700.0, -FF, 5 * FF), "wire capacitance"),
    (lambda: hand.wire_delay(700.0, 515 * FF, 0.0), "load capacitance"),
    (lambda: hand.t_p(-1.0, FF, FF), "resistance"),
    (lambda: hand.t_p(1000.0, 0.0, FF), "intrinsic capacitance"),
    (lambda: hand.t_p(1000.0, FF, 0.0), "external capacitance"),
    (lambda: hand.t_fall(0.0, 560 * UA, 0.45, VDD), "load capacitance"),
    (lambda: hand.t_rise(10 * FF, 0.0, 0.45, VDD), "PMOS gain"),
    (lambda: hand.t_plh(INV_P, INV_N, PARAMS, VDD, 10 * FF), "expected the NMOS"),
    (lambda: hand.r_path([], PARAMS, VDD), "no devices"),
])
def test_non_positive_refused(call, what):
    with pytest.raises(ValueError, match=what):
        call()


def test_just_positive_taken():
    assert hand.wire_delay(1e-9, 1e-30, 1e-30) > 0
    assert hand.t_p(1e-9, 1e-30, 1e-30) > 0


def test_garbled_parameters_refused():
    garbled = SimpleNamespace(**{**vars(NMOS), "c_gdo": "0.3f"})
    with pytest.raises(ValueError, match="wp_inv_1 XMn0 c_gdo"):
        hand.intrinsic_load([INV_N], {"n": garbled, "p": PMOS})

    missing = SimpleNamespace(**{key: value for key, value in vars(NMOS).items() if key != "c_db"})
    with pytest.raises(ValueError, match="parameter c_db is missing"):
        hand.intrinsic_load([INV_N], {"n": missing, "p": PMOS})

    with pytest.raises(ValueError, match="wp_inv_1 XMp1: no parameters for kind 'p'"):
        hand.intrinsic_load([INV_P], {"n": NMOS})

    with pytest.raises(ValueError, match="kind must be 'n' or 'p'"):
        hand.r_path([device("odd", "x", 0.42, "A", "Y", "VGND")], PARAMS, VDD)


def test_lambda_past_series_limit_refused():
    # 1 - 7/9 x lambda x 1.8 reaches zero at lambda = 0.714286
    strong = SimpleNamespace(**{**vars(NMOS), "lam": 0.7143})
    with pytest.raises(ValueError, match="no positive resistance"):
        hand.r_eq(strong, VDD, 1.0)
    assert hand.r_eq(SimpleNamespace(**{**vars(NMOS), "lam": 0.7142}), VDD, 1.0) > 0
