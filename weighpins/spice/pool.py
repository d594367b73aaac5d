# ----------------------------------------------------------------------------
# pool.py : ngspice workers and the result cache
# ----------------------------------------------------------------------------

import ctypes
import errno
import fcntl
import hashlib
import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ngspice as spice

SECONDS_PER_TRANSIENT = 3
SECONDS_PER_AC_POINT  = 0.5
BASE_SECONDS          = 60
PROGRESS_AFTER        = 60
PROGRESS_EVERY        = 30      # seconds between progress lines of one deck
LOCK_NAME             = "weighpins.lock"
PR_SET_PDEATHSIG      = 1

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# setpriv kills ngspice when the thread that started it dies. stdbuf keeps the
# output line-buffered, because ngspice holds a piped stdout until it exits.
COMMAND = ["setpriv", "--pdeathsig", "KILL", "stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"]

# ngspice often goes on after these, so they are read from its output
FAILURE = re.compile(r"(?im)^(?:stderr\s+)?(?:error\b.*|.*\berror:.*|.*(?:timestep too small|no convergence|"
                     r"simulation\(s\) aborted|singular matrix|measure.*failed|failed to converge|gmin stepping failed|"
                     r"undefined parameter).*)$")
ANY_ERROR = re.compile(r"(?im)^.*error.*$")


class JobFailed(RuntimeError):
    pass


class CacheDamaged(RuntimeError):
    pass


class BuildError(RuntimeError):
    pass


class BuildBusy(RuntimeError):
    pass


class DeadlineMissed(RuntimeError):
    pass


class DeadlineReached(Exception):
    pass


class Interrupted(Exception):
    """Ctrl-C during a round, with the labels of the decks whose ngspice runs were ended."""

    def __init__(self, running):
        self.running = list(running)
        count = len(self.running)
        if count:
            text = (f"interrupted while {count} ngspice run{'s were' if count > 1 else ' was'} going "
                    f"({', '.join(self.running)})")
        else:
            text = "interrupted while no ngspice run was going"
        super().__init__(text)


class RunInterrupted(Exception):
    pass


def build_error(path, error):
    return BuildError(f"{path}: {error.strerror or error}")


def make_folder(path):
    try:
        path.mkdir(parents=True, exist_ok=True)
    except FileExistsError:
        raise BuildError(f"{path}: {os.strerror(errno.ENOTDIR)}") from None
    except OSError as error:
        raise build_error(error.filename or path, error) from None


@dataclass
class Job:
    label: str                      # cell, method and part, for messages
    deck: str
    outputs: list                   # raw files the deck writes
    transients: int = 0
    ac_points: int = 0
    states: int = 0                 # pin and side-state runs, for progress lines
    models: object = None           # models.ModelLibrary that the deck reads, written and checked by the pool
    seconds_per_transient: float = SECONDS_PER_TRANSIENT

    def key(self):
        digest = hashlib.sha256()
        for part in (self.deck, SPICEINIT, spice.ngspice_version()):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    def ceiling(self):
        return self.seconds_per_transient * self.transients + SECONDS_PER_AC_POINT * self.ac_points + BASE_SECONDS


@dataclass
class Result:
    job: Job
    vectors: dict                   # raw file -> {vector: array}
    log: str
    cached: bool

    def tagged(self, text):
        """TEXT with the deck's key, so that a failed measurement can be found in the cache."""
        return f"{text} (deck {self.job.key()[:12]})"


@dataclass
class Failure:
    job: Job
    reason: str


def finished(owners, results, outcome_of):
    """(owner, outcome, result) of every deck whose owner has not failed yet, in order. A deck that failed
    gives its reason to its owner's outcome, which is then passed over."""
    for owner, result in zip(owners, results, strict=True):
        outcome = outcome_of(owner)
        if outcome.failure:
            continue
        if isinstance(result, Failure):
            outcome.failure = result.reason
            continue
        yield owner, outcome, result


