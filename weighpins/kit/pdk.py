# ----------------------------------------------------------------------------
# pdk.py : process kit files, Liberty header and shipped pin values
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import LibertyParser


class KitError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Kits and corners
# ----------------------------------------------------------------------------

KITS = {
    "sky130_fd_sc_hd": {
        "pdk": "sky130A",
        "liberty": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "spice": "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "lef": "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "models": "libs.tech/combined/sky130.lib.spice",
        "spiceinit": "libs.tech/combined/spinit",
    },
}
KIT = "sky130_fd_sc_hd"                # default kit

CORNER_NAME      = re.compile(r"^(tt|ss|ff|sf|fs)_(n?\d+)C_(\d)v(\d+)$")
DEFAULT_PDK_ROOT = Path("/opt/pdk")


def pdk_root():
    # An empty PDK_ROOT would be the current folder, so it is refused rather than read as a path
    value = os.environ.get("PDK_ROOT")
    if value is None:
        return DEFAULT_PDK_ROOT
    if not value.strip():
        raise KitError(f"PDK_ROOT is set but empty; set it to the folder that holds the kit, or unset it for the "
                       f"default {DEFAULT_PDK_ROOT}")
    # decks name the kit's files from their run folder, so a relative root is made absolute here
    return Path(value).absolute()


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def parse_corner(name):
    match = CORNER_NAME.match(name)
    if not match:
        raise KitError(f"corner {name!r} is not named as the kit's Liberty files end (for example tt_025C_1v80)")
    process, temp, whole, fraction = match.groups()
    temp = -float(temp[1:]) if temp.startswith("n") else float(temp)
    return Corner(name, process, temp, float(f"{whole}.{fraction}"))


# corners with a signoff configuration and committed libraries, the first the default
CORNERS = ["tt_025C_1v80"]


@dataclass
class Kit:
    name: str
    root: Path
    paths: dict
    models: dict = field(default_factory=dict)     # corner name -> the run's model library

    def path(self, key, corner=None):
        text = self.paths[key].format(corner=corner.name if corner else "")
        return self.root / text

    def liberty_path(self, corner):
        path = self.path("liberty", corner)
        if not path.is_file():
            raise KitError(f"corner {corner.name} is not on this machine for kit {self.name}: no file {path}")
        return path


def open_kit(name):
    if name not in KITS:
        raise KitError(f"kit {name!r} is not known here; known kits: {', '.join(sorted(KITS))}")
    spec = KITS[name]
    root = pdk_root() / spec["pdk"]
    kit = Kit(name, root, {key: value for key, value in spec.items() if key != "pdk"})
    for key in ("spice", "lef", "models"):
        if not kit.path(key).is_file():
            raise KitError(f"kit {name} is not on this machine: no file {kit.path(key)}")
    return kit


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

_PARSED = {}


def read_liberty(path, cells):
    """The kit Liberty, reduced to the named cells. Parsed once a run for each file and cell set."""
    key = (str(path), tuple(sorted(cells)))
    if key not in _PARSED:
        wanted = set(cells)
        parser = LibertyParser()
        parser.set_cell_name_filter(lambda name: name in wanted)
        try:
            text = read_text(path, "kit Liberty")
        except OSError as error:
            raise KitError(f"cannot read kit Liberty {path}: {error.strerror}") from None
        try:
            library = parser.parse_liberty(text)
        except Exception as error:
            raise KitError(f"cannot parse kit Liberty {path}: {error}") from None
        found = {text_of(group.args[0]) for group in library.get_groups("cell")}
        if missing := sorted(wanted - found):
            raise KitError(f"kit Liberty {path} has no cell {', '.join(missing)}")
        _PARSED[key] = library
    return _PARSED[key]


def read_text(path, what):
    """The text of a kit or netlist file, which must be UTF-8. An OSError is left to the caller."""
    try:
        return Path(path).read_text()
    except UnicodeDecodeError as error:
        raise KitError(f"{what} {path} is not UTF-8 text: byte 0x{error.object[error.start]:02x} at "
                       f"offset {error.start}") from None


def text_of(value):
    return str(getattr(value, "value", value)).strip('"')


def number(group, key, what):
    value = group.get(key)
    if value is None:
        raise KitError(f"{what} has no {key}")
    try:
        return float(text_of(value))
    except ValueError:
        raise KitError(f"{what}: {key} is {value}, not a number") from None


UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def scaled_unit(text, what):
    match = re.fullmatch(r"\s*([\d.]+)\s*([fpnumk]?)\w*\s*", text_of(text))
    if not match:
        raise KitError(f"cannot read the unit {text!r} of {what}")
    return float(match[1]) * UNIT[match[2]]


