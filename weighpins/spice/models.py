# ----------------------------------------------------------------------------
# models.py : the run's model library and its identity deck
# ----------------------------------------------------------------------------

import hashlib
import re
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
from pathlib import Path

import numpy as np

from ..common import cell_list, files
from ..kit import pdk as kits
from ..cells import sizing
from . import ngspice as spice
from .pool import Failure, Job

SWEEP_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
DEVICE_PREFIX = "sky130_fd_pr__"
SWEEP_WIDTH   = 1.0             # um, the width of the device sweeps, which the identity deck also holds
FOLDER        = "models"        # under the build folder, beside runs/
RELATIVE      = 1e-12           # largest relative difference of copy and full library
FLOOR         = 1e-18           # A, below which a current counts as zero
BIASES        = ((1.0, 1.0), (1.0, 0.1), (0.4, 0.6))   # (gate, drain) shares of VDD
EDGE          = 100e-12
STOP          = 400e-12

_IDENTIFIER = re.compile(r"[a-z_][a-z0-9_]*")
_DEFINED    = re.compile(r"([a-z_][a-z0-9_]*)\s*=(?!=)")
_BIN        = re.compile(r"^(.*?)(?:\.\d+)?$")


class ModelError(spice.SpiceError):
    pass


# ----------------------------------------------------------------------------
# Statements of the full library
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    """One statement or block of the full library, as the copy may keep it."""
    kind: str                       # param, model, subckt or option
    lines: list                     # text as it is written into the copy
    source: Path
    defines: set = field(default_factory=set)
    uses: set = field(default_factory=set)


def _comment(text):
    stripped = text.strip()
    return not stripped or stripped.startswith("*")


def _names(text):
    return set(_IDENTIFIER.findall(text.lower()))


def _param_units(statement, source):
    """A .param statement as one unit a physical line, when each line holds whole assignments; else one unit."""
    parts = []
    for at, text in enumerate(statement):
        body = _uncommented(text.strip())
        body = body[1:] if body.startswith("+") else re.sub(r"(?i)^\.param\b", "", body)
        if not body.strip() and at == 0:
            continue
        outside, closed = _outside(body.lower())
        defined = set(_DEFINED.findall(outside))
        if not defined or not closed:
            parts = None
            break
        parts.append((body.strip(), defined))
    if parts is None:
        body = "\n".join(_uncommented(text) for text in statement)
        defined = set(_DEFINED.findall(_outside(body.lower())[0]))
        return [Unit("param", list(statement), source, defined, _names(body) - defined)]
    return [Unit("param", [f".param {body}"], source, defined, _names(body) - defined) for body, defined in parts]


def _uncommented(text):
    """TEXT without an inline comment, which ngspice starts with ; or with $ after a blank."""
    quote = None
    for at, character in enumerate(text):
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character == ";" or (character == "$" and (at == 0 or text[at - 1] in " \t")):
            return text[:at].rstrip()
    return text


def _outside(text):
    """(TEXT with whatever stands inside quotes, braces or parentheses blanked, whether every quote and bracket
    closes), so that only the assignments of a line remain."""
    kept, depth, quote, closed = [], 0, None, True
    for character in text:
        if quote:
            quote = None if character == quote else quote
            kept.append(" ")
        elif character in "'\"":
            quote = character
            kept.append(" ")
        elif character in "({":
            depth += 1
            kept.append(" ")
        elif character in ")}":
            depth -= 1
            closed = closed and depth >= 0
            kept.append(" ")
        else:
            kept.append(character if depth == 0 else " ")
    return "".join(kept), closed and depth == 0 and quote is None


