# ----------------------------------------------------------------------------
# paths.py : whole timed paths, OpenSTA against ngspice
# ----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..common.options import say
from ..kit import pdk as kits
from ..spice import models, ngspice as spice
from ..spice.pool import BuildBusy, BuildError, DeadlineMissed, Failure, Job, Pool
from . import mapping, timed

ROOT       = Path(__file__).resolve().parents[2]
STA_SCRIPT = ROOT / "sta" / "paths.tcl"

PATH_COUNT    = 3
INPUT_SLEW    = 0.1e-9              # s, 20 % to 80 %
OUTPUT_LOAD   = 5e-15               # F on every output
SLEW_SPAN     = 0.6                 # share of the swing between the slew thresholds
THRESHOLD     = 0.5                 # share of VDD where delays are taken
MAX_VECTORS   = 8                   # simulated a path
MAX_OTHERS    = 16                  # other inputs the vector search walks through
LEAD          = 0.1e-9              # s before the start ramp
WINDOW        = 2e-9                # s after the ramp, at least
WINDOW_FACTOR = 5                   # times the OpenSTA delay, when that is longer
STEP          = 5e-12               # s
WORKERS       = 2

CONST0 = "1'b0"
CONST1 = "1'b1"


class PathsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict                      # pin -> net, None where left open
    output: str


@dataclass
class Netlist:
    path: Path
    top: str
    ports: list                     # (name, direction, bits most significant first)
    aliases: dict                   # net -> the net it is assigned from
    instances: dict                 # name -> Instance, as written
    order: list                     # instances, each after its drivers

    @property
    def inputs(self):
        return [bit for _, direction, bits in self.ports if direction == "input" for bit in bits]

    @property
    def outputs(self):
        return [bit for _, direction, bits in self.ports if direction == "output" for bit in bits]

    def net(self, name):
        seen = set()
        while name in self.aliases:
            if name in seen:
                raise PathsError(f"{self.path}: assignments loop through {name}")
            seen.add(name)
            name = self.aliases[name]
        return name


_NAME      = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
_REFERENCE = rf"(?:{_NAME}\s*(?:\[\s*\d+\s*\])?|\d+'[bhBH][01])"
_RANGE     = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"
_DECLARE   = re.compile(rf"^(input|output|inout|wire)\s+(?:{_RANGE}\s*)?(.+)$", re.S)
_ASSIGN    = re.compile(rf"^assign\s+({_REFERENCE})\s*=\s*({_REFERENCE})$", re.S)
_INSTANCE  = re.compile(rf"^({_NAME})\s*({_NAME})\s*\((.*)\)$", re.S)
_CONNECT   = re.compile(rf"\.\s*({_NAME})\s*\(\s*({_REFERENCE})?\s*\)")
_CONSTANT  = re.compile(r"\d+'[bhBH]([01])$")


def reference(text):
    """A net as the report and the evaluation name it: a[3], _07_, or a constant."""
    text = re.sub(r"\s+", "", text.strip())
    if constant := _CONSTANT.match(text):
        return CONST1 if constant[1] == "1" else CONST0
    return text.lstrip("\\")