@dataclass
class Counts:
    decks: int = 0
    starts: int = 0
    cached: int = 0
    failed: int = 0
    transients: int = 0
    ac_points: int = 0
    seconds: float = 0.0            # wall time of the ngspice runs, summed over the workers
    messages: list = field(default_factory=list)

    def line(self):
        return (f"counts: {self.decks} decks, {self.starts} ngspice starts, {self.cached} cached, "
                f"{self.failed} failed, {self.transients} transient points and {self.ac_points} AC points simulated, "
                f"{self.seconds:.0f} worker-s")


class Runs:
    """The ngspice processes of a round, so that an interrupt can end them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = {}         # process -> job label
        self.ended = set()          # processes ended by stop()
        self.stopped = threading.Event()

    def add(self, process, label):
        with self.lock:
            self.processes[process] = label
            if self.stopped.is_set():
                self.end(process)

    def remove(self, process):
        with self.lock:
            self.processes.pop(process, None)

    def end(self, process):
        self.ended.add(process)
        if process.poll() is None:
            process.kill()

    def stop(self):
        """Labels of the runs that were going, each of which is killed."""
        with self.lock:
            self.stopped.set()
            for process in self.processes:
                self.end(process)
            return list(self.processes.values())

    def was_ended(self, process):
        with self.lock:
            return process in self.ended


def follow_parent():
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, int(signal.SIGTERM), 0, 0, 0) != 0:
        number = ctypes.get_errno()
        raise OSError(number, f"prctl(PR_SET_PDEATHSIG): {os.strerror(number)}")


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, key):
        return self.folder / key[:2] / f"{key}.npz"

    def discard(self, path, why):
        try:
            path.unlink(missing_ok=True)
        except OSError as error:
            raise build_error(path, error) from None
        raise CacheDamaged(f"cache entry {path} {why}; discarded, and the deck is run again")

    def load(self, key):
        path = self.path(key)
        if not path.exists():
            return None
        try:
            with np.load(path, allow_pickle=False) as stored:
                found = str(stored["__key__"]) if "__key__" in stored.files else None
                log = str(stored["__log__"])
                vectors = {}
                for name in stored.files:
                    if name in ("__log__", "__key__"):
                        continue
                    raw, vector = name.split("|", 1)
                    vectors.setdefault(raw, {})[vector] = stored[name]
        except OSError as error:
            self.discard(path, f"cannot be read ({error.strerror or error})")
        except (ValueError, KeyError, zipfile.BadZipFile, EOFError, zlib.error):
            # numpy's own text for a file that is not an npz advises loading it with pickles, which a
            # cache entry never holds, so it is not quoted
            self.discard(path, "is not a whole result file")
        if found is None:
            self.discard(path, "holds no key, so it may be another deck's result")
        if found != key:
            self.discard(path, f"holds another deck's result (key {found[:12]})")
        return vectors, log

    def store(self, key, vectors, log):
        path = self.path(key)
        make_folder(path.parent)
        arrays = {f"{raw}|{name}": values for raw, found in vectors.items() for name, values in found.items()}
        arrays["__log__"] = np.array(log)
        arrays["__key__"] = np.array(key)
        temporary = None
        try:
            handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
            with os.fdopen(handle, "wb") as stream:
                np.savez_compressed(stream, **arrays)
            os.replace(temporary, path)
        except OSError as error:
            raise build_error(path, error) from None
        finally:
            if temporary is not None and os.path.exists(temporary):
                os.unlink(temporary)


# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------

class Pool:
    def __init__(self, build, workers=2, say=None, deadline=None, cache=None):
        if workers < 1:
            raise ValueError(f"--workers must be at least 1, not {workers}")
        self.build = Path(build)
        self.workers = workers
        # A cache may be shared by runs of other build folders, since entries are renamed into place whole
        # and checked against their key on reading; the run folders and the lock stay the build folder's own.
        self.cache = Cache(Path(cache) if cache else self.build / "cache")
        self.counts = Counts()
        self.say = say or (lambda text: print(text, file=sys.stderr, flush=True))
        self.deadline = None if deadline is None else time.monotonic() + deadline
        self.seconds_allowed = deadline
        self.done = 0
        self.lock = None
        self.checked = set()            # digests of the model libraries whose identity deck passed
        self.timing = threading.Lock()  # the workers add their ngspice time to one sum

        for folder in (self.build, self.build / "runs", self.cache.folder):
            make_folder(folder)
        self.lock = self.claim(self.build / LOCK_NAME)

    def claim(self, path):
        try:
            stream = open(path, "a+")
        except OSError as error:
            raise build_error(path, error) from None
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            stream.seek(0)
            holder = stream.read().strip() or "unknown"
            stream.close()
            raise BuildBusy(f"build folder {self.build} is in use by process {holder}") from None
        except OSError as error:
            stream.close()
            raise build_error(path, error) from None
        try:
            stream.seek(0)
            stream.truncate()
            stream.write(f"{os.getpid()}\n")
            stream.flush()
        except OSError as error:
            stream.close()
            raise build_error(path, error) from None
        return stream

    def close(self):
        if self.lock is not None:
            self.lock.close()
            self.lock = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def expired(self):
        return self.deadline is not None and time.monotonic() >= self.deadline

    def check_models(self, jobs):
        """Writes each model library that the jobs read into the build folder, and runs its identity deck against
        the full library once a pool, before any job reads it."""
        libraries = {job.models.digest: job.models for job in jobs if job.models is not None}.values()
        names = [library.name for library in libraries]
        if twice := sorted({name for name in names if names.count(name) > 1}):
            raise BuildError(f"decks of one round read two model libraries of the same name {', '.join(twice)}")

        # A bench of another cell set may have written its own copy since, so the file is written again
        # whenever its text differs.
        for library in libraries:
            try:
                library.write(self.build)
            except OSError as error:
                raise build_error(error.filename or self.build, error) from None
            if library.digest not in self.checked:
                library.compare(*self.run(list(library.identity_jobs())))
                self.checked.add(library.digest)

    def run(self, jobs):
        """A Result or a Failure for each job, in order."""
        self.check_models(jobs)
        free = queue.Queue()
        for number in range(self.workers):
            free.put(number)
        total = len(jobs)
        outcomes = [None] * total
        running_at_deadline, broken = [], []
        runs = Runs()
        self.done = 0

        def one(at):
            job = jobs[at]
            if broken or self.expired() or runs.stopped.is_set():
                return
            worker = free.get()
            try:
                if runs.stopped.is_set():
                    return
                outcome = self._one(job, worker, runs)
            except DeadlineReached:
                running_at_deadline.append(job.label)
                return
            except RunInterrupted:
                return
            except BuildError as error:
                broken.append(error)
                return
            finally:
                free.put(worker)
            outcomes[at] = outcome
            if runs.stopped.is_set():
                return
            self.done += 1
            state = "cached" if isinstance(outcome, Result) and outcome.cached else (
                "FAILED" if isinstance(outcome, Failure) else "simulated")
            self.say(f"[{self.done}/{total}] {job.label}: {state}")
            if isinstance(outcome, Failure):
                self.say(f"  {outcome.reason}")

        # Longest ceiling first, so that a long deck does not start last
        order = sorted(range(total), key=lambda at: -jobs[at].ceiling())
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            try:
                for future in [executor.submit(one, at) for at in order]:
                    future.result()
            except KeyboardInterrupt:
                # Ctrl-C reaches only this thread, as ngspice runs in its own process group. The runs that
                # were going are killed and dropped whole, so that no cut-short result is cached or reported.
                labels = [job.label for job in jobs]
                running = sorted(runs.stop(), key=labels.index)
                executor.shutdown(wait=True, cancel_futures=True)
                raise Interrupted(running) from None

        if broken:
            raise broken[0]
        if running_at_deadline or None in outcomes:
            waiting = outcomes.count(None) - len(running_at_deadline)
            running = f" ({', '.join(running_at_deadline)})" if running_at_deadline else ""
            raise DeadlineMissed(f"the deadline of {self.seconds_allowed:g} s passed with {waiting} of {total} decks "
                                 f"not started and {len(running_at_deadline)} killed while running{running}")
        return outcomes

    def _one(self, job, worker, runs=None):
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
        started = time.monotonic()
        try:
            vectors, log = simulate(job, self.build / "runs" / f"worker-{worker}", self.deadline, self.say, runs)
        except JobFailed as error:
            self.counts.failed += 1
            return Failure(job, f"{job.label} (deck {key[:12]}): {error}")
        finally:
            with self.timing:
                self.counts.seconds += time.monotonic() - started
        self.counts.transients += log.count("WP_TRAN ")
        self.counts.ac_points += log.count("WP_AC ")
        self.cache.store(key, vectors, log)
        return Result(job, vectors, log, False)


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------

def prepare(job, folder):
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(job.deck)
    except OSError as error:
        raise build_error(error.filename or folder, error) from None


def simulate(job, folder, deadline=None, say=None, runs=None):
    folder = Path(folder)
    prepare(job, folder)

    # ceiling, cut to the deadline
    ceiling = job.ceiling()
    limit = ceiling if deadline is None else min(ceiling, deadline - time.monotonic())
    if limit <= 0:
        raise DeadlineReached(job.label)

    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    try:
        process = subprocess.Popen(COMMAND, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                   process_group=0)
    except FileNotFoundError as error:
        raise JobFailed(f"{error.filename} is not on PATH") from None
    if runs is not None:
        runs.add(process, job.label)

    killed = threading.Event()

    def stop():
        if process.poll() is None:
            killed.set()
            process.kill()

    # output and progress
    timer = threading.Timer(limit, stop)
    timer.start()
    started = time.monotonic()
    lines, states, shown = [], 0, None
    try:
        for line in process.stdout:
            lines.append(line)
            if not line.startswith("WP_STATE "):
                continue
            states += 1
            elapsed = time.monotonic() - started
            due = shown is None or elapsed - shown >= PROGRESS_EVERY or states == job.states
            if say and elapsed > PROGRESS_AFTER and due:
                shown = elapsed
                count = f"{states} of {job.states}" if job.states else f"{states}"
                say(f"  {job.label}: {count} states, {elapsed:.0f} s")
        code = process.wait()
    finally:
        timer.cancel()
        if process.poll() is None:
            process.kill()
            process.wait()
        process.stdout.close()
        if runs is not None:
            runs.remove(process)
    if runs is not None and runs.was_ended(process):
        raise RunInterrupted(job.label)

    log = "".join(lines)
    try:
        (folder / "ngspice.log").write_text(log)
    except OSError as error:
        raise build_error(folder / "ngspice.log", error) from None

    # end of the run
    if killed.is_set():
        if limit < ceiling:
            raise DeadlineReached(job.label)
        raise JobFailed(f"{job.label} was still running at its ceiling of {ceiling:g} s and was killed "
                        f"(priced from {job.transients} transients and {job.ac_points} AC points)")
    if code != 0:
        raise JobFailed(f"ngspice exited with {code}: {first_error(log)}")
    if problem := FAILURE.search(log):
        raise JobFailed(f"ngspice said: {problem[0].strip()}")
    if "WP_DONE" not in log:
        raise JobFailed(f"the deck did not reach its end: {first_error(log)}")

    vectors = {}
    for name in job.outputs:
        try:
            vectors[name] = spice.read_raw(folder / name)
        except spice.SpiceError as error:
            raise JobFailed(str(error)) from None
    return vectors, log


def first_error(log):
    if match := FAILURE.search(log) or ANY_ERROR.search(log):
        return match[0].strip()
    return last_lines(log)


def last_lines(text, count=3):
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"
