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

    def label(self):
        return f"{self.cell} {self.pin}->{self.output}"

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
