# ----------------------------------------------------------------------------
# predict.py : hand-model pin and output capacitance of a cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from ..cells import netlist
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
    found = Prediction(cell.name)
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


def measured_input(value):
    """The measured counterpart of the model's input capacitance, which ignores the Miller effect: the largest
    settled value of a held side state, or of a switching one where the pin has no held state."""
    held = [state.settled for state in value.states if state.state.kind == "held"]
    return max(held) if held else max(state.settled for state in value.states)
