# ----------------------------------------------------------------------------
# ngspice.py : deck templates, log markers, model digests and raw files
# ----------------------------------------------------------------------------

import hashlib
import os
import re
import subprocess
from functools import lru_cache
from pathlib import Path

import numpy as np

DECKS = Path(__file__).parent / "decks"


class SpiceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------

RULE = "* " + "-" * 76
_FIELD = re.compile(r"\{\{\s*(\w+)\s*\}\}")


def render(name, **values):
    """Fill a template of weighpins/spice/decks. Every field must be given, and every value used."""
    text = (DECKS / name).read_text()
    if text.startswith(RULE):
        # a fragment's banner stays in the template, not in every copy of it
        text = text.split("\n", 3)[3]
    wanted = set(_FIELD.findall(text))
    if missing := sorted(wanted - set(values)):
        raise SpiceError(f"template {name}: no value for {', '.join(missing)}")
    if extra := sorted(set(values) - wanted):
        raise SpiceError(f"template {name}: no field {', '.join(extra)}")
    return _FIELD.sub(lambda match: str(values[match[1]]), text)


def number(value):
    return f"{value:.9g}"


def pwl(points):
    return "[ " + " ".join(f"{number(time)} {number(level)}" for time, level in points) + " ]"


# ----------------------------------------------------------------------------
# Log markers
# ----------------------------------------------------------------------------

def markers(log, name):
    """(tag, words) of every log line that starts with the marker NAME, in the order written. The deck's own
    echo lines carry the markers, so a line that only contains the name elsewhere is not one."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == name:
            found.append((words[1], words[2:]))
    return found


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

_INCLUDE = re.compile(r"""^[ \t]*\.(include|inc|lib)[ \t]+["']?([^"'\s]+)["']?[ \t]*(\S*)""", re.I | re.M)
NESTING  = 20                   # files, the deepest chain of .include and .lib lines followed


def _section(text, name):
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text)
    if not match:
        return None
    return match[1]


def library_folder(path):
    """The folder from which ngspice reads the includes of the library that a deck's .lib line names."""
    return Path(os.path.realpath(path)).parent


def include_target(folder, match):
    """(path, section, folder) of an _INCLUDE match in a file read from FOLDER: the path that ngspice opens, the
    section that it reads (None for the whole file) and the folder of that file's own includes."""
    # ngspice joins a relative name to the folder as written and leaves links to the system. An .include reads
    # its own includes beside the path so opened, and a .lib inside a file reads them from the folder of the
    # file that names it. Only the deck's own .lib line goes to the real path (library_folder).
    kind, name, section = match[1].lower(), match[2], match[3]
    path = Path(name) if Path(name).is_absolute() else Path(folder) / name
    if kind == "lib" and section:
        return path, section, Path(folder)
    return path, None, path.parent


def opened_files(path, section=None):
    """(path, section) of every file that ngspice opens through a deck's .lib line of PATH and SECTION, followed
    recursively through .lib and .include as ngspice follows them."""
    found = []
    _follow(Path(path), section, library_folder(path), found, set(), None)
    return found


def _follow(path, section, folder, found, seen, parent, depth=0):
    # A file is followed once for each real folder that its includes are read from
    key = (os.path.realpath(path), section, os.path.realpath(folder))
    if key in seen:
        return
    if depth > NESTING:
        raise SpiceError(f"{path}: includes nest deeper than {NESTING} files")
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        named = f", named in {parent}" if parent else ""
        raise SpiceError(f"model file {path} is missing{named}") from None
    except OSError as error:
        raise SpiceError(f"model file {path} cannot be read: {error.strerror or error}") from None
    seen.add(key)
    found.append((path, section))
    if section:
        text = _section(text, section)
        if text is None:
            raise SpiceError(f"{path} has no section {section}")
    for match in _INCLUDE.finditer(text):
        _follow(*include_target(folder, match), found, seen, path, depth + 1)


@lru_cache(maxsize=None)
def models_digest(path, section):
    digest = hashlib.sha256()
    for file, part in opened_files(path, section):
        # the real path names the file, so two spellings of one path give one key
        digest.update(f"{os.path.realpath(file)} {part or ''}\n".encode())
        digest.update(hashlib.sha256(file.read_bytes()).digest())
    return digest.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        run = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", run.stdout)
    if run.returncode != 0 or not match:
        raise SpiceError(f"ngspice --version printed no version: {run.stdout.strip()[:200]}")
    return match[0]


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def read_raw(path):
    """{vector name: array} of one plot of an ngspice binary raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError:
        raise SpiceError(f"raw file {path.name} was not written") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"raw file {path.name} is not a binary raw file")
    head = data[:marker].decode("latin-1").splitlines()
    count = points = None
    names = []
    complex_data = False
    try:
        for at, line in enumerate(head):
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Flags:"):
                complex_data = "complex" in line
            elif line.startswith("Variables:"):
                names = [row.split()[1].lower() for row in head[at + 1:at + 1 + (count or 0)]]
    except (ValueError, IndexError):
        raise SpiceError(f"raw file {path.name} has a garbled header") from None
    if not count or points is None or len(names) != count:
        raise SpiceError(f"raw file {path.name} has a garbled header")
    width = 16 if complex_data else 8
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < width * count * points:
        raise SpiceError(f"raw file {path.name} is cut short ({len(body)} of {width * count * points} bytes)")
    values = np.frombuffer(body[:width * count * points], dtype="<c16" if complex_data else "<f8")
    values = values.reshape(points, count)
    return {name: values[:, at].copy() for at, name in enumerate(names)}
