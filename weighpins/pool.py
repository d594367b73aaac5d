# ----------------------------------------------------------------------------
# pool.py : ngspice workers and the result cache
# ----------------------------------------------------------------------------

import hashlib
import os
import queue
import re
import shutil
import subprocess
import sys
import tempfile
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spice

HANG_SECONDS = 20 * 60
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice often goes on after these, so they are read from its output
FAILURE = re.compile(r"(?im)^(?:stderr\s+)?(?:error\b.*|.*\berror:.*|.*(?:timestep too small|no convergence|"
                     r"simulation\(s\) aborted|singular matrix|measure.*failed|failed to converge|gmin stepping failed).*)$")


class JobFailed(RuntimeError):
    pass


@dataclass
class Job:
    label: str                      # cell, method and part, for messages
    deck: str
    outputs: list                   # raw files the deck writes
    transients: int = 0

    def key(self):
        digest = hashlib.sha256()
        for part in (self.deck, SPICEINIT, spice.ngspice_version()):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()


@dataclass
class Result:
    job: Job
    vectors: dict                   # raw file -> {vector: array}
    log: str
    cached: bool


@dataclass
class Failure:
    job: Job
    reason: str


@dataclass
class Counts:
    decks: int = 0
    starts: int = 0
    cached: int = 0
    failed: int = 0
    transients: int = 0
    ac_points: int = 0
    messages: list = field(default_factory=list)

    def line(self):
        return (f"counts: {self.decks} decks, {self.starts} ngspice starts, {self.cached} cached, "
                f"{self.failed} failed, {self.transients} transient points and {self.ac_points} AC points simulated")


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.npz"

    def load(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            with np.load(path, allow_pickle=False) as stored:
                log = str(stored["__log__"])
                vectors = {}
                for name in stored.files:
                    if name == "__log__":
                        continue
                    raw, vector = name.split("|", 1)
                    vectors.setdefault(raw, {})[vector] = stored[name]
            return vectors, log
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, EOFError, zlib.error) as error:
            path.unlink(missing_ok=True)
            raise CacheDamaged(f"cache entry {path.name} could not be read ({error}); discarded, and run again") from None

    def store(self, key, vectors, log):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        arrays = {f"{raw}|{name}": values for raw, found in vectors.items() for name, values in found.items()}
        arrays["__log__"] = np.array(log)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        try:
            with os.fdopen(handle, "wb") as stream:
                np.savez_compressed(stream, **arrays)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise


class CacheDamaged(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

class Pool:
    def __init__(self, build, workers=2, say=None):
        if workers < 1:
            raise ValueError(f"--workers must be at least 1, not {workers}")
        self.build = Path(build)
        self.workers = workers
        self.cache = Cache(self.build / "cache")
        self.counts = Counts()
        self.say = say or (lambda text: print(text, file=sys.stderr, flush=True))
        self.done = 0

    def run(self, jobs):
        """A Result or a Failure for each job, in order."""
        free = queue.Queue()
        for number in range(self.workers):
            free.put(number)
        total = len(jobs)
        self.done = 0

        def one(job):
            worker = free.get()
            try:
                outcome = self._one(job, worker)
            finally:
                free.put(worker)
            self.done += 1
            state = "cached" if isinstance(outcome, Result) and outcome.cached else (
                "FAILED" if isinstance(outcome, Failure) else "simulated")
            self.say(f"[{self.done}/{total}] {job.label}: {state}")
            if isinstance(outcome, Failure):
                self.say(f"  {outcome.reason}")
            return outcome

        # longest decks first, so that a long one does not start last
        order = sorted(range(total), key=lambda at: -len(jobs[at].deck))
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            done = dict(zip(order, executor.map(one, [jobs[at] for at in order])))
        return [done[at] for at in range(total)]

    def _one(self, job, worker):
        self.counts.decks += 1
        key = job.key()
        try:
            stored = self.cache.load(key)
        except CacheDamaged as error:
            self.say(f"  {job.label}: {error}")
            self.counts.messages.append(str(error))
            stored = None
        if stored is not None:
            self.counts.cached += 1
            return Result(job, stored[0], stored[1], True)
        self.counts.starts += 1
        try:
            vectors, log = simulate(job, self.build / "runs" / f"worker-{worker}")
        except JobFailed as error:
            self.counts.failed += 1
            return Failure(job, f"{job.label} (deck {key[:12]}): {error}")
        self.counts.transients += log.count("WP_TRAN ")
        self.counts.ac_points += log.count("WP_AC ")
        self.cache.store(key, vectors, log)
        return Result(job, vectors, log, False)


def simulate(job, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(job.deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=HANG_SECONDS, env=environment, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise JobFailed(f"ngspice had not ended after {HANG_SECONDS // 60} minutes and was killed") from None
    except FileNotFoundError:
        raise JobFailed("ngspice is not on PATH") from None
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    if run.returncode != 0:
        raise JobFailed(f"ngspice exited with {run.returncode}: {last_lines(log)}")
    if problem := FAILURE.search(log):
        raise JobFailed(f"ngspice said: {problem[0].strip()}")
    if "WP_DONE" not in log:
        raise JobFailed(f"the deck did not reach its end: {last_lines(log)}")
    vectors = {}
    for name in job.outputs:
        try:
            vectors[name] = spice.read_raw(folder / name)
        except spice.SpiceError as error:
            raise JobFailed(str(error)) from None
    return vectors, log


def last_lines(text, count=3):
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"
