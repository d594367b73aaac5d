# ----------------------------------------------------------------------------
# make_cases.py : remakes the generated test fixtures
# ----------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CASES = Path(__file__).resolve().parent
ROOT  = CASES.parent.parent

# the tree's own package, and the tests' builder of hand cells
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]

from conftest import build_cell

from weighpins.common.settings import DEFAULT
from weighpins.kit import pdk as kits
from weighpins.cells import arcs, sizing, views as cells
from weighpins.spice import models, ngspice as spice, pool
from weighpins.measure import devices, matching, parts
from weighpins.bench import fo4, mapping, paths, timed

FIXTURES = {
    "devices":  "devices/nfet_drain_half.raw",
    "matching": "matching/capacitor_2f_markers.txt",
    "parts":    "parts/inv_markers.log",
    "fo4":      "fo4/sta_report.txt",
    "paths":    "paths/sta_report.txt",
}

HALF_POINTS  = devices.DRAIN_POINTS // 2 + 1       # drain sweep from 0 to VDD/2
MATCHED_CELL = CASES / "matching" / "capacitor_2f.spice"
PATHS_LIB    = CASES / "paths" / "own_timing.lib"

# The fo4 report is made on the own library of commit 0476aae, read from git,
# because test_fo4.py holds the delays of that library and not of the current one.
FO4_LIBRARY  = ("0476aae", "liberty/tt_025C_1v80/own_cells.lib")


class CaseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

_KIT_LOCK = threading.Lock()
_KIT_VIEW = []


def kit_view():
    """(kit, corner, header). The 12 MB kit Liberty is parsed once, for its header only."""
    with _KIT_LOCK:
        if not _KIT_VIEW:
            opened = kits.open_kit(kits.KIT)
            corner = kits.parse_corner(kits.CORNERS[0])
            path = opened.liberty_path(corner)
            models.attach(opened, models.library(opened, corner, models.run_netlists(opened, sizing.CELLS_FOLDER)))
            _KIT_VIEW.append((opened, corner, kits.read_header(kits.read_liberty(path, []), path)))
        return _KIT_VIEW[0]


def markers(log, keep_circuit=False):
    lines = [line for line in log.splitlines()
             if line.startswith("WP_") or (keep_circuit and line.startswith("Circuit:"))]
    if not lines:
        raise CaseError("the ngspice log holds no WP_ line")
    return "".join(line + "\n" for line in lines).encode()


# ----------------------------------------------------------------------------
# ngspice fixtures
# ----------------------------------------------------------------------------

def cut_raw(data, points):
    """A real binary raw file cut to its first points, with its point count set to match."""
    head, mark, body = data.partition(b"Binary:\n")
    lines = head.decode("latin-1").splitlines(keepends=True)
    fields = {key: value.strip() for key, _, value in (line.partition(":") for line in lines) if value.strip()}
    if not mark or fields.get("Flags") != "real":
        raise CaseError("nfet_drain.raw is not a real binary raw file")
    try:
        variables, total = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise CaseError("nfet_drain.raw has no readable variable and point counts") from None

    width = 8 * variables
    if total < points or len(body) != width * total:
        raise CaseError(f"nfet_drain.raw holds {len(body)} bytes of data, not {total} points of {width} bytes, "
                        f"or fewer than {points} points")
    lines = [f"No. Points: {points}\n" if line.startswith("No. Points:") else line for line in lines]
    return "".join(lines).encode("latin-1") + mark + body[:width * points]


def run_deck(job, work):
    """(run folder, (vectors, log)) of JOB, run in WORK/runs/deck beside the model library in WORK/models, where
    the deck looks for it."""
    job.models.write(work)
    folder = work / "runs" / "deck"
    return folder, pool.simulate(job, folder)


def devices_job(opened, corner, header):
    return devices.deck(corner, header, opened)


def make_devices(work):
    folder, _ = run_deck(devices_job(*kit_view()), work)
    return cut_raw((folder / "nfet_drain.raw").read_bytes(), HALF_POINTS)


def make_matching(work):
    opened, corner, header = kit_view()
    cell = build_cell(MATCHED_CELL.stem, ["A"], {"Y": "A"}, subckt=MATCHED_CELL.read_text())
    driver = matching.reference_driver(sizing.CELLS_FOLDER)
    job = matching.deck(cell, corner, header, opened, DEFAULT, matching.input_entries(cell, DEFAULT), driver)
    return markers(run_deck(job, work)[1][1])


def parts_job(opened, corner, header):
    cell = cells.own_cell(sizing.own_cell("wp_inv_1"), sizing.CELLS_FOLDER)
    return parts.deck(cell, parts.points_of(arcs.drives(cell)), corner, header, opened)


def make_parts(work):
    return markers(run_deck(parts_job(*kit_view()), work)[1][1], keep_circuit=True)


# ----------------------------------------------------------------------------
# OpenSTA fixtures
# ----------------------------------------------------------------------------

def make_fo4(work):
    commit, path = FO4_LIBRARY
    run = subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, capture_output=True, timeout=60)
    if run.returncode != 0:
        raise CaseError(f"cannot read {path} at commit {commit}: {run.stderr.decode(errors='replace').strip()}")
    work.mkdir(parents=True, exist_ok=True)
    library = work / "own_cells.lib"
    library.write_bytes(run.stdout)
    return fo4.run_sta(fo4.read_library(library), work).read_bytes()


def make_paths(work):
    mapped = mapping.map_design(PATHS_LIB, work)
    return paths.run_sta(timed.read_library(PATHS_LIB), mapped.netlist, work).read_bytes()


MAKERS = {"devices": make_devices, "matching": make_matching, "parts": make_parts, "fo4": make_fo4,
          "paths": make_paths}
FAULTS = (CaseError, pool.JobFailed, pool.BuildError, spice.SpiceError, kits.KitError, matching.MatchError,
          parts.PartsError, fo4.Fo4Error, paths.PathsError, timed.TimedError, mapping.MappingError, OSError,
          subprocess.TimeoutExpired)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def make(name, out, work):
    """Write one fixture under out, or return the reason it could not be made."""
    try:
        data = MAKERS[name](work / name)
        target = out / FIXTURES[name]
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(data)
    except FAULTS as error:
        return f"{name}: {error}"
    print(f"{name}: wrote {target}", flush=True)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_cases.py", description="Remake the generated fixtures of tests/cases.")
    parser.add_argument("names", nargs="*", metavar="NAME",
                        help=f"fixtures to make: {', '.join(FIXTURES)} (default all)")
    parser.add_argument("--out", required=True, help="folder to write into, laid out as tests/cases")
    parser.add_argument("--work", help="folder for the runs (default a temporary folder, kept only on a failure)")
    parser.add_argument("--workers", type=int, default=1, help="fixtures made at once (default 1)")
    args = parser.parse_args(argv)
    names = list(dict.fromkeys(args.names or FIXTURES))
    if unknown := [name for name in names if name not in FIXTURES]:
        parser.error(f"no fixture named {', '.join(unknown)}. The fixtures are {', '.join(FIXTURES)}")
    if args.workers < 1:
        parser.error(f"--workers must be at least 1, not {args.workers}")

    out = Path(args.out)
    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="make_cases_"))
    with ThreadPoolExecutor(max_workers=args.workers) as executor:
        failures = [reason for reason in executor.map(lambda name: make(name, out, work), names) if reason]
    for reason in failures:
        print(f"make_cases.py: {reason}", file=sys.stderr)
    if failures:
        print(f"make_cases.py: runs kept in {work}", file=sys.stderr)
        return 1
    if not args.work:
        shutil.rmtree(work, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
