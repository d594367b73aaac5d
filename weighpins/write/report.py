# ----------------------------------------------------------------------------
# report.py : medians, tables and histograms of pin capacitance
# ----------------------------------------------------------------------------

import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..common.files import save_figure
from ..cells.arcs import when_text
from ..cells.sizing import own_cell
from ..model.predict import measured_input
from ..measure.parts import markdown as parts_lines

ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
FIGURES = {key: f"{key}_median_error_pct" for key in ATTRIBUTES}
BINS = [-100, -50, -40, -30, -25, -20, -15, -10, -5, 0, 5, 10, 15, 20, 25, 30, 40, 50, 100]


class ReportError(ValueError):
    pass


@dataclass
class Comparison:
    cell: str
    pin: str
    pin_class: str
    attribute: str
    measured: float
    shipped: float

    @property
    def error(self):
        return (self.measured - self.shipped) / self.shipped


def expected(cell, pin, attribute):
    """Whether a pin takes part in the median of an attribute: rise and fall over inputs only."""
    if pin in cell.inputs:
        return True
    return attribute == "capacitance" and pin in cell.logic.three_state


def comparisons(outcomes, shipped):
    """Every (pin, attribute) pair that the medians need. A missing value fails, naming the pin."""
    found = []
    for name, outcome in outcomes.items():
        cell = outcome.cell
        for pin in cell.measured_pins():
            value = outcome.pins.get(pin)
            for attribute in ATTRIBUTES:
                if not expected(cell, pin, attribute):
                    continue
                measured = getattr(value, attribute, None) if value is not None else None
                if measured is None:
                    raise ReportError(f"{name} {pin}: no measured {attribute}")
                reference = shipped.get(name, {}).get(pin, {}).get(attribute)
                if reference is None or reference <= 0:
                    raise ReportError(f"{name} {pin}: the kit ships no {attribute} to compare with")
                found.append(Comparison(name, pin, cell.classes[pin], attribute, measured, reference))
    return found


def medians(found):
    figures = {}
    for attribute, figure in FIGURES.items():
        errors = [abs(item.error) for item in found if item.attribute == attribute]
        if not errors:
            raise ReportError(f"no pin gives a {attribute} to compare")
        figures[figure] = 100 * float(np.median(errors))
    return figures


def figure_lines(figures):
    return [f"{name} = {value:.4g}" for name, value in figures.items()]


# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

def text_histogram(found, attribute="capacitance"):
    rows = []
    classes = sorted({item.pin_class for item in found if item.attribute == attribute})
    for pin_class in classes:
        errors = [100 * item.error for item in found if item.attribute == attribute and item.pin_class == pin_class]
        counts, _ = np.histogram(np.clip(errors, BINS[0], BINS[-1]), bins=BINS)
        rows.append(f"{pin_class} ({len(errors)} pins, {attribute})")
        for low, high, count in zip(BINS, BINS[1:], counts):
            if count:
                rows.append(f"  {low:+4d} % to {high:+4d} %  {'#' * int(count)} {count}")
    return rows


def png_histograms(found, folder, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    written = []
    for pin_class in sorted({item.pin_class for item in found}):
        figure, axes = pyplot.subplots(figsize=(6, 3.5))
        for attribute in ATTRIBUTES:
            errors = [100 * item.error for item in found if item.attribute == attribute and item.pin_class == pin_class]
            if errors:
                axes.hist(np.clip(errors, BINS[0], BINS[-1]), bins=BINS, histtype="step", label=attribute)
        axes.set_xlabel("(measured - shipped) / shipped (%)")
        axes.set_ylabel("pins")
        axes.set_title(f"{pin_class} pins at {corner}")
        axes.legend(fontsize="small")
        figure.tight_layout()
        path = folder / f"pincap_error_{pin_class.replace(' ', '_')}_{corner}.png"
        try:
            save_figure(figure, path, dpi=100)
        finally:
            pyplot.close(figure)
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------

def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True)
    except FileNotFoundError:
        return "no git"
    if head.returncode != 0:
        return "no commit"
    if dirty.returncode != 0:
        return head.stdout.strip() + " with a tree state that git status could not read"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def femto(value):
    return "-" if value is None else f"{value * 1e15:.3f}"