def units(path, section=None, depth=0, folder=None):
    """Every statement that ngspice reads from PATH (the section SECTION of it), in order, includes followed as
    ngspice follows them. FOLDER holds the file's own includes, by default as for a deck's .lib line."""
    path = Path(path)
    folder = spice.library_folder(path) if folder is None else folder
    if depth > spice.NESTING:
        raise ModelError(f"{path}: includes nest deeper than {spice.NESTING} files")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"model file {path} cannot be read: {error.strerror or error}") from None
    lines = text.splitlines()
    start, end = 0, len(lines)
    if section:
        start = next((at + 1 for at, line in enumerate(lines)
                      if re.fullmatch(rf"(?i)\s*\.lib\s+{re.escape(section)}\s*", line)), None)
        if start is None:
            raise ModelError(f"{path} has no section {section}")
        end = next((at for at in range(start, len(lines)) if re.match(r"(?i)\s*\.endl\b", lines[at])), None)
        if end is None:
            raise ModelError(f"{path}: section {section} has no .endl")

    found, at = [], start
    while at < end:
        text = lines[at]
        if _comment(text):
            at += 1
            continue
        where = f"{path} line {at + 1}"
        word = text.split()[0].lower()

        # a statement and its continuation lines
        statement, following = [text], at + 1
        if word != ".subckt":
            while following < end and (_comment(lines[following]) or lines[following].lstrip().startswith("+")):
                if not _comment(lines[following]):
                    statement.append(lines[following])
                following += 1

        if word in (".include", ".inc", ".lib"):
            match = spice._INCLUDE.match(text)
            if not match:
                raise ModelError(f"{where}: cannot read {text.strip()!r}")
            target, part, inner = spice.include_target(folder, match)
            found += units(target, part, depth + 1, inner)
        elif word == ".param":
            found += _param_units(statement, path)
        elif word == ".model":
            name = _BIN.match(text.split()[1].lower())[1]
            body = "\n".join(statement)
            found.append(Unit("model", statement, path, {name}, _names(body) - {name}))
        elif word in (".option", ".options"):
            found.append(Unit("option", statement, path))
        elif word == ".subckt":
            block, level, following = [], 0, at
            while following < end:
                line = lines[following]
                if not _comment(line):
                    block.append(line)
                    head = line.split()[0].lower()
                    level += head == ".subckt"
                    level -= head == ".ends"
                    if level == 0:
                        break
                following += 1
            if level:
                raise ModelError(f"{where}: subcircuit {text.split()[1]} has no .ends")
            following += 1
            name = text.split()[1].lower()
            uses = set().union(*(_names(line) for line in block[1:])) - {name}
            found.append(Unit("subckt", block, path, {name}, uses))
        else:
            raise ModelError(f"{where}: {word} is not a statement that the model library copies")
        at = following
    return found


# ----------------------------------------------------------------------------
# The copy
# ----------------------------------------------------------------------------

def kept_units(found, devices):
    """The units that the devices need, followed name by name to their definitions, in the library's order."""
    defining = {}
    for at, unit in enumerate(found):
        for name in unit.defines:
            defining.setdefault(name, []).append(at)
    subckts = {name for unit in found if unit.kind == "subckt" for name in unit.defines}
    if missing := sorted(device for device in devices if device.lower() not in subckts):
        raise ModelError(f"device {', '.join(missing)} has no subcircuit in the full library")

    kept, waiting = set(), [device.lower() for device in devices]
    while waiting:
        name = waiting.pop()
        for at in defining.get(name, []):
            if at not in kept:
                kept.add(at)
                waiting += sorted(found[at].uses)
    return [unit for at, unit in enumerate(found) if at in kept or unit.kind == "option"]


@lru_cache(maxsize=None)
def _copy(full, corner, section, devices, root, digest):
    """digest: of every file that the section opens, so that a changed file makes a new copy."""
    found = units(full, section)
    kept = kept_units(found, devices)
    root = Path(root)
    sources = sorted({unit.source.resolve() for unit in kept}, key=str)
    header = [
        f"* weighpins model library of corner {corner} (section {section}): {', '.join(devices)}",
        "* Generated by weighpins/spice/models.py from the full library below. Every subcircuit, model and option of",
        "* the devices is copied as it stands, with every .param line that they use, followed name by name.",
        f"* full library {_shown(full, root)} section {section}, every file it opens {digest}",
    ]
    header += [f"* source {_shown(source, root)} sha256 {hashlib.sha256(source.read_bytes()).hexdigest()}"
               for source in sources]
    body = [line for unit in kept for line in unit.lines]
    return "\n".join([*header, f".lib {section}", *body, f".endl {section}", ""])


def _shown(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(root.resolve()))
    except ValueError:
        return str(path)


# ----------------------------------------------------------------------------
# Instances of the netlists
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    model: str
    ports: int
    parameters: tuple               # key=value words as the netlist writes them

    def line(self, name, nodes):
        return f"X{name} {' '.join(nodes)} {self.model} {' '.join(self.parameters)}"

    def label(self):
        return f"{self.model} {' '.join(self.parameters)}"


