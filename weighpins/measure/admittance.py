# ----------------------------------------------------------------------------
# admittance.py : pin capacitance by AC admittance over the bias
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..cells import logic
from ..spice import models, ngspice as spice
from ..spice.pool import Job, finished
from ..spice.stimulus import StimulusError, entries, ramp_time, schedule_of, source_name, supply_lines, waveforms

FREQUENCY = 1e6
BASE_POINTS = 73
HALVINGS = 4
BEND = 0.10                         # neighbours that differ more than this are split
STRIDE = 2 ** HALVINGS
SLOTS = (BASE_POINTS - 1) * STRIDE
STEP_EDGE = 1e-10                   # transient step between neighbouring points of a cell with storage
STEP_SETTLE = 5e-9
PART_POINTS = 1500                  # planned AC points a deck, so that no deck nears its kill ceiling


class AdmittanceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def internal_nodes(cell):
    """Nodes of the subcircuit that are not ports, in order of appearance."""
    found = []
    for line in cell.subckt.splitlines()[1:]:
        words = line.split()
        if not words or words[0][0].upper() not in "XMRCD" or line.lstrip().startswith("*"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].upper() in "XM":
            nodes = nodes[:-1]
        elif words[0][0].upper() in "RC":
            nodes = nodes[:2]
        for node in nodes:
            if node not in cell.ports and node not in found and node != "0":
                found.append(node)
    return found


def setup_lines(cell, entry, levels, vdd, settings):
    lines = []
    for pin in cell.inputs:
        if pin != entry.pin:
            lines.append(f"alter @{source_name(pin)}[dc] = {spice.number(vdd * levels[pin])}")
        lines.append(f"alter @{source_name(pin)}[acmag] = {1 if pin == entry.pin else 0}")
    for pin in cell.outputs:
        lines.append(f"alter CL{pin} {spice.number(0 if pin == entry.pin else settings.output_load)}")
    for pin in cell.logic.three_state:
        lines.append(f"alter R{pin} {'1e-3' if pin == entry.pin else '1e12'}")
        lines.append(f"alter @{source_name(pin)}[acmag] = {1 if pin == entry.pin else 0}")
        if pin != entry.pin:
            lines.append(f"alter @{source_name(pin)}[dc] = 0")
    return lines


def indent(lines, depth):
    return "\n".join(" " * depth + line for line in lines)


