# ----------------------------------------------------------------------------
# fo4.py : inverter into four NAND2 pins, OpenSTA against ngspice
# ----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..common.options import say
from ..kit import pdk as kits
from ..spice import models, ngspice as spice
from ..spice.pool import BuildBusy, BuildError, DeadlineMissed, Failure, Job, Pool
from . import timed

ROOT       = Path(__file__).resolve().parents[2]
STA_SCRIPT = ROOT / "sta" / "fo4.tcl"
TAG        = "fo4"

DRIVER      = "wp_inv_1"
RECEIVER    = "wp_nand2_1"
FANOUT      = 4
OUTPUT_LOAD = 5e-15                 # F on every NAND2 output
LEAD        = 0.1e-9                # s before the first pulse
HOLD        = 0.5e-9                # s after every ramp
STEP        = 1e-12                 # s, also the largest internal step
RELATIVE    = 0.05                  # share of the ngspice delay allowed
FLOOR       = 2e-12                 # s, least allowance
DIGITS      = 1e-6                  # last digit of report_dcalc -digits 6, in library time units

EDGES = ("rise", "fall")            # of u1's output
ARROW = {"^": "rise", "v": "fall"}


class Fo4Error(Exception):
    pass


@dataclass(frozen=True)
class Case:
    slew: float                     # s, 20 % to 80 %, at the input port
    drive: str                      # direct, or shaped through u0
    gated: bool

    @property
    def name(self):
        return f"{self.slew * 1e9:g} ns {self.drive}"

    @property
    def key(self):
        return f"{self.slew * 1e9:g}ns_{self.drive}"


CASES = (
    Case(0.1e-9,  "direct", True),
    Case(0.1e-9,  "shaped", True),
    Case(0.02e-9, "direct", False),
    Case(0.5e-9,  "direct", False),
)


@dataclass(frozen=True)
class CaseResult:
    case: Case
    edge: str                       # of u1's output
    sta: float                      # s
    spice: float                    # s

    @property
    def name(self):
        return f"{self.case.name}, Y {self.edge}"

    @property
    def ratio(self):
        return error_ratio(self.sta, self.spice)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

@dataclass
class BenchLibrary:
    path: Path
    time_unit: float                # s
    capacitance_unit: float         # F
    slew_span: float                # share of the swing between the slew thresholds
    conditions: timed.Conditions


def read_library(path):
    """The own library, refused unless it times both cells with the thresholds the bench drives at."""
    path = Path(path)
    try:
        own = timed.read_library(path)
    except timed.TimedError as error:
        raise Fo4Error(str(error)) from None
    parsed = parse_liberty(path.read_text())

    # thresholds, which must be stated
    if missing := [key for key in timed.THRESHOLDS if parsed.get(key) is None]:
        raise Fo4Error(f"Liberty {path} states no {', '.join(missing)}, and the bench drives ramps by the "
                       f"library's own thresholds")
    derate = parsed.get("slew_derate_from_library")
    try:
        derated = derate is not None and abs(float(kits.text_of(derate)) - 1.0) > 1e-9
    except ValueError:
        raise Fo4Error(f"Liberty {path}: slew_derate_from_library is {kits.text_of(derate)}, not a number") from None
    if derated:
        raise Fo4Error(f"Liberty {path}: slew_derate_from_library is {kits.text_of(derate)}, and the bench "
                       f"takes table slews as measured")
    lower = float(kits.text_of(parsed.get("slew_lower_threshold_pct_rise")))
    upper = float(kits.text_of(parsed.get("slew_upper_threshold_pct_rise")))

    # the two cells and their logic
    for name, inputs, levels in ((DRIVER, ["A"], {}), (RECEIVER, ["A", "B"], {"B": 1})):
        cell = own.cells.get(name)
        if cell is None:
            raise Fo4Error(f"Liberty {path} has no timed cell {name}")
        if cell.inputs != inputs or cell.output != "Y":
            raise Fo4Error(f"Liberty {path}: cell {name} has pins {', '.join(cell.inputs)} to {cell.output}, "
                           f"and the bench needs {', '.join(inputs)} to Y")
        if [cell.function.value({**levels, "A": level}) for level in (0, 1)] != [1, 0]:
            raise Fo4Error(f"Liberty {path}: cell {name} does not invert A"
                           + (" with B high" if levels else ""))
    return BenchLibrary(path, own.time_unit, own.capacitance_unit, (upper - lower) / 100, own.conditions)


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def top_of(drive):
    return f"fo4_{drive}"