def read_netlist(path, library, top=mapping.TOP):
    """The flat mapped netlist that Yosys writes with -noattr -noexpr."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PathsError(f"cannot read netlist {path}: {error.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\s*(?:\(.*?\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise PathsError(f"netlist {path} has no module {top}")

    ports, aliases, instances = [], {}, {}
    for statement in (part.strip() for part in module[1].split(";")):
        if not statement:
            continue
        if declared := _DECLARE.match(statement):
            direction, high, low, names = declared.groups()
            if direction == "inout":
                raise PathsError(f"netlist {path}: inout port {names.strip()} is not timed by the bench")
            if direction == "wire":
                continue
            for name in (reference(part) for part in names.split(",")):
                if high is None:
                    bits = [name]
                else:
                    step = -1 if int(high) >= int(low) else 1
                    bits = [f"{name}[{index}]" for index in range(int(high), int(low) + step, step)]
                ports.append((name, direction, bits))
            continue
        if assigned := _ASSIGN.match(statement):
            left, right = reference(assigned[1]), reference(assigned[2])
            if left in aliases:
                raise PathsError(f"netlist {path}: {left} is assigned twice")
            aliases[left] = right
            continue
        if placed := _INSTANCE.match(statement):
            cell, name = reference(placed[1]), reference(placed[2])
            if cell not in library.cells:
                raise PathsError(f"netlist {path}: instance {name} is a {cell}, which Liberty {library.path} "
                                 f"does not hold as a combinational cell")
            pins = {reference(pin): (reference(net) if net else None) for pin, net in _CONNECT.findall(placed[3])}
            if name in instances:
                raise PathsError(f"netlist {path}: instance {name} is placed twice")
            instances[name] = Instance(name, cell, pins, library.cells[cell].output)
            continue
        raise PathsError(f"netlist {path}: cannot read statement {' '.join(statement.split())[:80]!r}")

    netlist = Netlist(path, top, ports, aliases, instances, [])
    if not netlist.inputs or not netlist.outputs:
        raise PathsError(f"netlist {path}: module {top} needs inputs and outputs")
    for instance in instances.values():
        instance.pins = {pin: (netlist.net(net) if net else None) for pin, net in instance.pins.items()}
    netlist.order = drive_order(netlist, library)
    return netlist


def drive_order(netlist, library):
    where = f"netlist {netlist.path}"
    inputs = {netlist.net(bit) for bit in netlist.inputs}
    drivers = {}
    for instance in netlist.instances.values():
        cell = library.cells[instance.cell]
        if unknown := sorted(set(instance.pins) - set(cell.inputs) - {cell.output}):
            raise PathsError(f"{where}: instance {instance.name} ({cell.name}) has no pin {', '.join(unknown)}")
        if open_pins := [pin for pin in cell.inputs if instance.pins.get(pin) is None]:
            raise PathsError(f"{where}: input {', '.join(open_pins)} of instance {instance.name} ({cell.name}) is open")
        net = instance.pins.get(cell.output)
        if net is None:
            continue
        if net in drivers or net in (CONST0, CONST1) or net in inputs:
            raise PathsError(f"{where}: net {net} has more than one driver ({instance.name} among them)")
        drivers[net] = instance

    known = {CONST0, CONST1, *inputs}
    for net in {net for instance in netlist.instances.values() for net in instance.pins.values()} | {
            netlist.net(bit) for bit in netlist.outputs}:
        if net is not None and net not in known and net not in drivers:
            raise PathsError(f"{where}: net {net} has no driver")

    order, placed, waiting = [], set(known), list(netlist.instances.values())
    while waiting:
        ready = [instance for instance in waiting
                 if all(instance.pins[pin] in placed for pin in library.cells[instance.cell].inputs)]
        if not ready:
            raise PathsError(f"{where}: instances {', '.join(item.name for item in waiting[:4])} "
                             f"lie on a combinational loop")
        for instance in ready:
            order.append(instance)
            if instance.pins.get(instance.output) is not None:
                placed.add(instance.pins[instance.output])
        waiting = [instance for instance in waiting if instance not in ready]
    return order


def evaluate(netlist, library, levels):
    """Level of every net for one level of every input, from the cells' Liberty functions."""
    values = {CONST0: 0, CONST1: 1}
    for bit in netlist.inputs:
        values[netlist.net(bit)] = levels[bit]
    for instance in netlist.order:
        cell = library.cells[instance.cell]
        value = cell.function.value({pin: values[instance.pins[pin]] for pin in cell.inputs})
        if instance.pins.get(instance.output) is not None:
            values[instance.pins[instance.output]] = value
    return values


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    edge: str                       # rise or fall, at the output pin
    delay: float                    # s, of this stage
    arrival: float                  # s, at the output pin


