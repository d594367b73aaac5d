# ----------------------------------------------------------------------------
# test_devices.py : device fits and the tt sweeps
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from weighpins.spice import ngspice as spice
from weighpins.spice.pool import Pool, Result
from weighpins.measure import devices
from weighpins.measure.devices import charge_over_swing, DeviceError, saturation_line, threshold

from conftest import SAMPLE_CACHE

VDD     = 1.8
EPSILON = 1e-4                      # V, past each window end
EPS_OX  = 3.9 * 8.854e-12           # F/m
NFET    = "sky130_fd_pr__nfet_01v8"
PFET    = "sky130_fd_pr__pfet_01v8"
CASES   = Path(__file__).parent / "cases" / "devices"


# ----------------------------------------------------------------------------
# Saturation line
# ----------------------------------------------------------------------------

def test_line_recovered_exactly():
    vds = np.linspace(0, VDD, 37)
    ids = 2e-4 * (1 + 0.12 * vds)
    intercept, lam = saturation_line(vds, ids, VDD)
    assert intercept == pytest.approx(2e-4, rel=1e-12, abs=0)
    assert lam == pytest.approx(0.12, rel=1e-12, abs=0)


def test_window_ends():
    # only the three points from VDD/2 to VDD lie on the line; those just outside are far off it
    vds = np.array([VDD / 2 - EPSILON, VDD / 2, 0.75 * VDD, VDD, VDD + EPSILON])
    ids = 1e-4 * (1 + 0.2 * vds)
    ids[0], ids[-1] = 5e-4, -5e-4
    intercept, lam = saturation_line(vds, ids, VDD)
    assert intercept == pytest.approx(1e-4, rel=1e-9, abs=0)
    assert lam == pytest.approx(0.2, rel=1e-9, abs=0)


def test_window_with_two_points_fails():
    vds = np.array([VDD / 2 - EPSILON, VDD / 2, VDD, VDD + EPSILON])
    with pytest.raises(DeviceError, match="fewer than three"):
        saturation_line(vds, 1e-4 * (1 + 0.2 * vds), VDD)


# ----------------------------------------------------------------------------
# Threshold
# ----------------------------------------------------------------------------

def bumps(first, second):
    """I_D of four straight pieces from 0.4 V, with slopes first and second on the first and third."""
    corners = np.array([0.0, 0.4, 0.8, 1.0, 1.4, VDD])
    slopes = np.array([0.0, first, 0.5, second, 0.3])
    levels = np.concatenate(([0.0], np.cumsum(slopes * np.diff(corners))))
    vgs = np.linspace(0, VDD, 181)
    return vgs, np.interp(vgs, corners, levels)


@pytest.mark.parametrize("first, second, expected", [
    (1.01, 1.0, 0.4),
    (1.0, 1.01, 1.0 - 0.5 / 1.01),
])
def test_largest_gm_in_either_order(first, second, expected):
    assert threshold(*bumps(first, second)) == pytest.approx(expected, abs=1e-9)


def test_flat_transfer_fails():
    with pytest.raises(DeviceError, match="no positive gm"):
        threshold(np.linspace(0, VDD, 10), np.zeros(10))


# ----------------------------------------------------------------------------
# Charge over the swing
# ----------------------------------------------------------------------------

def test_linear_capacitance_averages():
    bias = np.linspace(0, VDD, 7)[::-1]
    assert charge_over_swing(bias, 1e-15 * (2 - bias / VDD), VDD) == pytest.approx(1.5e-15, rel=1e-12, abs=0)


def test_short_swing_fails():
    with pytest.raises(DeviceError, match="does not span"):
        charge_over_swing(np.linspace(0, VDD - 0.05, 7), np.ones(7), VDD)


# ----------------------------------------------------------------------------
# tt sweeps
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def swept(kit_view, tmp_path_factory):
    with Pool(tmp_path_factory.mktemp("build"), workers=1, say=lambda text: None, cache=SAMPLE_CACHE) as pool:
        outcome = pool.run([devices.deck(kit_view.corner, kit_view.header, kit_view.kit)])[0]
        assert isinstance(outcome, Result), outcome.reason
        found = devices.extract(outcome.vectors, kit_view.header.voltage)
        # the second run is served from the cache
        whole = devices.characterise(kit_view.corner, kit_view.header, kit_view.kit, pool)
    for name, value in found.items():
        print(f"{name}: I_DSAT {value.i_dsat * 1e6:.1f} uA/um, lambda {value.lam:.3f} /V, V_t {value.vt:.3f} V, "
              f"k' {value.k_prime * 1e6:.1f} uA/V^2/um, C_GDO {value.c_gdo * 1e15:.3f} fF/um, "
              f"C_GSO {value.c_gso * 1e15:.3f} fF/um, C_ox {value.c_ox * 1e15:.3f} fF/um^2, C_DB {value.c_db * 1e15:.3f} fF/um")
    return outcome.vectors, found, whole


