# ----------------------------------------------------------------------------
# views.py : cell descriptions from Liberty, SPICE and LEF
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

from ..kit import pdk as kits
from ..kit.pdk import KitError, text_of
from . import logic


@dataclass
class Cell:
    name: str
    kit: str
    ports: list
    subckt: str
    logic: logic.CellLogic
    classes: dict                   # pin -> class
    supplies: dict                  # supply port -> "vdd" or "0"
    area: float
    pg_pins: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)

    @property
    def inputs(self):
        return self.logic.inputs

    @property
    def outputs(self):
        return list(self.logic.outputs)

    def measured_pins(self):
        """Input pins, then three-state outputs, in port order."""
        pins = [port for port in self.ports if port in self.inputs]
        return pins + [port for port in self.ports if port in self.logic.three_state]


PG_LEVEL = {"primary_power": "vdd", "nwell": "vdd", "backup_power": "vdd",
            "primary_ground": "0", "pwell": "0", "backup_ground": "0"}


def cell_logic(group):
    name = text_of(group.args[0])
    inputs, outputs, three_state, clocks = [], {}, {}, []
    storage = None
    for ff in group.get_groups("ff"):
        state, inverse = (text_of(arg) for arg in ff.args)
        # an asynchronous clear or preset moves the state without the clock, which the side states do not model
        if asynchronous := [key for key in ("clear", "preset") if ff.get(key) is not None]:
            raise KitError(f"{name}: the ff group has {' and '.join(asynchronous)}, which is not characterised")
        try:
            storage = logic.Storage(state, inverse, logic.parse(text_of(ff.get("clocked_on"))),
                                    logic.parse(text_of(ff.get("next_state"))))
        except logic.LogicError as error:
            raise KitError(f"{name}: ff group: {error}") from None
        clocks = sorted(storage.clocked_on.names())
    if group.get_groups("latch") or group.get_groups("statetable"):
        raise KitError(f"{name}: latches and state tables are not characterised")
    for pin in group.get_groups("pin"):
        pin_name = text_of(pin.args[0])
        direction = text_of(pin.get("direction", ""))
        try:
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                if pin.get("function") is None:
                    raise KitError(f"{name}: output {pin_name} has no function")
                outputs[pin_name] = logic.parse(text_of(pin.get("function")))
                if pin.get("three_state") is not None:
                    three_state[pin_name] = logic.parse(text_of(pin.get("three_state")))
            else:
                raise KitError(f"{name}: pin {pin_name} has direction {direction!r}")
        except logic.LogicError as error:
            raise KitError(f"{name}: pin {pin_name}: {error}") from None
    if not inputs:
        raise KitError(f"{name}: the cell has no input pin, so there is nothing to measure")
    known = set(inputs) | ({storage.state, storage.inverse} if storage else set())
    for pin, expr in [*outputs.items(), *three_state.items()]:
        if unknown := expr.names() - known:
            raise KitError(f"{name}: the function of {pin} names {', '.join(sorted(unknown))}, which is no input")
    return logic.CellLogic(name, inputs, outputs, three_state, storage, clocks)


def kit_cell(kit, header, name):
    group = kits.cell_group(header.library, name)
    cell_logic_model = cell_logic(group)
    ports, text = kits.subcircuit(kit.path("spice"), name)
    width, height = kits.lef_size(kit.path("lef"), name)
    pg_pins, supplies = [], {}
    for pg in group.get_groups("pg_pin"):
        pg_name, pg_type = text_of(pg.args[0]), text_of(pg.get("pg_type", ""))
        if pg_type not in PG_LEVEL:
            raise KitError(f"{name}: pg_pin {pg_name} has pg_type {pg_type!r}")
        pg_pins.append((pg_name, text_of(pg.get("voltage_name", pg_name)), pg_type))
        supplies[pg_name] = PG_LEVEL[pg_type]
    signal = set(cell_logic_model.inputs) | set(cell_logic_model.outputs)
    if missing := sorted((signal | set(supplies)) - set(ports)):
        raise KitError(f"{name}: the SPICE subcircuit has no port {', '.join(missing)}")
    if extra := sorted(set(ports) - signal - set(supplies)):
        raise KitError(f"{name}: the SPICE subcircuit port {', '.join(extra)} is not in Liberty")
    attributes = {}
    for pin in group.get_groups("pin"):
        attributes[text_of(pin.args[0])] = {attribute.name: text_of(attribute.value) for attribute in pin.attributes}
    for ff in group.get_groups("ff"):
        attributes["ff"] = {attribute.name: text_of(attribute.value) for attribute in ff.attributes}
    classes = {pin: logic.pin_class(cell_logic_model, pin, attributes[pin]) for pin in signal}
    return Cell(name, kit.name, ports, text, cell_logic_model, classes, supplies,
                round(width * height, 6), pg_pins, attributes)


def own_cell(definition, folder):
    """A Cell of an own cell, from its committed netlist."""
    path = Path(folder) / f"{definition.name}.spice"
    if not path.is_file():
        raise KitError(f"own cell {definition.name}: no netlist {path} (python -m weighpins.cells.sizing writes it)")
    ports, text = kits.subcircuit(path, definition.name)
    outputs = {definition.output: logic.parse(definition.function)}
    cell_logic_model = logic.CellLogic(definition.name, list(definition.inputs), outputs)
    pins = list(definition.inputs) + [definition.output]
    if sorted(ports) != sorted(pins + ["VPWR", "VGND"]):
        raise KitError(f"{path}: ports {' '.join(ports)} differ from {' '.join(pins)} VPWR VGND")
    attributes = {pin: {"direction": "input"} for pin in definition.inputs}
    attributes[definition.output] = {"direction": "output", "function": definition.function}
    classes = {pin: logic.pin_class(cell_logic_model, pin, attributes[pin]) for pin in pins}
    pg_pins = [("VGND", "VGND", "primary_ground"), ("VPWR", "VPWR", "primary_power")]
    return Cell(definition.name, "own", ports, text, cell_logic_model, classes, {"VPWR": "vdd", "VGND": "0"},
                definition.area, pg_pins, attributes)