@dataclass
class TimedPath:
    start: str
    start_edge: str
    end: str
    end_edge: str
    stages: list
    delay: float                    # s, arrival at the end less arrival at the start

    @property
    def name(self):
        return f"{self.start} {self.start_edge} to {self.end} {self.end_edge}"


EDGES   = {"^": "rise", "v": "fall"}
_NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_POINT  = re.compile(rf"^\s*((?:{_NUMBER}\s+)*?)({_NUMBER})\s+({_NUMBER})\s+([\^v])\s+(\S+)\s+\(([^()\s]+)\)\s*$")
_ARRIVAL = re.compile(rf"^\s*({_NUMBER})\s+data arrival time\s*$")


def run_sta(library, netlist_path, folder):
    """Run sta/paths.tcl and return the path of its report, failing on any error or warning."""
    report = Path(folder) / "sta_report.txt"
    variables = {"LIBERTY": str(Path(library.path).resolve()), "NETLIST": str(Path(netlist_path).resolve()),
                 "TOP": mapping.TOP, "REPORT": str(report.resolve()), "PATH_COUNT": str(PATH_COUNT),
                 "INPUT_TRANSITION": spice.number(INPUT_SLEW / library.time_unit),
                 "OUTPUT_LOAD": spice.number(OUTPUT_LOAD / library.capacitance_unit)}
    try:
        return timed.opensta(STA_SCRIPT, variables, report, Path(folder) / "sta.log",
                             f"{library.path} and {netlist_path}")
    except timed.TimedError as error:
        raise PathsError(str(error)) from None


def read_report(path, time_unit, wanted=PATH_COUNT):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PathsError(f"cannot read OpenSTA report {path}: {error.strerror}") from None
    return parse_report(text, str(path), time_unit, wanted)


def parse_report(text, where, time_unit, wanted=PATH_COUNT):
    """The paths of a report_checks -fields {input_pin} report, delays in seconds."""
    blocks = re.split(r"(?m)^Startpoint:", text)[1:]
    if not blocks:
        raise PathsError(f"OpenSTA report {where} holds no path")
    paths = [parse_path(block, f"{where} path {number}", time_unit) for number, block in enumerate(blocks, 1)]
    if wanted is not None and len(paths) != wanted:
        raise PathsError(f"OpenSTA report {where} holds {len(paths)} paths, and {wanted} were asked for")
    return paths


def parse_path(block, where, time_unit):
    lines = block.splitlines()
    rules = [at for at, line in enumerate(lines) if re.fullmatch(r"\s*-{10,}\s*", line)]
    if len(rules) < 2:
        raise PathsError(f"{where} is cut short: no table of points")

    start = end = arrival = None
    stages, entered = [], None
    for line in lines[rules[0] + 1:rules[1]]:
        if not line.strip() or "external delay" in line:
            continue
        if found := _ARRIVAL.match(line):
            arrival = float(found[1])
            continue
        point = _POINT.match(line)
        if not point:
            raise PathsError(f"{where}: cannot read the line {line.strip()!r}")
        delay, time, edge, name, kind = float(point[2]), float(point[3]), EDGES[point[4]], point[5], point[6]
        if kind == "in":
            if start or stages:
                raise PathsError(f"{where}: a second input port {name}")
            start = (name, edge, time)
            continue
        if kind == "out":
            if entered:
                raise PathsError(f"{where}: stage {entered[0]} has no output pin")
            end = (name, edge, time)
            continue
        if "/" not in name:
            raise PathsError(f"{where}: {name} is not an instance pin")
        instance, pin = name.rsplit("/", 1)
        if entered is None:
            entered = (instance, pin, kind)
            continue
        if (instance, kind) != (entered[0], entered[2]):
            raise PathsError(f"{where}: pin {entered[0]}/{entered[1]} is followed by {name}, not by the output "
                             f"of {entered[0]}")
        stages.append(Stage(instance, kind, entered[1], pin, edge, delay * time_unit, time * time_unit))
        entered = None

    if start is None or end is None:
        raise PathsError(f"{where} does not run from an input port to an output port")
    if arrival is None:
        raise PathsError(f"{where} has no data arrival time")
    if not stages:
        raise PathsError(f"{where} holds no stage")
    return TimedPath(start[0], start[1], end[0], end[1], stages, (arrival - start[2]) * time_unit)


