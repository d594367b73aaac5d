# ----------------------------------------------------------------------------
# timing.py : points, thresholds and limits of the timing tables
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..kit import pdk as kits
from ..spice import ngspice as spice
from . import refine
from .table import line, Table, TableError

PART_TRANSIENTS = 500               # transients a deck, so that no deck nears its kill ceiling
ROUNDS = 3                          # rounds of refinement after the base grid
FIRST_STOP = 2e-9                   # past the ramp, for a point with no earlier point to go by
ESTIMATE_FLOOR = 5e-12
STEPS_A_RAMP = 40
STEPS_A_TRANSITION = 20             # the output's own 20 % to 80 % time, from an earlier point or a first run
LONGEST_STEP = 10e-12
SHORTEST_STEP = 0.1e-12


class TimingError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    arc: int                        # index into the cell's arcs
    state: object                   # logic.SideState
    input_edge: str                 # rise or fall
    slew: float
    load: float

@dataclass
class Thresholds:
    input_rise: float               # shares of VDD
    input_fall: float
    output_rise: float
    output_fall: float
    lower: float
    upper: float
    derate: float

    @classmethod
    def of(cls, header):
        values = header.thresholds
        try:
            lower, upper = header.slew_thresholds
        except kits.KitError as error:
            raise TimingError(str(error)) from None
        derate = header.library.get("slew_derate_from_library")
        derate = 1.0 if derate is None else float(kits.text_of(derate))
        if not derate > 0:
            raise TimingError(f"{header.source}: slew_derate_from_library {derate} is not positive")
        return cls(values["input_threshold_pct_rise"] / 100, values["input_threshold_pct_fall"] / 100,
                   values["output_threshold_pct_rise"] / 100, values["output_threshold_pct_fall"] / 100,
                   lower, upper, derate)

    def ramp(self, slew):
        """Full-swing time of the straight ramp whose lower-to-upper time is the index slew."""
        return slew * self.derate / (self.upper - self.lower)

    def input_middle(self, slew, edge):
        share = self.input_rise if edge == "rise" else 1 - self.input_fall
        return self.ramp(slew) * share

def span_lines(index, origin, ramp):
    """Control lines that set `span` and `follow` (the times the step follows) and `stop` of one point. A point
    with no earlier point has no transition to follow (0), and its first run sets one."""
    if origin == index:
        return "\n".join([f"let span = {spice.number(ramp)}", "let follow = 0",
                          f"let stop = {spice.number(ramp + FIRST_STOP)}"])
    return "\n".join([f"let span = reaches[{origin}]", f"if span < {spice.number(ramp)}", f"  let span = {spice.number(ramp)}",
                      "end", f"let follow = transitions[{origin}]", f"let stop = {spice.number(ramp)} + 20 * reaches[{origin}]"])

def origins(points):
    """For each point, an earlier point of the same arc, side state and edge whose reach sets its stop time: the
    same load at the nearest smaller slew, else the nearest smaller load at the same slew, else itself (whose slot
    holds the first estimate)."""
    found, seen = [], {}
    for number, point in enumerate(points):
        key = (point.arc, point.state, point.input_edge)
        earlier = seen.setdefault(key, [])
        same_load = [(slew, at) for slew, load, at in earlier if load == point.load and slew < point.slew]
        same_slew = [(load, at) for slew, load, at in earlier if slew == point.slew and load < point.load]
        if same_load:
            found.append(max(same_load)[1])
        elif same_slew:
            found.append(max(same_slew)[1])
        else:
            found.append(number)
        earlier.append((point.slew, point.load, number))
    return found

def tag_of(number):
    return f"t{number:04d}"


@dataclass(frozen=True)
class Measured:
    delay: float
    transition: float
    step: float                     # largest time step of the run that gave the crossings

@dataclass
class CellTiming:
    cell: object
    tables: list = field(default_factory=list)
    max_capacitance: dict = field(default_factory=dict)     # output -> farads, as written
    limits: dict = field(default_factory=dict)              # output -> Limit
    failure: str = ""
    untimed: str = ""               # why a cell has no tables that is no failure

    def misses(self):
        return [table for table in self.tables if table.done and not table.passed]


# ----------------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------------

def rounded(values):
    return [float(f"{value:.6g}") for value in values]

def judge(table, number, rounds):
    """Checks the table after a round, and grows its grid where a centre missed."""
    decision = refine.decide(table.grid, table.known)
    table.rounds = number
    table.worst = decision.worst
    if not decision.misses:
        table.passed = table.done = True
    elif number == rounds:
        table.done = True
    else:
        table.grid = refine.Grid(decision.slews, decision.loads, decision.checked)

