# ----------------------------------------------------------------------------
# budget.py : counts of a run against the sample's budget
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^counts: (\d+) decks, (\d+) ngspice starts, (\d+) cached, (\d+) failed, (\d+) transient points "
                  r"and (\d+) AC points simulated, (\d+) worker-s, (\d+) s wall$")
FIELDS = ("decks", "starts", "cached", "failed", "transients", "ac_points", "worker_seconds", "wall")


class BudgetError(ValueError):
    pass


def read_counts(text, source):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise BudgetError(f"{source}: one counts line expected, found {len(lines)}")
    match = LINE.match(lines[0].strip())
    if not match:
        raise BudgetError(f"{source}: cannot read the counts line {lines[0].strip()!r}")
    return dict(zip(FIELDS, (int(value) for value in match.groups())))


def over(counts, starts=None, transients=None, minutes=None):
    """Each count of the run that passes its limit, as text."""
    found = []
    if starts is not None and counts["starts"] > starts:
        found.append(f"{counts['starts']} ngspice starts, above {starts}")
    if transients is not None and counts["transients"] > transients:
        found.append(f"{counts['transients']} transient points, above {transients}")
    if minutes is not None and counts["wall"] > 60 * minutes:
        found.append(f"{counts['wall']} s wall, above {minutes} minutes")
    if counts["failed"]:
        found.append(f"{counts['failed']} failed decks")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weighpins.common.budget",
                                     description="Fail when a run's counts pass the sample's budget.")
    parser.add_argument("counts", help="counts file that a run wrote")
    parser.add_argument("--starts", type=int, help="most ngspice starts")
    parser.add_argument("--transients", type=int, help="most transient points")
    parser.add_argument("--minutes", type=float, help="most wall minutes")
    args = parser.parse_args(argv)
    try:
        counts = read_counts(Path(args.counts).read_text(), args.counts)
    except (OSError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    found = over(counts, args.starts, args.transients, args.minutes)
    for text in found:
        print(f"budget: {args.counts}: {text}", file=sys.stderr)
    if found:
        return 1
    print(f"budget: {args.counts} within its budget ({counts['starts']} starts, {counts['transients']} transients, "
          f"{counts['wall']} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
