# ----------------------------------------------------------------------------
# findings.py : pins where measurement, kit and hand model disagree
# ----------------------------------------------------------------------------

from dataclasses import dataclass

ASYMMETRY = 0.10                    # larger over smaller, less one
SHIPPED = 0.25                      # |measured - shipped| / shipped
SPREAD = 0.10                       # largest over least edge capacitance of one pin's definitions, less one
MODEL = 0.25                        # |model - measured| / measured, or against the shipped value
KINDS = ("rise/fall asymmetry", "Miller share", "shipped disagreement", "definition spread", "hand model error")
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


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


def all_findings(outcomes, shipped_values, miller_limit, definitions=None, models=None):
    """definitions: {(cell, pin): {definition: (rise, fall)}}, as report.definitions_of gives them;
    models: {(cell, pin): (model, measured)} of the input pins."""
    found = []
    for (name, pin), (model, measured) in (models or {}).items():
        found.append(model_error(name, pin, model, measured, shipped_values.get(name, {}).get(pin, {}).get("capacitance")))
    for (name, pin), entry in (definitions or {}).items():
        for index, edge in enumerate(("rise", "fall")):
            found.append(spread(name, pin, edge, {definition: pair[index] for definition, pair in entry.items()}))
    for name, outcome in outcomes.items():
        for pin, value in outcome.pins.items():
            found.append(asymmetry(name, pin, value.rise_capacitance, value.fall_capacitance))
            found.append(miller_share(name, pin, value.miller, largest_switching(value), miller_limit))
            for attribute in ATTRIBUTES:
                found.append(shipped(name, pin, attribute, getattr(value, attribute),
                                     shipped_values.get(name, {}).get(pin, {}).get(attribute)))
    return [item for item in found if item is not None]


def either(names):
    return " or ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def not_applied(outcomes, shipped_values):
    """(kind, cell, pin, why) of each pin that the asymmetry or shipped rule passes over, wholly or in part.
    shipped_values: None for the own cells, which have no shipped values."""
    found = []
    for name, outcome in outcomes.items():
        for pin, value in outcome.pins.items():
            lacking = [attribute for attribute in ATTRIBUTES if getattr(value, attribute) is None]
            edges = [attribute for attribute in lacking if attribute != "capacitance"]
            if edges:
                found.append(("rise/fall asymmetry", name, pin, f"no {either(edges)} measured"))
            if shipped_values is None:
                continue

            # shipped comparison
            entry = shipped_values.get(name, {}).get(pin, {})
            unshipped = [attribute for attribute in ATTRIBUTES if attribute not in lacking and entry.get(attribute) is None]
            reasons = [f"no {either(lacking)} measured"] if lacking else []
            reasons += [f"no shipped {either(unshipped)} in the kit's Liberty"] if unshipped else []
            if reasons:
                found.append(("shipped disagreement", name, pin, ", and ".join(reasons)))
    return found


def unmeasured(result):
    """(kind, cell, why) of each written cell whose hand model, output parts or delay-matching runs were not made.
    result: a flow.Characterised."""
    if result.devices is None:
        sweep = "the device sweeps were not run"
    elif result.devices.failure:
        sweep = f"the device sweeps failed: {result.devices.failure}"
    else:
        sweep = ""
    found = []
    for name in result.written():
        if name not in result.predictions:
            why = result.unpredicted.get(name) or sweep or "the hand model was not run"
            found.append(("hand model error", name, why))
        if result.library == "own":
            outcome = result.parts.get(name)
            if outcome is None:
                found.append(("hand model error", name, f"no output parts, as {sweep or 'they were not run'}"))
            elif outcome.failure:
                found.append(("hand model error", name, f"output parts failed: {outcome.failure}"))
        matched = result.matching.get(name)
        if matched is None:
            found.append(("definition spread", name, getattr(result, "matching_note", "")
                          or "the delay-matching runs were not made"))
        elif matched.failure:
            found.append(("definition spread", name, f"delay-matching failed: {matched.failure}"))
    return found