# ----------------------------------------------------------------------------
# Sensitising vectors
# ----------------------------------------------------------------------------

def check_path(path, netlist, library):
    """The path's nets with their edges, once every stage is found on the netlist as reported."""
    where = f"path {path.name}"
    if path.start not in netlist.inputs:
        raise PathsError(f"{where}: {path.start} is not an input of {netlist.path}")
    if path.end not in netlist.outputs:
        raise PathsError(f"{where}: {path.end} is not an output of {netlist.path}")
    nets = [(netlist.net(path.start), path.start_edge)]
    for stage in path.stages:
        instance = netlist.instances.get(stage.instance)
        if instance is None or instance.cell != stage.cell:
            raise PathsError(f"{where}: {netlist.path} has no instance {stage.instance} of {stage.cell}")
        if stage.input_pin not in library.cells[stage.cell].inputs or stage.output_pin != instance.output:
            raise PathsError(f"{where}: {stage.cell} has no arc {stage.input_pin} to {stage.output_pin}")
        if instance.pins[stage.input_pin] != nets[-1][0]:
            raise PathsError(f"{where}: {stage.instance}/{stage.input_pin} is not on net {nets[-1][0]}")
        nets.append((instance.pins[stage.output_pin], stage.edge))
    if netlist.net(path.end) != nets[-1][0] or path.end_edge != nets[-1][1]:
        raise PathsError(f"{where}: the last stage does not drive {path.end} with a {path.end_edge}")
    return nets


def other_inputs(netlist, start):
    others = [bit for bit in netlist.inputs if bit != start]
    if len(others) > MAX_OTHERS:
        raise PathsError(f"{netlist.path}: {len(others)} other inputs are too many to search every vector "
                         f"(at most {MAX_OTHERS})")
    return others


def levels_of(netlist, start, vector):
    # the first other input is the most significant bit of the vector
    others = other_inputs(netlist, start)
    return {bit: (vector >> (len(others) - 1 - at)) & 1 for at, bit in enumerate(others)}


def sensitising(path, netlist, library):
    """Every vector of the other inputs, in increasing order, under which the path switches as OpenSTA times it."""
    nets = check_path(path, netlist, library)
    before_start = 0 if path.start_edge == "rise" else 1
    found = []
    for vector in range(2 ** len(other_inputs(netlist, path.start))):
        levels = levels_of(netlist, path.start, vector)
        before = evaluate(netlist, library, {**levels, path.start: before_start})
        after = evaluate(netlist, library, {**levels, path.start: 1 - before_start})
        if all((before[net], after[net]) == ((0, 1) if edge == "rise" else (1, 0)) for net, edge in nets):
            found.append(vector)
    return found


def vector_text(netlist, start, vector):
    """Input levels bus by bus, most significant bit first, with x at the start input."""
    levels = levels_of(netlist, start, vector)
    words = []
    for name, direction, bits in netlist.ports:
        if direction == "input":
            words.append(f"{name}=" + "".join("x" if bit == start else str(levels[bit]) for bit in bits))
    return " ".join(words)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass
class SpiceNames:
    nodes: dict                     # net, or (instance, pin) where the pin is open -> node
    elements: dict                  # instance -> X element
    loads: dict                     # output bit -> C element