def instances(netlist, what=""):
    """Every device of the kit's primitive library that a netlist instantiates."""
    found = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        at = next((index for index, word in enumerate(words) if word.lower().startswith(DEVICE_PREFIX)), None)
        if at is None:
            continue
        parameters = tuple(word for word in words[at + 1:] if "=" in word)
        if len(parameters) != len(words) - at - 1:
            raise ModelError(f"{what} {words[0]}: cannot read the parameters {' '.join(words[at + 1:])!r}".strip())
        found.append(Instance(words[at], at - 1, parameters))
    return found


def sweep_netlist():
    """The devices of the device sweeps, as the sweep deck writes them."""
    return "\n".join(sizing.device_line(str(at), "d", "g", "s", "b", model, SWEEP_WIDTH)
                     for at, model in enumerate(SWEEP_DEVICES))


def run_netlists(kit, own_folder, named=()):
    """Netlists of the device sweeps, the default cells, the own cells and the cells named for a run, each once. A
    named cell whose netlist cannot be read is passed over here, as the run refuses it with the reason."""
    own_names = [cell.name for cell in sizing.OWN_CELLS]
    netlists = {"device sweeps": sweep_netlist()}
    for name in dict.fromkeys([*cell_list.read(cell_list.DEFAULT, None, own_names), *own_names, *named]):
        try:
            if name in own_names:
                path = Path(own_folder) / f"{name}.spice"
                if not path.is_file():
                    raise kits.KitError(f"own cell {name}: no netlist {path} (python -m weighpins.cells.sizing writes it)")
                netlists[name] = kits.subcircuit(path, name)[1]
            else:
                netlists[name] = kits.subcircuit(kit.path("spice"), name)[1]
        except kits.KitError:
            if name not in named or name in own_names:
                raise
    return netlists


# ----------------------------------------------------------------------------
# Library of a run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class ModelLibrary:
    corner: object                  # kit.Corner
    section: str
    full: Path
    text: str
    devices: tuple
    instances: tuple

    @cached_property
    def digest(self):
        return hashlib.sha256(self.text.encode()).hexdigest()

    @property
    def name(self):
        return f"{self.corner.name}.spice"

    def fields(self):
        """Template fields of a deck that reads the copy from its run folder, build/runs/worker-K."""
        return {"models": f"../../{FOLDER}/{self.name}", "section": self.section, "models_digest": self.digest}

    def full_fields(self):
        return {"models": str(self.full), "section": self.section,
                "models_digest": spice.models_digest(str(self.full), self.section)}

    def identity_jobs(self):
        return identity_jobs(self)

    def compare(self, full, copy):
        return compare(self, full, copy)

    def write(self, build):
        """The copy in BUILD/models, written only when its text differs."""
        path = Path(build) / FOLDER / self.name
        try:
            if path.is_file() and path.read_text() == self.text:
                return path
        except OSError:
            pass
        return files.write_text(path, self.text)


def library(kit, corner, netlists):
    """The model library of one corner for NETLISTS ({name: subcircuit text})."""
    found = []
    for name, text in netlists.items():
        found += instances(text, name)
    devices = tuple(sorted({item.model.lower() for item in found}))
    full = kit.path("models")
    text = _copy(full, corner.name, corner.process, devices, kit.root, spice.models_digest(str(full), corner.process))
    return ModelLibrary(corner, corner.process, full, text, devices, tuple(sorted(set(found), key=Instance.label)))


def attach(kit, library):
    kit.models[library.corner.name] = library
    return library


def of(kit, corner):
    """The model library that decks of CORNER read."""
    try:
        return kit.models[corner.name]
    except KeyError:
        raise ModelError(f"no model library of corner {corner.name} is made for kit {kit.name}; "
                         "models.attach must come before any deck") from None


# ----------------------------------------------------------------------------
# Identity deck
# ----------------------------------------------------------------------------

