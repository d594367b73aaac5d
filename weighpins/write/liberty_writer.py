# ----------------------------------------------------------------------------
# liberty_writer.py : Liberty libraries from the measurements
# ----------------------------------------------------------------------------

import math
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from ..common.files import write_text
from ..kit.pdk import text_of
from ..cells import arcs as arc_rules

HEADER_ATTRIBUTES = [
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_operating_conditions",
]
QUOTED = {"delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
          "default_operating_conditions"}


class LibertyWriteError(ValueError):
    pass


def quoted(text):
    return EscapedString(text_of(text))


def figure(value):
    """Six significant digits, as Liberty figures are compared at 1 %."""
    return float(f"{value:.6g}")


# ----------------------------------------------------------------------------
# Header and cells
# ----------------------------------------------------------------------------

def header_group(name, header, comment):
    kit = header.library
    library = Group("library", [name])
    library.attributes.append(Attribute("comment", EscapedString(comment)))
    library.attributes.append(Attribute("technology", ["cmos"]))
    for key in HEADER_ATTRIBUTES:
        value = kit.get(key)
        if value is None:
            raise LibertyWriteError(f"kit Liberty {header.source} has no {key}")
        library.attributes.append(Attribute(key, quoted(value) if key in QUOTED else float(text_of(value))))
    cap = kit.get("capacitive_load_unit")
    library.attributes.append(Attribute("capacitive_load_unit", [float(text_of(cap[0])), text_of(cap[1])]))
    for attribute in kit.attributes:
        if attribute.name == "voltage_map":
            library.attributes.append(Attribute("voltage_map", [text_of(attribute.value[0]), float(text_of(attribute.value[1]))]))
    for group in kit.get_groups("operating_conditions"):
        if text_of(group.args[0]) == header.operating_conditions:
            copy = Group("operating_conditions", [quoted(header.operating_conditions)])
            for key in ("voltage", "process", "temperature"):
                copy.attributes.append(Attribute(key, float(text_of(group.get(key)))))
            library.groups.append(copy)
    for group in kit.get_groups("lu_table_template"):
        if text_of(group.args[0]) == "driver_waveform_template":
            library.groups.append(copy_group(group))
    for group in kit.get_groups("normalized_driver_waveform"):
        library.groups.append(copy_group(group))
    return library


def copy_group(group):
    copy = Group(group.group_name, list(group.args))
    for attribute in group.attributes:
        copy.attributes.append(Attribute(attribute.name, attribute.value))
    for child in group.groups:
        copy.groups.append(copy_group(child))
    return copy


def cell_group(cell, pins, unit):
    group = Group("cell", [quoted(cell.name)])
    group.attributes.append(Attribute("area", figure(cell.area)))
    storage = cell.logic.storage
    if storage is not None:
        ff = Group("ff", [quoted(storage.state), quoted(storage.inverse)])
        ff.attributes.append(Attribute("clocked_on", quoted(cell.attributes["ff"]["clocked_on"])))
        ff.attributes.append(Attribute("next_state", quoted(cell.attributes["ff"]["next_state"])))
        group.groups.append(ff)
    for pg_name, voltage_name, pg_type in sorted(cell.pg_pins):
        pg = Group("pg_pin", [quoted(pg_name)])
        pg.attributes.append(Attribute("pg_type", quoted(pg_type)))
        pg.attributes.append(Attribute("voltage_name", quoted(voltage_name)))
        group.groups.append(pg)
    power = next((name for name, _, kind in cell.pg_pins if kind == "primary_power"), None)
    ground = next((name for name, _, kind in cell.pg_pins if kind == "primary_ground"), None)
    if power is None or ground is None:
        raise LibertyWriteError(f"{cell.name}: no primary_power and primary_ground pg_pin")
    for port in cell.ports:
        if port in cell.inputs:
            value = pins.get(port)
            if value is None or value.rise_capacitance is None or value.fall_capacitance is None:
                raise LibertyWriteError(f"{cell.name} {port}: no measured capacitance to write")
            pin = Group("pin", [quoted(port)])
            pin.attributes.append(Attribute("direction", quoted("input")))
            if cell.classes[port] == "clock":
                pin.attributes.append(Attribute("clock", quoted("true")))
            pin.attributes.append(Attribute("capacitance", figure(value.capacitance / unit)))
            pin.attributes.append(Attribute("rise_capacitance", figure(value.rise_capacitance / unit)))
            pin.attributes.append(Attribute("fall_capacitance", figure(value.fall_capacitance / unit)))
        elif port in cell.outputs:
            pin = Group("pin", [quoted(port)])
            pin.attributes.append(Attribute("direction", quoted("output")))
            pin.attributes.append(Attribute("function", quoted(cell.attributes[port]["function"])))
            if port in cell.logic.three_state:
                value = pins.get(port)
                if value is None:
                    raise LibertyWriteError(f"{cell.name} {port}: no measured capacitance to write")
                pin.attributes.append(Attribute("three_state", quoted(cell.attributes[port]["three_state"])))
                pin.attributes.append(Attribute("capacitance", figure(value.capacitance / unit)))
        else:
            continue
        pin.attributes.append(Attribute("related_power_pin", quoted(power)))
        pin.attributes.append(Attribute("related_ground_pin", quoted(ground)))
        group.groups.append(pin)
    return group


