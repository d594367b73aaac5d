# ----------------------------------------------------------------------------
# refine.py : grid refinement of one timing table
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass, field

from .table import checked_axis, line, number, Table, TableError

# half of the sign-off bound of 5 % or 2 ps
SHARE = 0.025
FLOOR = 1e-12                       # s


class RefineError(ValueError):
    pass


def describe(point):
    slew, load = point
    return f"point (slew {number(slew)} s, load {number(load)} F)"


# ----------------------------------------------------------------------------
# Error against half the bound
# ----------------------------------------------------------------------------

def components(value):
    if isinstance(value, numbers.Real):
        return (float(value),)
    return tuple(float(part) for part in value)


def pairs(simulated, interpolated):
    simulated, interpolated = components(simulated), components(interpolated)
    if len(simulated) != len(interpolated):
        raise RefineError(f"{len(simulated)} simulated values against {len(interpolated)} interpolated ones")
    return zip(simulated, interpolated)


def allowed(simulated):
    return max(SHARE * abs(simulated), FLOOR)


def half_bound_miss(simulated, interpolated):
    return error_of(simulated, interpolated) > 1


def error_of(simulated, interpolated):
    """Largest |simulated - interpolated| over half the bound among the components. Above 1 misses."""
    return max(abs(sim - guess) / allowed(sim) for sim, guess in pairs(simulated, interpolated))


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def mid(low, high):
    return (low + high) / 2


@dataclass
class Grid:
    slews: list
    loads: list
    checked: set = field(default_factory=set)       # cells (s0, s1, l0, l1) that passed

    def __post_init__(self):
        self.slews = list(checked_axis(self.slews, "slew", "refinement grid"))
        self.loads = list(checked_axis(self.loads, "load", "refinement grid"))
        self.checked = set(self.checked)

    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]

    def cells(self):
        return cells_of(self.slews, self.loads)


def cells_of(slews, loads):
    return [(s0, s1, l0, l1) for s0, s1 in zip(slews, slews[1:]) for l0, l1 in zip(loads, loads[1:])]


def corners(cell):
    s0, s1, l0, l1 = cell
    return (s0, l0), (s0, l1), (s1, l0), (s1, l1)


def check_points(cell):
    """Centre, slew edge centre and load edge centre."""
    s0, s1, l0, l1 = cell
    return (mid(s0, s1), mid(l0, l1)), (mid(s0, s1), l0), (s0, mid(l0, l1))


def wanted(grid, known):
    """Grid points and the centres of cells not yet checked, where not known."""
    points = {point for point in grid.points() if point not in known}
    for cell in grid.cells():
        if cell not in grid.checked:
            centre = check_points(cell)[0]
            if centre not in known:
                points.add(centre)
    return sorted(points)


def edges_wanted(grid, known):
    """The edge centres of each cell not yet checked whose centre misses, where not known."""
    read = Reader(known)
    points = set()
    for cell in grid.cells():
        if cell not in grid.checked and centre_error(cell, read) > 1:
            points.update(point for point in check_points(cell)[1:] if point not in known)
    return sorted(points)


# ----------------------------------------------------------------------------
# Check of one round
# ----------------------------------------------------------------------------

@dataclass
class Decision:
    slews: list
    loads: list
    checked: set
    worst: float                    # largest centre error ratio of this check
    misses: list                    # (cell, centre error ratio)

    def grid(self):
        return Grid(self.slews, self.loads, self.checked)


class Reader:
    """Values of known points, all with the same number of components."""

    def __init__(self, known):
        self.known = known
        self.width = None

    def __call__(self, point):
        if point not in self.known:
            raise RefineError(f"{describe(point)} has not been simulated")
        try:
            values = components(self.known[point])
        except (TypeError, ValueError):
            raise RefineError(f"{describe(point)} holds values that are not numbers: {self.known[point]!r}") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise RefineError(f"{describe(point)} holds an empty or non-finite result: {self.known[point]!r}")
        if self.width is None:
            self.width = len(values)
        if len(values) != self.width:
            raise RefineError(f"{describe(point)} holds {len(values)} values where the others hold {self.width}")
        return values