def identity_deck(library, fields):
    """Every instance at three biases and in one transient. Each device's terminal current is written."""
    temp, vdd = library.corner.temp, library.corner.vdd
    lines, sources, probes = [], [], []
    sources += [f"Vvdd vdd 0 dc {spice.number(vdd)}",
                f"Vgn gn 0 dc 0 pwl(0 0 {spice.number(EDGE)} {spice.number(vdd)})",
                f"Vgp gp 0 dc 0 pwl(0 {spice.number(vdd)} {spice.number(EDGE)} 0)"]
    alters = {bias: [] for bias in range(len(BIASES))}
    for at, instance in enumerate(library.instances):
        node = f"d{at}"
        p_type = "pfet" in instance.model.lower()
        if instance.ports == 4:
            gate, rail = ("gp", "vdd") if p_type else ("gn", "0")
            lines.append(instance.line(at, [node, gate, rail, rail]))
        elif instance.ports == 2:
            lines.append(instance.line(at, [node, "0"]))
        else:
            raise ModelError(f"the identity deck has no bias for {instance.model}, a device of {instance.ports} terminals")
        start, stop = (0.0, vdd) if p_type else (vdd, 0.0)
        sources.append(f"V{node} {node} 0 dc 0 pwl(0 {spice.number(start)} {spice.number(EDGE)} {spice.number(stop)})")
        probes.append(f"i(v{node})")
        for bias, (_, drain) in enumerate(BIASES):
            level = vdd - drain * vdd if p_type and instance.ports == 4 else drain * vdd
            alters[bias].append(f"alter v{node} dc = {spice.number(level)}")

    runs = []
    for bias, (gate, _) in enumerate(BIASES):
        runs += [f"alter vgn dc = {spice.number(gate * vdd)}", f"alter vgp dc = {spice.number(vdd - gate * vdd)}",
                 *alters[bias], "op", f"write identity_op{bias}.raw {' '.join(probes)}", f"echo WP_STATE op{bias}"]
    runs += [f"tran 1p {spice.number(STOP)}", f"write identity_tran.raw {' '.join(probes)}", "echo WP_TRAN 1",
             "echo WP_STATE tran"]
    return spice.render("identity.sp", corner=library.corner.name, devices=", ".join(library.devices), **fields,
                        temp=spice.number(temp), instances="\n".join(lines), sources="\n".join(sources),
                        runs="\n".join(runs))


def identity_jobs(library):
    """(full library job, copy job), with the same instances and stimulus."""
    outputs = [f"identity_op{bias}.raw" for bias in range(len(BIASES))] + ["identity_tran.raw"]
    full = Job(f"model identity {library.corner.name} full library",
               identity_deck(library, library.full_fields()), outputs, transients=1, states=4)
    copy = Job(f"model identity {library.corner.name} copy",
               identity_deck(library, library.fields()), outputs, transients=1, states=4)
    return full, copy


def compare(library, full, copy):
    """Fails naming the device where the copy's currents differ from the full library's."""
    for outcome, which in ((full, "full library"), (copy, "copy")):
        if isinstance(outcome, Failure):
            raise ModelError(f"model library {library.corner.name}: the identity deck failed on the {which}: "
                             f"{outcome.reason}")
    worst = None
    for raw, vectors in full.vectors.items():
        other = copy.vectors.get(raw)
        if other is None:
            raise ModelError(f"model library {library.corner.name}: the copy's identity run wrote no {raw}")
        for at, instance in enumerate(library.instances):
            name = f"i(vd{at})"
            if name not in vectors or name not in other:
                raise ModelError(f"model library {library.corner.name}: {raw} has no {name} ({instance.label()})")
            expected, found = np.asarray(vectors[name]), np.asarray(other[name])
            where = f"model library {library.corner.name}: {instance.label()} in {raw}"
            for values, which in ((expected, "full library"), (found, "copy")):
                if not values.size:
                    raise ModelError(f"{where}: the {which} wrote no point of {name}")
                if not np.all(np.isfinite(values)):
                    raise ModelError(f"{where}: the {which} wrote {values[~np.isfinite(values)][0]} in {name}")
            if expected.shape != found.shape:
                raise ModelError(f"{where}: {found.size} points against {expected.size} of the full library")
            scale = np.maximum(np.abs(expected), FLOOR)
            difference = float(np.max(np.abs(found - expected) / scale))
            if worst is None or difference > worst[0]:
                worst = (difference, instance, raw, expected, found)
    if worst is None:
        raise ModelError(f"model library {library.corner.name}: the identity deck compared no current")
    difference, instance, raw, expected, found = worst
    if difference > RELATIVE:
        at = int(np.argmax(np.abs(found - expected) / np.maximum(np.abs(expected), FLOOR)))
        raise ModelError(f"model library {library.corner.name}: {instance.label()} differs from the full library in "
                         f"{raw}: {found[at]:.9g} A against {expected[at]:.9g} A ({difference:.2e} relative)")
    return difference
