# ----------------------------------------------------------------------------
# kit_timing.py : kit cell tables against the shipped timing
# ----------------------------------------------------------------------------

import argparse
import csv
import io
import math
import os
import re
import shlex
import sys
from pathlib import Path

import numpy as np

from ..common.files import reason, save_figure, write_text
from ..cells.arcs import when_text
from ..kit import pdk as kits
from .report import BINS, commit_of

TABLE_COLUMNS     = ("cell", "arc", "sense", "edge", "slews", "loads", "rounds", "transients", "centre_error", "written")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAYS            = ("cell_rise", "cell_fall")
TRANSITIONS       = ("rise_transition", "fall_transition")
EDGES             = ("rise", "fall")
PROGRAM           = "python -m weighpins.write.kit_timing"


class KitTimingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Entries and arcs
# ----------------------------------------------------------------------------

def condition_of(arc):
    """Liberty's when of a combinational arc's states, or the text that a clocked arc carries."""
    return arc.when if isinstance(arc.when, str) else when_text(arc)


def arc_label(arc):
    """PIN-OUTPUT, with @WHEN added as signoff spells it when the arc has a condition."""
    label = f"{arc.pin}-{arc.output}"
    when = condition_of(arc)
    if when:
        label += "@" + re.sub(r"\s*([^\w\s])\s*", r"\1", when)
    return label


# The kit's delay tables go below zero at slow input ramps and light loads, so errors are taken over |kit| as
# signoff takes them.
def error(own, kit):
    return abs(own - kit) / abs(kit)


def signed_error(own, kit):
    return (own - kit) / abs(kit)


def kind_of(table):
    return "delay" if table in DELAYS else "transition"


def edge_of(table):
    return "rise" if "rise" in table else "fall"


def summary(rows):
    """(entries, median, worst) of the errors of reference rows, or None when there are none."""
    errors = [error(row["own_ps"], row["kit_ps"]) for row in rows]
    if not errors:
        return None
    return len(errors), float(np.median(errors)), max(errors)


# Below is taken by sign, unlike the error, so an own delay of -20 ps lies below the kit's -10 ps.
def below_share(rows):
    """Share of reference rows whose own value is strictly below the kit's, or None when there are none."""
    if not rows:
        return None
    return sum(row["own_ps"] < row["kit_ps"] for row in rows) / len(rows)


# ----------------------------------------------------------------------------
# Tables file
# ----------------------------------------------------------------------------

def write_tables(path, outcomes):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(TABLE_COLUMNS)
    for name, outcome in outcomes.items():
        # an arc is written whole or not at all
        missed = {table.arc for table in outcome.tables if not table.passed}
        for table in outcome.tables:
            writer.writerow([name, arc_label(table.arc), table.arc.sense, table.edge, len(table.grid.slews),
                             len(table.grid.loads), table.rounds, table.transients(),
                             f"{table.worst:.6g}", "no" if table.arc in missed else "yes"])
    return write_text(path, stream.getvalue())


