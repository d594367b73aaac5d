# ----------------------------------------------------------------------------
# test_portable_decks.py : deck text equal from two copies of the tree
# ----------------------------------------------------------------------------

import difflib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
RENDERER = Path(__file__).resolve().parent / "render_decks.py"
TIMEOUT  = 300                      # s, for one copy
COPIED   = ("cells", "liberty/tt_025C_1v80/own_cells.lib", "tests/cases/paths/tiny.v")
KINDS    = {"pincap", "pincap ac", "timing", "devices", "parts", "parts playback", "fo4", "paths"}


def copy_tree(target):
    shutil.copytree(ROOT / "weighpins", target / "weighpins", ignore=shutil.ignore_patterns("__pycache__"))
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, target / name)
        else:
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


def started(root):
    # the renderer builds the deck text alone and starts no ngspice
    environment = {**os.environ, "PYTHONPATH": str(root)}
    return subprocess.Popen([sys.executable, str(RENDERER), str(root)], cwd=root, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def rendered(process, root):
    try:
        out, err = process.communicate(timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise AssertionError(f"rendering the decks of {root} took longer than {TIMEOUT} s") from None
    assert process.returncode == 0, f"rendering the decks of {root} failed: {err.strip()[-2000:]}"
    return json.loads(out)


def first_difference(one, other):
    lines = list(difflib.unified_diff(one.splitlines(), other.splitlines(), lineterm="", n=0))
    return "\n".join(lines[2:8])


def test_decks_equal_from_two_copies(tmp_path):
    roots = [copy_tree(tmp_path / "first" / "weigh-pins"), copy_tree(tmp_path / "second" / "clone")]
    processes = [started(root) for root in roots]
    first, second = (rendered(process, root) for process, root in zip(processes, roots))

    assert {name.split("/")[0] for name in first} == KINDS
    assert sorted(first) == sorted(second)
    problems = []
    for name in sorted(first):
        for root, text in zip(roots, (first[name], second[name])):
            for folder in (root, ROOT):
                if str(folder) in text:
                    line = next(line for line in text.splitlines() if str(folder) in line)
                    problems.append(f"{name} deck of {root} names {folder}: {line}")
        if first[name] != second[name]:
            problems.append(f"{name} deck differs between the copies:\n{first_difference(first[name], second[name])}")
    assert not problems, "\n".join(problems)
