# ----------------------------------------------------------------------------
# files.py : output files replaced whole
# ----------------------------------------------------------------------------

import os
from contextlib import contextmanager
from pathlib import Path


@contextmanager
def replacing(path, mode):
    """A stream on a temporary file beside path, renamed over path once it is whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # The process id keeps two runs from sharing a temporary name. A stale one of a
    # killed run is overwritten, so the name is opened without exclusive creation.
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        with open(temporary, mode) as stream:
            yield stream
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException as error:
        temporary.unlink(missing_ok=True)
        # A failed write or fsync names no file, and a failed rename names the temporary file, which is gone
        # by now, so the output's own name is given
        if isinstance(error, OSError) and error.filename in (None, str(temporary)):
            error.filename, error.filename2 = str(path), None
        raise


def write_text(path, text):
    with replacing(path, "w") as stream:
        stream.write(text)
    return Path(path)


def save_figure(figure, path, **options):
    path = Path(path)
    with replacing(path, "wb") as stream:
        figure.savefig(stream, format=path.suffix.lstrip(".") or "png", **options)
    return path


def reason(error):
    """PATH: cause of an OSError, on one line."""
    cause = error.strerror or str(error)
    if error.filename is None:
        return cause
    if error.filename2 is not None:
        return f"{error.filename} -> {error.filename2}: {cause}"
    return f"{error.filename}: {cause}"
