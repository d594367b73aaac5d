# ----------------------------------------------------------------------------
# devices.py : single-device I-V and capacitance parameters
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..cells import sizing
from ..spice import models, ngspice as spice
from ..spice.pool import Failure, Job

WIDTH        = models.SWEEP_WIDTH   # um
LENGTH       = sizing.LENGTH        # um
FREQUENCY    = 1e6
LINEAR_DRAIN = 0.05                 # V_DS of the transfer sweep
DC_STEPS     = 180
DRAIN_POINTS = 37                   # AC points of the drain junction sweep
SLACK        = 1e-6                 # V, window ends against ngspice's stepped sweep values

# model, tag, sign of the terminal voltages
DEVICES = list(zip(models.SWEEP_DEVICES, ("nfet", "pfet", "pfet_hvt"), (1, -1, -1)))
TERMINALS = ("d", "g", "s", "b")


class DeviceError(RuntimeError):
    pass


@dataclass
class Device:
    i_dsat: float                   # A/um
    lam: float                      # 1/V
    vt: float                       # V
    k_prime: float                  # A/V^2/um
    c_gdo: float                    # F/um
    c_gso: float                    # F/um
    c_ox: float                     # F/um^2
    c_db: float                     # F/um


@dataclass
class DeviceOutcome:
    devices: dict = field(default_factory=dict)
    failure: str = ""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def node(terminal, tag):
    return f"{terminal}_{tag}"


def source(terminal, tag):
    return f"V{terminal}_{tag}"


def control_block(model, tag, sign, vdd):
    full = spice.number(sign * vdd)
    step = spice.number(sign * vdd / DC_STEPS)
    drain, gate = source("d", tag), source("g", tag)
    reads = f"i({gate}) i({drain}) i({source('s', tag)})"
    lines = [
        f"* {model}",
        f"alter @{gate}[dc] = {full}",
        f"dc {drain} 0 {full} {step}",
        f"write {tag}_output.raw v({node('d', tag)}) i({drain})",
        f"alter @{drain}[dc] = {spice.number(sign * LINEAR_DRAIN)}",
        f"dc {gate} 0 {full} {step}",
        f"write {tag}_transfer.raw v({node('g', tag)}) i({drain})",
        f"alter @{drain}[dc] = {full}",
        f"alter @{gate}[dc] = {full}",
        "op",
        f"write {tag}_op.raw i({drain})",
        "",
        "* gate capacitances, off and on",
        f"alter @{drain}[dc] = 0",
        f"alter @{gate}[dc] = 0",
        f"alter @{gate}[acmag] = 1",
        f"ac lin 1 {spice.number(FREQUENCY)} {spice.number(FREQUENCY)}",
        f"write {tag}_cutoff.raw {reads}",
        f"echo WP_AC {tag} cutoff",
        f"alter @{gate}[dc] = {full}",
        f"ac lin 1 {spice.number(FREQUENCY)} {spice.number(FREQUENCY)}",
        f"write {tag}_on.raw {reads}",
        f"echo WP_AC {tag} on",
        f"alter @{gate}[dc] = 0",
        f"alter @{gate}[acmag] = 0",
        "",
        "* drain junction over the swing",
        # each AC point is a plot of its own, so its values are carried to the const plot
        # through strings, as ngspice cannot index a vector of another plot
        f"alter @{drain}[acmag] = 1",
        "setplot const",
        f"let {tag}_bias = vector({DRAIN_POINTS}) * 0",
        f"let {tag}_drain = vector({DRAIN_POINTS}) * 0",
        f"let {tag}_gate = vector({DRAIN_POINTS}) * 0",
        "let slot = 0",
        f"while slot < {DRAIN_POINTS}",
        f"  let level = slot * {spice.number(vdd)} / {DRAIN_POINTS - 1}",
        f"  let applied = {sign} * level",
        f"  alter @{drain}[dc] = $&applied",
        f"  ac lin 1 {spice.number(FREQUENCY)} {spice.number(FREQUENCY)}",
        f"  let into_drain = -imag(i({drain})) / (2 * pi * {spice.number(FREQUENCY)})",
        f"  let from_gate = imag(i({gate})) / (2 * pi * {spice.number(FREQUENCY)})",
        f"  echo WP_AC {tag} $&slot $&level $&into_drain $&from_gate",
        '  set found_drain = "$&into_drain"',
        '  set found_gate = "$&from_gate"',
        "  setplot const",
        "  destroy all",
        f"  let {tag}_bias[slot] = level",
        f"  let {tag}_drain[slot] = $found_drain",
        f"  let {tag}_gate[slot] = $found_gate",
        "  let slot = slot + 1",
        "end",
        "setplot new",
        f"let bias = const.{tag}_bias",
        f"let drain = const.{tag}_drain",
        f"let gate = const.{tag}_gate",
        "setscale bias",
        f"write {tag}_drain.raw bias drain gate",
        "setplot const",
        "destroy all",
        f"alter @{drain}[acmag] = 0",
        f"alter @{drain}[dc] = 0",
        f"echo WP_STATE {tag}",
        "",
    ]
    return "\n".join(lines)


