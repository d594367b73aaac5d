# ----------------------------------------------------------------------------
# netlist.py : transistors of a cell's subcircuit
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# The sky130 libraries set `.option scale=1e-6`, so a width of 0.84 or 840000u is 0.84 um
SCALE_UM = 1e6 * 1e-6
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    kind: str                       # n or p
    w: float                        # um
    l: float                        # um
    drain: str
    gate: str
    source: str
    bulk: str


def value(text, what):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{what}: cannot read the number {text!r}")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def transistors(subckt, cell=""):
    """Every MOSFET of the subcircuit, as X lines of sky130_fd_pr models or M lines."""
    found = []
    for line in subckt.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxMm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        keywords = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 5:
            continue
        model = positional[4]
        lowered = model.lower()
        if "nfet" in lowered:
            kind = "n"
        elif "pfet" in lowered:
            kind = "p"
        else:
            continue
        what = f"{cell} {words[0]}".strip()
        if "w" not in keywords or "l" not in keywords:
            raise NetlistError(f"{what}: a transistor without w or l")
        w, l = value(keywords["w"], what) * SCALE_UM, value(keywords["l"], what) * SCALE_UM
        if not (w > 0 and l > 0):
            raise NetlistError(f"{what}: w {w} and l {l} must be positive")
        found.append(Transistor(words[0], model, kind, w, l, *positional[:4]))
    if not found:
        raise NetlistError(f"{cell}: no transistor in the subcircuit")
    return found


def on_gate(devices, net):
    return [device for device in devices if device.gate == net]


def on_drain(devices, net):
    """Devices whose drain or source is the net, as a cell's output diffusion."""
    return [device for device in devices if net in (device.drain, device.source)]