def test_characterise_agrees(swept):
    _, found, whole = swept
    assert whole.failure == ""
    assert whole.devices == found


@pytest.mark.parametrize("model, tag, sign", devices.DEVICES)
def test_saturation_current_at_vdd(swept, model, tag, sign):
    vectors, found, _ = swept
    direct = -sign * float(np.real(vectors[f"{tag}_op.raw"][f"i(vd_{tag})"][0]))
    value = found[model]
    assert value.i_dsat * devices.WIDTH * (1 + value.lam * VDD) == pytest.approx(direct, rel=0.01, abs=0)


@pytest.mark.parametrize("model, tag, sign", devices.DEVICES)
def test_junction_without_overlap(swept, model, tag, sign):
    vectors, found, _ = swept
    # the raw drain charge less the gate-drain part of the same sweep, by the trapezoid rule written out
    sweep = vectors[f"{tag}_drain.raw"]
    bias, drain, gate = (np.real(sweep[name]) for name in ("bias", "drain", "gate"))
    order = np.argsort(bias)
    steps = np.diff(bias[order])
    junction = float(np.sum(steps * ((drain - gate)[order][1:] + (drain - gate)[order][:-1]) / 2)) / VDD
    assert found[model].c_db * devices.WIDTH == pytest.approx(junction, rel=0.01, abs=0)
    assert found[model].c_db * devices.WIDTH < float(np.sum(steps * (drain[order][1:] + drain[order][:-1]) / 2)) / VDD


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

# BSIM4 parameters of nshort_model.32 and pshort_model.32 in libs.tech/combined/continuous/models_fet.spice
# of sky130A, the bins (L 0.15 to 0.18 um, W 1 to 3 um) that ngspice picks for the sweep device. The tt
# values of the sw_ parameters are put in (sw_func_tox_lv_ratio 1, sw_nsd_pw_cj 1.35e-3, sw_psd_nw_cj
# 7.408e-4 and sw_func_psd_nw_cj 7.408e-4 / 7.3802e-4). The cards give no drain junction values, ckappad or
# ckappas, so the drain takes the source values and both kappas the default 0.6.
PSD_SCALE = 7.408e-4 / 7.3802e-4
CARDS = {                   # nfet_01v8               pfet_01v8
    "toxe":                 (4.148e-9,                4.23e-9),                     # m
    "dlc":                  (9.87908e-9,              -3e-9),                       # m
    "cgdo":                 (2.449068e-10,            5.248925e-11),                # F/m
    "cgso":                 (2.449068e-10,            5.248925e-11),
    "cgdl":                 (0.0,                     9.54827175e-12),
    "cgsl":                 (0.0,                     9.54827175e-12),
    "cf":                   (1.4067e-12,              1.2e-11),
    "ckappad":              (0.6,                     0.6),                         # V
    "ckappas":              (0.6,                     0.6),
    "cjs":                  (1.35e-3,                 7.408e-4),                    # F/m^2
    "cjsws":                (3.67354204e-11,          9.888892e-11 * PSD_SCALE),    # F/m
    "cjswgs":               (2.38232788e-10,          2.39155046e-10 * PSD_SCALE),  # F/m
    "mjs":                  (0.44,                    0.34629),
    "mjsws":                (9e-4,                    0.29781),
    "mjswgs":               (0.8,                     0.9274),
    "pbs":                  (0.729,                   0.6587),                      # V
    "pbsws":                (0.2,                     0.7418),
    "pbswgs":               (0.95578,                 1.4338),
}

# sweep device as devices.deck draws it
WIDTH_UM     = 1.0
LENGTH_UM    = 0.15
AREA_UM2     = 0.29
PERIMETER_UM = 2.58


def card_of(model):
    column = (NFET, PFET).index(model)
    return {name: values[column] for name, values in CARDS.items()}


def oxide(card):
    """eps_ox / toxe (F/um^2) over the capacitance model's channel length, L - 2 dlc."""
    length = LENGTH_UM * 1e-6
    return EPS_OX / card["toxe"] * (length - 2 * card["dlc"]) / length * 1e-12


def overlap(card, side):
    """Overlap of the drain (side d) or source (side s) at V_GS = V_DS = 0 (F/um), BSIM4 capmod 2 with
    delta 0.02. The lightly doped edge (cgdl, cgsl) is partly depleted at zero bias."""
    delta = 0.02
    root = math.sqrt(delta ** 2 + 4 * delta)
    depleted = (delta - root) / 2
    share = 1 - (1 - 1 / math.sqrt(1 - 4 * depleted / card[f"ckappa{side}"])) * (1 - delta / root) / 2
    return (card[f"cg{side}o"] + card["cf"] + card[f"cg{side}l"] * share) * 1e-6


