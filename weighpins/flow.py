# ----------------------------------------------------------------------------
# flow.py : the run of a weighpins command
# ----------------------------------------------------------------------------

import dataclasses
import hashlib
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

from .common import cell_list, files
from .common.options import say
from .common.settings import DEFAULT
from .kit import pdk as kits
from .cells import sizing, views as cell_views
from .cells.logic import LogicError
from .spice import models, pool
from .spice.ngspice import SpiceError
from .model import predict
from .measure import admittance, clocked, devices, matching, nldm, parts, pincap
from .write import findings, kit_timing, liberty_writer, report
from .bench import fo4, paths, timed
from .bench.mapping import MappingError

OWN_CELLS = [cell.name for cell in sizing.OWN_CELLS]
DEFAULT_CELLS = cell_list.split(cell_list.read(cell_list.DEFAULT, None, OWN_CELLS), OWN_CELLS)
KIT_CELLS = DEFAULT_CELLS["kit"]
if DEFAULT_CELLS["own"] != OWN_CELLS:
    raise cell_list.CellListError(f"{cell_list.DEFAULT}: the own cells differ from those of weighpins.cells.sizing")
LIBRARIES = {"kit": KIT_CELLS, "own": OWN_CELLS}
# every parse of the kit Liberty holds these, the own cells' counterparts among them
LIBERTY_CELLS = sorted({*KIT_CELLS, *(cell.counterpart for cell in sizing.OWN_CELLS)})
DEFAULT_LIBRARIES = {"figures": ["kit"]}
TIMED = {"own", "kit"}
GRID_START = {"own": "base", "kit": "kit"}
TIMING_COMMANDS = {"run", "liberty"}
MATCHING_COMMANDS = {"run"}         # the delay-matching capacitance is reported, never written
SAMPLE_MATCHING = ("the delay-matching capacitance is a report of the main job (make lib) and is not run in the "
                   "CI sample")
SCOPE_LENGTH = 100


class Stop(Exception):
    """An error that ends the command, with its exit code."""

    def __init__(self, text, code=1):
        super().__init__(text)
        self.code = code


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------

@dataclass
class Characterised:
    library: str                    # kit or own
    corner: object
    header: object
    transient: dict                 # cell -> pincap.CellOutcome
    alternating: dict               # cell -> admittance.AcOutcome
    shipped: dict
    agreements: list = field(default_factory=list)
    failures: dict = field(default_factory=dict)    # cell -> why a run of it failed
    misses: dict = field(default_factory=dict)      # cell -> pins that missed the AC agreement
    timing: dict = field(default_factory=dict)      # cell -> nldm.CellTiming or clocked.ClockTiming, when timed
    untimed: dict = field(default_factory=dict)     # cell -> why its timing failed, which leaves it out
    missed: dict = field(default_factory=dict)      # cell -> arcs left out because a table missed after refinement
    refused: dict = field(default_factory=dict)     # cell -> why the tool cannot characterise it
    matching: dict = field(default_factory=dict)    # cell -> matching.MatchOutcome, for the report
    matching_note: str = ""                         # why the delay-matching runs were not made
    predictions: dict = field(default_factory=dict) # cell -> predict.Prediction of the hand model
    devices: object = None                          # devices.DeviceOutcome of the corner
    unpredicted: dict = field(default_factory=dict) # cell -> why the hand model gives nothing
    parts: dict = field(default_factory=dict)       # cell -> parts.PartsOutcome of the own cells' outputs

    def left_out(self):
        return {**self.refused, **self.failures, **self.misses, **self.untimed}

    def written(self):
        return {name: outcome for name, outcome in self.transient.items() if name not in self.left_out()}

    def measured(self):
        """Cells whose runs all ended, whether or not they met the AC agreement."""
        return {name: outcome for name, outcome in self.transient.items() if name not in self.failures}


