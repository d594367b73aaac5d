# ----------------------------------------------------------------------------
# matching.py : delay-matching capacitance of input pins
# ----------------------------------------------------------------------------

import math
import re
import textwrap
from dataclasses import dataclass, field

from ..cells import logic, sizing
from ..cells.views import own_cell
from ..spice import models, ngspice as spice
from ..spice.pool import Job, finished
from ..spice.stimulus import (StimulusError, check_class, check_loaded, entries, ramp_time, schedule_of, source_name,
                              supply_lines, waveforms)

DRIVER          = "wp_inv_1"
DRIVER_SUBCKT   = "match_driver"    # renamed in the deck, so that wp_inv_1 can also be the cell under test
RUNS            = 5                 # pin, two brackets, one refinement for each edge
PART_STATES     = 16                # side states a deck: sdfxtp_1 takes about 10 s a state
CONNECTED       = "1e-3"
OPEN            = "1e12"

# Lumped bracket of the first two runs. The driver's delay bends strongly below about
# 6 fF, and one refinement keeps part of that error. Replaying the search on a sweep of
# the driver's delay left it under 1 % from 1.5 fF to 28 fF with this bracket, where
# 1 fF and 8 fF left 3.5 % at 3 fF.
LOW             = 1.5e-15
HIGH            = 5e-15


class MatchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Search arithmetic
# ----------------------------------------------------------------------------

def interpolate(first, second, target):
    """Capacitance at which the straight line through two (capacitance, delay) points reaches the target delay."""
    (first_farads, first_delay), (second_farads, second_delay) = first, second
    if first_delay == second_delay:
        raise MatchError(f"the lumped runs at {first_farads * 1e15:.4g} fF and {second_farads * 1e15:.4g} fF "
                         f"give the same delay ({first_delay * 1e12:.4g} ps)")
    return first_farads + (target - first_delay) * (second_farads - first_farads) / (second_delay - first_delay)


def nearer(low, high, third):
    """Of the two bracket points, the one nearer in capacitance to the third; the low one when both are as near."""
    if abs(high[0] - third[0]) < abs(low[0] - third[0]):
        return high
    return low


def refined(low, high, third, target):
    """The third run's point and the nearer bracket point, interpolated to the target delay."""
    if third[1] == target:
        return third[0]
    return interpolate(third, nearer(low, high, third), target)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    name: str                       # the pin's edge; the driver input moves the other way
    start: float                    # the driver input begins to move
    check: float                    # the driver output has crossed by then
    input_middle: float             # the driver input crosses its threshold
    middle: float                   # volts, the driver output's threshold


def edges_of(schedule, header, ramp, vdd):
    """The measured rise and fall of the pin, with the kit's delay thresholds."""
    shares = {f"{kind} {side}": header.thresholds[f"{kind}_threshold_pct_{side}"] / 100
              for kind in ("input", "output") for side in ("rise", "fall")}
    if not all(0 < share < 1 for share in shares.values()):
        raise MatchError(f"{header.source}: a delay threshold lies outside 0 % to 100 %")

    # the driver inverts, so the pin's rise follows a falling driver input
    rise = Edge("rise", schedule.rise[0], schedule.rise[1] + schedule.hold / 2,
                schedule.rise[0] + ramp * (1 - shares["input fall"]), vdd * shares["output rise"])
    fall = Edge("fall", schedule.fall[0], schedule.fall[1] + schedule.hold / 2,
                schedule.fall[0] + ramp * shares["input rise"], vdd * shares["output fall"])
    return rise, fall


def tag_of(number):
    return f"m{number:03d}"


def edge_lines(tag, run, edge):
    """Control lines that keep one edge's delay as the const vector delay_<run>_<edge>, or write a miss."""
    middle, start = spice.number(edge.middle), spice.number(edge.start)
    below, above = ("before", "after") if edge.name == "rise" else ("after", "before")
    return "\n".join([
        f"meas tran before find v(match_out) at={start}",
        f"meas tran after find v(match_out) at={spice.number(edge.check)}",
        "let crossed = 0",
        f"if {below} < {middle}",
        f"  if {above} > {middle}",
        "    let crossed = 1",
        "  end",
        "end",
        "if crossed > 0.5",
        f"  meas tran reached when v(match_out)={middle} {edge.name}=1 td={start}",
        f"  let delay = reached - {spice.number(edge.input_middle)}",
        "  set plot_text = $curplot",
        "  setplot const",
        f"  let delay_{run}_{edge.name} = {{$plot_text}}.delay",
        "  setplot $plot_text",
        "else",
        f"  echo WP_MISS {tag} {edge.name} {run} $&before $&after",
        "  set missed = 1",
        "end"])


def next_lines(tag, edge):
    """Control lines that interpolate the two bracket runs to the pin's delay."""
    name = edge.name
    return "\n".join([
        "setplot const",
        f"let next_{name} = 0",
        f"if delay_high_{name} > delay_low_{name}",
        f"  let next_{name} = {spice.number(LOW)} + (delay_pin_{name} - delay_low_{name}) * "
        f"{spice.number(HIGH - LOW)} / (delay_high_{name} - delay_low_{name})",
        "end",
        f"if next_{name} > 0",
        f'  set next_{name}_text = "$&next_{name}"',
        "else",
        f"  echo WP_OUT {tag} {name} $&delay_pin_{name} $&delay_low_{name} $&delay_high_{name}",
        "  set missed = 1",
        "end"])


