# ----------------------------------------------------------------------------
# liberty_writer.py : Liberty libraries from the measurements
# ----------------------------------------------------------------------------

from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from .files import write_text
from .kit import text_of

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


def method_comment(settings, corner):
    slew = f"{settings.capacitance_slew * 1e9:g} ns"
    return " ".join([
        f"Written by Weigh-Pins from its own ngspice runs at {corner}.",
        "capacitance is the charge into the pin over a full swing, from the start of the ramp to the end of the hold "
        "with the output settled, divided by VDD and taken as the largest over the side states.",
        "It includes the Miller and internal-node charge, so it mostly lies above rise_capacitance and "
        "fall_capacitance, and below them only where charge flows back out of the pin during the hold.",
        f"rise_capacitance and fall_capacitance are the charge over the ramp alone ({slew} slew), divided by VDD and "
        "taken as the largest over the side states.",
        "Every side state is preconditioned by one full pulse on the pin.",
        "A three-state output's capacitance is taken with its driver off and no load.",
        "The AC admittance method cross-checks capacitance.",
    ])


def write(path, name, header, cells, comment):
    """cells: [(Cell, {pin: PinValue})]. Returns the text written."""
    # liberty-parser writes the string as it is, so a quote would end it early
    if '"' in comment:
        raise LibertyWriteError(f"{path}: the library comment holds a double quote")
    library = header_group(name, header, comment)
    for cell, pins in cells:
        library.groups.append(cell_group(cell, pins, header.capacitance_unit))
    text = str(library) + "\n"
    write_text(Path(path), text)
    return text
