# ----------------------------------------------------------------------------
# gates.py : accuracy gates that must never stand on the pending list
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from pathlib import Path

# signoff checks that are accuracy gates in themselves: kit median, unseen points
GATE_CHECKS = ("reference", "arcs")


class GateError(ValueError):
    pass


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_rows(text, source="signoff/pending"):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or len(words[1].split()) < 3:
            raise GateError(f"{source}:{number}: {words[0]} needs its reason, in three words or more")
        rows.append((words[0], words[1].strip()))
    return rows


def read_text(path):
    try:
        return Path(path).read_text()
    except UnicodeDecodeError:
        raise GateError(f"{path} is not text") from None
    except OSError as error:
        raise GateError(f"cannot read {path}: {error.strerror or error}") from None


def tables(config, key, source):
    """The array of tables under key, which may be absent."""
    found = config.get(key, [])
    if not isinstance(found, list):
        raise GateError(f"{source}: {key} = {found!r} is not an array of [[{key}]] tables")
    for row in found:
        if not isinstance(row, dict):
            raise GateError(f"{source}: {key} holds {row!r}, not a [[{key}]] table")
    return found


def spec_rows(config, source):
    rows = tables(config, "spec", source)
    for number, row in enumerate(rows, 1):
        if not isinstance(row.get("name"), str) or not row["name"]:
            raise GateError(f"{source}: [[spec]] row {number} has no name")
        if not isinstance(row.get("stretch", False), bool):
            raise GateError(f"{source}: [[spec]] row {row['name']} has stretch = {row['stretch']!r}, not true or false")
    return rows


def gate_keys(config_path):
    """NAME:spec:ROW of every binding [[spec]] row, with the included files, and NAME:CHECK of the gate checks."""
    path = Path(config_path)
    try:
        config = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise GateError(f"cannot read {path}: {error}") from None
    name = config.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise GateError(f"{path}: name = {name!r} is not text")
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(other, str) for other in included):
        raise GateError(f"{path}: include = {config['include']!r} is not a file or a list of files")
    rows = list(spec_rows(config, path))
    corners = list(tables(config, "corner", path))

    # included limits
    for other in included:
        try:
            limits = tomllib.loads(Path(other).read_text())
        except UnicodeDecodeError:
            raise GateError(f"{path}: the included {other} is not text") from None
        except OSError as error:
            raise GateError(f"{path}: cannot read the included {other}: {error.strerror or error}") from None
        except tomllib.TOMLDecodeError as error:
            raise GateError(f"{path}: cannot read the included {other}: {error}") from None
        rows += spec_rows(limits, other)
        corners += tables(limits, "corner", other)

    # A configuration lacking any of these would hold no spec gate, and so pass whatever is pending.
    missing = ", ".join(f"no {part}" for part, found in (("include", included), ("[[spec]] row", rows),
                                                         ("[[corner]]", corners)) if not found)
    if missing:
        raise GateError(f"{path} has " + " and ".join(missing.rsplit(", ", 1)))

    keys = [f"{name}:spec:{row['name']}" for row in rows if not row.get("stretch")]
    return keys + [f"{name}:{check}:" for check in GATE_CHECKS]


def standing(rows, keys):
    """The pending rows under which an accuracy gate stands."""
    found = []
    for key, reason in rows:
        parts = (key.split(":", 2) + ["", ""])[:3]
        for gate in keys:
            name, check, item = gate.split(":", 2)
            if not matches(parts[0], name) or parts[1] not in (check, "*"):
                continue
            if check == "spec" and parts[2] and not matches(parts[2], item):
                continue
            found.append((key, reason, gate.rstrip(":")))
            break
    return found


# ----------------------------------------------------------------------------
# Arcs left out
# ----------------------------------------------------------------------------

MISS = "miss:arc/"


def miss_key(cell, arc):
    return f"{MISS}{cell}/{arc}"


def unlisted_misses(rows, tables):
    """(unlisted, stale): arcs whose table missed and that have no miss row, and miss rows of arcs that every
    tables file holds as written. An arc that no tables file holds is not judged, as that run did not cover it."""
    listed = {key for key, _ in rows if key.startswith(MISS)}
    written, missed = set(), set()
    for table in tables:
        for row in table:
            (written if row["written"] else missed).add(miss_key(row["cell"], row["arc"]))
    unlisted = sorted(missed - listed)
    stale = sorted(key for key in listed if key in written and key not in missed)
    return unlisted, stale


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weighpins.gates",
                                     description="Fail when an accuracy gate stands on the pending list, or when "
                                                 "an arc left out of a library does not.")
    parser.add_argument("pending")
    parser.add_argument("configs", nargs="+")
    parser.add_argument("--tables", nargs="+", default=[], metavar="CSV",
                        help="tables files of runs, whose arcs left out must each stand on the pending list")
    args = parser.parse_args(argv)
    from .write.kit_timing import KitTimingError, read_tables
    try:
        text = read_text(args.pending)
        rows = pending_rows(text, args.pending)
        keys = [key for config in args.configs for key in gate_keys(config)]
        found = standing(rows, keys)
        unlisted, stale = unlisted_misses(rows, [read_tables(path) for path in args.tables])
    except (OSError, GateError, KitTimingError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 2
    for key, reason, gate in found:
        print(f"gates: the accuracy gate {gate} stands on the pending list as {key} ({reason})", file=sys.stderr)
    for key in unlisted:
        print(f"gates: {key} was left out of the library, as its table missed, and has no row on {args.pending}",
              file=sys.stderr)
    for key in stale:
        print(f"gates: {key} stands on {args.pending} but its tables were written", file=sys.stderr)
    if found or unlisted or stale:
        return 1
    print(f"gates: none of {len(keys)} accuracy gates stands on {args.pending}, and every arc left out is listed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