def verilog(drive):
    """The net of one drive, with u0 ahead of u1 when shaped."""
    loads = [f"y{number}" for number in range(2, FANOUT + 2)]
    lines = [f"module {top_of(drive)} (a, {', '.join(loads)});",
             "  input a;",
             f"  output {', '.join(loads)};"]
    if drive == "shaped":
        lines += ["  wire n0, n1;",
                  f"  {DRIVER} u0 (.A(a), .Y(n0));",
                  f"  {DRIVER} u1 (.A(n0), .Y(n1));"]
    else:
        lines += ["  wire n1;",
                  f"  {DRIVER} u1 (.A(a), .Y(n1));"]
    for number, load in enumerate(loads, 2):
        lines.append(f"  {RECEIVER} u{number} (.A(n1), .B(1'b1), .Y({load}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def instances_of(case):
    return ["u0", "u1"] if case.drive == "shaped" else ["u1"]


def run_sta(library, folder):
    """Run sta/fo4.tcl on every case and return the path of its report, failing on any error or warning."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for drive in sorted({case.drive for case in CASES}):
        (folder / f"{top_of(drive)}.v").write_text(verilog(drive))
    report = folder / "sta_report.txt"
    cases = " ".join(f"{case.key} {top_of(case.drive)} {spice.number(case.slew / library.time_unit)} "
                     f"{','.join(instances_of(case))}" for case in CASES)
    variables = {"LIBERTY": str(Path(library.path).resolve()), "NETLISTS": str(folder.resolve()), "CASES": cases,
                 "OUTPUT_LOAD": spice.number(OUTPUT_LOAD / library.capacitance_unit), "REPORT": str(report.resolve())}
    try:
        return timed.opensta(STA_SCRIPT, variables, report, folder / "sta.log", library.path)
    except timed.TimedError as error:
        raise Fo4Error(str(error)) from None


@dataclass(frozen=True)
class ArcTiming:
    delay: float                    # library time units
    slew: float                     # at the output
    input_slew: float


_MARK   = re.compile(r"(?m)^WP_ARC (\S+) (\S+)\s*$")
_ARC    = re.compile(r"(?m)^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
_NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def parse_arcs(text, where):
    """{(case key, instance, output edge): ArcTiming} of the report_dcalc blocks."""
    names = {case.key: case.name for case in CASES}
    found = {}
    marks = list(_MARK.finditer(text))
    for at, mark in enumerate(marks):
        block = text[mark.end():marks[at + 1].start() if at + 1 < len(marks) else len(text)]
        arcs = list(_ARC.finditer(block))
        for number, arc in enumerate(arcs):
            body = block[arc.end():arcs[number + 1].start() if number + 1 < len(arcs) else len(block)]
            edge = ARROW[arc[4]]
            label = f"{where}: case {names.get(mark[1], mark[1])}, {mark[2]}/{arc[3]} {edge}"
            if (arc[1], arc[3]) != ("A", "Y"):
                raise Fo4Error(f"{label}: arc {arc[1]} to {arc[3]} is not A to Y")
            values = {}
            for name, pattern in (("delay", rf"^Delay = {_NUMBER}\s*$"), ("slew", rf"^Slew = {_NUMBER}\s*$"),
                                  ("input slew", rf"input_net_transition = {_NUMBER}")):
                value = re.search(pattern, body, re.M)
                if value is None:
                    raise Fo4Error(f"{label}: OpenSTA gave no {name}")
                values[name] = float(value[1])
            found[mark[1], mark[2], edge] = ArcTiming(values["delay"], values["slew"], values["input slew"])
    return found


def read_report(path, time_unit):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise Fo4Error(f"cannot read OpenSTA report {path}: {error.strerror}") from None
    return parse_report(text, str(path), time_unit)


def parse_report(text, where, time_unit):
    """{(case, edge): u1 delay in s}, once each u1 input slew is the one its drive gives."""
    arcs = parse_arcs(text, f"OpenSTA report {where}")
    delays, problems = {}, []
    for case in CASES:
        for edge in EDGES:
            label = f"case {case.name}, Y {edge}"
            timing = arcs.get((case.key, "u1", edge))
            if timing is None:
                problems.append(f"{label}: no delay of u1")
                continue

            # u0's output edge is u1's input edge, opposite to u1's output
            if case.drive == "shaped":
                other = "fall" if edge == "rise" else "rise"
                driven = arcs.get((case.key, "u0", other))
                if driven is None:
                    problems.append(f"{label}: no slew of u0 Y {other}")
                    continue
                wanted, source = driven.slew, f"the u0 output slew {driven.slew:g}"
            else:
                wanted, source = case.slew / time_unit, f"the port slew {case.slew / time_unit:g}"
            if abs(timing.input_slew - wanted) > DIGITS:
                problems.append(f"{label}: u1 input slew {timing.input_slew:g} is not {source}")
                continue
            delays[case, edge] = timing.delay * time_unit
    if problems:
        raise Fo4Error(f"OpenSTA report {where}: {'; '.join(problems)}")
    return delays


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

NODES = {
    "direct": {"in": "in_direct", "out": "y_direct"},
    "shaped": {"source": "a_shaped", "in": "in_shaped", "out": "y_shaped"},
}


def placed(element, cell, pins, used):
    netlist = used[cell]
    connected = []
    for port in netlist.ports:
        if port in pins:
            connected.append(pins[port])
        elif port in ("VPWR", "VGND"):
            connected.append("vpwr" if port == "VPWR" else "0")
        else:
            raise Fo4Error(f"{netlist.path}: port {port} of {cell} is neither VPWR, VGND nor a pin the bench connects")
    return f"{element} {' '.join(connected)} {cell}"


def net_lines(drive, used):
    nodes = NODES[drive]
    lines, loads = [], []
    if drive == "shaped":
        lines.append(placed(f"Xu0_{drive}", DRIVER, {"A": nodes["source"], "Y": nodes["in"]}, used))
    lines.append(placed(f"Xu1_{drive}", DRIVER, {"A": nodes["in"], "Y": nodes["out"]}, used))
    for number in range(2, FANOUT + 2):
        output = f"z{number}_{drive}"
        lines.append(placed(f"Xu{number}_{drive}", RECEIVER, {"A": nodes["out"], "B": "vpwr", "Y": output}, used))
        loads.append(f"C{number}_{drive} {output} 0 {spice.number(OUTPUT_LOAD)}")
    return lines, loads


def deck(library, cells_folder, corner, kit):
    """One deck for every case, run in turn by a .control loop."""
    vdd = corner.vdd
    used, cells_digest = timed.cell_netlists({DRIVER, RECEIVER}, cells_folder)
    lines, loads = [], []
    for drive in ("direct", "shaped"):
        placed_lines, load_lines = net_lines(drive, used)
        lines += placed_lines
        loads += load_lines

    text = spice.render(
        "fo4_tran.sp", title=f"{DRIVER} u1 into {FANOUT} {RECEIVER} A pins", corner=corner.name,
        **models.of(kit, corner).fields(), cells_digest=cells_digest, temp=spice.number(corner.temp),
        subckts=timed.subcircuits(used), vdd=spice.number(vdd),
        direct_in=NODES["direct"]["in"], direct_out=NODES["direct"]["out"], shaped_source=NODES["shaped"]["source"],
        shaped_in=NODES["shaped"]["in"], shaped_out=NODES["shaped"]["out"],
        instances="\n".join(lines), loads="\n".join(loads),
        fulls=" ".join(spice.number(case.slew / library.slew_span) for case in CASES),
        drives=" ".join("1" if case.drive == "direct" else "0" for case in CASES), count=len(CASES),
        lead=spice.number(LEAD), hold=spice.number(HOLD), step=spice.number(STEP), half=spice.number(vdd / 2),
        tag=TAG)
    return Job(f"fo4 ({len(CASES)} cases)", text, [], transients=len(CASES), states=len(CASES), models=models.of(kit, corner))


def gather(outcome):
    """{(case, edge): u1 delay in s} from the deck's WP_DELAY lines, or one error naming every case and edge missed."""
    if isinstance(outcome, Failure):
        raise Fo4Error(outcome.reason)
    found = {}
    for tag, words in spice.markers(outcome.log, "WP_DELAY"):
        if tag != TAG:
            continue
        line = " ".join(["WP_DELAY", tag, *words])
        try:
            index, edge = int(round(float(words[0]))), words[1]
        except (ValueError, OverflowError, IndexError):
            index = None
        if index not in range(len(CASES)):
            raise Fo4Error(f"cannot read the ngspice line {line!r}")
        case = CASES[index]
        if len(words) != 3 or edge not in EDGES:
            raise Fo4Error(f"case {case.name}: cannot read the ngspice line {line!r}")
        if words[2] == "none":
            found[case, edge] = None
            continue
        try:
            found[case, edge] = float(words[2])
        except ValueError:
            raise Fo4Error(f"case {case.name}, Y {edge}: cannot read the ngspice line {line!r}") from None

    delays, problems = {}, []
    for case in CASES:
        for edge in EDGES:
            if (case, edge) not in found:
                problems.append(f"case {case.name}, Y {edge}: ngspice gave no delay")
            elif found[case, edge] is None:
                problems.append(f"case {case.name}, Y {edge}: u1/A or u1/Y does not cross 50% of VDD")
            else:
                delays[case, edge] = found[case, edge]
    if problems:
        raise Fo4Error("; ".join(problems))
    return delays


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def error_ratio(sta_delay, spice_delay):
    if not spice_delay > 0:
        raise Fo4Error(f"ngspice delay {spice_delay!r} is not positive, so no error can be taken against it")
    return abs(sta_delay - spice_delay) / max(RELATIVE * spice_delay, FLOOR)


def figure(results):
    """The largest error ratio over the gated cases."""
    gated = [result.ratio for result in results if result.case.gated]
    if not gated:
        raise Fo4Error("no gated case to take the error ratio over")
    return max(gated)


def scored_misses(results):
    return [f"scored miss: {result.name}, error ratio {result.ratio:.3f} (OpenSTA {result.sta * 1e12:.2f} ps, "
            f"ngspice {result.spice * 1e12:.2f} ps)" for result in results if not result.case.gated and result.ratio > 1]


def table(results):
    rows = [f"{'slew_ns':>7}  {'drive':<6}  {'edge':<6}  {'sta_ps':>8}  {'spice_ps':>8}  {'ratio':>6}  use"]
    for result in results:
        rows.append(f"{result.case.slew * 1e9:>7g}  {result.case.drive:<6}  {'Y ' + result.edge:<6}  "
                    f"{result.sta * 1e12:>8.2f}  {result.spice * 1e12:>8.2f}  {result.ratio:>6.3f}  "
                    f"{'gated' if result.case.gated else 'scored'}")
    return rows


def markdown(results):
    """Lines of the report's table of fo4 cases."""
    lines = [f"Each row below is the delay of {DRIVER} u1 from its input to its output at 50 % of VDD, with u1 "
             f"driving the A pins of {FANOUT} {RECEIVER} cells (B high, {OUTPUT_LOAD * 1e15:g} fF on each output) "
             f"and no wire. The drive is either a ramp at u1's input or a {DRIVER} (u0) driven by the ramp. The "
             f"error ratio is the difference divided by the larger of {RELATIVE:.0%} of the ngspice delay and "
             f"{FLOOR * 1e12:g} ps, and only gated rows make the figure.",
             "",
             "| Slew (ns) | Drive | u1 output | OpenSTA (ps) | ngspice (ps) | Error ratio | Use |",
             "|---:|---|---|---:|---:|---:|---|"]
    for result in results:
        lines.append(f"| {result.case.slew * 1e9:g} | {result.case.drive} | {result.edge} | {result.sta * 1e12:.1f} | "
                     f"{result.spice * 1e12:.1f} | {result.ratio:.2f} | "
                     f"{'gated' if result.case.gated else 'scored'} |")
    return lines


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(liberty, corner_name, build, cells_folder, say, pool=None, cache=None):
    """Every case and edge, on the given pool or on one of the bench's own."""
    # library and corner are checked before the bench's own pool claims the build folder
    library = read_library(liberty)
    corner, kit = timed.kit_at(corner_name, cells_folder, library)
    if pool is None:
        with Pool(build, workers=1, say=say, cache=cache) as own:
            results = measure(library, corner, kit, build, cells_folder, own)
            say(own.counts.line())
        return results
    return measure(library, corner, kit, build, cells_folder, pool)


def measure(library, corner, kit, build, cells_folder, pool):
    folder = Path(build) / "fo4" / corner.name
    sta = read_report(run_sta(library, folder), library.time_unit)
    found = gather(pool.run([deck(library, cells_folder, corner, kit)])[0])
    return [CaseResult(case, edge, sta[case, edge], found[case, edge]) for case in CASES for edge in EDGES]


def main(argv=None):
    args = timed.bench_arguments("python -m weighpins.bench.fo4",
                                 "Time an inverter driving four NAND2 pins in OpenSTA and ngspice.", argv)

    try:
        results = bench(args.liberty, args.corner, args.build, args.cells, say, cache=args.cache)
        lines = table(results) + scored_misses(results) + [f"error_ratio = {figure(results):.3f}"]
    except (Fo4Error, timed.TimedError, kits.KitError, spice.SpiceError,
            BuildError, BuildBusy, DeadlineMissed, OSError) as error:
        print(f"weighpins.bench.fo4: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