def state_block(cell, entry, tag, vdd, settings, header, nodes):
    levels = entry.state.level_map()
    setup = setup_lines(cell, entry, levels, vdd, settings)
    load, check = [], []
    if cell.logic.storage is not None:
        ramp = ramp_time(settings, header)
        schedule = schedule_of(cell, entry, settings, ramp)
        lead = schedule.start
        others, lead_in = waveforms(cell, entry, settings, ramp, vdd)
        # the loaded state, after the pin's preconditioning pulse, seeds the point at 0 V
        shapes = {**others, entry.pin: lead_in + schedule.pulse_points(vdd)}
        for pin, points in shapes.items():
            load.append(f"alter @{source_name(pin)}[pwl] = {spice.pwl(points)}")
            load.append(f"alter @{source_name(pin)}[dc] = {spice.number(points[0][1])}")
        load.append(f"tran {spice.number(settings.step)} {spice.number(lead)}")
        load.append(f"echo WP_TRAN {tag} load")
        for number, node in enumerate(nodes):
            load.append(f"meas tran seed_{number} find v(xcell.{node}) at={spice.number(lead)}")
            load.append(f'set seed_{number} = "$&seed_{number}"')
        load += ["setplot const", "destroy all"]
        load += [f"let held_{number} = vector({SLOTS + 1}) * 0" for number in range(len(nodes))]
        load += [f"let shown_{number} = vector({SLOTS + 1}) * 0" for number in range(len(cell.outputs))]
        source = source_name(entry.pin)
        reseed = [f"alterparam seed_{number} = $seed_{number}" for number in range(len(nodes))]
        reseed += ["reset", "setplot const", *setup, f"alter @{source}[dc] = $&bias"]
        from_below = [f"let seed_{number} = held_{number}[below]" for number in range(len(nodes))]
        from_below += [f'set seed_{number} = "$&seed_{number}"' for number in range(len(nodes))]
        outputs = [f'set shown_{number} = "$&v({pin})"' for number, pin in enumerate(cell.outputs)]
        outputs += [f'set kept_{number} = "$&v(xcell.{node})"' for number, node in enumerate(nodes)]
        # each point is seeded from its lower neighbour; where an output jumps, the point is reached again by a
        # transient step from that neighbour, because Newton's jump across a fold can flip the stored state
        check += ["let moved = 0", "if slot > 0", "  let below = slot - 1", "  while filled[below] < 0.5",
                  "    let below = below - 1", "  end", *["  " + line for line in from_below]]
        check += ["end", *reseed, "op", *outputs, "setplot const", "if slot > 0"]
        for number in range(len(cell.outputs)):
            check += [f"  if abs($shown_{number} - shown_{number}[below]) > {spice.number(vdd / 2)}", "    let moved = 1", "  end"]
        check += ["end", "if moved > 0.5", *["  " + line for line in from_below + reseed]]
        held_levels = [f"  alter @{source_name(pin)}[pwl] = {spice.pwl([(0, vdd * levels[pin]), (1, vdd * levels[pin])])}"
                       for pin in cell.inputs if pin != entry.pin]
        check += [*held_levels, f"  let start = below * {spice.number(vdd)} / {SLOTS}",
                  f"  alter @{source}[pwl] = [ 0 $&start {spice.number(STEP_EDGE)} $&start {spice.number(2 * STEP_EDGE)} $&bias ]",
                  f"  tran {spice.number(settings.step)} {spice.number(STEP_SETTLE)}", f"  echo WP_TRAN {tag} step"]
        for number, node in enumerate(nodes):
            check += [f"  let last = v(xcell.{node})[length(time) - 1]", f'  set seed_{number} = "$&last"']
        check += ["  setplot const", *["  " + line for line in reseed], "  op", *["  " + line for line in outputs], "  setplot const", "end"]
        check += [f"echo WP_OP {tag} $&slot $&moved " + " ".join(f"$shown_{number}" for number in range(len(cell.outputs)))]
        check += ["destroy all"] + [f"let held_{number}[slot] = $kept_{number}" for number in range(len(nodes))]
        check += [f"let shown_{number}[slot] = $shown_{number}" for number in range(len(cell.outputs))]
    return spice.render(
        "pincap_ac_state.sp", tag=tag, pin=entry.pin, state=entry.state.label(), load="\n".join(load),
        setup="\n".join(setup), slots=SLOTS, stride=STRIDE, rounds=HALVINGS, vdd=spice.number(vdd),
        source=source_name(entry.pin), check=indent(check, 6),
        frequency=spice.number(FREQUENCY), bend=spice.number(BEND))


def deck(cell, corner, header, kit, settings, chosen, label="pincap ac"):
    vdd = header.voltage
    tristate = [pin for pin in cell.outputs if pin in cell.logic.three_state]
    sources, loads, nodesets = [], [], []
    for pin in cell.inputs:
        sources.append(f"{source_name(pin)} {pin} 0 dc 0 ac 0 pwl(0 0 1 0)")
    for pin in tristate:
        sources.append(f"{source_name(pin)} {pin}_drive 0 dc 0 ac 0 pwl(0 0 1 0)")
        sources.append(f"R{pin} {pin}_drive {pin} 1e12")
    for pin in cell.outputs:
        loads.append(f"CL{pin} {pin} 0 {spice.number(settings.output_load)}")
    supplies = supply_lines(cell, vdd)
    nodes = internal_nodes(cell) if cell.logic.storage is not None else []
    for number, node in enumerate(nodes):
        nodesets += [f".param seed_{number}=0", f".nodeset v(xcell.{node})={{seed_{number}}}"]
    states = [state_block(cell, entry, entry.tag(number), vdd, settings, header, nodes) for number, entry in enumerate(chosen)]
    text = spice.render(
        "pincap_ac.sp", cell=cell.name, corner=corner.name,
        **models.of(kit, corner).fields(), temp=spice.number(header.temperature),
        subckt=cell.subckt.strip(), supplies="\n".join(supplies), sources="\n".join(sources),
        loads="\n".join(loads), ports=" ".join(cell.ports), nodesets="\n".join(nodesets), states="\n".join(states))
    transients = len(chosen) if cell.logic.storage is not None else 0
    return Job(f"{cell.name} {label}", text, [], transients, ac_points=BASE_POINTS * len(chosen), states=len(chosen),
               models=models.of(kit, corner))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------



