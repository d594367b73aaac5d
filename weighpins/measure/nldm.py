# ----------------------------------------------------------------------------
# nldm.py : combinational delay and transition tables
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..kit import pdk as kits
from ..cells import arcs as arc_rules
from ..spice import models, ngspice as spice
from ..spice.pool import Job, finished
from ..spice.stimulus import source_name, supply_lines
from . import refine
from .table import Table, TableError
from .timing import (CellTiming, ESTIMATE_FLOOR, FIRST_STOP, LONGEST_STEP, Measured, PART_TRANSIENTS, Point,
                     ROUNDS, SHORTEST_STEP, STEPS_A_RAMP, STEPS_A_TRANSITION, Thresholds, TimingError, check_limit,
                     default_max_transition, finish_tables, origins, refine_rounds, rounded, span_lines, tag_of,
                     written_limits)

BASE_CELL = "sky130_fd_sc_hd__inv_1"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def run_text(cell, arcs, point, index, origin, vdd, thresholds):
    arc = arcs[point.arc]
    levels = point.state.level_map()
    edge = arc.output_edge(point.input_edge, point.state)
    setup = []
    for pin in cell.inputs:
        if pin != arc.pin:
            level = vdd * levels[pin]
            setup.append(f"alter @{source_name(pin)}[pwl] = {spice.pwl([(0, level), (1, level)])}")
    for pin in cell.outputs:
        setup.append(f"alter CL{pin} {spice.number(point.load if pin == arc.output else 0)}")
    ramp = thresholds.ramp(point.slew)
    start, end = (0, vdd) if point.input_edge == "rise" else (vdd, 0)
    output = arc.output.lower()
    middle = vdd * (thresholds.output_rise if edge == "rise" else thresholds.output_fall)
    lower, upper = vdd * thresholds.lower, vdd * thresholds.upper
    if edge == "rise":
        short, started, ended, reach = f"last < {spice.number(upper)}", f"first < {spice.number(lower)}", \
            f"last > {spice.number(upper)}", "t_upper"
    else:
        short, started, ended, reach = f"last > {spice.number(lower)}", f"first > {spice.number(upper)}", \
            f"last < {spice.number(lower)}", "t_lower"
    return spice.render(
        "timing_run.sp", tag=tag_of(index), index=index, span=span_lines(index, origin, ramp),
        steps=STEPS_A_RAMP, steps_a_transition=STEPS_A_TRANSITION, longest=spice.number(LONGEST_STEP),
        shortest=spice.number(SHORTEST_STEP),
        label=label_of(cell, arc, point), setup="\n".join(setup), source=source_name(arc.pin),
        ramp=spice.pwl([(0, start), (ramp, end), (1, end)]),
        output=output, short=short, started=started, ended=ended, middle=spice.number(middle),
        lower=spice.number(lower), upper=spice.number(upper), sense="rise" if edge == "rise" else "fall",
        reach=reach, input_middle=spice.number(thresholds.input_middle(point.slew, point.input_edge)),
        floor=spice.number(ESTIMATE_FLOOR))


def label_of(cell, arc, point):
    return (f"{cell.name} {arc_rules.sensitised_label(arc, point.state)}, {arc.pin} {point.input_edge}, "
            f"slew {point.slew * 1e9:.4g} ns, load {point.load * 1e15:.4g} fF")