def spice_names(netlist):
    """Node and element names for the deck, each unique without case."""
    # ngspice takes gnd for ground, so no net may be given that name
    nodes, taken, placed = {CONST0: "0", CONST1: "vpwr"}, {"0", "vpwr", "gnd"}, set()

    def fresh(name, used, prefix=""):
        text = prefix + re.sub(r"\W+", "_", name).strip("_")
        if not text[:1].isalpha():
            text = f"n_{text}"
        candidate, count = text, 1
        while candidate.lower() in used:
            count += 1
            candidate = f"{text}_{count}"
        used.add(candidate.lower())
        return candidate

    for bit in netlist.inputs + netlist.outputs:
        if netlist.net(bit) not in nodes:
            nodes[netlist.net(bit)] = fresh(netlist.net(bit), taken)
    for instance in netlist.instances.values():
        for pin, net in instance.pins.items():
            key = (instance.name, pin) if net is None else net
            if key not in nodes:
                nodes[key] = fresh(f"open_{instance.name}_{pin}" if net is None else net, taken)
    elements = {name: fresh(name, placed, "X") for name in netlist.instances}
    loads = {bit: fresh(bit, placed, "C") for bit in netlist.outputs}
    return SpiceNames(nodes, elements, loads)


def deck(number, path, vectors, netlist, library, cells_folder, corner, kit):
    """One deck a path, its vectors run in turn by a .control loop."""
    tag = f"path{number}"
    vdd = corner.vdd
    names = spice_names(netlist)
    nodes = names.nodes
    used, cells_digest = timed.cell_netlists({instance.cell for instance in netlist.instances.values()}, cells_folder)
    start, end = nodes[netlist.net(path.start)], nodes[netlist.net(path.end)]

    # placed cells
    lines = []
    for instance in netlist.instances.values():
        cell = used[instance.cell]
        connected = []
        for port in cell.ports:
            if port in instance.pins:
                net = instance.pins[port]
                connected.append(nodes[(instance.name, port) if net is None else net])
            elif port in ("VPWR", "VGND"):
                connected.append("vpwr" if port == "VPWR" else "0")
            else:
                raise PathsError(f"{cell.path}: port {port} of {instance.cell} is neither VPWR, VGND nor a pin "
                                 f"of instance {instance.name} in {netlist.path}")
        lines.append(f"{names.elements[instance.name]} {' '.join(connected)} {instance.cell}")

    # sources and loads
    full = INPUT_SLEW / SLEW_SPAN
    low, high = (0, vdd) if path.start_edge == "rise" else (vdd, 0)
    sources = [f"V{start} {start} 0 pwl({spice.number(0)} {spice.number(low)} {spice.number(LEAD)} "
               f"{spice.number(low)} {spice.number(LEAD + full)} {spice.number(high)})"]
    levels = [levels_of(netlist, path.start, vector) for vector in vectors]
    compose, settings = [], []
    for bit in other_inputs(netlist, path.start):
        node = nodes[netlist.net(bit)]
        sources.append(f"V{node} {node} 0 dc 0")
        compose.append(f"compose level_{node} values " + " ".join(spice.number(vdd * row[bit]) for row in levels))
        settings.append(f"  let level = level_{node}[index]\n  alter @V{node}[dc] = $&level")
    loads = [f"{names.loads[bit]} {nodes[netlist.net(bit)]} 0 {spice.number(OUTPUT_LOAD)}"
             for bit in netlist.outputs if nodes[netlist.net(bit)] not in ("0", "vpwr")]

    stop = LEAD + full + max(WINDOW, WINDOW_FACTOR * path.delay)
    text = spice.render(
        "paths_tran.sp", title=path.name, corner=corner.name,
        **models.of(kit, corner).fields(), cells_digest=cells_digest, temp=spice.number(corner.temp),
        subckts=timed.subcircuits(used), vdd=spice.number(vdd),
        sources="\n".join(sources), loads="\n".join(loads), instances="\n".join(lines),
        vectors=" ".join(str(vector) for vector in vectors), levels="\n".join(compose), count=len(vectors),
        settings="\n".join(settings), step=spice.number(STEP), stop=spice.number(stop), tag=tag,
        start=start, end=end, half=spice.number(THRESHOLD * vdd),
        direction="1" if path.end_edge == "rise" else "-1",
        start_edge=path.start_edge, end_edge=path.end_edge)
    return Job(f"path {number} ({path.name})", text, [], transients=len(vectors), states=len(vectors),
               models=models.of(kit, corner))