def rows_of(path, columns):
    """(line, row) of each data row of a CSV, after checking that every column is present."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise KitTimingError(f"{path}: cannot read ({failure.strerror or failure})") from None
    except UnicodeDecodeError:
        raise KitTimingError(f"{path}: not a text file") from None

    reader = csv.DictReader(io.StringIO(text))
    header = reader.fieldnames or []
    if missing := [name for name in columns if name not in header]:
        raise KitTimingError(f"{path}:1: no column {', '.join(missing)}")

    found = []
    for row in reader:
        if None in row or any(row[name] is None for name in columns):
            raise KitTimingError(f"{path}:{reader.line_num}: {len(header)} columns expected")
        found.append((reader.line_num, row))
    if not found:
        raise KitTimingError(f"{path}: no rows below the header")
    return found


def whole(text, least, what, where):
    try:
        value = int(text)
    except ValueError:
        raise KitTimingError(f"{where}: {what} {text!r} is not a whole number") from None
    if value < least:
        raise KitTimingError(f"{where}: {what} {value} is below {least}")
    return value


def real(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise KitTimingError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise KitTimingError(f"{where}: {what} {text!r} is not a finite number")
    return value


def word(text, allowed, what, where):
    if text not in allowed:
        raise KitTimingError(f"{where}: {what} {text!r} is not one of {', '.join(allowed)}")
    return text


def named(text, what, where):
    if not text.strip():
        raise KitTimingError(f"{where}: empty {what}")
    return text.strip()


def read_tables(path):
    found, seen = [], {}
    for line, row in rows_of(path, TABLE_COLUMNS):
        where = f"{path}:{line}"
        entry = {"cell":         named(row["cell"], "cell", where),
                 "arc":          named(row["arc"], "arc", where),
                 "sense":        named(row["sense"], "sense", where),
                 "edge":         word(row["edge"], EDGES, "edge", where),
                 "slews":        whole(row["slews"], 2, "slews", where),
                 "loads":        whole(row["loads"], 2, "loads", where),
                 "rounds":       whole(row["rounds"], 0, "rounds", where),
                 "transients":   whole(row["transients"], 1, "transients", where),
                 "centre_error": real(row["centre_error"], "centre_error", where),
                 "written":      word(row["written"], ("yes", "no"), "written", where) == "yes"}
        if entry["centre_error"] < 0:
            raise KitTimingError(f"{where}: centre_error {entry['centre_error']} is below 0")

        key = (entry["cell"], entry["arc"], entry["edge"])
        if key in seen:
            raise KitTimingError(f"{where}: {' '.join(key)} is listed again (first at line {seen[key]})")
        seen[key] = line
        found.append(entry)
    return found


# ----------------------------------------------------------------------------
# Reference file
# ----------------------------------------------------------------------------

def index_of(text, where):
    parts = text.split()
    if len(parts) != 2:
        raise KitTimingError(f"{where}: index {text!r} is not two whole numbers")
    return tuple(whole(part, 0, "index", where) for part in parts)


def read_reference(path):
    found = []
    for line, row in rows_of(path, REFERENCE_COLUMNS):
        where = f"{path}:{line}"
        entry = {"cell":        named(row["cell"], "cell", where),
                 "arc":         named(row["arc"], "arc", where),
                 "timing_type": named(row["timing_type"], "timing_type", where),
                 "table":       word(row["table"], DELAYS + TRANSITIONS, "table", where),
                 "index":       index_of(row["index"], where),
                 "own_ps":      real(row["own_ps"], "own_ps", where),
                 "kit_ps":      real(row["kit_ps"], "kit_ps", where),
                 "where":       where}
        if entry["kit_ps"] == 0:
            raise KitTimingError(f"{where}: kit_ps {row['kit_ps']} of {entry['cell']} {entry['arc']} "
                                 f"{entry['table']} is 0, so no error can be taken against it")
        found.append(entry)
    return found


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------

def percent(value):
    return "-" if value is None else f"{100 * value:.1f}"


def grouped(tables, reference):
    """{(cell, arc, edge): reference rows}. A row of an arc or edge missing from the tables fails, and so does a
    written table whose delay or transition has no row."""
    groups = {(row["cell"], row["arc"], row["edge"]): [] for row in tables}
    for row in reference:
        key = (row["cell"], row["arc"], edge_of(row["table"]))
        if key not in groups:
            raise KitTimingError(f"{row['where']}: {row['cell']} {row['arc']} {row['table']} has no "
                                 "table in the tables file, so the two files come from different libraries")
        groups[key].append(row)

    uncompared = []
    for row in tables:
        if not row["written"]:
            continue
        compared = {item["table"] for item in groups[(row["cell"], row["arc"], row["edge"])]}
        names = (f"cell_{row['edge']}", f"{row['edge']}_transition")
        uncompared += [f"{row['cell']} {row['arc']} {name}" for name in names if name not in compared]
    if uncompared:
        raise KitTimingError("written tables never compared with the kit, as the reference holds no entry of them: "
                             + "; ".join(uncompared))
    return groups


def figure_row(name, rows):
    found = summary(rows)
    if found is None:
        return f"| {name} | 0 | - | - |"
    return f"| {name} | {found[0]} | {percent(found[1])} | {percent(below_share(rows))} |"


def markdown(tables, reference, corner, command, commit):
    groups = grouped(tables, reference)
    delays = [row for row in reference if row["table"] in DELAYS]
    transitions = [row for row in reference if row["table"] in TRANSITIONS]

    lines = [f"# Kit cell timing at {corner}", "",
             f"Made by `{command}` at commit {commit}. Each kit cell table of the run is one arc and output "
             "edge, refined from the kit's own index grid. Every entry of a table is compared with the kit's shipped "
             "value at the same slew and load, and its error is |own - kit| / |kit|, because some of the kit's delays "
             "lie below zero at slow ramps and light loads. The centre error is the largest |simulated - interpolated| "
             "at a cell centre in the last check, as a share of half the sign-off bound, so a value above 1 is a miss. "
             "Beside each median error is the share of the same entries whose own value is below the kit's (own < kit, "
             "by sign), and an entry equal to the kit's is not counted as below.",
             ""]

    # overall figures
    lines += ["## 1. Overall error", "",
              "The median errors over all compared entries are given below, each with the share of its entries "
              "whose own value is below the kit's. The first row's median is the figure that signoff's `reference` "
              "check holds to 25 %.", "",
              "| entries | count | median error (%) | below kit (%) |", "|---|---|---|---|",
              figure_row("delays and transitions", reference),
              figure_row("delays", delays),
              figure_row("transitions", transitions), ""]

    # one group a timing type
    lines += ["## 2. Error by arc type", "",
              "The errors of each timing type are given below, delays and transitions apart, with the worst entry "
              "and the share of entries whose own value is below the kit's.", "",
              "| timing type | entries | count | median error (%) | worst error (%) | below kit (%) |",
              "|---|---|---|---|---|---|"]
    for timing_type in dict.fromkeys(row["timing_type"] for row in reference):
        for name, kinds in (("delays", DELAYS), ("transitions", TRANSITIONS)):
            rows = [row for row in reference if row["timing_type"] == timing_type and row["table"] in kinds]
            found = summary(rows)
            if found is None:
                lines.append(f"| {timing_type} | {name} | 0 | - | - | - |")
                continue
            lines.append(f"| {timing_type} | {name} | {found[0]} | {percent(found[1])} | {percent(found[2])} | "
                         f"{percent(below_share(rows))} |")
    lines.append("")

    # one row a table
    lines += ["## 3. Tables", "",
              "Each table of the run is listed below with the errors of its delay and transition entries and the "
              "share of each whose own value is below the kit's.", "",
              "| cell | arc | edge | sense | grid (slews x loads) | rounds | transients | centre error | written | "
              "delay entries | delay median (%) | delay below kit (%) | delay worst (%) | transition median (%) | "
              "transition below kit (%) | transition worst (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in tables:
        rows = groups[(row["cell"], row["arc"], row["edge"])]
        delay_rows = [item for item in rows if item["table"] == f"cell_{row['edge']}"]
        transition_rows = [item for item in rows if item["table"] == f"{row['edge']}_transition"]
        delay, transition = summary(delay_rows), summary(transition_rows)
        if not rows:
            compared = ["not compared", "-", "-", "-", "-", "-", "-"]
        else:
            compared = [str(delay[0]) if delay else "0",
                        percent(delay[1] if delay else None), percent(below_share(delay_rows)),
                        percent(delay[2] if delay else None),
                        percent(transition[1] if transition else None), percent(below_share(transition_rows)),
                        percent(transition[2] if transition else None)]
        # a pipe of an or-ed condition would end the Markdown cell
        arc = row["arc"].replace("|", "\\|")
        cells = [row["cell"], f"`{arc}`", row["edge"], row["sense"], f"{row['slews']} x {row['loads']}",
                 str(row["rounds"]), str(row["transients"]), f"{row['centre_error']:.2f}", "yes" if row["written"] else "no", *compared]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Histograms
# ----------------------------------------------------------------------------

def classes_of(reference):
    """{(timing_type, delay or transition): signed errors in %} of the reference rows."""
    classes = {}
    for row in reference:
        key = (row["timing_type"], kind_of(row["table"]))
        classes.setdefault(key, []).append(100 * signed_error(row["own_ps"], row["kit_ps"]))
    return dict(sorted(classes.items()))


def histogram_path(folder, corner, timing_type, kind):
    label = re.sub(r"\W", "_", timing_type)
    return Path(folder) / f"kit_timing_{corner}_{label}_{kind}.png"


def histograms(reference, folder, corner):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    written = []
    for (timing_type, kind), errors in classes_of(reference).items():
        figure, axes = pyplot.subplots(figsize=(6, 3.5))
        axes.hist(np.clip(errors, BINS[0], BINS[-1]), bins=BINS)
        axes.set_xlabel("error (%)")
        axes.set_ylabel("entries")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(f"{timing_type} {kind} at {corner} ({len(errors)} entries)")
        figure.tight_layout()
        path = histogram_path(folder, corner, timing_type, kind)
        try:
            save_figure(figure, path, dpi=100)
        finally:
            pyplot.close(figure)
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Corner and outputs
# ----------------------------------------------------------------------------

def check_corner(name, files):
    """The corner NAME, refused unless the kit's Liberty of it is on this machine, as in the main run, and unless
    each of FILES that names a corner by its folder or a dotted part of its file name names this one."""
    try:
        corner = kits.parse_corner(name)
        kits.open_kit(kits.KIT).liberty_path(corner)
    except kits.KitError as failure:
        raise KitTimingError(str(failure)) from None
    for path in map(Path, files):
        for word in [path.parent.name, *path.name.split(".")]:
            if not kits.CORNER_NAME.match(word):
                continue
            named = kits.parse_corner(word)
            if (named.process, named.temp, named.vdd) != (corner.process, corner.temp, corner.vdd):
                raise KitTimingError(f"{path} is of corner {word}, and the report is of corner {name}")
    return corner


def nearest_folder(path):
    """The nearest of PATH and its parents that exists, and why no file can be made in it, or None."""
    found = Path(path)
    while not found.exists() and found != found.parent:
        found = found.parent
    if not found.is_dir():
        return found, "is not a folder"
    if not os.access(found, os.W_OK | os.X_OK):
        return found, "cannot be written"
    return found, None


def check_outputs(out, images, image_paths):
    """Every output path, checked before anything is written so that a refused run replaces no file."""
    images = Path(images)
    if images.exists() and not images.is_dir():
        raise KitTimingError(f"--images {images} is not a folder")
    folder, problem = nearest_folder(images)
    if problem:
        raise KitTimingError(f"--images {images} cannot be made, as {folder} {problem}")
    for option, path in [("--out", Path(out)), *(("--images", path) for path in image_paths)]:
        if path.is_dir():
            raise KitTimingError(f"{option} {path} is a folder")
        folder, problem = nearest_folder(path.parent)
        if problem:
            raise KitTimingError(f"{option} {path} cannot be written, as {folder} {problem}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Report the kit cell tables against the kit's timing.")
    parser.add_argument("--tables", required=True, help="tables CSV that a run wrote")
    parser.add_argument("--reference", required=True, help="reference CSV that signoff wrote")
    parser.add_argument("--corner", required=True, help="corner name, as tt_025C_1v80")
    parser.add_argument("--out", required=True, help="Markdown report to write")
    parser.add_argument("--images", required=True, help="folder of the PNG histograms")
    parser.add_argument("--command", help="command named in the report (this one by default)")
    parser.add_argument("--commit", help="commit and tree state named in the report (default: as they are now)")
    args = parser.parse_args(argv)
    command = args.command or shlex.join([*PROGRAM.split(), *argv])

    try:
        check_corner(args.corner, [args.tables, args.reference])
        tables = read_tables(args.tables)
        reference = read_reference(args.reference)
        text = markdown(tables, reference, args.corner, command, args.commit or commit_of(Path.cwd()))
        check_outputs(args.out, args.images, [histogram_path(args.images, args.corner, *key)
                                              for key in classes_of(reference)])

        # the report is written last, so that a failed histogram leaves the earlier report in place
        images = histograms(reference, args.images, args.corner)
        written = [write_text(args.out, text), *images]
    except KitTimingError as failure:
        print(f"kit_timing: {failure}", file=sys.stderr)
        return 1
    except OSError as failure:
        print(f"kit_timing: {reason(failure)}", file=sys.stderr)
        return 1

    for path in written:
        print(f"kit_timing: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
