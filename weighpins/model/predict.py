# ----------------------------------------------------------------------------
# predict.py : hand-model capacitance and output drive of a cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from ..cells import arcs, netlist
from . import hand

# Device sweeps cover three models. The kit's special_nfet_01v8 (sdfxtp_1's pass gates) takes the nfet_01v8
# parameters, which the report says.
SWEPT = {
    "sky130_fd_pr__nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__special_nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt": "sky130_fd_pr__pfet_01v8_hvt",
}
MODEL_SHARE = 0.25                  # |model - measured| / measured above this is a finding


class PredictError(ValueError):
    pass


@dataclass
class Prediction:
    cell: str
    inputs: dict = field(default_factory=dict)      # pin -> F, overlap plus channel
    overlap: dict = field(default_factory=dict)     # pin -> F, overlap alone
    outputs: dict = field(default_factory=dict)     # output -> F, intrinsic load
    borrowed: list = field(default_factory=list)    # models that took another model's parameters
    devices: list = field(default_factory=list)     # netlist.Transistor of the cell


def parameters(device, swept, cell):
    key = SWEPT.get(device.model)
    if key is None or key not in swept:
        raise PredictError(f"{cell} {device.name}: no device sweep gives parameters for {device.model}")
    return swept[key]


def predict(cell, swept):
    """Input capacitance of every input pin and intrinsic load of every output, from the cell's own netlist."""
    try:
        devices = netlist.transistors(cell.subckt, cell.name)
    except netlist.NetlistError as error:
        raise PredictError(str(error)) from None
    found = Prediction(cell.name, devices=devices)
    found.borrowed = sorted({device.model for device in devices if SWEPT.get(device.model) not in (None, device.model)})
    try:
        for pin in cell.inputs:
            gates = netlist.on_gate(devices, pin)
            if not gates:
                raise PredictError(f"{cell.name} {pin}: no gate on the pin")
            found.inputs[pin] = sum(hand.input_capacitance([device], parameters(device, swept, cell.name)) for device in gates)
            found.overlap[pin] = sum((parameters(device, swept, cell.name).c_gso + parameters(device, swept, cell.name).c_gdo)
                                     * device.w for device in gates)
        for pin in cell.outputs:
            drains = netlist.on_drain(devices, pin)
            if not drains:
                raise PredictError(f"{cell.name} {pin}: no diffusion on the output")
            found.outputs[pin] = sum(hand.intrinsic_load([device], parameters(device, swept, cell.name)) for device in drains)
    except ValueError as error:
        if isinstance(error, PredictError):
            raise
        raise PredictError(f"{cell.name}: {error}") from None
    return found


# ----------------------------------------------------------------------------
# Conducting network of an output edge
# ----------------------------------------------------------------------------

def conducting(devices, levels):
    return [device for device in devices if levels.get(device.gate) == (1 if device.kind == "n" else 0)]


def reached(pairs, start):
    found, waiting = {start}, [start]
    while waiting:
        net = waiting.pop()
        for one, other in pairs:
            for near, far in ((one, other), (other, one)):
                if near == net and far not in found:
                    found.add(far)
                    waiting.append(far)
    return found


def net_levels(cell, devices, levels):
    """Levels of the inputs, the supplies and every internal net that a supply reaches through conducting
    devices, so that a second stage sees the level of its own gate net."""
    known = {**levels, **{port: 1 if level == "vdd" else 0 for port, level in cell.supplies.items()}}
    for _ in range(len(devices) + 1):
        pairs = [(device.drain, device.source) for device in conducting(devices, known)]
        found = dict(known)
        for port, level in cell.supplies.items():
            for net in reached(pairs, port):
                found.setdefault(net, 1 if level == "vdd" else 0)
        if found == known:
            break
        known = found
    return known


def resistance(resistors, output, rail, where):
    """Resistance (ohm) between output and rail of a network of (net, net, ohm), by nodal analysis."""
    nets = reached([(one, other) for one, other, _ in resistors], output)
    if rail not in nets:
        raise PredictError(f"{where}: no conducting path from {output} to {rail}")
    inner = sorted(nets - {rail})
    index = {net: at for at, net in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for one, other, ohms in resistors:
        if one not in nets or one == other:
            continue
        for near, far in ((one, other), (other, one)):
            if near in index:
                conductance[index[near], index[near]] += 1 / ohms
                if far in index:
                    conductance[index[near], index[far]] -= 1 / ohms
    current = np.zeros(len(inner))
    current[index[output]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[output]])


# ----------------------------------------------------------------------------
# Output drive
# ----------------------------------------------------------------------------

@dataclass
class OutputModel:
    drive: arcs.Drive
    r: float                        # ohm
    load: float                     # F, intrinsic
    gain: float                     # A/V^2
    vt: float                       # V

    def transition(self, c_ext, vdd):
        total = c_ext + self.load
        if self.drive.edge == "fall":
            return hand.t_fall(total, self.gain, self.vt, vdd)
        return hand.t_rise(total, self.gain, self.vt, vdd)


@dataclass
class Outputs:
    models: list = field(default_factory=list)      # OutputModel of each output edge
    failure: str = ""


def output_model(cell, devices, drive, swept, vdd, intrinsic):
    where = f"{cell.name} {drive.output}"
    levels = {**drive.state.level_map(), drive.pin: 1 if drive.input_edge == "rise" else 0}
    known = net_levels(cell, devices, levels)
    kind, rail = ("n", "VGND") if drive.edge == "fall" else ("p", "VPWR")
    chosen = [device for device in conducting(devices, known) if device.kind == kind]
    try:
        resistors = [(device.drain, device.source,
                      hand.r_eq(parameters(device, swept, cell.name), vdd, device.w)) for device in chosen]
    except ValueError as error:
        raise PredictError(f"{where}: {error}") from None
    r = resistance(resistors, drive.output, rail, where)

    # The network is taken as one device whose gain gives its R_eq, scaled from the conducting device on the
    # output, so n equal series devices count as one of 1/n the width.
    first = netlist.on_drain(chosen, drive.output)[0]
    params = parameters(first, swept, cell.name)
    gain = hand.gain(params, first) * hand.r_eq(params, vdd, first.w) / r
    return OutputModel(drive, r, intrinsic, gain, abs(params.vt))


def outputs(cell, prediction, swept, vdd):
    """The hand model of each output's fall and rise (arcs.drives) on the devices and intrinsic loads of the
    cell's PREDICTION, or why the model cannot cover the cell."""
    try:
        found = []
        for drive in arcs.drives(cell):
            try:
                found.append(output_model(cell, prediction.devices, drive, swept, vdd, prediction.outputs[drive.output]))
            except PredictError:
                raise
            except ValueError as error:
                raise PredictError(f"{cell.name} {drive.output} {drive.edge}: {error}") from None
    except (PredictError, arcs.ArcError) as error:
        return Outputs(failure=str(error))
    return Outputs(found)


# ----------------------------------------------------------------------------
# Measured counterpart
# ----------------------------------------------------------------------------

def measured_input(value):
    """The measured counterpart of the model's input capacitance, which ignores the Miller effect: the largest
    settled value of a held side state, or of a switching one where the pin has no held state."""
    held = [state.settled for state in value.states if state.state.kind == "held"]
    return max(held) if held else max(state.settled for state in value.states)