class Run:
    def __init__(self, args):
        self.args = args
        self.build = Path(args.build)
        say(f"weighpins {args.command}: {kit_line(args.kit)}")
        self.corners = corners_of(args)
        for name in self.corners:
            if name not in kits.CORNERS:
                say(f"note: corner {name} is not built yet; its pin capacitance runs, but no signoff configuration "
                    "or committed library covers it")

        # output folders
        self.plan = plan_of(args)
        self.settings = dataclasses.replace(DEFAULT, capacitance_window=getattr(args, "window", None)
                                            or DEFAULT.capacitance_window)
        self.scope = scope_of(args, self.plan, self.settings)
        if self.scope is None:
            self.output = self.build
            self.reports = Path(getattr(args, "reports", None) or self.build / "reports")
        else:
            self.output = self.build / "scoped" / self.scope
            self.reports = self.output / "reports"
            say(f"scope {self.scope}, every output of this run goes under {self.output}")

        # The tree's state is read before the run writes anything, because a report that
        # it rewrites would otherwise mark a clean tree as changed.
        self.commit = report.commit_of(Path.cwd())

        deadline = args.deadline * 60 if args.deadline is not None else None
        self.pool = pool.Pool(self.build, args.workers, say, deadline=deadline, cache=args.cache)
        self.started = time.monotonic()
        self.swept = {}                     # corner -> devices.DeviceOutcome, swept once a run
        self.libraries = {}                 # corner -> models.ModelLibrary, one a corner for the whole run

    def attach_models(self, kit, corner):
        """The run's model library of CORNER on KIT, made once for the default, own and named cells."""
        library = self.libraries.get(corner.name)
        if library is None:
            named = [name for names in self.plan.values() for name in names]
            try:
                netlists = models.run_netlists(kit, self.args.cells, named)
                library = self.libraries[corner.name] = models.library(kit, corner, netlists)
            except (SpiceError, kits.KitError) as error:
                raise Stop(str(error), 2) from None
        return models.attach(kit, library)

    def characterise(self, library, corner_name, names):
        refused = {}
        try:
            kit = kits.open_kit(self.args.kit)
            corner = kits.parse_corner(corner_name)
            path = kit.liberty_path(corner)
            self.attach_models(kit, corner)
            counterparts = [sizing.own_cell(name).counterpart for name in names] if library == "own" else []
            # one parse of the kit Liberty serves both libraries, so it holds the run's kit cells either way
            kit_library = kits.read_liberty(path, sorted(set(LIBERTY_CELLS) | set(self.plan.get("kit", []))))
            header = kits.read_header(kit_library, path)
        except (kits.KitError, LogicError) as error:
            raise Stop(str(error), 2) from None

        # a cell that the tool cannot handle is refused alone
        views = []
        for name in names:
            try:
                if library == "kit":
                    views.append(cell_views.kit_cell(kit, header, name))
                else:
                    views.append(cell_views.own_cell(sizing.own_cell(name), self.args.cells))
            except (kits.KitError, LogicError) as error:
                refused[name] = f"refused: {error}"
                say(f"REFUSED {name}: {error}")
        if not views:
            raise Stop("no cell is left to run: " + "; ".join(f"{name} {why}" for name, why in refused.items()), 2)
        names = [view.name for view in views]
        if abs(header.voltage - corner.vdd) > 1e-6 or abs(header.temperature - corner.temp) > 1e-6:
            raise Stop(f"{path}: operating conditions {header.voltage:g} V, {header.temperature:g} C differ from "
                       f"corner {corner.name}", 2)
        try:
            transient = pincap.characterise(views, corner, header, kit, self.settings, self.pool)
            # the sample sweeps only the side state that gives each written capacitance
            only = None
            if self.args.sample:
                only = {name: [(pin, value.capacitance_state) for pin, value in outcome.pins.items()]
                        for name, outcome in transient.items()}
            alternating = admittance.characterise(views, corner, header, kit, DEFAULT, self.pool, only)
            timing = {}
            if library in TIMED and self.args.command in TIMING_COMMANDS:
                chosen = cell_list.SAMPLE_ARCS if self.args.sample else None
                timing = nldm.characterise(views, corner, header, kit, kit_library, self.pool, chosen=chosen,
                                           start=GRID_START[library])
                # a flip-flop's CLK to Q tables take the place of nldm's untimed outcome
                timing |= clocked.characterise(views, corner, header, kit, kit_library, self.pool)
        except (nldm.TimingError, kits.KitError) as error:
            raise Stop(str(error), 2) from None
        except SpiceError as error:
            raise Stop(str(error), 2) from None
        shipped = {name: kits.shipped_pins(kit_library, name, header.capacitance_unit)
                   for name in (names if library == "kit" else counterparts)}
        result = Characterised(library, corner, header, transient, alternating, shipped, timing=timing, refused=refused)
        if self.args.command in MATCHING_COMMANDS:
            self.hand_model(result, views)
        for name, outcome in timing.items():
            if outcome.failure:
                result.untimed[name] = f"timing failed: {outcome.failure}"
            elif outcome.misses():
                result.missed[name] = "arcs left out, as their tables missed after refinement: " + "; ".join(
                    f"{table.name()} worst centre error {table.worst:.2f} of half the bound" for table in outcome.misses())
        for name in names:
            why = transient[name].failure or alternating[name].failure
            if why:
                result.failures[name] = why
                continue
            try:
                found = admittance.agreements({name: transient[name]}, alternating[name])
            except admittance.AdmittanceError as error:
                result.failures[name] = str(error)
                continue
            result.agreements += found
            misses = [item for item in found if item.written and item.ratio > 1]
            if misses:
                result.misses[name] = "AC agreement missed: " + "; ".join(
                    f"{item.pin} with {item.state.label()} ratio {item.ratio:.2f} (AC {item.ac_value * 1e15:.3f} fF, "
                    f"capacitance {item.settled * 1e15:.3f} fF)" for item in misses)
        return result

    def hand_model(self, result, views):
        """The delay-matching runs, the device sweeps of the corner (once a run), the hand model's predictions and
        the measured output parts of the own cells, into RESULT."""
        corner, header = result.corner, result.header
        try:
            kit = kits.open_kit(self.args.kit)
            self.attach_models(kit, corner)
            if self.args.sample:
                result.matching_note = SAMPLE_MATCHING
            else:
                result.matching = matching.characterise(views, corner, header, kit, DEFAULT, self.pool, self.args.cells)
            swept = self.swept.get(corner.name)
            if swept is None:
                swept = self.swept[corner.name] = devices.characterise(corner, header, kit, self.pool)
            result.devices = swept
            if swept.failure:
                return
            for view in views:
                try:
                    result.predictions[view.name] = predict.predict(view, swept.devices)
                except predict.PredictError as error:
                    result.unpredicted[view.name] = str(error)

            # the output parts are measured against the hand model's drive, which covers the own cells only
            if result.library == "own":
                hands = {view.name: predict.outputs(view, result.predictions[view.name], swept.devices, header.voltage)
                         if view.name in result.predictions else predict.Outputs(failure=result.unpredicted[view.name])
                         for view in views}
                result.parts = parts.characterise(views, corner, header, kit, hands, self.pool)
        except (matching.MatchError, kits.KitError, SpiceError) as error:
            raise Stop(str(error), 2) from None

    def finish(self):
        """Prints and writes the counts line. False when the file cannot be written."""
        line = f"{self.pool.counts.line()}, {time.monotonic() - self.started:.0f} s wall"
        say(line)
        try:
            files.write_text(self.output / f"counts_{self.args.command}.txt", line + "\n")
        except OSError as error:
            say(f"weighpins {self.args.command}: {files.reason(error)}")
            return False
        return True