RAW_FILES = ("output", "transfer", "op", "cutoff", "on", "drain")


def deck(corner, header, kit):
    vdd = header.voltage
    instances, sources, runs, outputs = [], [], [], []
    for model, tag, sign in DEVICES:
        drain, gate, source_node, bulk = (node(terminal, tag) for terminal in TERMINALS)
        instances.append(sizing.device_line(tag, drain, gate, source_node, bulk, model, WIDTH))
        sources += [f"{source(terminal, tag)} {node(terminal, tag)} 0 dc 0 ac 0" for terminal in TERMINALS]
        runs.append(control_block(model, tag, sign, vdd))
        outputs += [f"{tag}_{name}.raw" for name in RAW_FILES]
    text = spice.render(
        "devices.sp", corner=corner.name,
        **models.of(kit, corner).fields(), temp=spice.number(header.temperature),
        instances="\n".join(instances), sources="\n".join(sources), runs="\n".join(runs))
    return Job(f"devices {corner.name}", text, outputs, ac_points=len(DEVICES) * (DRAIN_POINTS + 2), states=len(DEVICES),
               models=models.of(kit, corner))


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def saturation_line(vds, ids, vdd):
    """(intercept, lambda) of a least-squares line through I_D over V_DS from VDD/2 to VDD."""
    vds, ids = np.asarray(vds, float), np.asarray(ids, float)
    inside = (vds >= vdd / 2 - SLACK) & (vds <= vdd + SLACK)
    if inside.sum() < 3:
        raise DeviceError(f"{inside.sum()} points lie in the saturation window {vdd / 2:g} V to {vdd:g} V, fewer than three")
    slope, intercept = np.polyfit(vds[inside], ids[inside], 1)
    if intercept <= 0:
        raise DeviceError(f"the saturation line has a non-positive intercept ({intercept:.4g} A)")
    return float(intercept), float(slope / intercept)


def threshold(vgs, ids):
    """V_t where the tangent at the largest gm meets I_D = 0."""
    vgs, ids = np.asarray(vgs, float), np.asarray(ids, float)
    if len(vgs) < 3:
        raise DeviceError(f"the transfer sweep has {len(vgs)} points, fewer than three")
    if np.any(np.diff(vgs) <= 0):
        raise DeviceError("the transfer sweep does not rise steadily in V_GS")
    gm = np.gradient(ids, vgs)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0:
        raise DeviceError("the transfer sweep has no positive gm")
    return float(vgs[peak] - ids[peak] / gm[peak])


def charge_over_swing(bias, c, vdd):
    """(1 / VDD) x integral of C(V) dV from 0 to VDD, by the trapezoid rule."""
    bias, c = np.asarray(bias, float), np.asarray(c, float)
    order = np.argsort(bias)
    bias, c = bias[order], c[order]
    if len(bias) < 2 or abs(bias[0]) > SLACK or abs(bias[-1] - vdd) > SLACK:
        raise DeviceError(f"the bias sweep does not span 0 to {vdd:g} V")
    return float(np.trapezoid(c, bias)) / vdd


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def vector(vectors, model, tag, raw, name, size=None):
    file = f"{tag}_{raw}.raw"
    try:
        values = np.asarray(vectors[file][name])
    except KeyError:
        raise DeviceError(f"{model}: no vector {name} in {file}") from None
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise DeviceError(f"{model}: vector {name} in {file} is garbled")
    if size is not None and len(values) != size:
        raise DeviceError(f"{model}: vector {name} in {file} has {len(values)} points, not {size}")
    return values


