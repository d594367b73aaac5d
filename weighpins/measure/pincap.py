# ----------------------------------------------------------------------------
# pincap.py : input pin capacitance by charge integration
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..cells import logic
from ..spice import models, ngspice as spice
from ..spice.pool import Job, finished
from ..spice.stimulus import (Entry, StimulusError, check_class, check_loaded, entries, ramp_time, schedule_of,
                              source_name, supply_lines, supply_source, waveforms)


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

SUPPLY_CURRENTS = ("VPWR", "VGND")
PART_TRANSIENTS = 16                # side states a deck, so that no deck nears its kill ceiling


def deck(cell, corner, header, kit, settings, chosen, label="pincap"):
    vdd = header.voltage
    ramp = ramp_time(settings, header)
    tristate = [pin for pin in cell.outputs if pin in cell.logic.three_state]
    sources, loads = [], []
    for pin in cell.inputs:
        sources.append(f"{source_name(pin)} {pin} 0 pwl(0 0 1 0)")
    for pin in tristate:
        sources.append(f"{source_name(pin)} {pin}_drive 0 pwl(0 0 1 0)")
        sources.append(f"R{pin} {pin}_drive {pin} 1e12")
    for pin in cell.outputs:
        loads.append(f"CL{pin} {pin} 0 {spice.number(settings.output_load)}")
    # each supply source takes its port's name, so that i(VPWR) reads as in the design
    supplies = supply_lines(cell, vdd)
    runs, outputs, transients = [], [], 0
    for number, entry in enumerate(chosen):
        tag = entry.tag(number)
        schedule = schedule_of(cell, entry, settings, ramp)
        levels = entry.state.level_map()
        setup = []
        for pin in cell.inputs:
            if pin != entry.pin:
                level = vdd * levels[pin]
                setup.append(f"alter @{source_name(pin)}[pwl] = {spice.pwl([(0, level), (1, level)])}")
        for pin in cell.outputs:
            load = 0 if pin == entry.pin else settings.output_load
            setup.append(f"alter CL{pin} {spice.number(load)}")
        for pin in tristate:
            setup.append(f"alter R{pin} {'1e-3' if pin == entry.pin else '1e12'}")
            if pin != entry.pin:
                setup.append(f"alter @{source_name(pin)}[pwl] = {spice.pwl([(0, 0), (1, 0)])}")
        others, lead_in = waveforms(cell, entry, settings, ramp, vdd)
        sequence = [f"alter @{source_name(pin)}[pwl] = {spice.pwl(points)}" for pin, points in others.items()]
        edges = lead_in + schedule.edges(vdd)[1:] if lead_in else schedule.edges(vdd)
        currents = " ".join([f"i({source_name(entry.pin)})"] + [f"i({supply_source(port)})" for port in SUPPLY_CURRENTS if port in cell.supplies])
        runs.append(spice.render(
            "pincap_run.sp", tag=tag, pin=entry.pin, state=entry.state.label(), setup="\n".join(setup),
            sequence="\n".join(sequence), source=source_name(entry.pin), high=spice.pwl([(0, vdd), (1, vdd)]),
            low=spice.pwl([(0, 0), (1, 0)]), edges=spice.pwl(edges), step=spice.number(settings.step),
            stop=spice.number(schedule.stop), node=entry.pin,
            watched=" ".join(f"v({pin})" for pin in cell.outputs if pin != entry.pin), currents=currents))
        outputs += [f"{tag}_high.raw", f"{tag}_low.raw", f"{tag}_tran.raw"]
        transients += 1
    text = spice.render(
        "pincap_tran.sp", cell=cell.name, corner=corner.name,
        **models.of(kit, corner).fields(), temp=spice.number(header.temperature),
        subckt=cell.subckt.strip(), supplies="\n".join(supplies), sources="\n".join(sources),
        loads="\n".join(loads), ports=" ".join(cell.ports), runs="\n".join(runs))
    return Job(f"{cell.name} {label}", text, outputs, transients, states=len(chosen), models=models.of(kit, corner))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def charge(time, current, settled, start, end):
    """Charge into the pin over [start, end], with the settled current taken off: Q = -integral (i - i_DC) dt."""
    slack = 1e-6 * (time[-1] - time[0])
    if end <= start or start < time[0] - slack or end > time[-1] + slack:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current) - settled
    return -float(np.trapezoid(values, points))