def write_library(folder, result, sample, settings):
    """The library of a run, under FOLDER/sample/CORNER for the CI sample and FOLDER/lib/CORNER otherwise, with the
    summary of its timing tables beside it. Returns its path and whether it is complete."""
    corner = result.corner
    complete = folder / ("sample" if sample else "lib") / corner.name / f"{result.library}_cells.lib"
    incomplete = complete.with_name(f"{result.library}_cells.incomplete.lib")

    # A library that leaves a listed cell out goes beside the complete one of an earlier run and never over it,
    # because signoff and the benches read the complete name alone. Arcs whose tables missed after refinement
    # do not count, as the tables file holds them for the pending list.
    whole = not result.left_out()
    path = complete if whole else incomplete
    written = result.written()
    timing = {name: kept_arcs(outcome) for name, outcome in result.timing.items() if name in written and outcome.tables}
    liberty_writer.write(path, f"weighpins_{result.library}_cells_{corner.name}", result.header,
                         [(outcome.cell, outcome.pins) for outcome in written.values()],
                         liberty_writer.method_comment(settings, corner.name, timing=bool(timing)), timing=timing or None)
    if result.timing:
        kit_timing.write_tables(path.with_suffix(".tables.csv"), result.timing)
    say(f"wrote {path} ({len(written)} cells)")

    # outcome of an incomplete library
    if whole:
        for stale in (incomplete, incomplete.with_suffix(".tables.csv")):
            stale.unlink(missing_ok=True)
    elif complete.exists():
        say(f"{complete} kept; the incomplete library is at {path}")
    else:
        say(f"no complete {complete.name} is written, as cells were left out; the incomplete library is at {path}")
    return path, whole