def indented(text):
    return textwrap.indent(text, "  ")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def reference_driver(folder):
    return own_cell(sizing.own_cell(DRIVER), folder)


def driver_text(driver):
    text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(driver.name)}\b", rf"\g<1>{DRIVER_SUBCKT}", driver.subckt)
    return re.sub(rf"(?im)^(\.ends\s+){re.escape(driver.name)}\b", rf"\g<1>{DRIVER_SUBCKT}", text).strip()


def driver_ports(driver):
    nodes = {driver.inputs[0]: "match_in", driver.outputs[0]: "match_out", "VPWR": "match_vdd", "VGND": "0"}
    return " ".join(nodes[port] for port in driver.ports)


def run_text(cell, entry, tag, header, settings, ramp):
    vdd = header.voltage
    schedule = schedule_of(cell, entry, settings, ramp)
    levels = entry.state.level_map()
    setup = []
    for pin in cell.inputs:
        if pin == entry.pin:
            continue
        level = vdd * levels[pin]
        setup.append(f"alter @{source_name(pin)}[pwl] = {spice.pwl([(0, level), (1, level)])}")
        setup.append(f"alter Rsource_{pin} {CONNECTED}")
        setup.append(f"alter Rlink_{pin} {OPEN}")

    # storage cells load their state first
    others, lead_in = waveforms(cell, entry, settings, ramp, vdd)
    setup += [f"alter @{source_name(pin)}[pwl] = {spice.pwl(points)}" for pin, points in others.items()]
    edges = lead_in + schedule.edges(vdd)[1:] if lead_in else schedule.edges(vdd)
    rise, fall = edges_of(schedule, header, ramp, vdd)

    # inputs still during the lumped runs
    first = {pin: vdd * levels[pin] for pin in cell.inputs if pin != entry.pin}
    first.update({pin: points[0][1] for pin, points in others.items()})
    first[entry.pin] = edges[0][1]
    quiet = [f"alter @{source_name(pin)}[pwl] = {spice.pwl([(0, first[pin]), (1, first[pin])])}" for pin in cell.inputs]

    measured = {}
    for run in ("pin", "low", "high", "third"):
        for edge in (rise, fall):
            text = edge_lines(tag, run, edge)
            measured[f"{run}_{edge.name}"] = text if run == "pin" else indented(text)
    return spice.render(
        "matching_run.sp", tag=tag, pin=entry.pin, state=entry.state.label(), setup="\n".join(setup),
        source=source_name(entry.pin), edges=spice.pwl(edges),
        driver_edges=spice.pwl([(time, vdd - level) for time, level in edges]),
        step=spice.number(settings.step), stop=spice.number(schedule.stop),
        rise_stop=spice.number(schedule.rise_hold_end), quiet="\n".join(quiet),
        watched=" ".join(f"v({pin})" for pin in cell.outputs), low=spice.number(LOW), high=spice.number(HIGH),
        next_rise=indented(next_lines(tag, rise)), next_fall=indented(next_lines(tag, fall)), **measured)


def deck(cell, corner, header, kit, settings, chosen, driver, label="matching"):
    vdd = header.voltage
    ramp = ramp_time(settings, header)
    sources, links, loads = [], [], []
    for pin in cell.inputs:
        sources.append(f"{source_name(pin)} {pin}_source 0 pwl(0 0 1 0)")
        links.append(f"Rsource_{pin} {pin}_source {pin} {CONNECTED}")
        links.append(f"Rlink_{pin} match_out {pin} {OPEN}")
    for pin in cell.outputs:
        loads.append(f"CL{pin} {pin} 0 {spice.number(settings.output_load)}")
        if pin in cell.logic.three_state:
            # a disabled output would have no DC path
            loads.append(f"Rhold_{pin} {pin} 0 {OPEN}")
    supplies = supply_lines(cell, vdd)
    runs = [run_text(cell, entry, tag_of(number), header, settings, ramp) for number, entry in enumerate(chosen)]
    text = spice.render(
        "matching_tran.sp", cell=cell.name, corner=corner.name,
        **models.of(kit, corner).fields(), temp=spice.number(header.temperature),
        subckt=cell.subckt.strip(), driver_subckt=driver_text(driver), supplies="\n".join(supplies),
        vdd=spice.number(vdd), sources="\n".join(sources), links="\n".join(links), loads="\n".join(loads),
        driver_ports=driver_ports(driver), ports=" ".join(cell.ports), runs="\n".join(runs))
    outputs = [f"{tag_of(number)}_tran.raw" for number in range(len(chosen))]
    return Job(f"{cell.name} {label}", text, outputs, RUNS * len(chosen), states=len(chosen), models=models.of(kit, corner))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

