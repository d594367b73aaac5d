# ----------------------------------------------------------------------------
# stimulus.py : side-state schedules, sources and their state checks
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

import numpy as np

from ..cells import logic
from . import ngspice as spice


class StimulusError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Schedule of one run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    pin: str
    state: logic.SideState
    hold: float

    def tag(self, number):
        return f"r{number:03d}"


@dataclass(frozen=True)
class Schedule:
    """A preconditioning pulse (rise, hold, fall, hold) when `pulse`, then the measured rise, hold, fall and hold."""
    lead: float
    ramp: float
    hold: float
    pulse: bool = True

    @property
    def start(self):
        return self.lead + (2 * self.ramp + 2 * self.hold if self.pulse else 0)

    @property
    def rise(self):
        return self.start, self.start + self.ramp

    @property
    def rise_hold_end(self):
        return self.start + self.ramp + self.hold

    @property
    def fall(self):
        begin = self.rise_hold_end
        return begin, begin + self.ramp

    @property
    def stop(self):
        return self.start + 2 * self.ramp + 2 * self.hold

    def first(self):
        """The preconditioning pulse as a Schedule of its own."""
        if not self.pulse:
            raise StimulusError("this schedule has no preconditioning pulse")
        return Schedule(self.lead, self.ramp, self.hold, False)

    def pulse_points(self, vdd):
        if not self.pulse:
            return [(self.lead, 0)]
        return self.first().edges(vdd)[1:-1] + [(self.start, 0)]

    def edges(self, vdd):
        """PWL points from time 0 to the stop, low until the first edge."""
        points = [(0, 0)] + self.pulse_points(vdd)
        start = self.start
        return points + [(start + self.ramp, vdd), (self.fall[0], vdd), (self.fall[1], 0), (self.stop, 0)]


def preconditioned(cell, pin):
    """Every pin gets the pulse, but the clock of a cell with storage, whose loading pulse serves instead."""
    return not (cell.logic.storage is not None and pin in cell.logic.clocks)


def schedule_of(cell, entry, settings, ramp):
    return Schedule(lead_of(cell, settings, ramp), ramp, entry.hold, preconditioned(cell, entry.pin))


def ramp_time(settings, header):
    return settings.capacitance_slew / header.slew_span


def entries(cell, settings):
    found = []
    for pin in cell.measured_pins():
        if pin in cell.inputs:
            states = logic.side_states(cell.logic, pin)
        else:
            states = logic.output_side_states(cell.logic, pin)
        found += [Entry(pin, state, settings.hold) for state in states]
    return found


# ----------------------------------------------------------------------------
# Sources and stored state
# ----------------------------------------------------------------------------

def source_name(pin):
    return f"V{pin}"


def supply_source(port):
    return port if port.upper().startswith("V") else f"V{port}"


def supply_lines(cell, vdd):
    """A DC source on every supply port, named after the port, so that i(VPWR) reads as in the design."""
    return [f"{supply_source(port)} {port} 0 {spice.number(vdd) if level == 'vdd' else 0}" for port, level in cell.supplies.items()]


def lead_of(cell, settings, ramp):
    """Time of the first measured edge. A cell with storage first loads its state through a clock edge."""
    if cell.logic.storage is None:
        return settings.lead
    return settings.lead + 3 * ramp + LOAD_HIGH + LOAD_SETTLE + settings.hold


LOAD_HIGH = 1e-9                    # clock high after the loading edge
LOAD_SETTLE = 0.5e-9                # clock low before the side levels move


def load_levels(cell, state):
    """Input levels that make next_state equal the stored state, nearest to the side state's own levels."""
    storage = cell.logic.storage
    wanted = state[storage.state]
    data = [pin for pin in cell.inputs if pin not in cell.logic.clocks]
    best = None
    for combo in itertools.product((0, 1), repeat=len(data)):
        levels = dict(zip(data, combo))
        if storage.next_state.value({**levels, storage.state: wanted, storage.inverse: 1 - wanted}) != wanted:
            continue
        distance = sum(levels[pin] != state.get(pin, 0) for pin in data)
        if best is None or distance < best[0]:
            best = (distance, levels)
    if best is None:
        raise StimulusError(f"{cell.name}: no input levels load the state {storage.state}={wanted}")
    return best[1]