def measure(vectors, model, tag, sign, vdd):
    omega = 2 * np.pi * FREQUENCY

    def get(raw, name, size=None):
        return vector(vectors, model, tag, raw, name, size)

    def coupled(raw, terminal):
        return float(np.imag(get(raw, f"i(v{terminal}_{tag})", 1)[0])) / omega

    # currents
    drain_current = f"i(vd_{tag})"
    vds = sign * np.real(get("output", f"v(d_{tag})"))
    ids = -sign * np.real(get("output", drain_current, len(vds)))
    vgs = sign * np.real(get("transfer", f"v(g_{tag})"))
    linear = -sign * np.real(get("transfer", drain_current, len(vgs)))
    try:
        intercept, lam = saturation_line(vds, ids, vdd)
        vt = threshold(vgs, linear)
    except DeviceError as error:
        raise DeviceError(f"{model}: {error}") from None
    if vt >= vdd:
        raise DeviceError(f"{model}: V_t of {vt:.3f} V is not below VDD")

    # capacitances
    c_gdo = coupled("cutoff", "d")
    c_gso = coupled("cutoff", "s")
    c_gg = -float(np.imag(get("on", f"i(vg_{tag})", 1)[0])) / omega
    bias = np.real(get("drain", "bias"))
    into_drain = np.real(get("drain", "drain", len(bias)))
    from_gate = np.real(get("drain", "gate", len(bias)))
    try:
        junction = charge_over_swing(bias, into_drain, vdd) - charge_over_swing(bias, from_gate, vdd)
    except DeviceError as error:
        raise DeviceError(f"{model}: drain sweep: {error}") from None

    return Device(i_dsat=intercept / WIDTH, lam=lam, vt=vt, k_prime=2 * intercept / WIDTH / (vdd - vt) ** 2,
                  c_gdo=c_gdo / WIDTH, c_gso=c_gso / WIDTH,
                  c_ox=(c_gg - c_gso - c_gdo) / (WIDTH * LENGTH), c_db=junction / WIDTH)


def extract(vectors, vdd):
    return {model: measure(vectors, model, tag, sign, vdd) for model, tag, sign in DEVICES}


def characterise(corner, header, kit, pool):
    job = deck(corner, header, kit)
    outcome = pool.run([job])[0]
    if isinstance(outcome, Failure):
        return DeviceOutcome(failure=outcome.reason)
    try:
        return DeviceOutcome(extract(outcome.vectors, header.voltage))
    except DeviceError as error:
        return DeviceOutcome(failure=f"{error} (deck {job.key()[:12]})")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def markdown(devices, corner, command, commit):
    lines = [
        f"# Devices at {corner}", "",
        f"Made by `{command}` at commit {commit}. Each device is W = {WIDTH:g} um and L = {LENGTH:g} um with contacted "
        f"diffusion on both sides (AD = AS = W x {sizing.DIFFUSION} um, PD = PS = 2 (W + {sizing.DIFFUSION} um)), "
        "as the own cells use it. PMOS values are magnitudes.", "",
        "## 1. Parameters", "",
        "The parameters of the three devices are listed in the table below.", "",
        "| device | I_DSAT (uA/um) | lambda (1/V) | V_t (V) | k' (uA/V^2/um) | C_GDO (fF/um) | C_GSO (fF/um) "
        "| C_ox (fF/um^2) | C_DB (fF/um) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, value in devices.items():
        lines.append(f"| {name} | {value.i_dsat * 1e6:.1f} | {value.lam:.3f} | {value.vt:.3f} | {value.k_prime * 1e6:.1f} "
                     f"| {value.c_gdo * 1e15:.3f} | {value.c_gso * 1e15:.3f} | {value.c_ox * 1e15:.3f} | {value.c_db * 1e15:.3f} |")
    lines += [
        "", "## 2. Method", "",
        "The measurements and their definitions are given in the table below.", "",
        "| parameter | sweep | definition |",
        "|---|---|---|",
        "| I_DSAT | I_D against V_DS at V_GS = VDD | intercept of a least-squares line over V_DS from VDD/2 to VDD |",
        "| lambda | the same line | slope over intercept |",
        f"| V_t | I_D against V_GS at V_DS = {LINEAR_DRAIN * 1e3:g} mV | tangent at the largest gm, taken to I_D = 0 |",
        "| k' | I_DSAT and V_t | 2 I_DSAT / (VDD - V_t)^2 |",
        "| C_GDO, C_GSO | AC on the gate at V_GS = V_DS = 0 | drain and source currents |",
        "| C_ox | AC on the gate at V_GS = VDD, V_DS = 0 | (C_gg - C_GSO - C_GDO) / (W L) |",
        "| C_DB | AC on the drain, V_DB from 0 to VDD, V_GS = 0 | charge over the swing, less the gate-drain part |",
        "",
        f"Capacitances are taken at {FREQUENCY / 1e6:g} MHz as C = Im(i) / (2 pi f). V_t is taken at the low drain bias "
        "without a correction for it.",
        "",
    ]
    return "\n".join(lines)