def centre_error(cell, read):
    """Error ratio of bilinear interpolation at the cell's centre."""
    s0, s1, l0, l1 = cell
    low_low, low_high, high_low, high_high = (read(point) for point in corners(cell))
    centre = check_points(cell)[0]
    guess = []
    for k in range(len(low_low)):
        try:
            table = Table((s0, s1), (l0, l1), ((low_low[k], low_high[k]), (high_low[k], high_high[k])))
            guess.append(table.lookup(*centre))
        except TableError as error:
            raise RefineError(f"cell at {describe((s0, l0))}: {error}") from None
    return error_of(read(centre), guess)


def check(cell, read):
    """(centre error ratio, slew edge error ratio, load edge error ratio) of one cell. The edge centres are read
    only where the centre misses, because only then are they simulated."""
    s0, s1, l0, l1 = cell
    ratio = centre_error(cell, read)
    if not ratio > 1:
        return ratio, None, None
    low_low, low_high, high_low, _ = (read(point) for point in corners(cell))
    _, slew_edge, load_edge = check_points(cell)
    slew_values, load_values = read(slew_edge), read(load_edge)

    slew_guess, load_guess = [], []
    for k in range(len(low_low)):
        try:
            slew_guess.append(line((s0, s1), (low_low[k], high_low[k]), slew_edge[0], "slew"))
            load_guess.append(line((l0, l1), (low_low[k], low_high[k]), load_edge[1], "load"))
        except TableError as error:
            raise RefineError(f"cell at {describe((s0, l0))}: {error}") from None
    return ratio, error_of(slew_values, slew_guess), error_of(load_values, load_guess)


def decide(grid, known):
    read = Reader(known)
    added_slews, added_loads = set(), set()
    passed, misses = set(), []
    worst = 0.0

    for cell in grid.cells():
        if cell in grid.checked:
            continue
        ratio, slew_ratio, load_ratio = check(cell, read)
        worst = max(worst, ratio)
        if not ratio > 1:
            passed.add(cell)
            continue
        misses.append((cell, ratio))

        # Where neither edge centre misses, the axis of the larger edge error takes the midpoint (the slew axis
        # on a tie), because a centre error made of load curvature just inside the bound never converges on slews.
        s0, s1, l0, l1 = cell
        slew_misses, load_misses = slew_ratio > 1, load_ratio > 1
        if not slew_misses and not load_misses:
            slew_misses, load_misses = slew_ratio >= load_ratio, slew_ratio < load_ratio
        if slew_misses:
            added_slews.add(mid(s0, s1))
        if load_misses:
            added_loads.add(mid(l0, l1))

    slews = sorted(set(grid.slews) | added_slews)
    loads = sorted(set(grid.loads) | added_loads)
    kept = set(cells_of(slews, loads))
    checked = {cell for cell in grid.checked | passed if cell in kept}
    return Decision(slews, loads, checked, worst, misses)


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    grid: Grid
    known: dict
    rounds_run: int                 # rounds that added points
    worst: float                    # largest centre error ratio of the last check
    passed: bool


def refine(grid, simulate, rounds=3):
    """Simulate, check and grow the grid until no check misses or `rounds` rounds have added points."""
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 0:
        raise RefineError(f"rounds must be a whole number of at least 0, not {rounds!r}")
    known = {}
    rounds_run = 0

    while True:
        # grid points and centres, then the edge centres of the cells whose centre missed
        for chosen in (wanted, edges_wanted):
            points = chosen(grid, known)
            if points:
                results = simulate(points)
                for point in points:
                    if point not in results:
                        raise RefineError(f"the simulation returned nothing for {describe(point)}")
                    known[point] = results[point]

        decision = decide(grid, known)
        if not decision.misses:
            return Outcome(decision.grid(), known, rounds_run, decision.worst, True)

        # return the grid that was checked, without the midpoints its misses ask for
        if rounds_run == rounds:
            failed = {cell for cell, _ in decision.misses}
            checked = {cell for cell in grid.cells() if cell not in failed}
            return Outcome(Grid(grid.slews, grid.loads, checked), known, rounds_run, decision.worst, False)

        grid = decision.grid()
        rounds_run += 1
