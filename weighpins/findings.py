# ----------------------------------------------------------------------------
# findings.py : pins where measurement, kit and hand model disagree
# ----------------------------------------------------------------------------

from dataclasses import dataclass

ASYMMETRY = 0.10                    # larger over smaller, less one
SHIPPED = 0.25                      # |measured - shipped| / shipped
SPREAD = 0.10                       # largest over least edge capacitance of one pin's definitions, less one


@dataclass
class Finding:
    kind: str
    cell: str
    pin: str
    edge: str
    text: str
    value: float                    # the share that crossed the limit


def asymmetry(cell, pin, rise, fall, limit=ASYMMETRY):
    if rise is None or fall is None:
        return None
    larger, smaller = max(rise, fall), min(rise, fall)
    if smaller <= 0:
        raise ValueError(f"{cell} {pin}: rise {rise} and fall {fall} must be positive")
    share = larger / smaller - 1
    if share <= limit:
        return None
    edge = "rise" if rise > fall else "fall"
    return Finding("rise/fall asymmetry", cell, pin, edge,
                   f"rise_capacitance {rise * 1e15:.3f} fF, fall_capacitance {fall * 1e15:.3f} fF: the {edge} is "
                   f"{100 * share:.1f} % larger (limit {100 * limit:.0f} %)", share)


def miller_share(cell, pin, miller, switching, limit):
    """switching: the largest settled value of a switching side state."""
    if miller is None or switching is None:
        return None
    if switching <= 0:
        raise ValueError(f"{cell} {pin}: the switching value {switching} must be positive")
    share = miller / switching
    if share <= limit:
        return None
    return Finding("Miller share", cell, pin, "settled",
                   f"Miller part {miller * 1e15:.3f} fF of a switching value {switching * 1e15:.3f} fF, "
                   f"{100 * share:.1f} % (limit {100 * limit:.0f} %)", share)


def shipped(cell, pin, attribute, measured, reference, limit=SHIPPED):
    if measured is None or reference is None:
        return None
    if reference <= 0:
        raise ValueError(f"{cell} {pin}: the shipped {attribute} {reference} must be positive")
    share = abs(measured - reference) / reference
    if share <= limit:
        return None
    edge = {"rise_capacitance": "rise", "fall_capacitance": "fall"}.get(attribute, "settled")
    return Finding("shipped disagreement", cell, pin, edge,
                   f"{attribute} {measured * 1e15:.3f} fF measured, {reference * 1e15:.3f} fF shipped, "
                   f"{100 * (measured - reference) / reference:+.1f} % (limit {100 * limit:.0f} %)", share)


def spread(cell, pin, edge, values, limit=SPREAD):
    """values: {definition: farads} of one pin and edge."""
    if len(values) < 2:
        return None
    if min(values.values()) <= 0:
        raise ValueError(f"{cell} {pin}: every {edge} capacitance must be positive, not {values}")
    share = max(values.values()) / min(values.values()) - 1
    if share <= limit:
        return None
    listed = ", ".join(f"{name} {value * 1e15:.3f} fF" for name, value in values.items())
    return Finding("definition spread", cell, pin, edge,
                   f"{listed}: the largest is {100 * share:.1f} % above the least (limit {100 * limit:.0f} %)", share)


def largest_switching(value):
    switching = [state.settled for state in value.states if state.state.kind == "switching"]
    return max(switching) if switching else None


def all_findings(outcomes, shipped_values, miller_limit, definitions=None):
    """definitions: {(cell, pin): {definition: (rise, fall)}}, as report.definitions_of gives them."""
    found = []
    for (name, pin), entry in (definitions or {}).items():
        for index, edge in enumerate(("rise", "fall")):
            found.append(spread(name, pin, edge, {definition: pair[index] for definition, pair in entry.items()}))
    for name, outcome in outcomes.items():
        for pin, value in outcome.pins.items():
            found.append(asymmetry(name, pin, value.rise_capacitance, value.fall_capacitance))
            found.append(miller_share(name, pin, value.miller, largest_switching(value), miller_limit))
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
                found.append(shipped(name, pin, attribute, getattr(value, attribute),
                                     shipped_values.get(name, {}).get(pin, {}).get(attribute)))
    return [item for item in found if item is not None]


def markdown(found, outcomes, corner, command, commit, miller_limit):
    kinds = ["rise/fall asymmetry", "Miller share", "shipped disagreement", "definition spread"]
    lines = [f"# Findings at {corner}", "",
             f"Made by `{command}` at commit {commit}, from the project's own ngspice runs on the kit's plain SPICE netlists.", "",
             "The rules are listed in the table below.", "",
             "| finding | condition |", "|---|---|",
             f"| rise/fall asymmetry | the larger of `rise_capacitance` and `fall_capacitance` exceeds the smaller by more than {100 * ASYMMETRY:.0f} % |",
             f"| Miller share | the Miller part is more than {100 * miller_limit:.0f} % of the largest settled switching value |",
             f"| shipped disagreement | \\|measured - shipped\\| / shipped is above {100 * SHIPPED:.0f} % |",
             f"| definition spread | the edge capacitance of one pin by its definitions (slew, edge, half, delay-matching) "
             f"spreads by more than {100 * SPREAD:.0f} % |", "",
             "The hand-model errors are not reported yet, as the hand model is not built.", "",
             "The count of each kind is given below.", "", "| finding | pins |", "|---|---|"]
    lines += [f"| {kind} | {sum(item.kind == kind for item in found)} |" for kind in kinds]
    notes = [(name, pin, value.miller_note) for name, outcome in outcomes.items() for pin, value in outcome.pins.items() if value.miller_note]
    for kind in kinds:
        rows = [item for item in found if item.kind == kind]
        lines += ["", f"## {kind[0].upper()}{kind[1:]}", ""]
        if not rows:
            lines.append("No pin crosses this limit.")
            continue
        lines += ["| cell | pin | edge | measured |", "|---|---|---|---|"]
        lines += [f"| {item.cell} | {item.pin} | {item.edge} | {item.text} |" for item in rows]
    if notes:
        lines += ["", "## Pins without a Miller part", "", "The Miller part is not given for the pins below.", ""]
        lines += [f"- {name} {pin}: {note}." for name, pin, note in notes]
    return "\n".join(lines) + "\n"