def delays_of(log, tag):
    """{vector: seconds} from the deck's WP_DELAY lines, None where the end output did not cross."""
    found = {}
    for marked, words in spice.markers(log, "WP_DELAY"):
        if marked != tag:
            continue
        line = " ".join(["WP_DELAY", tag, *words])
        if len(words) != 2:
            raise PathsError(f"{tag}: cannot read the ngspice line {line!r}")
        try:
            vector = int(round(float(words[0])))
            found[vector] = None if words[1] == "none" else float(words[1])
        except (ValueError, OverflowError):
            raise PathsError(f"{tag}: cannot read the ngspice line {line!r}") from None
    return found


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class PathResult:
    number: int
    path: TimedPath
    vectors: list                   # every sensitising vector, in order
    simulated: list
    delays: dict = field(default_factory=dict)      # vector -> s
    text: dict = field(default_factory=dict)        # vector -> input levels

    @property
    def worst(self):
        return worst_delay(self.delays)

    @property
    def error_pct(self):
        return error_pct(self.path.delay, self.worst[1])


def worst_delay(delays):
    """(vector, delay) of the largest delay, the first such vector on a tie."""
    if not delays:
        raise PathsError("no ngspice delay to choose from")
    vector = max(delays, key=lambda key: (delays[key], -key))
    return vector, delays[vector]


def error_pct(sta_delay, spice_delay):
    if not spice_delay > 0:
        raise PathsError(f"ngspice delay {spice_delay!r} is not positive, so no error can be taken against it")
    return 100 * abs(sta_delay - spice_delay) / spice_delay


def worst_error(results):
    return max(result.error_pct for result in results)


def table(results):
    rows = [f"{'path':>4}  {'start':<14} {'end':<18} {'stages':>6} {'sta_ps':>9} {'spice_ps':>9} "
            f"{'error_pct':>9}  vector"]
    for result in results:
        vector, delay = result.worst
        rows.append(f"{result.number:>4}  {result.path.start + ' ' + result.path.start_edge:<14} "
                    f"{result.path.end + ' ' + result.path.end_edge:<18} {len(result.path.stages):>6} "
                    f"{result.path.delay * 1e12:>9.2f} {delay * 1e12:>9.2f} {result.error_pct:>9.2f}  "
                    f"{result.text[vector]}")
    return rows


def markdown(results):
    """Lines of the timing report's table of paths."""
    lines = [f"Each path below is one of the {len(results)} longest from an input to an output that OpenSTA "
             f"reports on the own library, with a {INPUT_SLEW * 1e9:g} ns input slew and "
             f"{OUTPUT_LOAD * 1e15:g} fF on every output. The ngspice delay is the largest over the vectors "
             f"that sensitise the path, of which at most {MAX_VECTORS} are simulated, and the error is taken "
             f"against it.",
             "",
             "| Path | Start | End | Stages | OpenSTA (ps) | ngspice (ps) | Error (%) | Vector |",
             "|---:|---|---|---:|---:|---:|---:|---|"]
    for result in results:
        vector, delay = result.worst
        lines.append(f"| {result.number} | {result.path.start} {result.path.start_edge} | "
                     f"{result.path.end} {result.path.end_edge} | {len(result.path.stages)} | "
                     f"{result.path.delay * 1e12:.1f} | {delay * 1e12:.1f} | {result.error_pct:.1f} | "
                     f"`{result.text[vector]}` |")
    return lines


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def simulated_vectors(vectors):
    return vectors[:MAX_VECTORS]