def residual_share(time, current, settled, edge, hold_end):
    """|i - i_DC| at the end of the hold, as a share of the edge's peak |i - i_DC|."""
    inside = (time >= edge[0]) & (time <= edge[1])
    if not inside.any():
        raise MeasureError("no time point inside the edge")
    peak = float(np.max(np.abs(current[inside] - settled)))
    if peak <= 0:
        raise MeasureError("no current flowed during the edge")
    end = float(np.interp(hold_end, time, current))
    return abs(end - settled) / peak



@dataclass
class StateValue:
    pin: str
    state: logic.SideState
    hold: float
    rise_settled: float
    fall_settled: float
    rise_edge: float
    fall_edge: float
    residual: float                 # worse of the two holds, share of the peak
    first: dict = None              # the same four values on the preconditioning pulse, when there is one
    windows: dict = None            # window name -> (rise, fall), from window_shares

    @property
    def settled(self):
        return max(self.rise_settled, self.fall_settled)


def window_shares(lower, upper):
    """Parts of the ramp, as shares of the swing, over which the edge capacitances are taken."""
    return {"edge": (0.0, 1.0), "half": (0.0, 0.5), "slew": (lower, upper)}


def measure_entry(entry, vectors, tag, vdd, schedule, shares):
    """Settled, edge and window values of one side state. `shares` are the windows' parts of the ramp."""
    pin_current = f"i({source_name(entry.pin).lower()})"
    what = f"{entry.pin} with {entry.state.label()}"

    def vector(name):
        tran = vectors[f"{tag}_tran.raw"]
        high = float(vectors[f"{tag}_high.raw"][name][0])
        low = float(vectors[f"{tag}_low.raw"][name][0])
        if not (np.isfinite(high) and np.isfinite(low)):
            raise MeasureError(f"{what}: the operating-point current {name} is not a number")
        if not np.all(np.isfinite(tran[name])):
            raise MeasureError(f"{what}: the transient vectors are garbled")
        return tran[name], high, low

    try:
        time = vectors[f"{tag}_tran.raw"]["time"]
        if len(time) < 10 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
            raise MeasureError(f"{what}: the transient vectors are garbled")
        current, high, low = vector(pin_current)
    except KeyError as error:
        raise MeasureError(f"{what}: no vector {error} in the results") from None
    residual = max(residual_share(time, current, high, schedule.rise, schedule.rise_hold_end),
                   residual_share(time, current, low, schedule.fall, schedule.stop))

    def values(edges):
        return {"rise_settled": charge(time, current, high, edges.rise[0], edges.rise_hold_end) / vdd,
                "fall_settled": -charge(time, current, low, edges.fall[0], edges.stop) / vdd,
                "rise_edge": charge(time, current, high, *edges.rise) / vdd,
                "fall_edge": -charge(time, current, low, *edges.fall) / vdd}

    def windows(edges):
        """(rise, fall) of each window: the charge while the pin crosses that part of the swing, over its voltage."""
        found = {}
        for window, (lower, upper) in shares.items():
            if not 0 <= lower < upper <= 1:
                raise MeasureError(f"{what}: window {window} runs from {lower:g} to {upper:g} of the swing")
            rise = charge(time, current, high, edges.rise[0] + lower * edges.ramp, edges.rise[0] + upper * edges.ramp)
            fall = -charge(time, current, low, edges.fall[0] + lower * edges.ramp, edges.fall[0] + upper * edges.ramp)
            found[window] = (rise / (vdd * (upper - lower)), fall / (vdd * (upper - lower)))
        return found

    first = values(schedule.first()) if schedule.pulse else None
    return StateValue(entry.pin, entry.state, entry.hold, **values(schedule), residual=residual, first=first,
                      windows=windows(schedule))


@dataclass
class PinValue:
    cell: str
    pin: str
    pin_class: str
    states: list
    capacitance: float
    rise_capacitance: float = None
    fall_capacitance: float = None
    capacitance_state: logic.SideState = None
    miller: float = None
    miller_note: str = ""
    windows: dict = field(default_factory=dict)     # window name -> (largest rise, largest fall) over the states


def largest(values, key):
    """The item with the largest key; the first of equals."""
    best = None
    for value in values:
        if best is None or key(value) > key(best):
            best = value
    if best is None:
        raise MeasureError("no value to choose from")
    return best