def percent(value):
    return "-" if value is None else f"{100 * value:+.1f}"


def heading(title, made_by, figures, left_out):
    lines = [f"# {title}", "", made_by, ""]
    if figures:
        lines += ["The bench figures are given below in the bench's own form.", "", "```", *figure_lines(figures), "```", ""]
    if left_out:
        lines += ["The cells below were left out of the library.", ""]
        lines += [f"- {name}: {why}" for name, why in left_out.items()] + [""]
    return lines


def markdown(result, figures, found, corner, command, commit, written_window):
    written = result.written()
    lines = heading(f"Pin capacitance at {corner}",
                    f"Made by `{command}` at commit {commit}. Values are in fF, from the project's own ngspice runs on the kit's "
                    "plain SPICE netlists. Errors are (measured - shipped) / shipped, in %. The AC ratio is "
                    "|C_ac - capacitance| / max(5 % of capacitance, 0.1 fF), for the side state that gives the written value.",
                    figures, result.left_out())
    agreement = {(item.cell, item.pin, item.state): item for item in result.agreements}
    lines += ["## Pins", "", "The written values and the kit's shipped ones are listed in the table below.", "",
              "| cell | pin | class | capacitance | rise | fall | Miller | AC | AC ratio | shipped C | shipped rise | shipped fall | error C | error rise | error fall |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    errors = {(item.cell, item.pin, item.attribute): item.error for item in found}
    notes = []
    for name, outcome in written.items():
        for pin, value in outcome.pins.items():
            ship = result.shipped.get(name, {}).get(pin, {})
            miller = femto(value.miller) if value.miller is not None else "n/a"
            if value.miller_note:
                notes.append(f"- {name} {pin}: {value.miller_note}.")
            item = agreement.get((name, pin, value.capacitance_state))
            lines.append(f"| {name} | {pin} | {value.pin_class} | {femto(value.capacitance)} | {femto(value.rise_capacitance)} | "
                         f"{femto(value.fall_capacitance)} | {miller} | {femto(item.ac_value if item else None)} | "
                         f"{f'{item.ratio:.2f}' if item else '-'} | {femto(ship.get('capacitance'))} | "
                         f"{femto(ship.get('rise_capacitance'))} | {femto(ship.get('fall_capacitance'))} | "
                         + " | ".join(percent(errors.get((name, pin, attribute))) for attribute in ATTRIBUTES) + " |")
    lines.append("")
    if notes:
        lines += ["The Miller part is missing for the pins below.", "", *notes, ""]
    lines += state_table(result, agreement)
    if getattr(result, "predictions", None):
        lines += model_table(result, result.predictions, measured_input)
    found_definitions = definitions_of(result.measured(), getattr(result, "matching", None))
    lines += definition_table(found_definitions, result.shipped, definition_medians(found_definitions, result.shipped),
                              written_window, getattr(result, "matching_note", ""))
    if getattr(result, "timing", None):
        lines += limit_lines(result.timing)
    lines += ["", "## Error histograms", "",
              "The signed error of each pin class is counted below, for `capacitance`, `rise_capacitance` and "
              "`fall_capacitance`. PNG histograms are written to the reports folder of the run's build output (build/reports/ for a full run).", "", "```"]
    for attribute in ATTRIBUTES:
        lines += text_histogram(found, attribute)
    lines += ["```", ""]
    return "\n".join(lines)


def state_table(result, agreement):
    """Every side state of the written pins, with its first-edge values beside the preconditioned ones."""
    lines = ["## Side states", "",
             "Each side state's settled values (ramp start to end of hold), edge values (over the ramp) and AC value are "
             "listed in the table below. The written values come from the edges after one preconditioning pulse on the "
             "pin. The first rise and fall are the settled values of that pulse, which starts from the operating point, "
             "and are given for comparison only (a clock pin of a cell with storage has no such pulse, as its loading "
             "pulse serves instead). The residual is the larger of the two holds' |i - i_DC| at their end, as a share "
             "of the edge's peak.", "",
             "| cell | pin | side state | class | settled rise | settled fall | first rise | first fall | edge rise | edge fall | "
             "AC | AC ratio | hold (ns) | residual |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, outcome in result.written().items():
        for pin, value in outcome.pins.items():
            for state in value.states:
                item = agreement.get((name, pin, state.state))
                first = state.first or {}
                lines.append(f"| {name} | {pin} | {state.state.label()} | {state.state.kind} | {femto(state.rise_settled)} | "
                             f"{femto(state.fall_settled)} | {femto(first.get('rise_settled'))} | "
                             f"{femto(first.get('fall_settled'))} | {femto(state.rise_edge)} | {femto(state.fall_edge)} | "
                             f"{femto(item.ac_value if item else None)} | {f'{item.ratio:.2f}' if item else '-'} | "
                             f"{state.hold * 1e9:.3g} | {state.residual:.1e} |")
    return lines


def own_markdown(result, figures, corner, command, commit, written_window):
    """The own cells' pins, with their held, switching and Miller values beside the kit cell of the same function."""
    lines = heading(f"Own cells at {corner}",
                    f"Made by `{command}` at commit {commit}. Values are in fF, from the project's own ngspice runs on the own "
                    "netlists in cells/. Held and switching are the largest settled values of the held and switching side "
                    "states. The kit column is the shipped `capacitance` of the kit cell of the same function, for comparison only.",
                    figures, result.left_out())
    agreement = {(item.cell, item.pin, item.state): item for item in result.agreements}
    lines += ["The own cells' pins are listed in the table below.", "",
              "| cell | pin | capacitance | rise | fall | held | switching | Miller | AC | AC ratio | kit cell | kit capacitance | own / kit |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, outcome in result.written().items():
        for pin, value in outcome.pins.items():
            held = [state.settled for state in value.states if state.state.kind == "held"]
            switching = [state.settled for state in value.states if state.state.kind == "switching"]
            item = agreement.get((name, pin, value.capacitance_state))
            other = own_cell(name).counterpart
            kit_value = result.shipped.get(other, {}).get(pin, {}).get("capacitance")
            share = f"{value.capacitance / kit_value:.2f}" if kit_value else "-"
            lines.append(f"| {name} | {pin} | {femto(value.capacitance)} | {femto(value.rise_capacitance)} | "
                         f"{femto(value.fall_capacitance)} | {femto(max(held) if held else None)} | "
                         f"{femto(max(switching) if switching else None)} | "
                         f"{femto(value.miller) if value.miller is not None else 'n/a'} | {femto(item.ac_value if item else None)} | "
                         f"{f'{item.ratio:.2f}' if item else '-'} | {other or '-'} | {femto(kit_value)} | {share} |")
    notes = [f"- {name} {pin}: {value.miller_note}." for name, outcome in result.written().items()
             for pin, value in outcome.pins.items() if value.miller_note]
    if notes:
        lines += ["", "The Miller part is missing for the pins below.", "", *notes]
    lines += ["", *state_table(result, agreement)]
    lines += ["", *definition_table(definitions_of(result.written(), getattr(result, "matching", None)), {}, {}, written_window,
                                    getattr(result, "matching_note", ""))]
    if getattr(result, "predictions", None):
        lines += ["", *model_table(result, result.predictions, measured_input)]
    if getattr(result, "parts", None):
        lines += ["## Output parts of the hand model", "", *parts_lines(result.parts)]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def timing_markdown(result, path_lines, corner, command, commit):
    """The own cells' tables with their refinement, the output limits and the timed paths."""
    lines = heading(f"Own cell timing at {corner}",
                    f"Made by `{command}` at commit {commit}. Each table is one arc and output edge, refined from "
                    "the kit inverter's seven slews and seven loads. The centre error is the largest "
                    "|simulated - interpolated| at a cell centre of the last check, as a share of half the "
                    "sign-off bound (2.5 % or 1 ps), so a value above 1 misses.",
                    {}, result.left_out())
    lines += ["## Tables", "", "The tables of every own cell are listed below.", "",
              "| cell | arc | edge | sense | grid | rounds | centre error | written |", "|---|---|---|---|---|---|---|---|"]
    for name, timing in result.timing.items():
        if timing.failure:
            lines.append(f"| {name} | - | - | - | - | - | - | no: {timing.failure} |")
            continue
        for table in timing.tables:
            grid = f"{len(table.grid.slews)} x {len(table.grid.loads)}"
            written = "yes" if name in result.written() else "no"
            condition = f" when `{when_text(table.arc)}`" if table.arc.when else ""
            lines.append(f"| {name} | {table.arc.pin} to {table.arc.output}{condition} | {table.edge} | "
                         f"{table.arc.sense} | {grid} | {table.rounds} | {table.worst:.2f} | {written} |")
    lines += ["", *limit_lines(result.timing)]
    lines += ["", "## Timing benches", "", *path_lines, ""]
    return "\n".join(lines)


def limit_lines(timing):
    """Each output's max_capacitance with the table and slew that set it and the direct run that confirms it."""
    lines = ["## Output limits", "",
             "Each output's `max_capacitance` is given below. It is the load at which the transition first reaches "
             "`default_max_transition` along the load axis, the least over the output's tables and slews, and a "
             "direct run at that load must give a transition within 5 % of the limit. Where the transition stays "
             "within the limit over the whole grid, the largest grid load is written and the limit lies beyond it.",
             "", "| cell | output | max_capacitance (fF) | set by | slew (ns) | direct run (ns) | note |",
             "|---|---|---|---|---|---|---|"]
    for name, outcome in timing.items():
        for output, found in outcome.limits.items():
            checked = f"{found.checked * 1e9:.4g}" if found.checked is not None else "-"
            note = "limit beyond the grid, largest grid load written" if found.beyond else "interpolated"
            if outcome.failure:
                note = f"not written: {outcome.failure}"
            slew = "-" if found.beyond else f"{found.slew * 1e9:.4g}"
            lines.append(f"| {name} | {output} | {femto(found.load)} | {found.table.name()} | {slew} | {checked} | {note} |")
    return lines


# ----------------------------------------------------------------------------
# Definitions of the edge capacitance
# ----------------------------------------------------------------------------

DEFINITIONS = {
    "edge": "charge over the whole ramp, over VDD",
    "half": "charge from the ramp's start to the pin's 50 % point, over VDD / 2",
    "slew": "charge while the pin crosses the slew thresholds (20 % to 80 %), over that part of VDD",
    "match": "the capacitor that gives a wp_inv_1 reference driver, driven by the 0.1 ns ramp, the same 50 % delay",
}


def definitions_of(outcomes, matching=None):
    """{(cell, pin): {definition: (rise, fall)}} of every input pin, each the largest over the side states."""
    found = {}
    for name, outcome in outcomes.items():
        for pin, value in outcome.pins.items():
            if pin not in outcome.cell.inputs:
                continue
            entry = dict(value.windows)
            matched = (matching or {}).get(name)
            if matched is not None and not matched.failure:
                pairs = [pair for (match_pin, _), pair in matched.values.items() if match_pin == pin]
                if pairs:
                    entry["match"] = (max(pair[0] for pair in pairs), max(pair[1] for pair in pairs))
            found[(name, pin)] = entry
    return found


def definition_medians(found, shipped):
    """{definition: (rise median %, fall median %, pins)} against the shipped rise and fall capacitance."""
    errors = {}
    for (name, pin), entry in found.items():
        ship = shipped.get(name, {}).get(pin, {})
        if not ship.get("rise_capacitance") or not ship.get("fall_capacitance"):
            raise ReportError(f"{name} {pin}: the kit ships no rise_capacitance and fall_capacitance to compare with")
        for definition, (rise, fall) in entry.items():
            errors.setdefault(definition, []).append((abs(rise - ship["rise_capacitance"]) / ship["rise_capacitance"],
                                                      abs(fall - ship["fall_capacitance"]) / ship["fall_capacitance"]))
    return {definition: (100 * float(np.median([item[0] for item in pairs])),
                         100 * float(np.median([item[1] for item in pairs])), len(pairs))
            for definition, pairs in errors.items()}


def definition_table(found, shipped, medians, written, note=""):
    """note: why the delay-matching definition was not measured, if it was not."""
    names = [name for name in DEFINITIONS if any(name in entry for entry in found.values())]
    lines = ["## Definitions of the edge capacitance", "",
             "Each input pin's rise and fall capacitance by every definition measured is given below in fF, each the "
             f"largest over the side states. The definitions are listed in the table below, and `{written}` is the one "
             "written.", "", "| definition | measured as |", "|---|---|"]
    lines += [f"| {name} | {DEFINITIONS[name]} |" for name in names]
    if note:
        lines += ["", f"The delay-matching definition (`match`) is not given, as {note}."]
    if medians:
        lines += ["", "The medians of |measured - shipped| / shipped over the kit's input pins are given below (bound 25 %).", "",
                  "| definition | rise median (%) | fall median (%) | pins |", "|---|---|---|---|"]
        lines += [f"| {name} | {medians[name][0]:.2f} | {medians[name][1]:.2f} | {medians[name][2]} |" for name in names if name in medians]
    header = "| cell | pin | " + " | ".join(f"{name} rise | {name} fall" for name in names)
    lines += ["", "The values of each pin are given below.", "", header + (" | shipped rise | shipped fall |" if shipped else " |"),
              "|---|---|" + "---|---|" * len(names) + ("---|---|" if shipped else "")]
    for (name, pin), entry in found.items():
        cells = [f"{femto(entry[item][0]) if item in entry else '-'} | {femto(entry[item][1]) if item in entry else '-'}"
                 for item in names]
        row = f"| {name} | {pin} | " + " | ".join(cells)
        if shipped:
            ship = shipped.get(name, {}).get(pin, {})
            row += f" | {femto(ship.get('rise_capacitance'))} | {femto(ship.get('fall_capacitance'))}"
        lines.append(row + " |")
    return lines + [""]


# ----------------------------------------------------------------------------
# Hand model
# ----------------------------------------------------------------------------

def model_table(result, predictions, measured_of):
    """The hand model's input capacitance and its parts beside the measurement and the shipped value, and each
    output's predicted intrinsic load."""
    lines = ["## Hand model", "",
             "The hand model (Performance Characterization, section Propagation Delay) gives each input pin's capacitance "
             "as the gate overlap (C_GSO + C_GDO) W plus the channel C_ox W L of every gate on it, from the device "
             "sweeps and the widths of the cell's own netlist, with the Miller effect ignored. Its measured counterpart "
             "is the largest settled value of a held side state (of a switching one where the pin has none). The "
             "measured channel part is that value less the predicted overlap. The kit's plain netlists carry no AD, AS, "
             "PD or PS, so their junctions are what the models give for that geometry. Errors are (model - measured) / "
             "measured, in %.", "",
             "| cell | pin | model | overlap | model channel | measured | measured channel | Miller | shipped | error |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    notes = []
    for name, outcome in result.written().items():
        found = predictions.get(name)
        if found is None:
            continue
        if found.borrowed:
            notes.append(f"- {name}: {', '.join(found.borrowed)} took the parameters of the swept device of its kind.")
        for pin, model in found.inputs.items():
            value = outcome.pins.get(pin)
            measured = measured_of(value) if value is not None else None
            overlap = found.overlap[pin]
            ship = result.shipped.get(name, {}).get(pin, {}).get("capacitance")
            error = percent((model - measured) / measured) if measured else "-"
            lines.append(f"| {name} | {pin} | {femto(model)} | {femto(overlap)} | {femto(model - overlap)} | {femto(measured)} | "
                         f"{femto(measured - overlap if measured is not None else None)} | "
                         f"{femto(value.miller) if value is not None and value.miller is not None else 'n/a'} | {femto(ship)} | {error} |")
    lines += ["", "Each output's intrinsic load, 2 C_GDO W + C_DB W of every device on it, is given below. The own cells' "
              "measured counterpart (the intercept of a delay against load line) is in the own cells' report.", "",
              "| cell | output | intrinsic load |", "|---|---|---|"]
    for name in result.written():
        found = predictions.get(name)
        for pin, load in (found.outputs.items() if found else []):
            lines.append(f"| {name} | {pin} | {femto(load)} |")
    if notes:
        lines += ["", "The notes below apply to the models used.", "", *notes]
    return lines + [""]