def say_missed(result):
    """A table that misses after refinement is a result, not a failure: its arc is left out and must stand on
    signoff/pending, which python -m weighpins.gates holds against the tables file."""
    for name, why in result.missed.items():
        say(f"LEFT OUT {name}: {why}")


def kept_arcs(outcome):
    """A cell's timing without the arcs whose tables missed, because half an arc is not written."""
    missed = {table.arc for table in outcome.misses()}
    return dataclasses.replace(outcome, tables=[table for table in outcome.tables if table.arc not in missed])


# ----------------------------------------------------------------------------
# Plan of a run
# ----------------------------------------------------------------------------

def kit_line(name):
    if name not in kits.KITS:
        raise Stop(f"kit {name!r} is not known here; known kits: {', '.join(sorted(kits.KITS))}", 2)
    try:
        root = kits.pdk_root()
    except kits.KitError as error:
        raise Stop(str(error), 2) from None
    if "PDK_ROOT" in os.environ:
        origin = f"PDK_ROOT={os.environ['PDK_ROOT']}"
    else:
        origin = f"PDK_ROOT unset, so the default {root}"
    return f"kit {name} at {root / kits.KITS[name]['pdk']} ({origin})"


def libraries_of(args, default):
    names = args.library or default
    if unknown := [name for name in names if name not in LIBRARIES]:
        raise Stop(f"library {', '.join(unknown)} is not one of {', '.join(LIBRARIES)}", 2)
    return [name for name in LIBRARIES if name in names]


def named_cells(args):
    """The cells named by --cell and --cell-list, in order, each checked against the kit's Liberty; None for none."""
    if not args.cell and not args.cell_list:
        return None
    try:
        kit = kits.open_kit(args.kit)
        known = cell_list.liberty_cells(kit.liberty_path(kits.parse_corner(corners_of(args)[0])))
        names = cell_list.read(args.cell_list, known, OWN_CELLS) if args.cell_list else []
    except (kits.KitError, cell_list.CellListError) as error:
        raise Stop(str(error), 2) from None
    for name in args.cell or []:
        if name not in known and name not in OWN_CELLS:
            raise Stop(f"cell {name} is neither a cell of the kit's Liberty nor an own cell "
                       f"({', '.join(OWN_CELLS)})", 2)
        if name in names:
            raise Stop(f"cell {name} is named twice", 2)
        names.append(name)
    return names