def integrate(bias, values, vdd):
    """C_ac = (1 / VDD) x integral of C(V) dV, by the trapezoid rule over 0 to VDD."""
    bias, values = np.asarray(bias, float), np.asarray(values, float)
    order = np.argsort(bias)
    bias, values = bias[order], values[order]
    if len(bias) < 2 or abs(bias[0]) > 1e-9 or abs(bias[-1] - vdd) > 1e-6 * vdd:
        raise AdmittanceError(f"the sweep does not span 0 to {vdd:g} V")
    return float(np.trapezoid(values, bias)) / vdd


def expected_outputs(cell, entry, high):
    """Output levels that the stored state gives with the pin low or high."""
    levels = entry.state.level_map()
    storage = cell.logic.storage
    stored = levels[storage.state]
    if high and entry.pin in cell.logic.clocks:
        stored = storage.next_state.value({**levels, entry.pin: 1, storage.inverse: 1 - stored})
    return cell.logic.output_levels({**levels, entry.pin: int(high), storage.state: stored, storage.inverse: 1 - stored})


def check_states(cell, entry, checked, count, vdd, what):
    """The stored state at each operating point: the loaded one at 0 V, the expected one at VDD, one change between."""
    if len(checked) != count:
        raise AdmittanceError(f"{what}: {len(checked)} operating points were checked for {count} AC points")
    low, high = expected_outputs(cell, entry, False), expected_outputs(cell, entry, True)

    def agrees(wanted, volts):
        return all(wanted[pin] == "z" or abs(value - vdd * wanted[pin]) <= 0.1 * vdd for pin, value in zip(cell.outputs, volts))

    def shown(volts):
        return ", ".join(f"{pin} = {value:.3f} V" for pin, value in zip(cell.outputs, volts))

    ordered = sorted(checked)
    if ordered[0][0] != 0 or not agrees(low, ordered[0][1]):
        raise AdmittanceError(f"{what}: at 0 V the operating point has {shown(ordered[0][1])}, not the loaded state")
    if ordered[-1][0] != SLOTS or not agrees(high, ordered[-1][1]):
        raise AdmittanceError(f"{what}: at {vdd:g} V the operating point has {shown(ordered[-1][1])}, not the state after the edge")
    phase = "low"
    for slot, volts in ordered:
        if phase == "low" and agrees(low, volts):
            continue
        if agrees(high, volts):
            phase = "high"
            continue
        raise AdmittanceError(f"{what}: at {slot * vdd / SLOTS:.4g} V the operating point has {shown(volts)}, which is "
                              f"neither the loaded state nor, after it, the state after the edge")


@dataclass
class Sweep:
    pin: str
    state: logic.SideState
    bias: list
    values: list
    capacitance: float


def parse_float(text, what):
    try:
        return float(text)
    except ValueError:
        raise AdmittanceError(f"{what}: cannot read {text!r}") from None


def measure(cell, chosen, log, vdd):
    """A Sweep for each entry. Fails on a missing point or a stored state that left its expectation."""
    points, states = {}, {}
    for tag, words in spice.markers(log, "WP_AC"):
        if len(words) != 3:
            raise AdmittanceError(f"{cell.name} {tag}: cannot read the AC point {' '.join(words)!r}")
        points.setdefault(tag, []).append((parse_float(words[1], f"{cell.name} {tag}"),
                                           parse_float(words[2], f"{cell.name} {tag}")))
    for tag, words in spice.markers(log, "WP_OP"):
        if len(words) < 2:
            raise AdmittanceError(f"{cell.name} {tag}: cannot read the stored state {' '.join(words)!r}")
        slot = int(round(parse_float(words[0], f"{cell.name} {tag}")))
        states.setdefault(tag, []).append((slot, [parse_float(word, cell.name) for word in words[2:]]))
    sweeps = []
    for number, entry in enumerate(chosen):
        tag = entry.tag(number)
        what = f"{cell.name} {entry.pin} with {entry.state.label()}"
        found = points.get(tag, [])
        if len(found) < BASE_POINTS:
            raise AdmittanceError(f"{what}: {len(found)} of at least {BASE_POINTS} AC points were written")
        if cell.logic.storage is not None:
            check_states(cell, entry, states.get(tag, []), len(found), vdd, what)
        bias, values = zip(*sorted(found))
        if not np.all(np.isfinite(values)):
            raise AdmittanceError(f"{what}: an AC value is not a number")
        sweeps.append(Sweep(entry.pin, entry.state, list(bias), list(values), integrate(bias, values, vdd)))
    return sweeps