EDGE_SENTENCES = {
    "edge": "rise_capacitance and fall_capacitance are the charge over the whole ramp ({slew} slew), divided by VDD "
            "and taken as the largest over the side states.",
    "half": "rise_capacitance and fall_capacitance are the charge from the start of the ramp ({slew} slew) to the "
            "pin's 50 % point, divided by half of VDD and taken as the largest over the side states.",
    "slew": "rise_capacitance and fall_capacitance are the charge while the pin crosses the slew thresholds on the "
            "ramp ({slew} slew), divided by that part of VDD and taken as the largest over the side states.",
}


def method_comment(settings, corner, timing=False):
    slew = f"{settings.capacitance_slew * 1e9:g} ns"
    sentences = [
        f"Written by Weigh-Pins from its own ngspice runs at {corner}.",
        "capacitance is the charge into the pin over a full swing, from the start of the ramp to the end of the hold "
        "with the output settled, divided by VDD and taken as the largest over the side states.",
        "It includes the Miller and internal-node charge, so it mostly lies above rise_capacitance and "
        "fall_capacitance, and below them only where charge flows back out of the pin during the hold.",
        EDGE_SENTENCES[settings.capacitance_window].format(slew=slew),
        "Every side state is preconditioned by one full pulse on the pin.",
        "A three-state output's capacitance is taken with its driver off and no load.",
        "The AC admittance method cross-checks capacitance.",
    ]
    if timing:
        sentences += [
            "In the timing tables the input is a straight ramp whose 20 % to 80 % time is the index slew, "
            "so the full swing takes the slew divided by 0.6.",
            "cell_rise and cell_fall run from the input crossing 50 % to the output crossing 50 %.",
            "rise_transition and fall_transition are the output 20 % to 80 % time divided by slew_derate_from_library.",
            "An arc with several sensitising side states is written once a state, with when and sdf_cond naming it.",
            "max_capacitance is the load at which the output transition first reaches default_max_transition "
            "along the load axis, confirmed within 5 % by a direct run, or the largest grid load where the "
            "transition stays below that limit over the whole grid.",
        ]
    return " ".join(sentences)


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
UNATE       = ("positive_unate", "negative_unate")


def default_max_transition(header):
    value = header.library.get("default_max_transition")
    if value is None:
        raise LibertyWriteError(f"kit Liberty {header.source} has no default_max_transition")
    try:
        number = float(text_of(value))
    except ValueError:
        number = math.nan
    if not math.isfinite(number) or number <= 0:
        raise LibertyWriteError(f"kit Liberty {header.source}: default_max_transition is {text_of(value)}, "
                                "not a positive number")
    return number