def cells_of(args, library, named):
    """Cells of one library: the default list's in its order, then any other kit cells by name, so that the
    order of the options does not matter."""
    known = cell_list.split(cell_list.SAMPLE_CELLS, OWN_CELLS)[library] if args.sample else LIBRARIES[library]
    if named is None:
        return list(known)
    chosen = cell_list.split(named, OWN_CELLS)[library]
    if args.sample:
        if strangers := [name for name in chosen if name not in known]:
            raise Stop(f"cell {', '.join(strangers)} is not in the CI sample", 2)
    return [name for name in known if name in chosen] + sorted(name for name in chosen if name not in known)


def corners_of(args):
    given = os.environ.get("SIGNOFF_CORNER")
    if not args.corner and given is not None and not given.strip():
        raise Stop(f"SIGNOFF_CORNER is set but empty; set it to a corner, or unset it for the default "
                   f"{kits.CORNERS[0]}", 2)
    names = args.corner or [given or kits.CORNERS[0]]
    for name in names:
        try:
            kits.parse_corner(name)
        except kits.KitError as error:
            origin = "" if args.corner else f"SIGNOFF_CORNER is {given!r}, and "
            raise Stop(f"{origin}{error}", 2) from None
    return names


def plan_of(args):
    """{library: cells} of every library that has cells to run."""
    libraries = libraries_of(args, DEFAULT_LIBRARIES.get(args.command, list(LIBRARIES)))
    named = named_cells(args)
    plan = {library: cells_of(args, library, named) for library in libraries}
    plan = {library: names for library, names in plan.items() if names}
    if not plan:
        raise Stop(f"no cell named by --cell or --cell-list is in library {', '.join(libraries)}", 2)
    return plan


def scope_of(args, plan, settings):
    """None for a full run, else the name of the folder under build/scoped that takes every output. A library
    written with another capacitance window than the setting's is never a full run's."""
    named = bool(args.cell or args.cell_list)
    window = settings.capacitance_window
    other = [] if window == DEFAULT.capacitance_window else [f"{window}-window"]
    if not named and set(plan) == set(LIBRARIES) and not other:
        return None
    cells = [name for names in plan.values() for name in names] if named else []
    return scope_name(list(plan), cells, other)


def scope_name(libraries, cells, other=()):
    whole = "+".join([*libraries, *other, *cells])
    if len(whole) <= SCOPE_LENGTH:
        return whole
    return "+".join([*libraries, *other, hashlib.sha256(whole.encode()).hexdigest()[:12]])


def each(run):
    """A Characterised for each library and corner that has cells to run."""
    for library, names in run.plan.items():
        for corner_name in run.corners:
            yield run.characterise(library, corner_name, names)


def bench_figures(result):
    """The medians and the AC ratio over every pin of every listed cell, before any is left out for the AC agreement."""
    if result.failures:
        raise Stop("no figure can be formed, as runs failed: " + "; ".join(result.failures.values()))
    figures = {}
    try:
        if result.library == "kit":
            figures = report.medians(report.comparisons(result.measured(), result.shipped))
        figures["ac_worst_ratio"] = admittance.worst(result.agreements).ratio
    except (report.ReportError, admittance.AdmittanceError) as error:
        raise Stop(str(error)) from None
    return figures


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def command_pincap(args, run):
    left = []
    for result in each(run):
        ratios = {(item.cell, item.pin, item.state): item for item in result.agreements}
        for name, outcome in result.transient.items():
            for pin, value in outcome.pins.items():
                ship = result.shipped.get(name, {}).get(pin, {})
                agreement = ratios.get((name, pin, value.capacitance_state))
                print(f"{result.corner.name} {name} {pin} {value.pin_class}: capacitance {report.femto(value.capacitance)} fF"
                      f" (kit {report.femto(ship.get('capacitance'))}, AC "
                      f"{report.femto(agreement.ac_value) if agreement else '-'}), rise {report.femto(value.rise_capacitance)}"
                      f" (kit {report.femto(ship.get('rise_capacitance'))}), fall {report.femto(value.fall_capacitance)}"
                      f" (kit {report.femto(ship.get('fall_capacitance'))}), Miller "
                      + (report.femto(value.miller) if value.miller is not None else value.miller_note))
        left += [f"{name}: {why}" for name, why in result.left_out().items()]
    for text in left:
        say(f"LEFT OUT {text}")
    if left:
        raise Stop("some cells were left out")