# ----------------------------------------------------------------------------
# Whole cells
# ----------------------------------------------------------------------------

@dataclass
class AcOutcome:
    cell: object
    sweeps: list = field(default_factory=list)
    failure: str = ""
    partial: bool = False           # only the side states that give the written values were swept

    def of(self, pin, state):
        for sweep in self.sweeps:
            if sweep.pin == pin and sweep.state == state:
                return sweep
        return None


def parts(chosen, limit=None):
    """The entries cut into runs of at most `limit` planned AC points, in order."""
    size = max(1, (limit or PART_POINTS) // BASE_POINTS)
    return [chosen[at:at + size] for at in range(0, len(chosen), size)]


def characterise(cells, corner, header, kit, settings, pool, only=None):
    """C_ac of every side state, or, where `only` maps a cell to its (pin, side state) pairs, of those alone."""
    outcomes, jobs, owners = {}, [], []
    for cell in cells:
        outcomes[cell.name] = AcOutcome(cell, partial=only is not None)
        try:
            chosen = entries(cell, settings)
            if only is not None:
                wanted = set(only.get(cell.name, ()))
                chosen = [entry for entry in chosen if (entry.pin, entry.state) in wanted]
            cut = parts(chosen)
            for number, part in enumerate(cut):
                label = "pincap ac" + (f" part {number + 1} of {len(cut)}" if len(cut) > 1 else "")
                jobs.append(deck(cell, corner, header, kit, settings, part, label))
                owners.append((cell, part))
        except (logic.LogicError, StimulusError) as error:
            outcomes[cell.name].failure = str(error)
    for (cell, part), outcome, result in finished(owners, pool.run(jobs), lambda owner: outcomes[owner[0].name]):
        try:
            outcome.sweeps += measure(cell, part, result.log, header.voltage)
        except AdmittanceError as error:
            outcome.failure = result.tagged(error)
    return outcomes


def ratio(ac_value, capacitance):
    """|C_ac - capacitance| / max(0.05 x capacitance, 0.1 fF)."""
    return abs(ac_value - capacitance) / max(0.05 * abs(capacitance), 0.1e-15)


# ----------------------------------------------------------------------------
# Agreement with the transient method
# ----------------------------------------------------------------------------

@dataclass
class Agreement:
    cell: str
    pin: str
    state: logic.SideState
    settled: float
    ac_value: float
    written: bool                   # the side state that gives the written capacitance

    @property
    def ratio(self):
        return ratio(self.ac_value, self.settled)


def agreements(transient, alternating):
    """Every side state of every pin, with the AC value beside the settled one. A missing AC state fails."""
    found = []
    for name, outcome in transient.items():
        for pin, value in outcome.pins.items():
            for state in value.states:
                sweep = alternating.of(pin, state.state)
                written = state.state == value.capacitance_state
                if sweep is None and alternating.partial and not written:
                    continue
                if sweep is None:
                    raise AdmittanceError(f"{name} {pin} with {state.state.label()}: no AC sweep")
                found.append(Agreement(name, pin, state.state, state.settled, sweep.capacitance, written))
    return found


def worst(found):
    """The written state with the largest ratio; the first of equals."""
    written = [item for item in found if item.written]
    if not written:
        raise AdmittanceError("no written pin to compare")
    best = written[0]
    for item in written[1:]:
        if item.ratio > best.ratio:
            best = item
    return best
