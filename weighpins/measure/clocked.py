# ----------------------------------------------------------------------------
# clocked.py : clock to output tables of a flip-flop
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..kit import pdk as kits
from ..cells import clocked as clocking, logic
from ..common.settings import DEFAULT
from ..spice import models, ngspice as spice
from ..spice.pool import Job, finished
from ..spice.stimulus import source_name, supply_lines
from . import refine, timing
from .timing import TimingError
from .table import Table, TableError

ROUNDS       = timing.ROUNDS
SPREAD       = 0.01                 # share of the slowest state's delay, beyond which each state is its own group
LEAD         = 0.1e-9               # quiet time before the loading edge
LOAD_SLEW    = 0.1e-9               # 20 % to 80 % slew of the loading pulse and of the data edge
LOAD_HIGH    = 2e-9                 # clock high after the loading edge
LOAD_SETTLE  = 0.5e-9               # clock low before the data pin moves
SETUP        = 2e-9                 # data pin at its new level before the measured edge
RETRY_SHARE  = 0.7                  # of the largest step, for the one run after a stopped transient
WHOLE        = 1 - 1e-9             # share of the stop time that a run must reach
LOADED_SHARE = 0.1                  # of VDD, Q's distance from the loaded level before the measured edge
OTHER_LOAD   = DEFAULT.output_load
# A point took 3.7 worker-s in a CI run pinned to two cores, up to three runs of 10 ns at a step of a few ps,
# against the pool's 3 s a combinational transient, so a deck of 85 points neared its ceiling.
SECONDS_A_POINT = 15


# ----------------------------------------------------------------------------
# Arcs, points and tables
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ClockArc:
    cell: str
    pin: str                        # the clock
    output: str
    states: tuple                   # clocked.Capture, every state the group covers
    when: str = ""
    sdf_cond: str = ""
    sense: str = "non_unate"
    timing_type: str = "rising_edge"

    def label(self):
        condition = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.pin} to {self.output}{condition}"


@dataclass(frozen=True)
class ClockPoint:
    output: str
    state: object                   # clocked.Capture
    edge: str                       # the output's edge
    slew: float                     # the clock's
    load: float


@dataclass
class ClockTable:
    arc: ClockArc
    edge: str                       # the output's edge
    state: object                   # the Capture whose runs fill the table
    grid: refine.Grid
    known: dict = field(default_factory=dict)       # (slew, load) -> (delay, transition)
    rounds: int = 0
    worst: float = 0.0
    passed: bool = False
    done: bool = False
    delay: Table = None
    transition: Table = None

    def name(self):
        return f"{self.arc.label()} {self.edge}"

    def point(self, slew, load):
        return ClockPoint(self.arc.output, self.state, self.edge, slew, load)

    def transients(self):
        # the corners of the other states are run once for the cell, apart from any table
        return len(self.known)


@dataclass
class ClockTiming(timing.CellTiming):
    state_spread: float = 0.0       # largest relative delay difference between states at the corners


@dataclass
class Plan:
    clock: str
    data: list                      # data pins, in port order
    outputs: dict                   # output -> True where it is the stored state
    states: list                    # clocked.Capture
    grids: dict                     # (output, edge) -> (slews, loads)


def label_of(cell_name, clock, point):
    return (f"{cell_name} {clock} to {point.output}, {point.state.pin} with {point.state.label()}, "
            f"{point.output} {point.edge}, {clock} slew {point.slew * 1e9:.4g} ns, load {point.load * 1e15:.4g} fF")


# ----------------------------------------------------------------------------
# Kit grids
# ----------------------------------------------------------------------------

def kit_grid(kit_library, header, cell, clock, output, edge):
    """(slews, loads) of the kit's own rising_edge table of CLOCK to OUTPUT for the output's EDGE."""
    try:
        slews, loads = kits.table_index(kit_library, cell, output, f"cell_{edge}", header.time_unit,
                                        header.capacitance_unit, header.source, related=clock,
                                        timing_type="rising_edge")
    except kits.KitError as error:
        raise TimingError(str(error)) from None
    return timing.rounded(slews), timing.rounded(loads)