def command_liberty(args, run):
    left = []
    for result in each(run):
        write_library(run.output, result, args.sample, run.settings)
        say_missed(result)
        left += [f"{name}: {why}" for name, why in result.left_out().items()]
    for text in left:
        say(f"LEFT OUT {text}")
    if left:
        raise Stop("some cells or arcs were left out of the library")


def command_figures(args, run):
    for result in each(run):
        print("\n".join(report.figure_lines(bench_figures(result))), flush=True)


def write_findings(results, args, run, command):
    """Writes the findings of each corner, and says and returns a line for each input not computed and each cell
    left out. The delay-matching runs that the sample leaves out are a note, not a line."""
    problems = []
    for corner in dict.fromkeys(result.corner.name for result in results):
        chosen = [result for result in results if result.corner.name == corner]
        found, written, missing, left_out, skipped, excused = [], {}, [], {}, [], []
        for result in chosen:
            cells = result.written()
            models = {}
            for name, prediction in result.predictions.items():
                if name not in cells:
                    continue
                for pin, model in prediction.inputs.items():
                    value = cells[name].pins.get(pin)
                    if value is None:
                        missing.append(("hand model error", name,
                                        f"the hand model gives input pin {pin}, which was not measured"))
                    else:
                        models[(name, pin)] = (model, predict.measured_input(value))
            shipped = result.shipped if result.library == "kit" else None
            found += findings.all_findings(cells, shipped or {}, args.miller_share,
                                           report.definitions_of(cells, result.matching), models)
            found += findings.part_errors(parts.errors(result.parts))
            skipped += findings.not_applied(cells, shipped)
            written |= cells
            for kind, name, why in findings.unmeasured(result):
                missing.append((kind, name, why))
                # the sample leaves the delay-matching runs out by design, so its gap is a note
                if result.matching_note and (kind, why) == ("definition spread", result.matching_note):
                    excused.append((kind, name, why))
            left_out |= result.left_out()
        own = any(result.library == "own" and result.written() for result in chosen)
        text = findings.markdown(found, written, corner, command, run.commit, args.miller_share, missing, left_out,
                                 skipped=skipped, own=own)
        target = files.write_text(run.reports / f"findings_{corner}.md", text)
        say(f"wrote {target} ({len(found)} findings)")
        for note in dict.fromkeys(why for _, _, why in excused):
            count = sum(why == note for _, _, why in excused)
            say(f"note: {corner} definition spread not computed for {count} cells, as {note}")
        problems += [f"NOT COMPUTED {corner} {name}: {kind} ({why})" for kind, name, why in missing
                     if (kind, name, why) not in excused]
        problems += [f"LEFT OUT {corner} {name}: {why}" for name, why in left_out.items()]
    for text in problems:
        say(text)
    return problems


def command_findings(args, run):
    # characterise makes the hand model's runs for the run command, so they are made here for the written cells
    results = list(each(run))
    for result in results:
        views = [outcome.cell for outcome in result.written().values()]
        if views:
            run.hand_model(result, views)

    if write_findings(results, args, run, f"weighpins findings --miller-share {args.miller_share:g}"):
        raise Stop("the findings do not cover every cell, as listed above")


