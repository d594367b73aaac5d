# ----------------------------------------------------------------------------
# cli.py : the weighpins command line
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from . import flow
from .common import files, options
from .common.options import say
from .common.settings import DEFAULT
from .kit import pdk as kits
from .cells import sizing
from .spice import pool
from .spice.ngspice import SpiceError
from .measure import pincap

INTERRUPTED = 130                   # exit code of a run stopped by Ctrl-C, as a shell gives it


def parser():
    top = argparse.ArgumentParser(prog="weighpins", description="Standard-cell pin capacitance from ngspice, written as Liberty.")
    commands = top.add_subparsers(dest="command", required=True)
    helps = {"run": "the main job: characterise, write Liberty and reports",
             "pincap": "pin capacitance by both methods, printed",
             "liberty": "write build/lib/CORNER/kit_cells.lib and own_cells.lib (the sample: build/sample/CORNER)",
             "figures": "print the bench figures (name = value) of one library (default kit)",
             "findings": "write build/reports/findings_CORNER.md (or under --reports)"}
    for name, text in helps.items():
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--corner", action="append",
                         help=f"corner, as the kit's Liberty files end (default: SIGNOFF_CORNER or {kits.CORNERS[0]})")
        sub.add_argument("--library", action="append", help="kit or own (default: both; figures: kit)")
        sub.add_argument("--cell", action="append",
                         help="a cell of the kit's Liberty or an own cell to run, and may be given more than once "
                              "(default: the cells of weighpins/common/default_cells.txt)")
        sub.add_argument("--cell-list", metavar="FILE",
                         help="a file of cells to run, one name a line, # for comments")
        sub.add_argument("--kit", default=kits.KIT, help=f"cell kit (default {kits.KIT})")
        options.add_run_options(sub, sizing.CELLS_FOLDER)
        sub.add_argument("--workers", type=workers, default=DEFAULT.workers,
                         help=f"ngspice runs side by side, one a core at most (default {DEFAULT.workers})")
        sub.add_argument("--deadline", type=minutes, metavar="MINUTES",
                         help="end the run when its ngspice runs take longer than this (default none)")
        if name == "liberty":
            sub.add_argument("--window", choices=sorted(pincap.window_shares(0.2, 0.8)),
                             help=f"part of the edge that rise_capacitance and fall_capacitance take, to compare the "
                                  f"definitions (default {DEFAULT.capacitance_window}); another writes under build/scoped")
        if name in ("run", "findings"):
            sub.add_argument("--reports", help="folder of the Markdown reports, BUILD/reports beside the histograms by "
                                               "default and reports for the committed ones")
            sub.add_argument("--miller-share", type=share, default=DEFAULT.miller_share,
                             help=f"Miller finding threshold, share of the switching value (default {DEFAULT.miller_share:g})")
        sub.add_argument("--sample", action="store_true",
                         help="the fixed CI sample, whose AC sweeps cover only the side states of the written values")
        sub.add_argument("--scope", choices=("sample", "lib"),
                         help="sample is the same as --sample, lib the complete libraries (the default)")
    return top


def minutes(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number of minutes") from None
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} minutes is not a deadline, it must be above 0")
    return value


def workers(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of workers") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers run nothing, it must be at least 1")
    # Two workers are allowed on a single core, as they are the default
    cores = os.cpu_count()
    if cores is not None and value > max(cores, DEFAULT.workers):
        raise argparse.ArgumentTypeError(f"{value} workers are more than the {cores} cores of this machine, "
                                         f"and each ngspice run takes a core")
    return value


def share(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not 0 < value < 1:
        raise argparse.ArgumentTypeError(f"{text} must lie between 0 and 1")
    return value


def main(argv=None):
    # A run started by make stops when make dies, to avoid orphaned ngspice jobs after a kill -9
    if "MAKELEVEL" in os.environ:
        pool.follow_parent()

    args = parser().parse_args(argv)
    if args.scope == "sample":
        args.sample = True
    elif args.scope == "lib" and args.sample:
        print("weighpins: --sample and --scope lib contradict each other", file=sys.stderr)
        return 2
    code, run = 0, None
    try:
        run = flow.Run(args)
        flow.COMMANDS[args.command](args, run)
    except flow.Stop as stop:
        say(f"weighpins {args.command}: {stop}")
        code = stop.code
    except pool.DeadlineMissed as error:
        say(f"weighpins {args.command}: {error}")
        code = 1
    except (pool.BuildBusy, pool.BuildError, SpiceError) as error:
        say(f"weighpins {args.command}: {error}")
        code = 2
    except OSError as error:
        say(f"weighpins {args.command}: {files.reason(error)}")
        code = 2
    except ValueError as error:
        say(f"weighpins {args.command}: {error}")
        code = 2
    except (pool.Interrupted, KeyboardInterrupt) as error:
        # an interrupted run ends on this one line, and its counts replace no earlier counts file
        say(f"weighpins {args.command}: {error if isinstance(error, pool.Interrupted) else pool.Interrupted([])}")
        code = INTERRUPTED
    finally:
        if run is not None:
            if code != INTERRUPTED and not run.finish():
                code = code or 2
            run.pool.close()
    return code


if __name__ == "__main__":
    sys.exit(main())