def plan_of(cell, kit_library, header):
    clock = clocking.clock_pin(cell)
    outputs = clocking.outputs(cell)
    states = clocking.clock_states(cell)
    grids = {(output, edge): kit_grid(kit_library, header, cell.name, clock, output, edge)
             for output in outputs for edge in ("rise", "fall")}
    return Plan(clock, clocking.data_pins(cell), outputs, states, grids)


def corners_of(slews, loads):
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timeline:
    """A loading pulse of the clock, the data pin's edge to its new level, then the measured clock edge. The
    loading pulse and the data edge take the ramp `load` of LOAD_SLEW, and the measured edge the index slew's."""
    ramp: float
    load: float

    @property
    def load_fall(self):
        return LEAD + self.load + LOAD_HIGH

    @property
    def data(self):
        return self.load_fall + self.load + LOAD_SETTLE

    @property
    def edge(self):
        return self.data + self.load + SETUP

    def clock_points(self, vdd):
        return [(0, 0), (LEAD, 0), (LEAD + self.load, vdd), (self.load_fall, vdd), (self.load_fall + self.load, 0),
                (self.edge, 0), (self.edge + self.ramp, vdd), (1, vdd)]

    def data_points(self, old, new):
        return [(0, old), (self.data, old), (self.data + self.load, new), (1, new)]


def timeline(thresholds, slew):
    return Timeline(thresholds.ramp(slew), thresholds.ramp(LOAD_SLEW))


def data_levels(state, edge, is_state):
    """(loading level, new level) of the state's data pin for the output's EDGE."""
    stored = (1 if edge == "rise" else 0) if is_state else (0 if edge == "rise" else 1)
    new = next(level for level in (0, 1) if state.stored(level) == stored)
    return 1 - new, new


def loaded_level(edge):
    return 0 if edge == "rise" else 1


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def run_text(cell, plan, point, index, origin, vdd, thresholds):
    ramp = thresholds.ramp(point.slew)
    times = timeline(thresholds, point.slew)
    old, new = data_levels(point.state, point.edge, plan.outputs[point.output])
    levels = point.state.level_map()
    setup = [f"alter @{source_name(plan.clock)}[pwl] = {spice.pwl(times.clock_points(vdd))}"]
    for pin in plan.data:
        if pin == point.state.pin:
            shape = times.data_points(vdd * old, vdd * new)
        else:
            shape = [(0, vdd * levels[pin]), (1, vdd * levels[pin])]
        setup.append(f"alter @{source_name(pin)}[pwl] = {spice.pwl(shape)}")
    for pin in cell.outputs:
        setup.append(f"alter CL{pin} {spice.number(point.load if pin == point.output else OTHER_LOAD)}")

    tag = timing.tag_of(index)
    middle = vdd * (thresholds.output_rise if point.edge == "rise" else thresholds.output_fall)
    lower, upper = spice.number(vdd * thresholds.lower), spice.number(vdd * thresholds.upper)
    if point.edge == "rise":
        short, started, ended, reach = f"last < {upper}", f"first < {lower}", f"last > {upper}", "t_upper"
    else:
        short, started, ended, reach = f"last > {lower}", f"first > {upper}", f"last < {lower}", "t_lower"
    tries = {kind: spice.render("clocked_try.sp", tag=tag, kind=kind, whole=spice.number(WHOLE),
                                shorter=spice.number(RETRY_SHARE))
             for kind in ("", " extended", " refined")}
    return spice.render(
        "clocked_run.sp", tag=tag, index=index, label=label_of(cell.name, plan.clock, point), setup="\n".join(setup),
        span=timing.span_lines(index, origin, ramp), edge=spice.number(times.edge), steps=timing.STEPS_A_RAMP,
        steps_a_transition=timing.STEPS_A_TRANSITION, longest=spice.number(timing.LONGEST_STEP),
        shortest=spice.number(timing.SHORTEST_STEP), first=tries[""].rstrip("\n"),
        extended=tries[" extended"].rstrip("\n"), refined=tries[" refined"].rstrip("\n"), output=point.output.lower(),
        short=short, started=started, ended=ended, middle=spice.number(middle), lower=lower, upper=upper,
        sense=point.edge, reach=reach,
        clock_middle=spice.number(times.edge + thresholds.input_middle(point.slew, "rise")),
        floor=spice.number(timing.ESTIMATE_FLOOR))


