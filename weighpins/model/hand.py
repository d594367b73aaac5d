# ----------------------------------------------------------------------------
# hand.py : first-order delay and capacitance estimates
# ----------------------------------------------------------------------------

import math
import numbers
from collections.abc import Mapping

KINDS           = ("n", "p")
LN2             = 0.69
REQ_SCALE       = 3 / 4
REQ_LAMBDA      = 7 / 9
MILLER          = 2


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def _positive(value, what):
    value = _number(value, what)
    if value <= 0:
        raise ValueError(f"{what} must be positive, got {value!r}")
    return value


def _label(device):
    name = getattr(device, "name", None)
    if name:
        return str(name)
    return f"{getattr(device, 'kind', '?')} device on gate {getattr(device, 'gate', '?')}"


def _kind(device):
    kind = getattr(device, "kind", None)
    if kind not in KINDS:
        raise ValueError(f"{_label(device)}: kind must be 'n' or 'p', got {kind!r}")
    return kind


def _width(device):
    return _positive(getattr(device, "w", None), f"{_label(device)} width")


def _length(device):
    return _positive(getattr(device, "l", None), f"{_label(device)} length")


def _devices(devices, what):
    devices = list(devices)
    if not devices:
        raise ValueError(f"{what}: no devices given")
    return devices


def _params(params, device):
    """Parameters of the device's kind, from one set shared by both kinds or a mapping keyed by kind."""
    kind = _kind(device)
    if isinstance(params, Mapping):
        if kind not in params:
            raise ValueError(f"{_label(device)}: no parameters for kind {kind!r}")
        return params[kind]
    return params


def _value(params, name, what, positive=True):
    if not hasattr(params, name):
        raise ValueError(f"{what}: parameter {name} is missing")
    value = getattr(params, name)
    label = f"{what} {name}"
    return _positive(value, label) if positive else _number(value, label)


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------

def input_capacitance(devices_on_pin, params):
    """Gate capacitance of a pin (F), the overlap (C_GSO + C_GDO) W plus the channel C_ox W L of
    every gate on it. The Miller effect is ignored because the output is taken as constant
    (Performance Characterization, Propagation Delay)."""
    total = 0.0
    for device in _devices(devices_on_pin, "input capacitance"):
        chosen = _params(params, device)
        what = _label(device)
        w, l = _width(device), _length(device)
        overlap = _value(chosen, "c_gso", what) + _value(chosen, "c_gdo", what)
        total += overlap * w + _value(chosen, "c_ox", what) * w * l
    return total


def intrinsic_load(devices_on_output, params):
    """Intrinsic capacitance of an output (F), 2 C_GDO W + C_DB W of every device on it. The gate-drain
    overlap counts twice because of the Miller effect (Performance Characterization, Propagation Delay)."""
    total = 0.0
    for device in _devices(devices_on_output, "intrinsic load"):
        chosen = _params(params, device)
        what = _label(device)
        w = _width(device)
        total += MILLER * _value(chosen, "c_gdo", what) * w + _value(chosen, "c_db", what) * w
    return total


# ----------------------------------------------------------------------------
# Equivalent resistance
# ----------------------------------------------------------------------------

def r_eq(params, vdd, w):
    """Equivalent resistance (ohm) of one conducting device of width w (um), averaged over the output
    swing from VDD to VDD/2 in saturation, (3/4) (VDD / I_DSAT) (1 - (7/9) lambda VDD) with
    I_DSAT = i_dsat w (Performance Characterization, Propagation Delay)."""
    w = _positive(w, "width")
    vdd = _positive(vdd, "VDD")
    i_dsat = _value(params, "i_dsat", "device") * w
    lam = _value(params, "lam", "device", positive=False)
    if lam < 0:
        raise ValueError(f"device lam must not be negative, got {lam!r}")

    # the series of the expansion is cut after the lambda term, so it fails for large lambda VDD
    correction = 1 - REQ_LAMBDA * lam * vdd
    if correction <= 0:
        raise ValueError(f"device lam {lam!r} at VDD {vdd!r} leaves no positive resistance")
    return REQ_SCALE * vdd / i_dsat * correction


def r_path(devices, params, vdd):
    """Resistance (ohm) of a conducting path, the sum of r_eq over its series devices."""
    total = 0.0
    for device in _devices(devices, "resistance path"):
        chosen = _params(params, device)
        try:
            total += r_eq(chosen, vdd, _width(device))
        except ValueError as error:
            raise ValueError(f"{_label(device)}: {error}") from None
    return total