def command_run(args, run):
    left, failed, results = [], [], []
    command = "weighpins run" + (" --sample" if args.sample else "")
    for result in each(run):
        results.append(result)
        corner = result.corner.name
        path, whole = write_library(run.output, result, args.sample, run.settings)
        say_missed(result)
        left += [f"{name}: {why}" for name, why in result.left_out().items()]
        left += [f"{name}: delay-matching capacitance failed: {outcome.failure}"
                 for name, outcome in result.matching.items() if outcome.failure]
        left += [f"{name}: hand model failed: {why}" for name, why in result.unpredicted.items()]
        left += [f"{name}: output parts failed: {outcome.failure}" for name, outcome in result.parts.items() if outcome.failure]
        figures = bench_figures(result)
        if result.library == "kit":
            found = report.comparisons(result.measured(), result.shipped)
            for image in report.png_histograms(found, run.output / "reports", corner):
                say(f"wrote {image}")
            text = report.markdown(result, figures, found, corner, command, run.commit, run.settings.capacitance_window)
            target = run.reports / f"pincap_{corner}.md"
        else:
            text = report.own_markdown(result, figures, corner, command, run.commit, run.settings.capacitance_window)
            target = run.reports / f"own_cells_{corner}.md"
        files.write_text(target, text)
        say(f"wrote {target}")
        for line in report.figure_lines(figures):
            say(f"{corner} {result.library} {line}")
        if result.library == "own" and result.timing:
            path_lines = timed_paths(args, run, path if whole else None, corner, failed)
            target = files.write_text(run.reports / f"own_timing_{corner}.md",
                                      report.timing_markdown(result, path_lines, corner, command, run.commit))
            say(f"wrote {target}")
    for corner, swept in run.swept.items():
        if swept.failure:
            left.append(f"device sweeps failed at {corner}: {swept.failure}")
            continue
        target = files.write_text(run.reports / f"devices_{corner}.md",
                                  devices.markdown(swept.devices, corner, command, run.commit))
        say(f"wrote {target}")
    problems = []
    if write_findings(results, args, run, command):
        problems.append("the findings do not cover every cell, as listed above")
    if left:
        problems.append("left out of the library: " + "; ".join(left))
    if failed:
        problems.append("benches failed: " + "; ".join(failed))
    if problems:
        raise Stop("; ".join(problems))


def timed_paths(args, run, liberty, corner, failed):
    """The fo4 and paths benches on the library just written, as lines of the timing report. LIBERTY is None when
    the library is incomplete, which the benches never read."""
    # A narrowed run that lacks own cells may lack those a bench needs, so its bench errors are notes
    narrowed = run.scope is not None and set(run.plan.get("own", [])) != set(OWN_CELLS)
    lines = ["### Inverter driving four NAND2 pins", ""]
    if liberty is None:
        say(f"note: the fo4 and paths benches did not run at {corner}, as the own library is incomplete")
        skipped = "The bench did not run, as the own library is incomplete."
        return [*lines, skipped, "", "### Longest paths of the mapped design", "", skipped]
    try:
        results = fo4.bench(liberty, corner, run.build, args.cells, say, run.pool)
        say(f"{corner} own fo4.error_ratio = {fo4.figure(results):.3g}")
        for text in fo4.scored_misses(results):
            say(f"{corner} own fo4 {text}")
        lines += fo4.markdown(results)
    except (fo4.Fo4Error, timed.TimedError) as error:
        lines.append(bench_failed("fo4", error, narrowed, failed))
    lines += ["", "### Longest paths of the mapped design", ""]
    try:
        results = paths.bench(liberty, corner, run.build, args.cells, say, run.pool)
        say(f"{corner} own paths.worst_error_pct = {paths.worst_error(results):.4g}")
        lines += paths.markdown(results)
    except (paths.PathsError, timed.TimedError, MappingError) as error:
        lines.append(bench_failed("paths", error, narrowed, failed))
    return lines


def bench_failed(name, error, narrowed, failed):
    """The report's line for a bench that failed, which fails the run unless the run lacks own cells."""
    if narrowed:
        say(f"note: the {name} bench cannot run on this narrowed run: {error}")
        return f"The {name} bench cannot run on this narrowed run: {error}"
    failed.append(f"{name}: {error}")
    return f"The {name} bench failed: {error}"


COMMANDS = {"run": command_run, "pincap": command_pincap, "liberty": command_liberty, "figures": command_figures,
            "findings": command_findings}