@dataclass
class Header:
    source: Path
    library: object
    thresholds: dict
    time_unit: float
    capacitance_unit: float
    voltage: float
    temperature: float
    operating_conditions: str
    voltage_map: dict = field(default_factory=dict)

    @property
    def slew_thresholds(self):
        """(lower, upper) slew thresholds as shares of the swing, the same for both edges."""
        rise = tuple(self.thresholds[f"slew_{side}_threshold_pct_rise"] / 100 for side in ("lower", "upper"))
        fall = tuple(self.thresholds[f"slew_{side}_threshold_pct_fall"] / 100 for side in ("lower", "upper"))
        if rise != fall:
            raise KitError(f"{self.source}: rise and fall slew thresholds differ ({rise[0]:g} to {rise[1]:g} against "
                           f"{fall[0]:g} to {fall[1]:g}), which the ramp does not model")
        return rise

    @property
    def slew_span(self):
        # share of the swing between the slew thresholds
        lower, upper = self.slew_thresholds
        return upper - lower


THRESHOLDS = [f"{kind}_{side}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                            "slew_lower_threshold_pct", "slew_upper_threshold_pct")
              for side in ("rise", "fall")]


def read_header(library, source):
    what = f"kit Liberty {source}"
    thresholds = {key: number(library, key, what) for key in THRESHOLDS}
    cap = library.get("capacitive_load_unit")
    if not cap or len(cap) != 2:
        raise KitError(f"{what} has no capacitive_load_unit")
    capacitance_unit = float(text_of(cap[0])) * UNIT[text_of(cap[1]).lower()[0]]
    time_unit = scaled_unit(library.get("time_unit", ""), f"time_unit of {what}")
    default = text_of(library.get("default_operating_conditions", ""))
    groups = library.get_groups("operating_conditions")
    chosen = [group for group in groups if text_of(group.args[0]) == default] or groups
    if not chosen:
        raise KitError(f"{what} has no operating_conditions")
    conditions = chosen[0]
    voltage_map = {}
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            voltage_map[text_of(attribute.value[0])] = float(text_of(attribute.value[1]))
    return Header(Path(source), library, thresholds, time_unit, capacitance_unit,
                  number(conditions, "voltage", what), number(conditions, "temperature", what),
                  text_of(conditions.args[0]), voltage_map)


def cell_group(library, name):
    for group in library.get_groups("cell"):
        if text_of(group.args[0]) == name:
            return group
    raise KitError(f"Liberty has no cell {name}")


def shipped_pins(library, cell, unit):
    """{pin: {attribute: farads}} of the kit's shipped pin capacitances, for comparison only."""
    found = {}
    for pin in cell_group(library, cell).get_groups("pin"):
        values = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pin.get(key) is not None:
                values[key] = float(text_of(pin.get(key))) * unit
        found[text_of(pin.args[0])] = values
    return found


# ----------------------------------------------------------------------------
# SPICE and LEF
# ----------------------------------------------------------------------------

def subcircuit(path, name):
    """(port list, text) of one .subckt of a SPICE file."""
    text = read_text(path, "netlist")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends\b[^\n]*", text)
    if not match:
        raise KitError(f"{path} has no subcircuit {name}")
    head = match[1].split("\n")[0]
    ports = [word for word in head.split() if "=" not in word]
    return ports, match[0].strip() + "\n"


def lef_size(path, name):
    text = read_text(path, "LEF")
    match = re.search(rf"(?ms)^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\b", text)
    if not match:
        raise KitError(f"{path} has no MACRO {name}")
    size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[1])
    if not size:
        raise KitError(f"{path}: MACRO {name} has no SIZE")
    return float(size[1]), float(size[2])


def table_index(library, cell, output, table, time_unit, capacitance_unit, source="", related=None, sense=None,
                timing_type="combinational"):
    """(slews in s, loads in F) of one of a cell's shipped tables: its index values only, never its values. With
    related, the table of the timing group of that related pin and timing_type, and of that timing_sense where
    sense is given."""
    arc = f" {related} {sense or timing_type}" if related else ""
    what = f"kit Liberty {source} {cell} {output}{arc} {table}".replace("  ", " ")
    for pin in cell_group(library, cell).get_groups("pin"):
        if text_of(pin.args[0]) != output:
            continue
        for timing in pin.get_groups("timing"):
            if related is not None:
                if text_of(timing.get("related_pin", "")).split() != [related]:
                    continue
                if sense is not None and text_of(timing.get("timing_sense", "")) != sense:
                    continue
                if text_of(timing.get("timing_type", "combinational")) != timing_type:
                    continue
            for group in timing.get_groups(table):
                try:
                    slews = [float(word) * time_unit for word in text_of(group.get("index_1")[0]).split(",")]
                    loads = [float(word) * capacitance_unit for word in text_of(group.get("index_2")[0]).split(",")]
                except (TypeError, IndexError, ValueError):
                    raise KitError(f"{what}: index_1 or index_2 cannot be read") from None
                if len(slews) < 2 or len(loads) < 2:
                    raise KitError(f"{what}: an index has fewer than two values")
                return slews, loads
    raise KitError(f"{what}: no such table")
