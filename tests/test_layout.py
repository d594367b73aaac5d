# ----------------------------------------------------------------------------
# test_layout.py : stage order of the package's imports
# ----------------------------------------------------------------------------

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "weighpins"

FOLDERS = ("common", "kit", "cells", "spice", "model", "measure", "write", "bench")
TOP     = ("cli", "flow", "release", "gates", "__main__")
SHARED  = {"measure": ("refine", "table", "timing"), "bench": ("mapping", "timed")}


# ----------------------------------------------------------------------------
# Checker
# ----------------------------------------------------------------------------

def stage_of(name):
    parts = name.split(".")[1:]
    if not parts or (len(parts) == 1 and parts[0] in TOP):
        return len(FOLDERS)
    if parts[0] in FOLDERS:
        return FOLDERS.index(parts[0])
    return None


def stage_name(stage):
    return FOLDERS[stage] if stage < len(FOLDERS) else "the top modules"


def targets(node, name, is_package, modules):
    """(module or None, text) of every name that one import statement takes from the package."""
    package = name.split(".")[0]
    if isinstance(node, ast.Import):
        for alias in node.names:
            if alias.name.split(".")[0] == package:
                yield (alias.name if alias.name in modules else None), alias.name
        return

    source = node.module
    if node.level:
        base = name.split(".") if is_package else name.split(".")[:-1]
        if node.level > len(base):
            for alias in node.names:
                yield None, "." * node.level + (node.module or alias.name)
            return
        source = ".".join(base[:len(base) - node.level + 1] + ([node.module] if node.module else []))
    if source.split(".")[0] != package:
        return

    # a name is a submodule when one exists, else an attribute of the source
    for alias in node.names:
        inner = f"{source}.{alias.name}"
        if inner in modules:
            yield inner, inner
        else:
            yield (source if source in modules else None), source


def statements(body):
    # imports are statements, so the walk need not enter expressions
    for node in body:
        yield node
        for field in ("body", "orelse", "handlers", "finalbody", "cases"):
            yield from statements(getattr(node, field, ()))