RUN_NAMES = {"pin": "with the pin on the driver",
             "low": f"with the lumped {LOW * 1e15:g} fF",
             "high": f"with the lumped {HIGH * 1e15:g} fF",
             "third": "with the interpolated lumped capacitance"}


def markers(cell, name, log):
    """{(tag, edge): words} of the marker NAME, whose first word is the edge. An edge written twice fails."""
    found = {}
    for tag, words in spice.markers(log, name):
        if not words or words[0] not in ("rise", "fall"):
            continue
        if (tag, words[0]) in found:
            raise MatchError(f"{cell.name}: the {words[0]} edge of {tag} was written twice")
        found[(tag, words[0])] = words[1:]
    return found


def numbers(words, count):
    values = [float(word) for word in words]
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise ValueError(words)
    return values


def edge_value(what, edge, words):
    try:
        target, low, high, third_farads, third = numbers(words, 5)
    except ValueError:
        raise MatchError(f"{what}, {edge} edge: cannot read the values '{' '.join(words)}'") from None
    try:
        value = refined((LOW, low), (HIGH, high), (third_farads, third), target)
    except MatchError as error:
        raise MatchError(f"{what}, {edge} edge: {error}") from None
    if not value > 0:
        raise MatchError(f"{what}, {edge} edge: the matching capacitance {value * 1e15:.4g} fF is not positive")
    return value


def measure(cell, chosen, log):
    """{(pin, side state): (rise farads, fall farads)} of one deck. A side state without both values fails, named."""
    found = markers(cell, "WP_M", log)
    missed = markers(cell, "WP_MISS", log)
    outside = markers(cell, "WP_OUT", log)
    values = {}
    for number, entry in enumerate(chosen):
        tag = tag_of(number)
        what = f"{cell.name} {entry.pin} with {entry.state.label()}"
        for edge in ("rise", "fall"):
            if (tag, edge) in missed:
                words = missed[(tag, edge)]
                run = words[0] if words else "in an unnamed run"
                volts = " to ".join(f"{word} V" for word in words[1:])
                raise MatchError(f"{what}, {edge} edge: the driver output did not cross its delay threshold "
                                 f"{RUN_NAMES.get(run, run)} ({volts})")
        for edge in ("rise", "fall"):
            if (tag, edge) in outside:
                raise MatchError(f"{what}, {edge} edge: the lumped delays do not reach a positive capacitance "
                                 f"(delays with the pin, {LOW * 1e15:g} fF and {HIGH * 1e15:g} fF: {' '.join(outside[(tag, edge)])} s)")
        pair = []
        for edge in ("rise", "fall"):
            if (tag, edge) not in found:
                raise MatchError(f"{what}, {edge} edge: no matching values were written")
            pair.append(edge_value(what, edge, found[(tag, edge)]))
        values[(entry.pin, entry.state)] = tuple(pair)
    return values


# ----------------------------------------------------------------------------
# Whole cells
# ----------------------------------------------------------------------------

@dataclass
class MatchOutcome:
    cell: object
    values: dict = field(default_factory=dict)      # (pin, side state) -> (rise farads, fall farads)
    failure: str = ""


def input_entries(cell, settings):
    chosen = [entry for entry in entries(cell, settings) if entry.pin in cell.inputs]
    if not chosen:
        raise MatchError(f"{cell.name}: no input pin to match")
    return chosen


def check_levels(cell, entry, vectors, tag, vdd, schedule):
    if cell.logic.storage is not None:
        check_loaded(cell, entry, vectors, tag, vdd, schedule.start)
    else:
        check_class(cell, entry, vectors, tag, vdd, schedule)


def characterise(cells, corner, header, kit, settings, pool, driver_folder):
    """Delay-matching capacitance of every input pin and side state, one ngspice start for each deck."""
    driver = reference_driver(driver_folder)
    vdd, ramp = header.voltage, ramp_time(settings, header)
    outcomes = {cell.name: MatchOutcome(cell) for cell in cells}
    jobs, owners = [], []
    for cell in cells:
        try:
            chosen = input_entries(cell, settings)
            parts = [chosen[at:at + PART_STATES] for at in range(0, len(chosen), PART_STATES)]
            built = []
            for number, part in enumerate(parts):
                label = "matching" + (f" part {number + 1} of {len(parts)}" if len(parts) > 1 else "")
                built.append((deck(cell, corner, header, kit, settings, part, driver, label), part))
        except (logic.LogicError, StimulusError, MatchError) as error:
            outcomes[cell.name].failure = str(error)
            continue
        for job, part in built:
            jobs.append(job)
            owners.append((cell, part))

    results = pool.run(jobs) if jobs else []
    for (cell, part), outcome, result in finished(owners, results, lambda owner: outcomes[owner[0].name]):
        try:
            found = measure(cell, part, result.log)
            for number, entry in enumerate(part):
                schedule = schedule_of(cell, entry, settings, ramp)
                check_levels(cell, entry, result.vectors, tag_of(number), vdd, schedule)
        except MatchError as error:
            outcome.failure = result.tagged(error)
            continue
        except StimulusError as error:
            outcome.failure = result.tagged(f"{cell.name} {error}")
            continue
        outcome.values.update(found)
    return outcomes