def pin_value(cell, pin, states, window):
    """The written values of a pin: the largest settled value, and the largest of the named window on each edge."""
    if not states:
        raise MeasureError(f"{cell.name} {pin}: no side state was measured")
    top = largest(states, lambda value: value.settled)
    result = PinValue(cell.name, pin, cell.classes[pin], states, top.settled, capacitance_state=top.state)
    if pin in cell.inputs:
        for name in dict.fromkeys(name for value in states for name in value.windows or {}):
            if any(name not in (value.windows or {}) for value in states):
                raise MeasureError(f"{cell.name} {pin}: window {name} is missing from a side state")
            result.windows[name] = (largest(states, lambda value: value.windows[name][0]).windows[name][0],
                                    largest(states, lambda value: value.windows[name][1]).windows[name][1])
        if window not in result.windows:
            raise MeasureError(f"{cell.name} {pin}: no capacitance window named {window!r} was measured")
        result.rise_capacitance, result.fall_capacitance = result.windows[window]
    switching = [value for value in states if value.state.kind == "switching"]
    held = [value for value in states if value.state.kind == "held"]
    if switching and held:
        result.miller = largest(switching, lambda value: value.settled).settled - largest(held, lambda value: value.settled).settled
    elif not switching:
        result.miller_note = "no switching side state, so no Miller part"
    else:
        result.miller_note = "not separable by side state: every side state switches an output"
    return result


# ----------------------------------------------------------------------------
# Whole cells
# ----------------------------------------------------------------------------

@dataclass
class CellOutcome:
    cell: object
    pins: dict = field(default_factory=dict)
    failure: str = ""


def characterise(cells, corner, header, kit, settings, pool):
    """Pin capacitance of every cell, doubling the hold of unsettled states at most settings.hold_doublings times."""
    vdd, ramp = header.voltage, ramp_time(settings, header)
    shares = window_shares(*header.slew_thresholds)
    outcomes = {cell.name: CellOutcome(cell) for cell in cells}
    pending = {}
    for cell in cells:
        try:
            pending[cell.name] = entries(cell, settings)
        except (logic.LogicError, MeasureError, StimulusError) as error:
            outcomes[cell.name].failure = str(error)
    values = {name: [] for name in pending}
    for doubling in range(settings.hold_doublings + 1):
        jobs, owners = [], []
        for cell in cells:
            if not pending.get(cell.name) or outcomes[cell.name].failure:
                continue
            cut = [pending[cell.name][at:at + PART_TRANSIENTS] for at in range(0, len(pending[cell.name]), PART_TRANSIENTS)]
            try:
                for number, part in enumerate(cut):
                    label = "pincap" + (f" hold x{2 ** doubling}" if doubling else "")
                    label += f" part {number + 1} of {len(cut)}" if len(cut) > 1 else ""
                    jobs.append(deck(cell, corner, header, kit, settings, part, label))
                    owners.append((cell, part))
            except (MeasureError, StimulusError) as error:
                outcomes[cell.name].failure = str(error)
        if not jobs:
            break
        unsettled = {name: [] for name in pending}
        for (cell, part), outcome, result in finished(owners, pool.run(jobs), lambda owner: outcomes[owner[0].name]):
            for number, entry in enumerate(part):
                schedule = schedule_of(cell, entry, settings, ramp)
                try:
                    if cell.logic.storage is not None:
                        check_loaded(cell, entry, result.vectors, entry.tag(number), vdd, schedule.start)
                    else:
                        check_class(cell, entry, result.vectors, entry.tag(number), vdd, schedule)
                    value = measure_entry(entry, result.vectors, entry.tag(number), vdd, schedule, shares=shares)
                except (MeasureError, StimulusError) as error:
                    outcome.failure = result.tagged(f"{cell.name} {error}")
                    break
                if value.residual >= settings.settle_share:
                    unsettled[cell.name].append((entry, value))
                else:
                    values[cell.name].append(value)
        for cell in cells:
            left = unsettled.get(cell.name)
            if outcomes[cell.name].failure or not left:
                pending[cell.name] = []
                continue
            if doubling == settings.hold_doublings:
                entry, value = left[0]
                outcomes[cell.name].failure = (
                    f"{cell.name} {entry.pin} with {entry.state.label()} had not settled after a hold of "
                    f"{entry.hold * 1e9:.3g} ns ({value.residual:.2%} of the edge's peak, bound {settings.settle_share:.2%})")
            pending[cell.name] = [Entry(entry.pin, entry.state, entry.hold * 2) for entry, _ in left]
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure:
            continue
        for pin in cell.measured_pins():
            try:
                outcome.pins[pin] = pin_value(cell, pin, [value for value in values[cell.name] if value.pin == pin],
                                              settings.capacitance_window)
            except MeasureError as error:
                outcome.failure = str(error)
                break
    return outcomes