def layout_faults(root):
    root = Path(root)
    package = root.name
    modules = {}
    for path in sorted(root.rglob("*.py")):
        parts = (package, *path.relative_to(root).with_suffix("").parts)
        modules[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    if not modules:
        return [f"{root} holds no modules"]

    faults = []
    for name, path in modules.items():
        shown = path.relative_to(root.parent)
        stage = stage_of(name)
        if stage is None:
            faults.append(f"{shown} is in no stage of the layout")
            continue
        try:
            tree = ast.parse(path.read_bytes(), str(shown))
        except (SyntaxError, ValueError) as error:
            faults.append(f"{shown} does not parse: {error}")
            continue

        for node in statements(tree.body):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for target, text in targets(node, name, path.name == "__init__.py", modules):
                if target is None:
                    faults.append(f"{name} imports {text}, which is no module of {package}")
                    continue

                # a target outside the stages is already reported by its own name
                other = stage_of(target)
                if other is None:
                    continue
                folder = stage_name(stage)
                if other > stage:
                    faults.append(f"{name} imports {target}, and {folder} stands above {stage_name(other)}")
                elif other == stage and folder in SHARED and target not in {
                        f"{package}.{folder}.{shared}" for shared in SHARED[folder]}:
                    faults.append(f"{name} imports {target}, which is not shared in {folder}")
    return list(dict.fromkeys(faults))


def package(folder, files):
    root = folder / "weighpins"
    for place, text in {"__init__.py": "", **files}.items():
        path = root / place
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        for parent in path.relative_to(root).parents:
            (root / parent / "__init__.py").touch()
    return root


# ----------------------------------------------------------------------------
# Real tree
# ----------------------------------------------------------------------------

def test_real_tree_imports_run_down_the_stages():
    faults = layout_faults(PACKAGE)
    assert not faults, "\n".join(faults)


# ----------------------------------------------------------------------------
# Stage order
# ----------------------------------------------------------------------------

PLACES = [f"{folder}/part.py" for folder in FOLDERS] + ["cli.py"]


def dotted(place):
    return "weighpins." + place.removesuffix(".py").replace("/", ".")


def stage_of_place(place):
    return place.split("/")[0] if "/" in place else "the top modules"


@pytest.mark.parametrize("upper, lower", list(zip(PLACES, PLACES[1:])))
def test_adjacent_stages_in_both_orders(tmp_path, upper, lower):
    down = package(tmp_path / "down", {upper: "", lower: f"import {dotted(upper)}\n"})
    up = package(tmp_path / "up", {upper: f"import {dotted(lower)}\n", lower: ""})

    assert layout_faults(down) == []
    assert layout_faults(up) == [
        f"{dotted(upper)} imports {dotted(lower)}, and {stage_of_place(upper)} stands above {stage_of_place(lower)}"]


# ----------------------------------------------------------------------------
# Import forms and shared modules
# ----------------------------------------------------------------------------

TREE = {"measure/table.py": "", "measure/pincap/sources.py": "", "bench/paths.py": "", "bench/mapping.py": "",
        "bench/timed.py": "", "cli.py": "", "flow.py": ""}

ARCS    = "weighpins.cells.arcs imports"
PARTS   = "weighpins.measure.parts imports"
FO4     = "weighpins.bench.fo4 imports"
UPWARD  = f"{ARCS} weighpins.measure.table, and cells stands above measure"
PINCAP  = f"{PARTS} weighpins.measure.pincap, which is not shared in measure"

FORMS = [
    ("cells/arcs.py",    "import weighpins.measure.table",            UPWARD),
    ("cells/arcs.py",    "from weighpins.measure import table",       UPWARD),
    ("cells/arcs.py",    "from weighpins.measure.table import Table", UPWARD),
    ("cells/arcs.py",    "from ..measure import table",               UPWARD),
    ("cells/arcs.py",    "from ..measure.table import Table",         UPWARD),
    ("cells/arcs.py",    "def run():\n    from ..measure import table", UPWARD),
    ("cells/arcs.py",    "try:\n    pass\nexcept OSError:\n    from ..measure import table", UPWARD),
    ("cells/arcs.py",    "class Arc:\n    def run(self):\n        with open(0):\n            if 0:\n                pass\n"
                         "            else:\n                from ..measure import table", UPWARD),
    ("cells/arcs.py",    "from weighpins import measure",   f"{ARCS} weighpins.measure, and cells stands above measure"),
    ("cells/arcs.py",    "from .. import measure",          f"{ARCS} weighpins.measure, and cells stands above measure"),
    ("cells/arcs.py",    "from .. import cli",              f"{ARCS} weighpins.cli, and cells stands above the top modules"),
    ("cells/arcs.py",    "from .. import flow",             f"{ARCS} weighpins.flow, and cells stands above the top modules"),
    ("bench/fo4.py",     "from ..flow import Run",          f"{FO4} weighpins.flow, and bench stands above the top modules"),
    ("cli.py",           "from . import flow",                        None),
    ("flow.py",          "from .bench import paths",                  None),
    ("cells/arcs.py",    "from .. import VERSION",          f"{ARCS} weighpins, and cells stands above the top modules"),
    ("cells/arcs.py",    "import numpy",                              None),
    ("measure/parts.py", "from . import table",                       None),
    ("measure/parts.py", "from .table import Table",                  None),
    ("measure/parts.py", "from . import pincap",                      PINCAP),
    ("measure/parts.py", "from .pincap import source_name, supply_lines", PINCAP),
    ("measure/parts.py", "from ..measure import pincap",              PINCAP),
    ("measure/parts.py", "from .pincap.sources import supply_lines",
     f"{PARTS} weighpins.measure.pincap.sources, which is not shared in measure"),
    ("measure/table.py", "from . import pincap",
     "weighpins.measure.table imports weighpins.measure.pincap, which is not shared in measure"),
    ("bench/fo4.py",     "from . import mapping",                     None),
    ("bench/fo4.py",     "from .timed import Stamp",                  None),
    ("bench/fo4.py",     "from .paths import say",  f"{FO4} weighpins.bench.paths, which is not shared in bench"),
    ("measure/parts.py", "from .missing import x",  f"{PARTS} weighpins.measure.missing, which is no module of weighpins"),
    ("measure/parts.py", "import weighpins.missing", f"{PARTS} weighpins.missing, which is no module of weighpins"),
    ("measure/parts.py", "from ... import x",       f"{PARTS} ...x, which is no module of weighpins"),
]


@pytest.mark.parametrize("place, line, fault", FORMS)
def test_import_forms_resolve(tmp_path, place, line, fault):
    root = package(tmp_path, {**TREE, place: line + "\n"})
    assert layout_faults(root) == ([fault] if fault else [])


# ----------------------------------------------------------------------------
# Garbled trees
# ----------------------------------------------------------------------------

def test_module_that_does_not_parse_fails_and_the_rest_is_checked(tmp_path):
    root = package(tmp_path, {"cells/arcs.py": "def broken(:\n", "kit/pdk.py": "from ..cells import arcs\n"})
    faults = layout_faults(root)

    assert len(faults) == 2
    assert faults[0].startswith("weighpins/cells/arcs.py does not parse: ")
    assert faults[1] == "weighpins.kit.pdk imports weighpins.cells.arcs, and kit stands above cells"


@pytest.mark.parametrize("place, shown", [
    ("tool.py",       ["weighpins/tool.py"]),
    ("extra/tool.py", ["weighpins/extra/__init__.py", "weighpins/extra/tool.py"]),
])
def test_module_outside_the_stages_fails(tmp_path, place, shown):
    root = package(tmp_path, {place: "from .common import files\n", "common/files.py": ""})
    assert layout_faults(root) == [f"{path} is in no stage of the layout" for path in shown]


def test_missing_package_fails(tmp_path):
    root = tmp_path / "weighpins"
    assert layout_faults(root) == [f"{root} holds no modules"]
