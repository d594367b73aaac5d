# ----------------------------------------------------------------------------
# parts.py : measured R_eq, intrinsic load and RC playback
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..spice import models, ngspice as spice
from ..spice.pool import Failure, Job, finished
from ..spice.stimulus import source_name, supply_lines
from ..model import hand

LOADS           = (1e-15, 2e-15, 5e-15, 10e-15, 20e-15)     # F, C_ext of the delay line
SLEW            = 10e-12                                    # s, input 20 % to 80 %
FIT_SHARE       = 0.03                                      # largest |delay - line| / delay
STEP            = 0.5e-12
STOP            = 2e-9
LOWER, UPPER    = 0.1, 0.9                                  # transition thresholds, shares of VDD
SWITCH_ON       = 1e-3                                      # ohm
SWITCH_OFF      = 1e12
CLOSING         = 1e-15                                     # s, control edge of the playback switch
PLAYBACK_POINTS = 100                                       # steps in the fastest RC


class PartsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    output: str
    pin: str
    state: object                   # logic.SideState
    input_edge: str
    edge: str                       # the output's edge
    load: float


@dataclass
class Row:
    cell: str
    output: str
    pin: str
    state: str
    edge: str
    loads: tuple
    delays: tuple                   # s, transistor netlist
    fit_r: float                    # ohm
    fit_load: float                 # F
    model_r: float
    model_load: float
    transitions: tuple              # s, 90 % to 10 % or 10 % to 90 %
    hand_transitions: tuple
    playback: tuple = ()            # s, 50 % delay of the RC model


@dataclass
class PartsOutcome:
    rows: list = field(default_factory=list)
    failure: str = ""


def femto(value):
    return f"{value * 1e15:.4g}"


def point_label(cell, point):
    return f"{cell} {point.output} {point.edge} at {femto(point.load)} fF"


# ----------------------------------------------------------------------------
# Delay line
# ----------------------------------------------------------------------------

def fit_line(loads, delays, what):
    """(a, b) of delay = a + b C_ext by least squares. A point further than FIT_SHARE of its delay off the line is
    refused, the worst one named."""
    loads, delays = np.asarray(loads, float), np.asarray(delays, float)
    if len(loads) != len(delays) or len(loads) < 3:
        raise PartsError(f"{what}: {len(delays)} delays at {len(loads)} loads, fewer than three pairs")
    if not (np.all(np.isfinite(delays)) and np.all(delays > 0)):
        raise PartsError(f"{what}: every delay must be a positive number, not {delays.tolist()}")
    slope, intercept = np.polyfit(loads, delays, 1)
    shares = np.abs(delays - (intercept + slope * loads)) / delays
    worst = int(np.argmax(shares))
    if shares[worst] > FIT_SHARE:
        raise PartsError(f"{what} at {femto(loads[worst])} fF: the delay lies {100 * shares[worst]:.2f} % off the "
                         f"line through the loads (limit {100 * FIT_SHARE:g} %)")
    if not slope > 0:
        raise PartsError(f"{what}: the delay line has a slope of {slope:.4g} s/F, not positive")
    return float(intercept), float(slope)


def line_parts(intercept, slope):
    """(R_eq, intrinsic load) of a delay line, b / 0.69 and a / b."""
    return slope / hand.LN2, intercept / slope


# ----------------------------------------------------------------------------
# Transistor deck
# ----------------------------------------------------------------------------

def points_of(drives):
    """Every load of each output edge's drive."""
    return [Point(drive.output, drive.pin, drive.state, drive.input_edge, drive.edge, load)
            for drive in drives for load in LOADS]


def ramp_time(header):
    return SLEW / header.slew_span


def tag_of(number):
    return f"p{number:03d}"


def run_text(cell, point, number, vdd, ramp):
    levels = point.state.level_map()
    setup = []
    for pin in cell.inputs:
        if pin != point.pin:
            level = vdd * levels[pin]
            setup.append(f"alter @{source_name(pin)}[pwl] = {spice.pwl([(0, level), (1, level)])}")
    for pin in cell.outputs:
        setup.append(f"alter CL{pin} {spice.number(point.load if pin == point.output else 0)}")
    start, end = (0, vdd) if point.input_edge == "rise" else (vdd, 0)
    lower, upper = spice.number(LOWER * vdd), spice.number(UPPER * vdd)
    if point.edge == "rise":
        started, ended = f"first < {lower}", f"last > {upper}"
    else:
        started, ended = f"first > {upper}", f"last < {lower}"
    return spice.render(
        "parts_run.sp", tag=tag_of(number), label=point_label(cell.name, point), setup="\n".join(setup),
        source=source_name(point.pin), ramp=spice.pwl([(0, start), (ramp, end), (1, end)]),
        step=spice.number(STEP), stop=spice.number(STOP), output=point.output.lower(), started=started, ended=ended,
        middle=spice.number(vdd / 2), lower=lower, upper=upper, sense=point.edge)