def arc_items(cell, timing):
    """{(pin, output, when): {edge: item}}, outputs and then related pins in port order."""
    if timing.tables and cell.logic.storage is not None:
        raise LibertyWriteError(f"{cell.name}: a cell with storage takes clocked arcs, not combinational ones")
    found = {}
    for item in timing.tables:
        arc = item.arc
        where = f"{cell.name} {arc.pin} to {arc.output}"
        if arc.pin not in cell.inputs:
            raise LibertyWriteError(f"{where}: {arc.pin} is no input of the cell")
        if arc.output not in cell.outputs:
            raise LibertyWriteError(f"{where}: {arc.output} is no output of the cell")
        if item.edge not in EDGE_TABLES:
            raise LibertyWriteError(f"{where}: output edge {item.edge!r} is neither rise nor fall")
        try:
            when = arc_rules.when_text(arc)
        except arc_rules.ArcError as error:
            raise LibertyWriteError(str(error)) from None
        edges = found.setdefault((arc.pin, arc.output, when), {})
        if item.edge in edges:
            raise LibertyWriteError(f"{where}{' when ' + when if when else ''}: two {item.edge} tables")
        edges[item.edge] = item

    for (pin, output, when), edges in found.items():
        where = f"{cell.name} {pin} to {output}"
        if missing := [edge for edge in EDGE_TABLES if edge not in edges]:
            raise LibertyWriteError(f"{where}: no {missing[0]} tables, and half an arc is not written")
        senses = {item.arc.sense for item in edges.values()}
        if len(senses) > 1:
            raise LibertyWriteError(f"{where}: the rise and fall tables give different senses "
                                    f"({', '.join(sorted(senses))})")
        sense = senses.pop()
        if sense == "non_unate":
            raise LibertyWriteError(f"{where}: a non_unate arc is written once a sense, each with its when")
        if sense not in UNATE:
            raise LibertyWriteError(f"{where}: timing_sense {sense!r} is not known")
    for pin, output in dict.fromkeys((pin, output) for pin, output, _ in found):
        whens = [when for key_pin, key_output, when in found if (key_pin, key_output) == (pin, output)]
        if len(whens) > 1 and "" in whens:
            raise LibertyWriteError(f"{cell.name} {pin} to {output}: an arc without when beside arcs with one")

    def order(entry):
        (pin, output, when), edges = entry
        return cell.ports.index(output), cell.ports.index(pin), UNATE.index(edges["rise"].arc.sense), when
    return dict(sorted(found.items(), key=order))


def clock_items(cell, timing):
    """{(clock, output, when): {edge: item}} of a flip-flop's CLK to Q tables, outputs in port order."""
    if cell.logic.storage is None:
        raise LibertyWriteError(f"{cell.name}: a cell without storage has no clocked arcs")
    found = {}
    for item in timing.tables:
        arc = item.arc
        where = f"{cell.name} {arc.pin} to {arc.output}"
        kind = getattr(arc, "timing_type", "combinational")
        if kind != "rising_edge":
            raise LibertyWriteError(f"{where}: a flip-flop's arc is rising_edge, not {kind}")
        if cell.classes.get(arc.pin) != "clock":
            raise LibertyWriteError(f"{where}: {arc.pin} is no clock pin of the cell")
        if arc.output not in cell.outputs:
            raise LibertyWriteError(f"{where}: {arc.output} is no output of the cell")
        if item.edge not in EDGE_TABLES:
            raise LibertyWriteError(f"{where}: output edge {item.edge!r} is neither rise nor fall")
        edges = found.setdefault((arc.pin, arc.output, arc.when), {})
        if item.edge in edges:
            raise LibertyWriteError(f"{where}{' when ' + arc.when if arc.when else ''}: two {item.edge} tables")
        edges[item.edge] = item

    for (pin, output, when), edges in found.items():
        if missing := [edge for edge in EDGE_TABLES if edge not in edges]:
            raise LibertyWriteError(f"{cell.name} {pin} to {output}: no {missing[0]} tables, and half an arc is not "
                                    f"written")
    for pin, output in dict.fromkeys((pin, output) for pin, output, _ in found):
        whens = [when for key_pin, key_output, when in found if (key_pin, key_output) == (pin, output)]
        if len(whens) > 1 and "" in whens:
            raise LibertyWriteError(f"{cell.name} {pin} to {output}: an arc without when beside arcs with one")
    return dict(sorted(found.items(), key=lambda entry: (cell.ports.index(entry[0][1]), entry[0][2])))