def origins(points):
    """nldm's origins, keyed by output, state and the output's edge."""
    return timing.origins([timing.Point(point.output, point.state, point.edge, point.slew, point.load)
                         for point in points])


def deck(cell, plan, points, corner, header, kit, thresholds, label):
    vdd = header.voltage
    sources = [f"{source_name(pin)} {pin} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    loads = [f"CL{pin} {pin} 0 0" for pin in cell.outputs]
    runs = [run_text(cell, plan, point, number, origin, vdd, thresholds)
            for number, (point, origin) in enumerate(zip(points, origins(points)))]
    text = spice.render(
        "clocked_tran.sp", cell=cell.name, corner=corner.name, **models.of(kit, corner).fields(),
        temp=spice.number(header.temperature), subckt=cell.subckt.strip(), supplies="\n".join(supply_lines(cell, vdd)),
        sources="\n".join(sources), loads="\n".join(loads), ports=" ".join(cell.ports), count=len(points),
        estimate=spice.number(timing.FIRST_STOP / 20), runs="\n".join(runs))
    return Job(f"{cell.name} {label}", text, [], len(points), states=len(points), models=models.of(kit, corner),
               seconds_per_transient=SECONDS_A_POINT)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def measure(cell_name, clock, points, log, vdd, thresholds):
    """{point: timing.Measured} of one deck. A point without its crossings, whose Q did not hold the loaded level,
    or whose transient ngspice stopped twice, fails, named."""
    times = dict(spice.markers(log, "WP_T"))
    missed = dict(spice.markers(log, "WP_MISS"))
    stopped = dict(spice.markers(log, "WP_STOP"))
    found = {}
    for number, point in enumerate(points):
        tag = timing.tag_of(number)
        what = label_of(cell_name, clock, point)
        loaded = loaded_level(point.edge)
        if tag in stopped:
            words = stopped[tag]
            try:
                reached, step = (float(word) for word in words)
            except ValueError:
                raise TimingError(f"{what}: cannot read the stopped transient {' '.join(words)!r}") from None
            raise TimingError(f"{what}: ngspice stopped the transient at {reached * 1e9:.4g} ns, and again after a "
                              f"run with {RETRY_SHARE:g} times the largest step ({step * 1e12:.4g} ps)")
        if tag in missed:
            try:
                first, last = (float(word) for word in missed[tag])
            except ValueError:
                raise TimingError(f"{what}: cannot read the missed crossing {' '.join(missed[tag])!r}") from None
            check_loaded(what, point.output, first, loaded, vdd)
            raise TimingError(f"{what}: {point.output} did not cross its thresholds after the stop time was extended "
                              f"(from {first:.4g} V to {last:.4g} V)")
        if tag not in times:
            raise TimingError(f"{what}: no crossing times were written")
        try:
            middle, lower, upper, step, first = (float(word) for word in times[tag])
        except ValueError:
            raise TimingError(f"{what}: cannot read the crossing times {' '.join(times[tag])}") from None
        check_loaded(what, point.output, first, loaded, vdd)
        edge_middle = timeline(thresholds, point.slew).edge + thresholds.input_middle(point.slew, "rise")
        transition = (upper - lower if point.edge == "rise" else lower - upper) / thresholds.derate
        if not transition > 0:
            raise TimingError(f"{what}: the output's {thresholds.lower:.0%} and {thresholds.upper:.0%} crossings "
                              f"are out of order ({lower:.4g} s, {upper:.4g} s)")
        found[point] = timing.Measured(middle - edge_middle, transition, step)
    return found


def check_loaded(what, output, volts, level, vdd):
    if abs(volts - vdd * level) > LOADED_SHARE * vdd:
        raise TimingError(f"{what}: {output} was {volts:.4g} V just before the measured edge, so it did not hold the "
                          f"loaded {level}")


def run_points(cells, outcomes, plans, wanted, label, corner, header, kit, thresholds, pool):
    """{cell name: {point: Measured}} of the points that WANTED gives each cell. The points of one output, state
    and edge share a deck of at most 500, so that the workers share a cell's runs."""
    jobs, owners = [], []
    for cell in cells:
        chains = {}
        for point in wanted.get(cell.name, []):
            chains.setdefault((point.output, point.state, point.edge), []).append(point)
        for (output, state, edge), points in chains.items():
            for part, start in enumerate(range(0, len(points), timing.PART_TRANSIENTS)):
                chosen = points[start:start + timing.PART_TRANSIENTS]
                name = f"{label} {output} {edge}, {state.pin} with {state.label()}" + (
                    f" part {part + 1}" if len(points) > timing.PART_TRANSIENTS else "")
                jobs.append(deck(cell, plans[cell.name], chosen, corner, header, kit, thresholds, name))
                owners.append((cell, chosen))
    measured = {}
    if not jobs:
        return measured
    for (cell, chosen), outcome, result in finished(owners, pool.run(jobs), lambda owner: outcomes[owner[0].name]):
        try:
            measured.setdefault(cell.name, {}).update(
                measure(cell.name, plans[cell.name].clock, chosen, result.log, header.voltage, thresholds))
        except TimingError as error:
            outcome.failure = result.tagged(error)
    return measured


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def spread_of(values):
    """Largest (slowest - fastest) / slowest delay over the corners. VALUES holds {corner: {state: delay}}."""
    worst = 0.0
    for delays in values.values():
        slowest = max(delays.values())
        if not slowest > 0:
            raise TimingError(f"a CLK to Q delay of {slowest:.4g} s at the corners is not positive")
        worst = max(worst, (slowest - min(delays.values())) / slowest)
    return worst


def slowest_state(states, values):
    """The state whose delays, each over the slowest at its corner, add up to the most; the first on a tie."""
    def weight(state):
        return sum(delays[state] / max(delays.values()) for delays in values.values())
    best = states[0]
    for state in states[1:]:
        if weight(state) > weight(best):
            best = state
    return best


def groups(cell_name, plan, corner_values):
    """(tables, spread) of every output. CORNER_VALUES holds {(output, edge): {corner: {state: (delay,
    transition)}}}. Where the states differ by more than 1 % the arc is one group a state, else one group filled
    in the slowest state of each edge."""
    tables, spread = [], 0.0
    for output in plan.outputs:
        delays = {}
        for edge in ("rise", "fall"):
            found = corner_values[output, edge]
            for corner in corners_of(*plan.grids[output, edge]):
                if corner not in found or set(found[corner]) != set(plan.states):
                    raise TimingError(f"{cell_name} {plan.clock} to {output} {edge}: the corner (slew "
                                      f"{corner[0] * 1e9:.4g} ns, load {corner[1] * 1e15:.4g} fF) lacks a state")
                delays[edge, corner] = {state: found[corner][state][0] for state in plan.states}
        own = spread_of(delays)
        spread = max(spread, own)
        if own > SPREAD:
            arcs = [(ClockArc(cell_name, plan.clock, output, (state,), state.when(), state.sdf_cond()), {
                edge: state for edge in ("rise", "fall")}) for state in plan.states]
        else:
            chosen = {edge: slowest_state(plan.states, {corner: values for (side, corner), values in delays.items()
                                                         if side == edge})
                      for edge in ("rise", "fall")}
            arcs = [(ClockArc(cell_name, plan.clock, output, tuple(plan.states)), chosen)]
        for arc, chosen in arcs:
            for edge in ("rise", "fall"):
                slews, loads = plan.grids[output, edge]
                table = ClockTable(arc, edge, chosen[edge], refine.Grid(list(slews), list(loads), set()))
                for corner, values in corner_values[output, edge].items():
                    table.known[corner] = values[chosen[edge]]
                tables.append(table)
    return tables, spread


def corner_points(plan):
    return [ClockPoint(output, state, edge, slew, load)
            for output in plan.outputs for state in plan.states for edge in ("rise", "fall")
            for slew, load in corners_of(*plan.grids[output, edge])]


def corner_values_of(points, measured):
    found = {}
    for point in points:
        value = measured[point]
        found.setdefault((point.output, point.edge), {}).setdefault((point.slew, point.load), {})[point.state] = (
            value.delay, value.transition)
    return found


# ----------------------------------------------------------------------------
# Tables with refinement
# ----------------------------------------------------------------------------

def characterise(cells, corner, header, kit, kit_library, pool, rounds=ROUNDS):
    """CLK to Q tables of every flip-flop among CELLS, refined at most `rounds` times. A cell without an ff group
    is not this module's and gets no outcome."""
    thresholds = timing.Thresholds.of(header)
    limit = timing.default_max_transition(header)
    flops = [cell for cell in cells if cell.logic.storage is not None]
    outcomes, plans = {}, {}
    for cell in flops:
        outcome = outcomes[cell.name] = ClockTiming(cell)
        try:
            plans[cell.name] = plan_of(cell, kit_library, header)
        except (clocking.ClockedError, kits.KitError, TimingError) as error:
            outcome.failure = str(error)
        except logic.LogicError as error:
            outcome.failure = f"{cell.name}: {error}"

    # every state at the corners of each base grid
    open_cells = [cell for cell in flops if not outcomes[cell.name].failure]
    wanted = {cell.name: corner_points(plans[cell.name]) for cell in open_cells}
    measured = run_points(open_cells, outcomes, plans, wanted, "clocked corners", corner, header, kit, thresholds,
                          pool)
    for cell in open_cells:
        outcome = outcomes[cell.name]
        if outcome.failure:
            continue
        try:
            values = corner_values_of(wanted[cell.name], measured[cell.name])
            outcome.tables, outcome.state_spread = groups(cell.name, plans[cell.name], values)
        except (TimingError, KeyError) as error:
            outcome.failure = f"{cell.name}: the corners of the side states: {error}"

    timing.refine_rounds(flops, outcomes, rounds,
                         lambda chosen, label: run_phase(flops, outcomes, plans, chosen, label, corner, header, kit,
                                                         thresholds, pool), "clocked round")
    timing.finish_tables(flops, outcomes, limit)
    confirm_limits(flops, outcomes, plans, corner, header, kit, thresholds, pool, limit)
    timing.written_limits(outcomes)
    return outcomes


def run_phase(cells, outcomes, plans, chosen, label, corner, header, kit, thresholds, pool):
    """Simulates the points that `chosen` asks for in every open table, and folds them in. False when none."""
    wanted = {}
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure:
            continue
        try:
            points = [table.point(slew, load) for table in outcome.tables if not table.done
                      for slew, load in chosen(table.grid, table.known)]
        except (refine.RefineError, TableError) as error:
            outcome.failure = str(error)
            continue
        if points:
            wanted[cell.name] = points
    if not wanted:
        return False

    measured = run_points(cells, outcomes, plans, wanted, label, corner, header, kit, thresholds, pool)
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure or cell.name not in measured:
            continue
        for table in outcome.tables:
            if not table.done:
                fold(table, measured[cell.name])
    return True


def fold(table, measured):
    for point, value in measured.items():
        if (point.output, point.state, point.edge) == (table.arc.output, table.state, table.edge):
            table.known[point.slew, point.load] = (value.delay, value.transition)


# ----------------------------------------------------------------------------
# Output limits
# ----------------------------------------------------------------------------

def confirm_limits(cells, outcomes, plans, corner, header, kit, thresholds, pool, limit):
    """One direct clocked run at each written load that lies inside its grid, in the state of the table that sets
    it, whose transition must lie within 5 % of the limit."""
    wanted, chosen = {}, {}
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure:
            continue
        runs = {output: found.table.point(found.slew, found.load)
                for output, found in outcome.limits.items() if not found.beyond}
        if runs:
            wanted[cell.name], chosen[cell.name] = list(runs.values()), runs
    measured = run_points(cells, outcomes, plans, wanted, "max_capacitance", corner, header, kit, thresholds, pool)
    for name, runs in chosen.items():
        outcome = outcomes[name]
        if outcome.failure:
            continue
        try:
            for output, point in runs.items():
                found = outcome.limits[output]
                found.checked = measured[name][point].transition
                timing.check_limit(name, output, found, limit)
        except TimingError as error:
            outcome.failure = str(error)
