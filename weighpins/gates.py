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


def gate_keys(config_path):
    """NAME:spec:ROW of every binding [[spec]] row, with the included files, and NAME:CHECK of the gate checks."""
    path = Path(config_path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise GateError(f"cannot read {path}: {error}") from None
    name = config.get("name", path.stem)
    rows = list(config.get("spec", []))
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        try:
            rows += tomllib.loads(Path(other).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise GateError(f"{path}: cannot read the included {other}: {error}") from None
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weighpins.gates",
                                     description="Fail when an accuracy gate stands on the pending list.")
    parser.add_argument("pending")
    parser.add_argument("configs", nargs="+")
    args = parser.parse_args(argv)
    try:
        text = Path(args.pending).read_text()
        keys = [key for config in args.configs for key in gate_keys(config)]
        found = standing(pending_rows(text, args.pending), keys)
    except (OSError, GateError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 2
    for key, reason, gate in found:
        print(f"gates: the accuracy gate {gate} stands on the pending list as {key} ({reason})", file=sys.stderr)
    if found:
        return 1
    print(f"gates: none of {len(keys)} accuracy gates stands on {args.pending}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
