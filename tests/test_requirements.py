# ----------------------------------------------------------------------------
# test_requirements.py : every package imported is declared
# ----------------------------------------------------------------------------

import ast
import re
import sys
import tomllib
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the project's own modules, and the tests' helpers that import each other by name
OWN = {"weighpins", "conftest", "decks", "make_cases"}


def normal(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def declared(pyproject):
    """Distribution names of the dependencies and the test extra."""
    project = tomllib.loads(pyproject.read_text())["project"]
    wanted = project.get("dependencies", []) + project.get("optional-dependencies", {}).get("test", [])
    return {normal(re.match(r"[A-Za-z0-9._-]+", line)[0]) for line in wanted}


def imported(source, where):
    """Top-level modules that SOURCE imports, and those of any string in it that is Python code with an
    import, such as the text given to python -c."""
    try:
        tree = ast.parse(source)
    except SyntaxError as error:
        raise AssertionError(f"{where} does not parse: {error}") from None
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[0] for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            found.add(node.module.split(".")[0])
        elif isinstance(node, ast.Constant) and isinstance(node.value, str) and re.search(r"\bimport\b", node.value):
            try:
                found |= imported(node.value, where)
            except AssertionError:
                pass
    return found


def undeclared(files, pyproject):
    """{module: files} of every third-party module imported by FILES whose distribution is not declared."""
    distributions = metadata.packages_distributions()
    wanted = declared(pyproject)
    missing = {}
    for path in files:
        for module in imported(Path(path).read_text(), path):
            if module in sys.stdlib_module_names or module in OWN:
                continue
            names = {normal(name) for name in distributions.get(module, [module])}
            if not names & wanted:
                missing.setdefault(module, []).append(Path(path).name)
    return missing


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_package_and_tests_import_only_what_is_declared():
    files = sorted(ROOT.glob("weighpins/**/*.py")) + sorted(ROOT.glob("tests/**/*.py"))
    assert files
    assert undeclared(files, ROOT / "pyproject.toml") == {}


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_module_of_python_c_counts(tmp_path):
    pyproject = write(tmp_path, "pyproject.toml", '[project]\nname = "x"\ndependencies = ["numpy"]\n'
                                                  '[project.optional-dependencies]\ntest = ["pytest"]\n')
    source = write(tmp_path, "case.py", 'import subprocess\nsubprocess.run(["python", "-c", "import setuptools"])\n')
    assert undeclared([source], pyproject) == {"setuptools": ["case.py"]}


def test_distribution_named_apart_from_its_module(tmp_path):
    # liberty-parser is imported as liberty
    pyproject = write(tmp_path, "pyproject.toml", '[project]\nname = "x"\ndependencies = ["liberty-parser>=0.0.1"]\n')
    source = write(tmp_path, "case.py", "from liberty.parser import parse_liberty\nimport json\n")
    assert undeclared([source], pyproject) == {}
    assert undeclared([source], write(tmp_path, "bare.toml", '[project]\nname = "x"\n')) == {"liberty": ["case.py"]}


def test_source_that_does_not_parse_fails(tmp_path):
    source = write(tmp_path, "broken.py", "def broken(:\n")
    with pytest.raises(AssertionError, match="broken.py does not parse"):
        undeclared([source], write(tmp_path, "pyproject.toml", '[project]\nname = "x"\n'))
