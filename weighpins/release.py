# ----------------------------------------------------------------------------
# release.py : verdicts of the release sign-off, as a report
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from .common.files import reason, write_text
from .write.report import commit_of
from .gates import GateError, pending_rows, read_text

VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")


class ReleaseError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reports of signoff
# ----------------------------------------------------------------------------

def read_report(path):
    """The parts of one signoff report.json that the release report shows."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ReleaseError(f"cannot read {path}: {error.strerror or error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReleaseError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ReleaseError(f"{path} holds no object")
    for key, kind in (("name", str), ("verdict", str), ("release", bool), ("checks", dict), ("figures", dict),
                      ("not_run", list), ("inputs", dict)):
        if not isinstance(data.get(key), kind):
            raise ReleaseError(f"{path}: {key} is missing or not a {kind.__name__}")
    if not all(isinstance(name, str) for name in data["not_run"]):
        raise ReleaseError(f"{path}: not_run holds something other than check names")
    if data["verdict"] not in VERDICTS:
        raise ReleaseError(f"{path}: verdict {data['verdict']!r} is not one of {', '.join(VERDICTS)}")
    for name, digest in data["inputs"].items():
        if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]+", digest):
            raise ReleaseError(f"{path}: inputs: the digest of {name} is {digest!r}, not hexadecimal text")

    items = []
    for check, found in data["checks"].items():
        if not isinstance(found, dict) or not isinstance(found.get("items", []), list):
            raise ReleaseError(f"{path}: check {check} cannot be read")
        notes = found.get("notes", [])
        if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
            raise ReleaseError(f"{path}: check {check} has notes {notes!r}, not a list of notes")
        if found.get("status") is None and not found.get("items"):
            raise ReleaseError(f"{path}: check {check} has no status and no items")
        for item in found.get("items", []):
            if not isinstance(item, dict) or "status" not in item:
                raise ReleaseError(f"{path}: an item of check {check} has no status")
            if item["status"] != "pass":
                items.append((check, item.get("name", ""), item["status"], item.get("text", "")))
        if found.get("status") not in ("pass", None) and not found.get("items"):
            items.append((check, "", found["status"], "; ".join(notes)))
    return {"name": data["name"], "verdict": data["verdict"], "release": data["release"],
            "figures": data["figures"], "items": items, "inputs": data["inputs"], "not_run": data["not_run"]}


# ----------------------------------------------------------------------------
# Markdown
# ----------------------------------------------------------------------------

def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def markdown(reports, rows, commit, command):
    lines = ["# Release sign-off", "",
             f"Made by `{command}` at commit {commit}. Each configuration was run with `signoff run --release` on "
             "the complete libraries of `make lib` (`-D scope=lib`). A release needs SIGNOFF PASS on each and an "
             "empty `signoff/pending`.", "",
             "## 1. Verdicts", "",
             "The verdict of each configuration is given below.", "",
             "| configuration | verdict | release run | checks not run |", "|---|---|---|---|"]
    for found in reports:
        lines.append(f"| {found['name']} | SIGNOFF {found['verdict']} | {'yes' if found['release'] else 'no'} | "
                     f"{', '.join(found['not_run']) or 'none'} |")

    lines += ["", "## 2. Figures", "", "The figures of each run are given below.", "",
              "| configuration | figure | value |", "|---|---|---|"]
    for found in reports:
        for name, value in sorted(found["figures"].items()):
            shown = f"{value:.4g}" if isinstance(value, (int, float)) else cell(value)
            lines.append(f"| {found['name']} | {name} | {shown} |")

    lines += ["", "## 3. Items that did not pass", ""]
    failed = [(found["name"], *item) for found in reports for item in found["items"]]
    if failed:
        lines += ["Every item whose status is not pass is listed below.", "",
                  "| configuration | check | item | status | text |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {check} | {cell(item)} | {status} | {cell(text)} |"
                  for name, check, item, status, text in failed]
    else:
        lines.append("Every item of every check passed.")

    lines += ["", "## 4. Pending rows", ""]
    if rows:
        lines += [f"`signoff/pending` holds {len(rows)} rows, so no release is made. They are listed below.", "",
                  "| key | reason |", "|---|---|"]
        lines += [f"| `{key}` | {cell(why)} |" for key, why in rows]
    else:
        lines.append("`signoff/pending` holds no row.")

    lines += ["", "## 5. Libraries judged", "", "The libraries read by each run are listed below with their SHA-256.",
              "", "| configuration | file | sha256 |", "|---|---|---|"]
    for found in reports:
        lines += [f"| {found['name']} | {path} | {digest[:16]} |" for path, digest in sorted(found["inputs"].items())]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weighpins.release",
                                     description="Write the release report, and fail unless a release may be made.")
    parser.add_argument("reports", nargs="+", metavar="REPORT_JSON", help="signoff's report.json of each configuration")
    parser.add_argument("--pending", required=True, help="the pending list")
    parser.add_argument("--out", required=True, help="Markdown report to write")
    parser.add_argument("--command", default="make release", help="command named in the report")
    parser.add_argument("--commit", help="commit and tree state named in the report (default: as they are now)")
    args = parser.parse_args(argv)

    try:
        reports = [read_report(path) for path in args.reports]
        rows = pending_rows(read_text(args.pending), args.pending)
        target = write_text(args.out, markdown(reports, rows, args.commit or commit_of(Path.cwd()), args.command))
    except (ReleaseError, GateError) as error:
        print(f"release: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"release: {reason(error)}", file=sys.stderr)
        return 2
    print(f"release: wrote {target}")

    refused = [f"{found['name']} is SIGNOFF {found['verdict']}" for found in reports if found["verdict"] != "PASS"]
    refused += [f"{found['name']} was not run with --release" for found in reports if not found["release"]]
    if rows:
        refused.append(f"{args.pending} holds {len(rows)} rows")
    if refused:
        print("release: no release, as " + "; ".join(refused), file=sys.stderr)
        return 1
    print("release: every configuration is SIGNOFF PASS and no row is pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