def deck(cell, points, corner, header, kit):
    vdd = header.voltage
    ramp = ramp_time(header)
    supplies = supply_lines(cell, vdd)
    text = spice.render(
        "parts_tran.sp", cell=cell.name, corner=corner.name,
        **models.of(kit, corner).fields(), temp=spice.number(header.temperature),
        subckt=cell.subckt.strip(), supplies="\n".join(supplies),
        sources="\n".join(f"{source_name(pin)} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs),
        loads="\n".join(f"CL{pin} {pin} 0 0" for pin in cell.outputs), ports=" ".join(cell.ports),
        runs="\n".join(run_text(cell, point, number, vdd, ramp) for number, point in enumerate(points)))
    return Job(f"{cell.name} parts", text, [], len(points), states=len(points), models=models.of(kit, corner))


def measure(cell, points, log, header):
    """[(delay, transition)] of each point. A point without its marker, or with a garbled one, fails, named."""
    written = dict(spice.markers(log, "WP_PART"))
    missed = {tag: " ".join(words) for tag, words in spice.markers(log, "WP_MISS")}
    middle = ramp_time(header) / 2
    found = []
    for number, point in enumerate(points):
        tag, what = tag_of(number), point_label(cell, point)
        if tag in missed:
            raise PartsError(f"{what}: the output did not cross {100 * LOWER:.0f} % and {100 * UPPER:.0f} % of VDD "
                             f"(first and last {missed[tag]} V)")
        if tag not in written:
            raise PartsError(f"{what}: no crossing times were written")
        try:
            half, lower, upper = (float(word) for word in written[tag])
        except ValueError:
            raise PartsError(f"{what}: cannot read the crossing times {' '.join(written[tag])!r}") from None
        transition = upper - lower if point.edge == "rise" else lower - upper
        delay = half - middle
        if not (transition > 0 and delay > 0):
            raise PartsError(f"{what}: delay {delay:.4g} s and transition {transition:.4g} s must be positive")
        found.append((delay, transition))
    return found


# ----------------------------------------------------------------------------
# Playback deck
# ----------------------------------------------------------------------------

def playback_deck(entries, corner, vdd):
    """entries: [(label, edge, R_eq, total load)]. One transient carries every RC of the run."""
    circuits, measures = [], []
    half = spice.number(vdd / 2)
    for number, (label, edge, r, load) in enumerate(entries):
        tag = f"q{number:03d}"
        top, start = ("0", vdd) if edge == "fall" else ("supply", 0)
        circuits += [f"* {tag}: {label}",
                     f"S{tag} n{tag} m{tag} close 0 wp_switch",
                     f"R{tag} m{tag} {top} {spice.number(r)}",
                     f"C{tag} n{tag} 0 {spice.number(load)} ic={spice.number(start)}"]
        beyond = f"v(n{tag})[length(time) - 1] {'<' if edge == 'fall' else '>'} {half}"
        measures += [f"if {beyond}",
                     f"  meas tran d_{tag} when v(n{tag})={half} {edge}=1",
                     f"  echo WP_PLAY {tag} $&d_{tag}",
                     "else",
                     f"  echo WP_MISS {tag}",
                     "end"]
    fastest = min(r * load for _, _, r, load in entries)
    slowest = max(r * load for _, _, r, load in entries)
    text = spice.render(
        "playback.sp", corner=corner.name, threshold=spice.number(vdd / 2), on_resistance=spice.number(SWITCH_ON),
        off_resistance=spice.number(SWITCH_OFF), vdd=spice.number(vdd), closing=spice.number(CLOSING),
        circuits="\n".join(circuits), step=spice.number(fastest / PLAYBACK_POINTS), stop=spice.number(3 * slowest),
        measures="\n".join(measures))
    return Job(f"parts playback {corner.name}", text, [], 1, states=1)


def playback_delays(entries, log):
    written = {tag: " ".join(words) for tag, words in spice.markers(log, "WP_PLAY")}
    found = []
    for number, (label, *_) in enumerate(entries):
        tag = f"q{number:03d}"
        try:
            delay = float(written[tag])
        except KeyError:
            raise PartsError(f"playback of {label}: no 50 % crossing was written") from None
        except ValueError:
            raise PartsError(f"playback of {label}: cannot read the crossing {written[tag]!r}") from None
        # the switch closes half way up its control edge
        found.append(delay - CLOSING / 2)
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def rows_of(cell, points, measured, models, vdd):
    """A Row of each output edge, the measured line against MODELS, the hand model of each edge in order."""
    rows = []
    for start, model in zip(range(0, len(points), len(LOADS)), models, strict=True):
        group = points[start:start + len(LOADS)]
        point = group[0]
        delays = tuple(delay for delay, _ in measured[start:start + len(LOADS)])
        transitions = tuple(transition for _, transition in measured[start:start + len(LOADS)])
        fit_r, fit_load = line_parts(*fit_line(LOADS, delays, f"{cell.name} {point.output} {point.edge}"))
        try:
            hands = tuple(model.transition(load, vdd) for load in LOADS)
        except ValueError as error:
            raise PartsError(f"{cell.name} {point.output} {point.edge}: {error}") from None
        rows.append(Row(cell.name, point.output, point.pin, point.state.label(), point.edge, LOADS, delays,
                        fit_r, fit_load, model.r, model.load, transitions, hands))
    return rows


def characterise(cells, corner, header, kit, hands, pool):
    """{cell: PartsOutcome}. HANDS holds the hand model of each cell's output edges (predict.Outputs)."""
    outcomes, planned = {}, []
    for cell in cells:
        outcomes[cell.name] = PartsOutcome()
        hand_model = hands[cell.name]
        if hand_model.failure:
            outcomes[cell.name].failure = hand_model.failure
            continue
        points = points_of([model.drive for model in hand_model.models])
        planned.append((cell, points, deck(cell, points, corner, header, kit)))
    results = pool.run([job for *_, job in planned])

    for (cell, points, _), outcome, result in finished(planned, results, lambda owner: outcomes[owner[0].name]):
        try:
            measured = measure(cell.name, points, result.log, header)
            outcome.rows = rows_of(cell, points, measured, hands[cell.name].models, header.voltage)
        except PartsError as error:
            outcome.failure = result.tagged(error)

    # RC playback of every row that has a model
    entries, owners = [], []
    for outcome in outcomes.values():
        for row in outcome.rows:
            for load in row.loads:
                entries.append((f"{row.cell} {row.output} {row.edge} at {femto(load)} fF", row.edge, row.model_r,
                                row.model_load + load))
            owners.append(row)
    if not entries:
        return outcomes
    job = playback_deck(entries, corner, header.voltage)
    result = pool.run([job])[0]
    try:
        if isinstance(result, Failure):
            raise PartsError(result.reason)
        delays = playback_delays(entries, result.log)
    except PartsError as error:
        for outcome in outcomes.values():
            if outcome.rows:
                outcome.failure, outcome.rows = f"playback: {error}", []
        return outcomes
    for at, row in enumerate(owners):
        row.playback = tuple(delays[at * len(LOADS):(at + 1) * len(LOADS)])
    return outcomes


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def share(model, measured):
    return (model - measured) / measured


def errors(outcomes):
    """(cell, output, edge, part, model, measured, share) of every part, share being (model - measured) / measured."""
    found = []
    for outcome in outcomes.values():
        for row in outcome.rows:
            parts = [("R_eq", row.model_r, row.fit_r), ("intrinsic load", row.model_load, row.fit_load)]
            for at, load in enumerate(row.loads):
                parts.append((f"transition at {femto(load)} fF", row.hand_transitions[at], row.transitions[at]))
                if row.playback:
                    parts.append((f"playback delay at {femto(load)} fF", row.playback[at], row.delays[at]))
            found += [(row.cell, row.output, row.edge, part, model, measured, share(model, measured))
                      for part, model, measured in parts]
    return found


def percent(value):
    return f"{100 * value:+.1f} %"


def markdown(outcomes):
    rows = [row for outcome in outcomes.values() for row in outcome.rows]
    lines = ["The delay line of each output edge gives the measured R_eq (slope over 0.69) and intrinsic load "
             "(intercept over slope), which are compared with the hand model in the table below. Errors are "
             "(model - measured) / measured.", "",
             "| cell | output | arc | edge | R_eq fit (kohm) | R_eq model (kohm) | error | load fit (fF) "
             "| load model (fF) | error |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.output} | {row.pin} with {row.state} | {row.edge} | {row.fit_r / 1e3:.3f} "
                     f"| {row.model_r / 1e3:.3f} | {percent(share(row.model_r, row.fit_r))} | {femto(row.fit_load)} "
                     f"| {femto(row.model_load)} | {percent(share(row.model_load, row.fit_load))} |")
    lines += ["", f"The delay at each load, with the RC playback of the model, and the {100 * LOWER:.0f} % to "
              f"{100 * UPPER:.0f} % transition, with the hand fall or rise time, are listed in the table below.", "",
              "| cell | output | edge | C_ext (fF) | delay (ps) | playback (ps) | error | transition (ps) | hand (ps) "
              "| error |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for at, load in enumerate(row.loads):
            played = (f"{row.playback[at] * 1e12:.2f} | {percent(share(row.playback[at], row.delays[at]))}"
                      if row.playback else "- | -")
            lines.append(f"| {row.cell} | {row.output} | {row.edge} | {femto(load)} | {row.delays[at] * 1e12:.2f} "
                         f"| {played} | {row.transitions[at] * 1e12:.2f} | {row.hand_transitions[at] * 1e12:.2f} "
                         f"| {percent(share(row.hand_transitions[at], row.transitions[at]))} |")
    failed = [(name, outcome.failure) for name, outcome in outcomes.items() if outcome.failure]
    if failed:
        lines += ["", "The cells below have no output parts.", ""]
        lines += [f"- {name}: {failure}" for name, failure in failed]
    return lines