def waveforms(cell, entry, settings, ramp, vdd):
    """For a cell with storage, {input: pwl points} of every input but the pin under test, and the pin's own
    points up to its first measured edge. A cell without storage holds its side levels from the start."""
    levels = entry.state.level_map()
    if cell.logic.storage is None:
        return {}, []
    loads = load_levels(cell, levels)
    clock_up = settings.lead
    clock_down = clock_up + ramp + LOAD_HIGH
    side = clock_down + ramp + LOAD_SETTLE
    points, lead_in = {}, []
    for pin in cell.inputs:
        if pin in cell.logic.clocks:
            final = 0 if pin == entry.pin else levels[pin]
            shape = [(0, 0), (clock_up, 0), (clock_up + ramp, vdd)]
            if final == 0:
                shape += [(clock_down, vdd), (clock_down + ramp, 0)]
        else:
            final = 0 if pin == entry.pin else levels[pin]
            shape = [(0, vdd * loads[pin]), (side, vdd * loads[pin]), (side + ramp, vdd * final)]
        if pin == entry.pin:
            lead_in = shape
        else:
            points[pin] = shape + [(1, vdd * final)]
    return points, lead_in


# ----------------------------------------------------------------------------
# Checks of the simulated state
# ----------------------------------------------------------------------------

def check_loaded(cell, entry, vectors, tag, vdd, start):
    """The outputs show the stored state of the side state when the measured edges begin."""
    levels = entry.state.level_map()
    storage = cell.logic.storage
    expected = cell.logic.output_levels({**levels, storage.inverse: 1 - levels[storage.state]})
    try:
        tran = vectors[f"{tag}_tran.raw"]
        for pin, level in expected.items():
            if level == "z":
                continue
            volts = float(np.interp(start, tran["time"], tran[f"v({pin.lower()})"]))
            if abs(volts - vdd * level) > 0.1 * vdd:
                raise StimulusError(f"{entry.pin} with {entry.state.label()}: {pin} is {volts:.3f} V when the edges begin, "
                                   f"and the stored state gives {level}")
    except KeyError as error:
        raise StimulusError(f"{entry.pin} with {entry.state.label()}: no vector {error} in the results") from None


def check_class(cell, entry, vectors, tag, vdd, schedule):
    """A switching state's toggling outputs cross 50 % on both measured edges, and no other output crosses it."""
    if entry.pin not in cell.inputs:
        return
    levels = entry.state.level_map()
    low = cell.logic.output_levels({**levels, entry.pin: 0})
    high = cell.logic.output_levels({**levels, entry.pin: 1})
    what = f"{entry.pin} with {entry.state.label()} ({entry.state.kind})"
    try:
        tran = vectors[f"{tag}_tran.raw"]
        time = tran["time"]
        inside = (time >= schedule.start) & (time <= schedule.stop)
        for pin in cell.outputs:
            before, after = low[pin], high[pin]
            if "z" in (before, after):
                continue
            volts = tran[f"v({pin.lower()})"]
            ends = [float(np.interp(moment, time, volts)) for moment in (schedule.start, schedule.rise_hold_end, schedule.stop)]
            wanted = [before, after, before]
            if before == after:
                side = volts[inside] > vdd / 2
                if side.any() != side.all():
                    raise StimulusError(f"{what}: {pin} crosses 50 % of VDD, but the function holds it at {before}")
            for moment, volt, level in zip(("before the rise", "after the rise", "after the fall"), ends, wanted):
                if (volt > vdd / 2) != bool(level):
                    raise StimulusError(f"{what}: {pin} is {volt:.3f} V {moment}, but the function gives {level}")
    except KeyError as error:
        raise StimulusError(f"{what}: no vector {error} in the results") from None
