# ----------------------------------------------------------------------------
# arcs.py : combinational timing arcs from the Liberty function
# ----------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

from . import logic

EDGES = ("rise", "fall")


class ArcError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    sense: str
    states: tuple                   # sensitising SideStates, in side_states order
    follows: tuple                  # per state, True when the output follows the input
    when: tuple = ()                # states that the arc's condition allows; empty where it needs none

    def label(self):
        condition = f" when {when_text(self)}" if self.when else ""
        return f"{self.cell} {self.pin}->{self.output}{condition}"

    def output_edge(self, input_edge, state):
        if input_edge not in EDGES:
            raise ArcError(f"{self.label()}: input edge {input_edge!r} is neither rise nor fall")
        if state not in self.states:
            raise ArcError(f"{self.label()}: {_state_text(state)} does not sensitise the arc")
        if self.follows[self.states.index(state)]:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def _state_text(state):
    if isinstance(state, logic.SideState):
        return f"state {state.label()}"
    return f"state {state!r}"


def _sense(follows):
    if all(follows):
        return "positive_unate"
    if not any(follows):
        return "negative_unate"
    return "non_unate"


def _ends(cell, pin, output, state):
    levels = state.level_map()
    low = cell.logic.output_levels({**levels, pin: 0})[output]
    high = cell.logic.output_levels({**levels, pin: 1})[output]
    return low, high


def arcs_of(cell):
    if cell.logic.storage is not None:
        raise ArcError(f"{cell.name}: the cell has storage, so its arcs are not combinational")
    if missing := [pin for pin in [*cell.logic.inputs, *cell.logic.outputs] if pin not in cell.ports]:
        raise ArcError(f"{cell.name}: pin {', '.join(missing)} is not a port of the cell")
    inputs = [port for port in cell.ports if port in cell.logic.inputs]
    outputs = [port for port in cell.ports if port in cell.logic.outputs]

    found = []
    for pin in inputs:
        try:
            states = logic.side_states(cell.logic, pin)
        except logic.LogicError as error:
            raise ArcError(f"{cell.name} {pin}: {error}") from None

        for output in outputs:
            kept, follows = [], []
            for state in states:
                try:
                    low, high = _ends(cell, pin, output, state)
                except logic.LogicError as error:
                    raise ArcError(f"{cell.name} {output}: {error}") from None
                # a disabled three-state output carries no delay
                if low == high or "z" in (low, high):
                    continue
                kept.append(state)
                follows.append(high == 1)
            if kept:
                found.append(Arc(cell.name, pin, output, _sense(follows), tuple(kept), tuple(follows)))
    return found


# ----------------------------------------------------------------------------
# Drive of each output edge
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Drive:
    output: str
    pin: str
    state: object                   # logic.SideState
    input_edge: str
    edge: str                       # the output's edge


def drives(cell):
    """Each output's fall and rise, driven through the first arc to it in the arc's first side state."""
    found = []
    arcs = arcs_of(cell)
    for output in cell.outputs:
        arc = next((arc for arc in arcs if arc.output == output), None)
        if arc is None:
            raise ArcError(f"{cell.name} {output}: no arc reaches the output")
        state = arc.states[0]
        for edge in ("fall", "rise"):
            input_edge = next(item for item in EDGES if arc.output_edge(item, state) == edge)
            found.append(Drive(output, arc.pin, state, input_edge, edge))
    return found


# ----------------------------------------------------------------------------
# One arc a side state
# ----------------------------------------------------------------------------

def by_state(arc):
    """An arc of one side state as it is; an arc of several as one arc a state, each with its state as the condition.
    A table that holds the slowest of several states jumps in its transition where the slowest state changes, and no
    grid converges on a jump, so each state keeps its own table."""
    if len(arc.states) == 1:
        return [arc]
    return [Arc(arc.cell, arc.pin, arc.output, _sense((follows,)), (state,), (follows,), (state,))
            for state, follows in zip(arc.states, arc.follows)]


def timing_arcs(cell):
    """The arcs of a cell's timing groups, one a sensitising side state."""
    return [part for arc in arcs_of(cell) for part in by_state(arc)]


def _terms(arc, literal, joined):
    for state in arc.when:
        if not state.levels:
            raise ArcError(f"{arc.cell} {arc.pin}->{arc.output}: a condition needs the levels of other pins")
        if bad := [f"{name}={level}" for name, level in state.levels if level not in (0, 1)]:
            raise ArcError(f"{arc.cell} {arc.pin}->{arc.output}: level {bad[0]} of a condition is neither 0 nor 1")
        yield joined.join(literal(name, level) for name, level in state.levels)


def when_text(arc):
    """Liberty's when of the arc's states, or "" for an arc without a condition."""
    terms = list(_terms(arc, lambda name, level: name if level else f"!{name}", "&"))
    if not terms:
        return ""
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


def sdf_cond_text(arc):
    """The same condition in SDF's syntax."""
    terms = list(_terms(arc, lambda name, level: f"{name} == 1'b{level}", " && "))
    if not terms:
        return ""
    return terms[0] if len(terms) == 1 else " || ".join(f"({term})" for term in terms)


# ----------------------------------------------------------------------------
# Worst state of an arc
# ----------------------------------------------------------------------------

def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def slowest(results, arc=None):
    """The result with the largest delay, with that state's own transition."""
    where = arc.label() if arc is not None else "slowest state"
    if not results:
        raise ArcError(f"{where}: no results to pick the slowest from")

    best = None
    for entry in results:
        try:
            state, delay, transition = entry
        except (TypeError, ValueError):
            raise ArcError(f"{where}: result {entry!r} is not (state, delay, transition)") from None
        if not isinstance(state, logic.SideState):
            raise ArcError(f"{where}: result {entry!r} has no side state")
        for quantity, value in (("delay", delay), ("transition", transition)):
            if not _finite(value):
                raise ArcError(f"{where}: {quantity} {value!r} of {state.pin} with {state.label()} is not a finite number")
        if best is None or delay > best[1]:
            best = entry
    return best


def sensitised_label(arc, state):
    if not isinstance(state, logic.SideState) or state.pin != arc.pin:
        raise ArcError(f"{arc.label()}: {_state_text(state)} is not a side state of {arc.pin}")
    return f"{arc.pin} with {state.label()}" if state.levels else arc.pin