# ----------------------------------------------------------------------------
# Propagation delay
# ----------------------------------------------------------------------------

def t_p(r, c_intrinsic, c_ext):
    """50 % delay (s) of a resistance into a lumped load, 0.69 R (C_int + C_ext)
    (Performance Characterization, Propagation Delay)."""
    r = _positive(r, "resistance")
    c_intrinsic = _positive(c_intrinsic, "intrinsic capacitance")
    c_ext = _positive(c_ext, "external capacitance")
    return LN2 * r * (c_intrinsic + c_ext)


def _pair(nmos, pmos):
    if _kind(nmos) != "n":
        raise ValueError(f"{_label(nmos)}: expected the NMOS device, got kind {nmos.kind!r}")
    if _kind(pmos) != "p":
        raise ValueError(f"{_label(pmos)}: expected the PMOS device, got kind {pmos.kind!r}")


def t_plh(nmos, pmos, params, vdd, c_ext):
    """Rising delay (s) of an inverter stage, 0.69 R_eq,p (2 C_GDOn Wn + 2 C_GDOp Wp + C_DBn Wn +
    C_DBp Wp + C_ext) (Performance Characterization, Propagation Delay)."""
    _pair(nmos, pmos)
    r = r_path([pmos], params, vdd)
    return t_p(r, intrinsic_load([nmos, pmos], params), c_ext)


def t_phl(nmos, pmos, params, vdd, c_ext):
    """Falling delay (s) of an inverter stage, the load of t_plh discharged through R_eq,n."""
    _pair(nmos, pmos)
    r = r_path([nmos], params, vdd)
    return t_p(r, intrinsic_load([nmos, pmos], params), c_ext)


# ----------------------------------------------------------------------------
# Transition time
# ----------------------------------------------------------------------------

def k_factor(n):
    """K = (1 / (1 - n)) (2 (n - 0.1) / (1 - n) + ln(19 - 20 n)) for n = V_t / VDD, the 90 % to 10 %
    transition of a saturated then linear device (Performance Characterization, Fall time analysis)."""
    n = _number(n, "threshold ratio n")
    if not 0 < n < 0.5:
        raise ValueError(f"threshold ratio n must lie in (0, 0.5), got {n!r}")
    return (2 * (n - 0.1) / (1 - n) + math.log(19 - 20 * n)) / (1 - n)


def gain(params, device):
    """Device gain k (A/V^2). The document's k = k' W / L; the device sweeps give k' per um of width at the
    drawn length (A/V^2/um), so W / L is already in it but for the width, and k = k' W with W in um."""
    chosen = _params(params, device)
    return _value(chosen, "k_prime", _label(device)) * _width(device)


def t_fall(c_load, k_n, vtn, vdd):
    """Fall time (s), K C_L / (k_n VDD) with n = V_tn / VDD (Performance Characterization, Fall time
    analysis). As in the document, k_n is the device gain k'_n W / L and includes the width ratio
    (see gain)."""
    c_load = _positive(c_load, "load capacitance")
    k_n = _positive(k_n, "NMOS gain k_n")
    vdd = _positive(vdd, "VDD")
    vtn = _number(vtn, "NMOS threshold")
    return k_factor(vtn / vdd) * c_load / (k_n * vdd)


def t_rise(c_load, k_p, vtp, vdd):
    """Rise time (s), K_p C_L / (k_p VDD) with p = |V_tp| / VDD and k_p = k'_p W / L
    (Performance Characterization, Rise time analysis)."""
    c_load = _positive(c_load, "load capacitance")
    k_p = _positive(k_p, "PMOS gain k_p")
    vdd = _positive(vdd, "VDD")
    vtp = _number(vtp, "PMOS threshold")
    return k_factor(abs(vtp) / vdd) * c_load / (k_p * vdd)


# ----------------------------------------------------------------------------
# Interconnect
# ----------------------------------------------------------------------------

def wire_delay(r, c_wire, c_in):
    """Delay (s) of a distributed RC wire into a load, R C_wire / 2 + R C_in
    (Performance Characterization, Interconnect Delay)."""
    r = _positive(r, "wire resistance")
    c_wire = _positive(c_wire, "wire capacitance")
    c_in = _positive(c_in, "load capacitance")
    return r * c_wire / 2 + r * c_in