def junction(card, vdd):
    """Drain junction (F/um) averaged over a reverse bias from 0 to VDD, with the bottom on AD, the
    sidewall on PD - W and the gate edge on W (permod 1)."""
    width, area, perimeter = WIDTH_UM * 1e-6, AREA_UM2 * 1e-12, PERIMETER_UM * 1e-6
    parts = [(card["cjs"] * area, card["pbs"], card["mjs"]),
             (card["cjsws"] * (perimeter - width), card["pbsws"], card["mjsws"]),
             (card["cjswgs"] * width, card["pbswgs"], card["mjswgs"])]
    charge = sum(zero * pb / (1 - m) * ((1 + vdd / pb) ** (1 - m) - 1) for zero, pb, m in parts)
    return charge / vdd / WIDTH_UM


@pytest.mark.parametrize("model", [NFET, PFET])
def test_oxide_against_model_card(swept, model):
    # capmod 2 places the inversion charge a little below the oxide, so C_ox reads low (6.4 % on the NMOS
    # and 5.6 % on the PMOS at tt) and never above the oxide value. Swapped kinds read 11 % high or 20 % low.
    _, found, _ = swept
    expected = oxide(card_of(model))
    assert 0.90 * expected <= found[model].c_ox <= expected


@pytest.mark.parametrize("model", [NFET, PFET])
@pytest.mark.parametrize("side", ["d", "s"])
def test_overlap_against_model_card(swept, model, side):
    # The channel below threshold adds to the overlap, 1.5 % on the NMOS and 10 % on the PMOS at tt, and
    # the kinds are three times apart. Drain and source are alike at V_DS = 0, so a swap of the two cannot
    # show here.
    _, found, _ = swept
    measured = found[model].c_gdo if side == "d" else found[model].c_gso
    expected = overlap(card_of(model), side)
    assert expected <= measured <= 1.15 * expected


@pytest.mark.parametrize("model", [NFET, PFET])
def test_junction_against_model_card(swept, model):
    # The 5 K between the cards' tnom (30 C) and the corner is left out, which is worth under 1 %. Both
    # kinds read within 0.2 % at tt and 8 % apart.
    _, found, _ = swept
    assert found[model].c_db == pytest.approx(junction(card_of(model), VDD), rel=0.03, abs=0)


# ----------------------------------------------------------------------------
# Bad results
# ----------------------------------------------------------------------------

def changed(vectors, raw, name, values=None):
    copy = {file: dict(found) for file, found in vectors.items()}
    if values is None:
        del copy[raw][name]
    else:
        copy[raw][name] = values
    return copy


def test_missing_vector_names_device(swept):
    vectors, _, _ = swept
    with pytest.raises(DeviceError, match=r"sky130_fd_pr__pfet_01v8: no vector i\(vd_pfet\) in pfet_output.raw"):
        devices.extract(changed(vectors, "pfet_output.raw", "i(vd_pfet)"), VDD)


def test_missing_raw_file_names_device(swept):
    vectors, _, _ = swept
    copy = {file: found for file, found in vectors.items() if file != "pfet_hvt_on.raw"}
    with pytest.raises(DeviceError, match=r"sky130_fd_pr__pfet_01v8_hvt: no vector i\(vg_pfet_hvt\) in pfet_hvt_on.raw"):
        devices.extract(copy, VDD)


def test_garbled_vector_names_device(swept):
    vectors, _, _ = swept
    values = np.array(vectors["nfet_transfer.raw"]["i(vd_nfet)"])
    values[5] = np.nan
    with pytest.raises(DeviceError, match=r"sky130_fd_pr__nfet_01v8: vector i\(vd_nfet\) in nfet_transfer.raw is garbled"):
        devices.extract(changed(vectors, "nfet_transfer.raw", "i(vd_nfet)", values), VDD)


def test_half_drain_sweep_names_device(swept):
    vectors, _, _ = swept
    copy = {**vectors, "nfet_drain.raw": spice.read_raw(CASES / "nfet_drain_half.raw")}
    with pytest.raises(DeviceError, match="sky130_fd_pr__nfet_01v8: drain sweep: the bias sweep does not span"):
        devices.extract(copy, VDD)


def test_report_lists_devices(swept):
    _, found, _ = swept
    text = devices.markdown(found, "tt_025C_1v80", "weighpins devices", "abc123")
    rows = [line for line in text.splitlines() if line.startswith("| sky130_fd_pr__")]
    assert [row.split(" | ")[0][2:] for row in rows] == [model for model, _, _ in devices.DEVICES]
    assert "abc123" in text
