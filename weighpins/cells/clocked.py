# ----------------------------------------------------------------------------
# clocked.py : clock, data pins and capture states of a flip-flop
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass



class ClockedError(ValueError):
    pass


@dataclass(frozen=True)
class Capture:
    pin: str                        # the data pin whose new level is stored
    levels: tuple                   # ((name, level), ...) of the other data pins, in port order
    follows: bool                   # next_state follows the pin, else it inverts it

    def level_map(self):
        return dict(self.levels)

    def stored(self, level):
        """The state that a clock edge stores with the pin at LEVEL."""
        return level if self.follows else 1 - level

    def label(self):
        return " ".join(f"{name}={level}" for name, level in self.levels) or "-"

    def when(self):
        """Liberty's condition on the other data pins, or "" where there are none."""
        return "&".join(name if level else f"!{name}" for name, level in self.levels)

    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{level}" for name, level in self.levels)


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def storage_of(cell):
    if cell.logic.storage is None:
        raise ClockedError(f"{cell.name}: the cell has no ff group")
    return cell.logic.storage


def clock_pin(cell):
    """The pin whose rising edge stores; a falling-edge or gated clock is refused."""
    clocked_on = storage_of(cell).clocked_on
    if clocked_on.op != "var" or clocked_on.name not in cell.inputs:
        raise ClockedError(f"{cell.name}: clocked_on is not one input pin, and only a rising edge of an input "
                           f"is characterised")
    return clocked_on.name


def data_pins(cell):
    clock = clock_pin(cell)
    return [pin for pin in cell.ports if pin in cell.inputs and pin != clock]


def outputs(cell):
    """{output: True where it is the stored state, False where it is its inverse}."""
    storage = storage_of(cell)
    found = {}
    for output in cell.outputs:
        if cell.logic.outputs[output].names() - {storage.state, storage.inverse}:
            raise ClockedError(f"{cell.name} {output}: the output is not the stored state or its inverse")
        levels = [cell.logic.output_levels({storage.state: stored, storage.inverse: 1 - stored})[output]
                  for stored in (0, 1)]
        if levels not in ([0, 1], [1, 0]):
            raise ClockedError(f"{cell.name} {output}: the output is not the stored state or its inverse")
        found[output] = levels == [0, 1]
    return found


# ----------------------------------------------------------------------------
# Capture states
# ----------------------------------------------------------------------------

def captures(cell, pin):
    """Each assignment of the other data pins under which PIN alone sets the stored state, in level order. A state
    in which next_state also reads the stored state is no capture of PIN."""
    storage = storage_of(cell)
    others = [name for name in data_pins(cell) if name != pin]
    if pin not in data_pins(cell):
        raise ClockedError(f"{cell.name}: {pin} is no data pin")
    found = []
    for combo in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, combo))
        stored = {(level, old): storage.next_state.value({**levels, pin: level, storage.state: old,
                                                          storage.inverse: 1 - old})
                  for level in (0, 1) for old in (0, 1)}
        if stored[0, 0] != stored[0, 1] or stored[1, 0] != stored[1, 1] or stored[0, 0] == stored[1, 0]:
            continue
        found.append(Capture(pin, tuple(zip(others, combo)), stored[1, 0] == 1))
    return found


def is_select(cell, pin):
    """A pin that stores either level depending on the others, as a scan enable does."""
    return len({state.follows for state in captures(cell, pin)}) > 1


def clock_states(cell):
    """The states of the CLK to Q arcs: every capture of every data pin that is no select pin."""
    found = [state for pin in data_pins(cell) if not is_select(cell, pin) for state in captures(cell, pin)]
    if not found:
        raise ClockedError(f"{cell.name}: no data pin alone sets the stored state")
    return found


def constraint_states(cell, pin):
    """The states in which PIN's setup and hold are measured: every capture of a select pin, whose larger
    offset is written, and the first capture of any other data pin."""
    states = captures(cell, pin)
    if not states:
        raise ClockedError(f"{cell.name} {pin}: the pin sets the stored state in no state of the other pins")
    return states if is_select(cell, pin) else states[:1]
