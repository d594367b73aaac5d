# ----------------------------------------------------------------------------
# options.py : options shared by the command line and benches
# ----------------------------------------------------------------------------

import sys


def say(text):
    # One write a line, because the pool's threads say their progress side by side and print() writes the
    # newline apart from the text
    sys.stderr.write(f"{text}\n")
    sys.stderr.flush()


def add_run_options(parser, cells):
    """--build, --cache and --cells on PARSER, with CELLS the default folder of the own cells' netlists. The
    folder is passed in because the own cells belong to a later stage than this one."""
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--cache",
                        help="result cache, which runs of other build folders may share (default BUILD/cache)")
    parser.add_argument("--cells", default=str(cells), help="folder of the own cells' netlists (default cells/)")