def deck(cell, arcs, points, corner, header, kit, thresholds, label):
    vdd = header.voltage
    sources = [f"{source_name(pin)} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    loads = [f"CL{pin} {pin} 0 0" for pin in cell.outputs]
    supplies = supply_lines(cell, vdd)
    runs = [run_text(cell, arcs, point, number, origin, vdd, thresholds)
            for number, (point, origin) in enumerate(zip(points, origins(points)))]
    text = spice.render(
        "timing_tran.sp", cell=cell.name, corner=corner.name,
        **models.of(kit, corner).fields(), temp=spice.number(header.temperature),
        subckt=cell.subckt.strip(), supplies="\n".join(supplies), sources="\n".join(sources),
        loads="\n".join(loads), ports=" ".join(cell.ports), count=len(points), estimate=spice.number(FIRST_STOP / 20),
        runs="\n".join(runs))
    return Job(f"{cell.name} {label}", text, [], len(points), states=len(points), models=models.of(kit, corner))


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------


def measure(cell, arcs, points, log, vdd, thresholds):
    """{point: Measured} of one deck. A point without its crossings fails, named."""
    times = dict(spice.markers(log, "WP_T"))
    missed = dict(spice.markers(log, "WP_MISS"))
    found = {}
    for number, point in enumerate(points):
        tag = tag_of(number)
        arc = arcs[point.arc]
        what = label_of(cell, arc, point)
        if tag in missed:
            if len(missed[tag]) != 2:
                raise TimingError(f"{what}: cannot read the missed crossing {' '.join(missed[tag])!r}")
            first, last = missed[tag]
            raise TimingError(f"{what}: the output did not cross its thresholds after the stop time was extended "
                              f"(from {first} V to {last} V)")
        if tag not in times:
            raise TimingError(f"{what}: no crossing times were written")
        try:
            middle, lower, upper, step = (float(word) for word in times[tag])
        except ValueError:
            raise TimingError(f"{what}: cannot read the crossing times {' '.join(times[tag])}") from None
        edge = arc.output_edge(point.input_edge, point.state)
        delay = middle - thresholds.input_middle(point.slew, point.input_edge)
        transition = (upper - lower if edge == "rise" else lower - upper) / thresholds.derate
        if not transition > 0:
            raise TimingError(f"{what}: the output's {thresholds.lower:.0%} and {thresholds.upper:.0%} crossings "
                              f"are out of order ({lower:.4g} s, {upper:.4g} s)")
        found[point] = Measured(delay, transition, step)
    return found


# ----------------------------------------------------------------------------
# Tables with refinement
# ----------------------------------------------------------------------------

@dataclass
class EdgeTable:
    arc: object
    edge: str                       # the output's edge
    grid: refine.Grid
    known: dict = field(default_factory=dict)       # (slew, load) -> (delay, transition)
    rounds: int = 0
    worst: float = 0.0
    passed: bool = False
    done: bool = False
    delay: Table = None
    transition: Table = None

    def input_edge(self, state):
        for edge in ("rise", "fall"):
            if self.arc.output_edge(edge, state) == self.edge:
                return edge
        raise TimingError(f"{self.arc.cell} {self.arc.pin} to {self.arc.output}: no input edge gives a {self.edge}")

    def name(self):
        condition = f" when {arc_rules.when_text(self.arc)}" if self.arc.when else ""
        return f"{self.arc.cell} {self.arc.pin} to {self.arc.output}{condition} {self.edge}"

    def transients(self):
        # every point of a table runs once a side state of its arc
        return len(self.known) * len(self.arc.states)


def base_grid(kit_library, header):
    """The kit inverter's delay index: seven slews and seven loads, read at run time."""
    slews, loads = kits.table_index(kit_library, BASE_CELL, "Y", "cell_rise", header.time_unit,
                                    header.capacitance_unit, header.source)
    return rounded(slews), rounded(loads)


def kit_grid(kit_library, header, arc, edge):
    """The index of the kit's own table of the same arc, sense and edge."""
    slews, loads = kits.table_index(kit_library, arc.cell, arc.output, f"cell_{edge}", header.time_unit,
                                    header.capacitance_unit, header.source, related=arc.pin, sense=arc.sense)
    return rounded(slews), rounded(loads)


def chosen_arcs(cell, arcs, chosen):
    """The arcs of one related pin and output, where the cell has a choice."""
    if chosen is None or cell.name not in chosen:
        return arcs
    pin, output = chosen[cell.name]
    kept = [arc for arc in arcs if (arc.pin, arc.output) == (pin, output)]
    if not kept:
        raise TimingError(f"{cell.name}: no arc from {pin} to {output}")
    return kept


def characterise(cells, corner, header, kit, kit_library, pool, rounds=ROUNDS, chosen=None, start="base"):
    """Timing tables of every combinational arc of each cell, refined at most `rounds` times. Each table starts
    from the kit inverter's grid (start "base") or from the kit's table of the same arc (start "kit"). `chosen`
    narrows a cell to the arcs of one (pin, output)."""
    if start not in ("base", "kit"):
        raise TimingError(f"grid start {start!r} is neither base nor kit")
    thresholds = Thresholds.of(header)
    slews, loads = base_grid(kit_library, header)
    limit = default_max_transition(header)
    outcomes, arcs = {}, {}
    for cell in cells:
        outcome = outcomes[cell.name] = CellTiming(cell)
        if cell.logic.storage is not None:
            outcome.untimed = "its arcs are clocked, and measure.clocked times them"
            continue
        try:
            arcs[cell.name] = chosen_arcs(cell, arc_rules.timing_arcs(cell), chosen)
            for arc in arcs[cell.name]:
                for edge in ("rise", "fall"):
                    axes = (slews, loads) if start == "base" else kit_grid(kit_library, header, arc, edge)
                    outcome.tables.append(EdgeTable(arc, edge, refine.Grid(*(list(axis) for axis in axes), set())))
        except (arc_rules.ArcError, TimingError, kits.KitError) as error:
            outcome.failure = str(error)
            outcome.tables = []
    refine_rounds(cells, outcomes, rounds,
                  lambda chosen, label: run_phase(cells, outcomes, arcs, chosen, label, corner, header, kit, thresholds,
                                                  pool), "timing round")
    finish_tables(cells, outcomes, limit)
    confirm_limits(cells, outcomes, arcs, corner, header, kit, thresholds, pool, limit)
    written_limits(outcomes)
    return outcomes


def run_phase(cells, outcomes, arcs, chosen, label, corner, header, kit, thresholds, pool):
    """Simulates the points that `chosen` asks for in every open table, and folds them in. False when none."""
    jobs, owners = [], []
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure or not outcome.tables:
            continue
        points = []
        try:
            for table in outcome.tables:
                if table.done:
                    continue
                index = arcs[cell.name].index(table.arc)
                for slew, load in chosen(table.grid, table.known):
                    points += [Point(index, state, table.input_edge(state), slew, load) for state in table.arc.states]
        except (TimingError, refine.RefineError, TableError) as error:
            outcome.failure = str(error)
            continue
        for part, start in enumerate(range(0, len(points), PART_TRANSIENTS)):
            chosen_points = points[start:start + PART_TRANSIENTS]
            name = label + (f" part {part + 1}" if len(points) > PART_TRANSIENTS else "")
            jobs.append(deck(cell, arcs[cell.name], chosen_points, corner, header, kit, thresholds, name))
            owners.append((cell, chosen_points))
    if not jobs:
        return False

    measured = {}
    for (cell, chosen_points), outcome, result in finished(owners, pool.run(jobs), lambda owner: outcomes[owner[0].name]):
        try:
            measured.setdefault(cell.name, {}).update(
                measure(cell, arcs[cell.name], chosen_points, result.log, header.voltage, thresholds))
        except TimingError as error:
            outcome.failure = result.tagged(error)
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure or cell.name not in measured:
            continue
        try:
            for table in outcome.tables:
                if not table.done:
                    fold(table, arcs[cell.name], measured[cell.name])
        except (TimingError, arc_rules.ArcError) as error:
            outcome.failure = str(error)
    return True


def fold(table, arcs, measured):
    """The slowest state's delay, with its own transition, at each point of the table just measured."""
    index = arcs.index(table.arc)
    points = {}
    for point, value in measured.items():
        if point.arc == index and table.arc.output_edge(point.input_edge, point.state) == table.edge:
            points.setdefault((point.slew, point.load), []).append((point.state, value.delay, value.transition))
    for key, results in points.items():
        order = {state: place for place, state in enumerate(table.arc.states)}
        results.sort(key=lambda item: order[item[0]])
        if len(results) != len(table.arc.states):
            raise TimingError(f"{table.name()}: {len(results)} of {len(table.arc.states)} side states at {key}")
        _, delay, transition = arc_rules.slowest(results)
        table.known[key] = (delay, transition)


# ----------------------------------------------------------------------------
# Output limits
# ----------------------------------------------------------------------------


def confirm_limits(cells, outcomes, arcs, corner, header, kit, thresholds, pool, limit):
    """One direct run at each written load that lies inside its grid, whose transition must lie within 5 % of the
    limit. A cell that misses fails, with the output, table and transition named."""
    jobs, owners = [], []
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure:
            continue
        points, chosen = [], {}
        for output, found in outcome.limits.items():
            if found.beyond:
                continue
            index = arcs[cell.name].index(found.table.arc)
            chosen[output] = [Point(index, state, found.table.input_edge(state), found.slew, found.load)
                              for state in found.table.arc.states]
            points += chosen[output]
        if points:
            jobs.append(deck(cell, arcs[cell.name], points, corner, header, kit, thresholds, "max_capacitance"))
            owners.append((cell, points, chosen))
    if not jobs:
        return
    for (cell, points, chosen), outcome, result in finished(owners, pool.run(jobs), lambda owner: outcomes[owner[0].name]):
        try:
            measured = measure(cell, arcs[cell.name], points, result.log, header.voltage, thresholds)
            for output, runs in chosen.items():
                found = outcome.limits[output]
                _, _, found.checked = arc_rules.slowest([(point.state, measured[point].delay, measured[point].transition)
                                                         for point in runs])
                check_limit(cell.name, output, found, limit)
        except (TimingError, arc_rules.ArcError) as error:
            outcome.failure = result.tagged(error)