def choose_vectors(paths, netlist, library):
    """A PathResult for each path with the vectors to simulate. A path that no vector sensitises fails the bench."""
    results, unsensitised = [], []
    for number, path in enumerate(paths, 1):
        vectors = sensitising(path, netlist, library)
        if not vectors:
            print(f"path {number}: {path.name}, {len(path.stages)} stages: no vector sensitises it")
            unsensitised.append(f"path {number} ({path.name})")
            continue
        chosen = simulated_vectors(vectors)
        print(f"path {number}: {path.name}, {len(path.stages)} stages: {len(vectors)} sensitising vectors, "
              f"{len(chosen)} simulated (limit {MAX_VECTORS})")
        results.append(PathResult(number, path, vectors, chosen,
                                  text={vector: vector_text(netlist, path.start, vector) for vector in chosen}))
    if unsensitised:
        raise PathsError(f"no vector sensitises {', '.join(unsensitised)}")
    return results


def gather(results, outcomes):
    """Each path's delay for every vector, or one error naming every failed deck, path and vector."""
    problems = []
    for result, outcome in zip(results, outcomes, strict=True):
        if isinstance(outcome, Failure):
            problems.append(outcome.reason)
            continue
        found = delays_of(outcome.log, f"path{result.number}")
        for vector in result.simulated:
            if vector not in found:
                problems.append(f"path {result.number} ({result.path.name}): ngspice gave no delay for vector "
                                f"{result.text[vector]}")
            elif found[vector] is None:
                problems.append(f"path {result.number} ({result.path.name}): {result.path.end} does not cross "
                                f"{THRESHOLD:.0%} of VDD with a {result.path.end_edge} under vector {result.text[vector]}")
            else:
                result.delays[vector] = found[vector]
    if problems:
        raise PathsError("; ".join(problems))


def bench(liberty, corner_name, build, cells_folder, say, pool=None, cache=None):
    """The timed paths, on the given pool or on one of the bench's own."""
    # library and corner are checked before the bench's own pool claims the build folder
    library = timed.read_library(liberty)
    corner, kit = timed.kit_at(corner_name, cells_folder, library)
    if pool is None:
        with Pool(build, workers=WORKERS, say=say, cache=cache) as own:
            results = measure(liberty, library, corner, kit, build, cells_folder, own)
            say(own.counts.line())
        return results
    return measure(liberty, library, corner, kit, build, cells_folder, pool)


def measure(liberty, library, corner, kit, build, cells_folder, pool):
    folder = Path(build) / "paths" / corner.name

    # mapping and OpenSTA
    mapped = mapping.map_design(liberty, folder)
    netlist = read_netlist(mapped.netlist, library)
    paths = read_report(run_sta(library, mapped.netlist, folder), library.time_unit)

    # vectors and ngspice
    results = choose_vectors(paths, netlist, library)
    jobs = [deck(result.number, result.path, result.simulated, netlist, library, cells_folder, corner, kit)
            for result in results]
    gather(results, pool.run(jobs))
    return results


def main(argv=None):
    args = timed.bench_arguments("python -m weighpins.bench.paths",
                                 "Time the longest paths of the mapped design in OpenSTA and ngspice.", argv)

    try:
        results = bench(args.liberty, args.corner, args.build, args.cells, say, cache=args.cache)
    except (PathsError, timed.TimedError, mapping.MappingError, kits.KitError, spice.SpiceError,
            BuildError, BuildBusy, DeadlineMissed, OSError) as error:
        print(f"weighpins.bench.paths: {error}", file=sys.stderr)
        return 1
    for row in table(results):
        print(row)
    print(f"worst_error_pct = {worst_error(results):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