def finish(table):
    if not table.passed:
        return
    grid = table.grid
    try:
        values = [[table.known[(slew, load)] for load in grid.loads] for slew in grid.slews]
    except KeyError as error:
        raise TimingError(f"{table.name()}: grid point {error} was not simulated") from None
    table.delay = Table(tuple(grid.slews), tuple(grid.loads), tuple(tuple(item[0] for item in row) for row in values),
                        what=f"{table.name()} delay")
    table.transition = Table(tuple(grid.slews), tuple(grid.loads), tuple(tuple(item[1] for item in row) for row in values),
                             what=f"{table.name()} transition")

def refine_rounds(cells, outcomes, rounds, run_round, label):
    """Refinement of every open table of CELLS: each round runs the grid points and centres first and then the edge
    centres of the cells whose centre missed, through run_round(chosen, label), which simulates only new points and
    returns False when it had none."""
    for number in range(rounds + 1):
        ran = False
        for phase, chosen in (("", refine.wanted), (" edges", refine.edges_wanted)):
            ran = run_round(chosen, f"{label} {number}{phase}") or ran
        if not ran:
            break
        for cell in cells:
            outcome = outcomes[cell.name]
            if outcome.failure:
                continue
            try:
                for table in outcome.tables:
                    if not table.done:
                        judge(table, number, rounds)
            except (TimingError, refine.RefineError, TableError) as error:
                outcome.failure = str(error)


def finish_tables(cells, outcomes, limit):
    """The tables of every refined cell and the loads at which its outputs reach the transition limit."""
    for cell in cells:
        outcome = outcomes[cell.name]
        if outcome.failure or not outcome.tables:
            continue
        try:
            for table in outcome.tables:
                finish(table)
            outcome.limits = max_capacitance(outcome, limit)
        except (TableError, TimingError) as error:
            outcome.failure = str(error)


def written_limits(outcomes):
    for outcome in outcomes.values():
        if not outcome.failure:
            outcome.max_capacitance = {output: found.load for output, found in outcome.limits.items()}


def default_max_transition(header):
    value = header.library.get("default_max_transition")
    if value is None:
        raise TimingError(f"{header.source} has no default_max_transition")
    return float(kits.text_of(value)) * header.time_unit


# ----------------------------------------------------------------------------
# Output limits
# ----------------------------------------------------------------------------

LIMIT_AGREEMENT = 0.05              # direct run's transition against default_max_transition


@dataclass
class Limit:
    load: float                     # the written max_capacitance
    table: object                   # the EdgeTable that sets it
    slew: float                     # the index slew at which it is reached
    beyond: bool                    # the transition stays within the limit over the whole grid
    checked: float = None           # transition of the direct run at the written load

def crossing(table, limit):
    """(load, slew, beyond) at which the table's transition first reaches the limit along the load axis, the
    least over its slews, interpolated as the lookup does. Where no slew reaches it, the largest grid load."""
    grid = table.transition
    found = None
    for slew, row in zip(grid.slews, grid.values):
        if row[0] > limit:
            raise TimingError(f"{table.name()}: the transition at {slew * 1e9:.4g} ns passes {limit * 1e9:g} ns "
                              f"already at the smallest grid load")
        over = next((column for column, value in enumerate(row) if value > limit), None)
        if over is None:
            candidate = (grid.loads[-1], slew, True)
        else:
            # the lookup's own line, read from transition to load
            load = line(row[over - 1:over + 1], grid.loads[over - 1:over + 1], limit, "transition", table.name())
            candidate = (load, slew, False)
        if found is None or candidate[0] < found[0]:
            found = candidate
    return found

def max_capacitance(outcome, limit):
    """{output: Limit}, the least crossing over the tables of each output."""
    found = {}
    for table in outcome.tables:
        if table.transition is None:
            continue
        load, slew, beyond = crossing(table, limit)
        output = table.arc.output
        if output not in found or load < found[output].load:
            found[output] = Limit(load, table, slew, beyond)
    return found

def check_limit(name, output, found, limit):
    error = (found.checked - limit) / limit
    if abs(error) > LIMIT_AGREEMENT:
        raise TimingError(f"{name} {output}: max_capacitance {found.load * 1e15:.4g} fF from {found.table.name()} at "
                          f"{found.slew * 1e9:.4g} ns, where a direct run gives a transition of "
                          f"{found.checked * 1e9:.4g} ns, {error:+.1%} off default_max_transition {limit * 1e9:g} ns "
                          f"(bound {LIMIT_AGREEMENT:.0%})")