def grid(table, what):
    """(slews, loads, rows) of a table, checked."""
    try:
        slews = [float(value) for value in table.slews]
        loads = [float(value) for value in table.loads]
        rows = [[float(value) for value in row] for row in table.values]
    except (AttributeError, TypeError, ValueError):
        raise LibertyWriteError(f"{what}: the table is not a grid of numbers") from None
    for axis, values in (("slews", slews), ("loads", loads)):
        if len(values) < 2 or not all(math.isfinite(value) for value in values):
            raise LibertyWriteError(f"{what}: {axis} need two finite values or more")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise LibertyWriteError(f"{what}: {axis} are not strictly increasing: "
                                    f"{', '.join(f'{value:g}' for value in values)}")
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyWriteError(f"{what}: values are not {len(slews)} rows of {len(loads)}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise LibertyWriteError(f"{what}: values hold a number that is not finite")
    return slews, loads, rows


def listed(values, unit):
    return EscapedString(", ".join(str(figure(value / unit)) for value in values))


def table_group(kind, table, what, header, templates):
    slews, loads, rows = grid(table, what)
    index_1 = Attribute("index_1", [listed(slews, header.time_unit)])
    index_2 = Attribute("index_2", [listed(loads, header.capacitance_unit)])
    name = f"wp_delay_{len(slews)}x{len(loads)}"

    if name not in templates:
        template = Group("lu_table_template", [quoted(name)])
        template.attributes.append(Attribute("variable_1", quoted("input_net_transition")))
        template.attributes.append(Attribute("variable_2", quoted("total_output_net_capacitance")))
        template.attributes.append(index_1)
        template.attributes.append(index_2)
        templates[name] = template

    group = Group(kind, [quoted(name)])
    group.attributes.append(index_1)
    group.attributes.append(index_2)
    group.attributes.append(Attribute("values", [listed(row, header.time_unit) for row in rows]))
    return group


def timing_group(pin, sense, timing_type, when, sdf_cond, edges, where, header, templates):
    arc = Group("timing", [])
    arc.attributes.append(Attribute("related_pin", quoted(pin)))
    arc.attributes.append(Attribute("timing_sense", quoted(sense)))
    arc.attributes.append(Attribute("timing_type", quoted(timing_type)))
    if when:
        arc.attributes.append(Attribute("when", quoted(when)))
        arc.attributes.append(Attribute("sdf_cond", quoted(sdf_cond)))
    for edge, (delay, transition) in EDGE_TABLES.items():
        arc.groups.append(table_group(delay, edges[edge].delay, f"{where} {delay}", header, templates))
        arc.groups.append(table_group(transition, edges[edge].transition, f"{where} {transition}", header, templates))
    return arc


def add_timing(group, cell, timing, header, templates):
    """Timing groups and limits into the pins of a written cell group: combinational arcs, or a flip-flop's CLK
    to Q."""
    pins = {text_of(pin.args[0]): pin for pin in group.get_groups("pin")}
    if cell.logic.storage is None:
        arcs = arc_items(cell, timing)
        for (pin, output, when), edges in arcs.items():
            where = f"{cell.name} {pin} to {output}" + (f" when {when}" if when else "")
            sdf_cond = arc_rules.sdf_cond_text(edges["rise"].arc) if when else ""
            pins[output].groups.append(timing_group(pin, edges["rise"].arc.sense, "combinational", when, sdf_cond,
                                                    edges, where, header, templates))
    else:
        arcs = clock_items(cell, timing)
        for (pin, output, when), edges in arcs.items():
            where = f"{cell.name} {pin} to {output}" + (f" when {when}" if when else "")
            pins[output].groups.append(timing_group(pin, "non_unate", "rising_edge", when,
                                                    edges["rise"].arc.sdf_cond, edges, where, header, templates))
    if not arcs:
        return False
    max_transition = default_max_transition(header)

    for output in dict.fromkeys(output for _, output, _ in arcs):
        farads = timing.max_capacitance.get(output)
        if not isinstance(farads, (int, float)) or not math.isfinite(farads) or farads <= 0:
            raise LibertyWriteError(f"{cell.name} {output}: max_capacitance is {farads}, not a positive number")
        pins[output].attributes.append(Attribute("max_capacitance", figure(farads / header.capacitance_unit)))
    for pin in dict.fromkeys(pin for pin, _, _ in arcs):
        pins[pin].attributes.append(Attribute("max_transition", figure(max_transition)))
    return True


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def write(path, name, header, cells, comment, timing=None):
    """cells: [(Cell, {pin: PinValue})], timing: {cell name: timing}. Returns the text written."""
    # liberty-parser writes the string as it is, so a quote would end it early
    if '"' in comment:
        raise LibertyWriteError(f"{path}: the library comment holds a double quote")
    timing = timing or {}
    if unknown := sorted(set(timing) - {cell.name for cell, _ in cells}):
        raise LibertyWriteError(f"{path}: timing is given for {', '.join(unknown)}, which the library does not hold")

    library = header_group(name, header, comment)
    templates, groups, timed = {}, [], False
    for cell, pins in cells:
        group = cell_group(cell, pins, header.capacitance_unit)
        if cell.name in timing:
            timed = add_timing(group, cell, timing[cell.name], header, templates) or timed
        groups.append(group)

    if timed:
        library.attributes.append(Attribute("default_max_transition", figure(default_max_transition(header))))
    library.groups.extend(templates.values())
    library.groups.extend(groups)
    text = str(library) + "\n"
    write_text(Path(path), text)
    return text