def markdown(found, outcomes, corner, command, commit, miller_limit, missing, left_out, *, skipped, own):
    """missing: (kind, cell, why) of the inputs not computed, as unmeasured gives them; left_out: {cell: why};
    skipped: (kind, cell, pin, why) as not_applied gives them; own: whether own cells are among the outcomes."""
    lines = [f"# Findings at {corner}", "",
             f"Made by `{command}` at commit {commit}, from the project's own ngspice runs on the kit's plain SPICE netlists.", "",
             "The rules are listed in the table below.", "",
             "| finding | condition |", "|---|---|",
             f"| rise/fall asymmetry | the larger of `rise_capacitance` and `fall_capacitance` exceeds the smaller by more than {100 * ASYMMETRY:.0f} % |",
             f"| Miller share | the Miller part is more than {100 * miller_limit:.0f} % of the largest settled switching value |",
             f"| shipped disagreement | \\|measured - shipped\\| / shipped is above {100 * SHIPPED:.0f} % |",
             f"| definition spread | the edge capacitance of one pin by its definitions (slew, edge, half, delay-matching) "
             f"spreads by more than {100 * SPREAD:.0f} % |",
             f"| hand model error | the hand model's input capacitance (overlap plus channel, Miller ignored) is more than "
             f"{100 * MODEL:.0f} % from the measured held value or from the shipped `capacitance` |", "",
             "The hand model's output parts (R_eq and the intrinsic load from a delay line, 90/10 fall and rise times, "
             "the RC playback) are measured on the own cells' outputs under the same limit.", "",
             "The count of each kind is given below.", "", "| finding | pins |", "|---|---|"]
    for kind in KINDS:
        count = len({(item.cell, item.pin) for item in found if item.kind == kind})
        cells = len({cell for item_kind, cell, _ in missing if item_kind == kind})
        shown = f"{count}, incomplete (cells not computed: {cells})" if cells else str(count)
        lines.append(f"| {kind} | {shown} |")
    notes = [(name, pin, value.miller_note) for name, outcome in outcomes.items() for pin, value in outcome.pins.items() if value.miller_note]
    for kind in KINDS:
        rows = [item for item in found if item.kind == kind]
        gaps = [(cell, why) for item_kind, cell, why in missing if item_kind == kind]
        lines += ["", f"## {kind[0].upper()}{kind[1:]}", ""]
        if gaps:
            lines += ["This section is incomplete, as part of its inputs was not computed for the cells below.", ""]
            lines += [f"- {cell}: {why}." for cell, why in gaps]
            lines.append("")
        if not rows:
            lines.append("No pin of the computed cells crosses this limit." if gaps else "No pin crosses this limit.")
            continue
        lines += ["| cell | pin | edge | measured |", "|---|---|---|---|"]
        lines += [f"| {item.cell} | {item.pin} | {item.edge} | {item.text} |" for item in rows]
    lines += ["", "## Rules not applied", ""]
    if own:
        lines += ["The shipped disagreement rule does not apply to the own cells, as the kit ships no values for them.", ""]
    if skipped:
        lines += ["Each pin below lacks a value that the rule compares, so the rule is not applied to that value.", "",
                  "| cell | pin | rule | reason |", "|---|---|---|---|"]
        lines += [f"| {cell} | {pin} | {kind} | {why} |" for kind, cell, pin, why in skipped]
    else:
        lines.append(("Otherwise the" if own else "The")
                     + " rise/fall asymmetry and shipped disagreement rules apply to every pin.")
    if notes:
        lines += ["", "## Pins without a Miller part", "", "The Miller part is not given for the pins below.", ""]
        lines += [f"- {name} {pin}: {note}." for name, pin, note in notes]
    if left_out:
        lines += ["", "## Cells left out", "", "The cells below were left out of the library, so no finding covers them.", ""]
        lines += [f"- {name}: {why}." for name, why in left_out.items()]
    return "\n".join(lines) + "\n"


def model_error(cell, pin, model, measured, shipped_value=None, limit=None):
    """The hand model's input capacitance against the measurement, and against the shipped value where there is one."""
    limit = MODEL if limit is None else limit
    if model is None or measured is None:
        return None
    if measured <= 0 or model <= 0:
        raise ValueError(f"{cell} {pin}: the model {model} and the measurement {measured} must be positive")
    pairs = [("measured", abs(model - measured) / measured)]
    if shipped_value:
        pairs += [("shipped", abs(model - shipped_value) / shipped_value)]
    worst = max(pairs, key=lambda pair: pair[1])
    if worst[1] <= limit:
        return None
    text = (f"model {model * 1e15:.3f} fF, measured {measured * 1e15:.3f} fF"
            + (f", shipped {shipped_value * 1e15:.3f} fF" if shipped_value else "")
            + f": the model is {100 * worst[1]:.1f} % from the {worst[0]} value (limit {100 * limit:.0f} %)")
    return Finding("hand model error", cell, pin, "settled", text, worst[1])


def part_errors(errors, limit=None):
    """Findings of the hand model's output parts: (cell, output, edge, part, model, measured, share) tuples."""
    limit = MODEL if limit is None else limit
    found = []
    for cell, output, edge, part, model, measured, share in errors:
        if abs(share) <= limit:
            continue
        unit, scale = ("kohm", 1e-3) if part == "R_eq" else ("fF", 1e15) if part == "intrinsic load" else ("ps", 1e12)
        found.append(Finding("hand model error", cell, output, edge,
                             f"{part}: model {model * scale:.3f} {unit}, measured {measured * scale:.3f} {unit}, "
                             f"{100 * share:+.1f} % (limit {100 * limit:.0f} %)", abs(share)))
    return found

