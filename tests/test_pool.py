# ----------------------------------------------------------------------------
# test_pool.py : cache key, cache entries and ngspice workers
# ----------------------------------------------------------------------------

import errno
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import zipfile
from pathlib import Path

import numpy as np
import pytest

from weighpins.common.settings import DEFAULT
from weighpins.kit import pdk as kits
from weighpins.spice import models, ngspice as spice, pool, stimulus
from weighpins.spice.pool import BuildBusy, BuildError, Cache, DeadlineMissed, Failure, Job, Pool, Result
from weighpins.measure import pincap

from decks import rc_deck

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__a21oi_2"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

GOOD    = ["tran 10p 8n", "write x.raw v(out)", "echo WP_DONE"]
ENDLESS = ["let i = 0", "while i >= 0", "let i = i + 1", "end", "echo WP_DONE"]


def rc_job(control=GOOD, label="rc good", **counts):
    return Job(label, rc_deck(control), ["x.raw"], **counts)


def endless_job(label="rc endless", **counts):
    return Job(label, rc_deck(ENDLESS), [], **counts)


def quiet_pool(build, **options):
    return Pool(build, workers=1, say=lambda text: None, **options)


def process_state(pid):
    """The state letter of /proc/PID/stat, or None once the process is gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    return stat[stat.rindex(")") + 2]


def alive(pid):
    return process_state(pid) not in (None, "Z")


def deck_runs(parent):
    """Live ngspice processes of a deck.sp whose parent is the given process."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            command = (entry / "cmdline").read_bytes().split(b"\0")
        except OSError:
            continue
        # setpriv and stdbuf also name deck.sp, so argv[0] must be ngspice itself
        fields = stat[stat.rindex(")") + 2:].split()
        started = Path(command[0].decode()).name == "ngspice" and b"deck.sp" in command
        if fields[0] != "Z" and int(fields[1]) == parent and started:
            found.append(int(entry.name))
    return found


def wait_for(test, seconds):
    ends = time.monotonic() + seconds
    while time.monotonic() < ends:
        if value := test():
            return value
        time.sleep(0.1)
    return test()


# ----------------------------------------------------------------------------
# Model files and the key
# ----------------------------------------------------------------------------

@pytest.fixture
def model_tree(tmp_path):
    """top.lib, whose tt section includes a.spice, which includes sub/b.spice."""
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.lib").write_text(
        "* model tree\n"
        ".lib tt\n.include a.spice\n.endl tt\n\n"
        ".lib ff\n.include ff.spice\n.endl ff\n")
    (tmp_path / "a.spice").write_text("* level one\n.include sub/b.spice\n")
    (tmp_path / "sub" / "b.spice").write_text("* level two\n.model wp_res r (tc1=0)\n")
    return tmp_path


def digest_now(path, section):
    spice.models_digest.cache_clear()
    return spice.models_digest(str(path), section)


def test_opened_files_follow_lib_and_include(model_tree):
    opened = [path for path, _ in spice.opened_files(model_tree / "top.lib", "tt")]
    assert opened == [(model_tree / name).resolve() for name in ("top.lib", "a.spice", "sub/b.spice")]


def test_digest_changes_two_levels_down(model_tree):
    before = digest_now(model_tree / "top.lib", "tt")
    assert digest_now(model_tree / "top.lib", "tt") == before
    (model_tree / "sub" / "b.spice").write_text("* level two\n.model wp_res r (tc1=1e-3)\n")
    assert digest_now(model_tree / "top.lib", "tt") != before


def tree_kit(kit_view, root):
    """The kit with its models file moved to the small tree, and a model library of the cell's one device."""
    tree = kits.Kit(kit_view.kit.name, root, dict(kit_view.kit.paths, models="top.lib"))
    spice.models_digest.cache_clear()
    netlists = {"cell": "X0 Y A VGND VNB sky130_fd_pr__wp_dev w=1 l=1\n"}
    models.attach(tree, models.library(tree, kit_view.corner, netlists))
    return tree


@pytest.mark.parametrize("changed, text", [
    ("sub/b.spice", "* level two\n.model wp_res r (tc1=2e-3)\n"),
    ("a.spice", "* level one\n.include sub/b.spice\n.include dev.spice\n.param wp_value = 2k\n"),
])
def test_key_changes_with_a_model_file(model_tree, kit_view, changed, text):
    # The copy holds only the device and wp_value, but its header holds a digest of every file opened
    (model_tree / "dev.spice").write_text(".subckt sky130_fd_pr__wp_dev d g s b\nR1 d s {wp_value}\n.ends\n")
    (model_tree / "a.spice").write_text("* level one\n.include sub/b.spice\n.include dev.spice\n"
                                        ".param wp_value = 1k\n")
    cell = kit_view.cell(CELL)
    chosen = stimulus.entries(cell, DEFAULT)
    before = pincap.deck(cell, kit_view.corner, kit_view.header, tree_kit(kit_view, model_tree), DEFAULT, chosen)
    assert "wp_value = 1k" in before.models.text and "wp_res" not in before.models.text
    (model_tree / changed).write_text(text)
    after = pincap.deck(cell, kit_view.corner, kit_view.header, tree_kit(kit_view, model_tree), DEFAULT, chosen)
    assert before.key() != after.key()


def test_key_changes_with_spiceinit(monkeypatch):
    job = rc_job()
    before = job.key()
    assert job.key() == before
    monkeypatch.setattr(pool, "SPICEINIT", pool.SPICEINIT + "set wp_extra=1\n")
    assert job.key() != before


def test_missing_section_names_the_file(model_tree):
    with pytest.raises(spice.SpiceError, match=r"top\.lib has no section ss"):
        spice.opened_files(model_tree / "top.lib", "ss")


def test_missing_include_names_the_file(model_tree):
    with pytest.raises(spice.SpiceError, match=r"ff\.spice is missing"):
        spice.opened_files(model_tree / "top.lib", "ff")


def test_missing_include_names_the_including_file(model_tree):
    (model_tree / "sub" / "b.spice").write_text('* level two\n.include "../absent.spice"\n')
    with pytest.raises(spice.SpiceError) as raised:
        spice.opened_files(model_tree / "top.lib", "tt")
    assert str(raised.value) == (f"model file {model_tree / 'sub' / '..' / 'absent.spice'} is missing, "
                                 f"named in {model_tree / 'sub' / 'b.spice'}")


@pytest.mark.parametrize("extra", [0, 1])
def test_includes_nest_to_their_limit(tmp_path, extra):
    count = spice.NESTING + extra
    (tmp_path / "top.lib").write_text('* chain\n.lib tt\n.include "f1.spice"\n.endl tt\n')
    for at in range(1, count):
        (tmp_path / f"f{at}.spice").write_text(f'* link {at}\n.include "f{at + 1}.spice"\n')
    (tmp_path / f"f{count}.spice").write_text(".param wp_value = 1k\n")
    if extra:
        with pytest.raises(spice.SpiceError, match=f"f{count}.spice: includes nest deeper than 20 files"):
            spice.opened_files(tmp_path / "top.lib", "tt")
        with pytest.raises(models.ModelError, match=f"f{count}.spice: includes nest deeper than 20 files"):
            models.units(tmp_path / "top.lib", "tt")
    else:
        assert len(spice.opened_files(tmp_path / "top.lib", "tt")) == count + 1
        assert [unit.lines for unit in models.units(tmp_path / "top.lib", "tt")] == [[".param wp_value = 1k"]]


def test_kit_models_reach_sky130_fd_pr(kit_view):
    # The tt corner loads special_nfet_01v8 from libs.ref, outside libs.tech/combined
    opened = [str(path) for path, _ in spice.opened_files(kit_view.kit.path("models"), "tt")]
    assert any("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt" in path for path in opened)


# ----------------------------------------------------------------------------
# Model files reached through links
# ----------------------------------------------------------------------------

# A kit tree of links into a released tree, with some files of its own. Each layout gives the released files,
# the kit's links (to released files), the kit's own files, and the parameter file whose value ngspice reads.
LINKED = {
    "include through a link": (
        {"corners/tt.spice": '* corner\n.include "../params.spice"\n', "params.spice": ".param wp_value = 1k\n"},
        {"corners/tt.spice": "corners/tt.spice"},
        {"top.lib": '* top\n.lib tt\n.include "corners/tt.spice"\n.endl tt\n',
         "params.spice": ".param wp_value = 2k\n"},
        "kit/params.spice"),
    "library named through a link": (
        {"top.lib": '* top\n.lib tt\n.include "params.spice"\n.endl tt\n', "params.spice": ".param wp_value = 1k\n"},
        {"top.lib": "top.lib"},
        {"params.spice": ".param wp_value = 2k\n"},
        "released/params.spice"),
    "library inside a library": (
        {"extra.lib": '* extra\n.lib extra\n.include "params.spice"\n.endl extra\n',
         "params.spice": ".param wp_value = 1k\n"},
        {"sub/extra.lib": "extra.lib"},
        {"top.lib": '* top\n.lib tt\n.lib "sub/extra.lib" extra\n.endl tt\n', "params.spice": ".param wp_value = 2k\n",
         "sub/params.spice": ".param wp_value = 3k\n"},
        "kit/params.spice"),
}


def linked_tree(root, layout):
    """kit/top.lib of the layout, and the parameter file that ngspice reads."""
    root = Path(os.path.realpath(root))
    released, links, own, read = LINKED[layout]
    for name, text in released.items():
        (root / "released" / name).parent.mkdir(parents=True, exist_ok=True)
        (root / "released" / name).write_text(text)
    for name, target in links.items():
        (root / "kit" / name).parent.mkdir(parents=True, exist_ok=True)
        (root / "kit" / name).symlink_to(root / "released" / target)
    for name, text in own.items():
        (root / "kit" / name).parent.mkdir(parents=True, exist_ok=True)
        (root / "kit" / name).write_text(text)
    return root / "kit" / "top.lib", root / read


def value_read_by_ngspice(root, top):
    """kohm of wp_value, as ngspice reads it through the deck's .lib line."""
    (root / "run").mkdir()
    deck = ["* wp_value of the model tree", f'.lib "{top}" tt', "I1 0 a 1m", "R1 a 0 {wp_value}",
            ".control", "op", "print v(a)", ".endc", ".end", ""]
    (root / "run" / "deck.sp").write_text("\n".join(deck))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=root / "run", capture_output=True, text=True, timeout=60)
    found = re.search(r"^v\(a\) = (\S+)", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    return float(found[1])


def parameter_files(root):
    return sorted(Path(os.path.realpath(path)) for path in root.rglob("params.spice") if not path.is_symlink())


@pytest.mark.parametrize("layout", list(LINKED))
def test_opened_files_are_those_that_ngspice_reads(tmp_path, layout):
    top, read = linked_tree(tmp_path, layout)
    assert f"{value_read_by_ngspice(tmp_path, top):g}k" in read.read_text()
    opened = {Path(os.path.realpath(path)) for path, _ in spice.opened_files(top, "tt")}
    assert [path for path in parameter_files(tmp_path) if path in opened] == [read]


@pytest.mark.parametrize("layout", list(LINKED))
def test_digest_follows_the_parameters_that_ngspice_reads(tmp_path, layout):
    top, read = linked_tree(tmp_path, layout)
    before = digest_now(top, "tt")
    for path in parameter_files(tmp_path):
        if path != read:
            path.write_text(".param wp_value = 9k\n")
    assert digest_now(top, "tt") == before
    read.write_text(".param wp_value = 8k\n")
    assert digest_now(top, "tt") != before


@pytest.mark.parametrize("layout", list(LINKED))
def test_copy_takes_the_parameters_that_ngspice_reads(tmp_path, layout):
    top, read = linked_tree(tmp_path, layout)
    found = [unit for unit in models.units(top, "tt") if unit.kind == "param"]
    taken = [(Path(os.path.realpath(unit.source)), unit.lines) for unit in found]
    assert taken == [(read, read.read_text().splitlines())]


# ----------------------------------------------------------------------------
# Pool and cache
# ----------------------------------------------------------------------------

def test_second_run_is_cached(tmp_path, monkeypatch):
    workers = quiet_pool(tmp_path)
    first, = workers.run([rc_job()])
    assert isinstance(first, Result) and not first.cached
    assert workers.counts.starts == 1
    assert first.vectors["x.raw"]["v(out)"][-1] == pytest.approx(1.0, abs=0.01)
    assert (tmp_path / "runs" / "worker-0" / ".spiceinit").read_text() == pool.SPICEINIT

    def no_ngspice(job, folder):
        raise AssertionError("a cached job started ngspice")

    monkeypatch.setattr(pool, "simulate", no_ngspice)
    second, = workers.run([rc_job()])
    assert isinstance(second, Result) and second.cached
    assert (workers.counts.starts, workers.counts.cached) == (1, 1)
    assert np.array_equal(second.vectors["x.raw"]["v(out)"], first.vectors["x.raw"]["v(out)"])
    assert not list((tmp_path / "cache").rglob("*.tmp"))


def test_garbage_entry_is_run_again(tmp_path):
    workers = quiet_pool(tmp_path)
    job = rc_job()
    workers.run([job])
    entry = workers.cache.path(job.key())
    entry.write_bytes(b"\x00garbage, not an npz\xff" * 20)

    again, = workers.run([job])
    assert isinstance(again, Result) and not again.cached
    assert workers.counts.starts == 2
    assert any(entry.name in message for message in workers.counts.messages)
    assert workers.cache.load(job.key()) is not None


def test_garbage_entry_is_named_whole(tmp_path):
    messages = []
    workers = Pool(tmp_path, workers=1, say=messages.append)
    job = rc_job()
    workers.run([job])
    entry = workers.cache.path(job.key())
    entry.write_bytes(b"\x00garbage, not an npz\xff" * 20)

    workers.run([job])
    assert [line for line in messages if "cache entry" in line] == [
        f"  rc good: cache entry {entry} is not a whole result file; discarded, and the deck is run again"]


def test_damaged_deflate_stream_is_run_again(tmp_path):
    workers = quiet_pool(tmp_path)
    job = rc_job()
    workers.run([job])
    entry = workers.cache.path(job.key())

    # Block type 3 is reserved in deflate, so the first member cannot be decompressed
    with zipfile.ZipFile(entry) as archive:
        member = archive.infolist()[0]
    data = bytearray(entry.read_bytes())
    name_length = int.from_bytes(data[member.header_offset + 26:member.header_offset + 28], "little")
    extra_length = int.from_bytes(data[member.header_offset + 28:member.header_offset + 30], "little")
    data[member.header_offset + 30 + name_length + extra_length] = 0x07
    entry.write_bytes(bytes(data))

    again, = workers.run([job])
    assert isinstance(again, Result) and not again.cached
    assert workers.counts.starts == 2
    assert any(entry.name in message for message in workers.counts.messages)


@pytest.mark.parametrize("control, words", [
    (["tran 10p 5n 6n", "write x.raw v(out)", "echo WP_DONE"], "TSTART is invalid"),
    (["tran 10p 8n", "let y = wp_nothing + 1", "write x.raw v(out)", "echo WP_DONE"], "RHS"),
])
def test_failed_run_is_not_cached(tmp_path, control, words):
    workers = quiet_pool(tmp_path)
    job = rc_job(control, "rc broken")
    outcome, = workers.run([job])
    assert isinstance(outcome, Failure)
    assert "rc broken" in outcome.reason and job.key()[:12] in outcome.reason
    assert words in outcome.reason
    assert workers.counts.failed == 1
    assert not workers.cache.path(job.key()).exists()


def test_interrupted_store_keeps_the_old_entry(tmp_path, monkeypatch):
    cache = Cache(tmp_path)
    key = "ab" * 32
    cache.store(key, {"x.raw": {"v(out)": np.arange(4.0)}}, "first")

    def cut_short(stream, **arrays):
        stream.write(b"PK\x03\x04 partial")
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(pool.np, "savez_compressed", cut_short)
    with pytest.raises(BuildError) as raised:
        cache.store(key, {"x.raw": {"v(out)": np.arange(8.0)}}, "second")
    assert str(raised.value) == f"{cache.path(key)}: No space left on device"
    vectors, log = cache.load(key)
    assert log == "first" and len(vectors["x.raw"]["v(out)"]) == 4
    assert not list(tmp_path.rglob("*.tmp"))


def test_full_store_keeps_older_entries(tmp_path, monkeypatch):
    workers = quiet_pool(tmp_path)
    older = rc_job()
    workers.run([older])

    def full(source, target):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))

    monkeypatch.setattr(pool.os, "replace", full)
    with pytest.raises(BuildError, match=r"\.npz: No space left on device$"):
        workers.run([rc_job(["tran 10p 6n", "write x.raw v(out)", "echo WP_DONE"], "rc newer")])
    monkeypatch.undo()
    assert workers.cache.load(older.key()) is not None
    assert not list((tmp_path / "cache").rglob("*.tmp"))


# ----------------------------------------------------------------------------
# Cache entries of another deck
# ----------------------------------------------------------------------------

def test_entry_of_another_deck_is_run_again(tmp_path):
    messages = []
    workers = Pool(tmp_path, workers=1, say=messages.append)
    first, second = rc_job(), rc_job(["tran 10p 6n", "write x.raw v(out)", "echo WP_DONE"], "rc other")
    workers.run([first])
    entry = workers.cache.path(second.key())
    entry.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(workers.cache.path(first.key()), entry)

    outcome, = workers.run([second])
    assert isinstance(outcome, Result) and not outcome.cached
    assert workers.counts.starts == 2
    assert any(entry.name in line and "another deck's result" in line for line in messages)
    assert workers.cache.load(second.key()) is not None


def test_entry_without_key_is_run_again(tmp_path):
    workers = quiet_pool(tmp_path)
    job = rc_job()
    entry = workers.cache.path(job.key())
    entry.parent.mkdir(parents=True)
    np.savez_compressed(entry, **{"x.raw|v(out)": np.arange(4.0), "__log__": np.array("old")})

    outcome, = workers.run([job])
    assert isinstance(outcome, Result) and not outcome.cached
    assert any(entry.name in message and "holds no key" in message for message in workers.counts.messages)
    assert len(workers.cache.load(job.key())[0]["x.raw"]["v(out)"]) > 4


# ----------------------------------------------------------------------------
# Failure messages
# ----------------------------------------------------------------------------

def test_unknown_subcircuit_is_quoted(tmp_path):
    job = Job("rc misspelt", rc_deck(GOOD, netlist=["X1 in out nosuchcell"]), ["x.raw"])
    outcome, = quiet_pool(tmp_path).run([job])
    assert isinstance(outcome, Failure)
    assert "rc misspelt" in outcome.reason
    assert "unknown subckt: x1 in out nosuchcell" in outcome.reason


@pytest.mark.parametrize("log, quoted", [
    ("Circuit: rc\nError: first\nwarning\nError: second\n", "Error: first"),
    ("Circuit: rc\nan ERROR of another kind\nend\n", "an ERROR of another kind"),
    ("one\ntwo\nthree\nfour\n", "two | three | four"),
    ("", "no output"),
], ids=["failure line", "any error", "last lines", "empty"])
def test_first_error(log, quoted):
    assert pool.first_error(log) == quoted


# ----------------------------------------------------------------------------
# Ceilings and order
# ----------------------------------------------------------------------------

def test_ceiling_is_priced_from_the_counts():
    assert Job("x", "", [], transients=2, ac_points=3).ceiling() == pytest.approx(3 * 2 + 0.5 * 3 + 60)
    assert Job("x", "", []).ceiling() == 60
    assert Job("x", "", [], transients=2, seconds_per_transient=15).ceiling() == pytest.approx(15 * 2 + 60)


def test_run_past_its_ceiling_is_killed(tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "BASE_SECONDS", 2)
    started = time.monotonic()
    endless, good = Pool(tmp_path, workers=2, say=lambda text: None).run([endless_job(), rc_job()])
    assert time.monotonic() - started < 20
    assert isinstance(good, Result)
    assert isinstance(endless, Failure)
    for words in ("rc endless", "ceiling of 2 s", "0 transients", "0 AC points"):
        assert words in endless.reason
    assert not deck_runs(os.getpid())


@pytest.mark.parametrize("reverse", [False, True], ids=["larger given first", "larger given last"])
def test_larger_ceiling_starts_first(tmp_path, reverse):
    # The smaller job has the longer deck text, which ordered the pool before
    smaller = Job("rc smaller", rc_deck(GOOD, netlist=["* " + "padding " * 100]), ["x.raw"], transients=1)
    larger = Job("rc larger", rc_deck(GOOD), ["x.raw"], transients=2)
    lines = []
    jobs = [smaller, larger][::-1] if reverse else [smaller, larger]
    outcomes = Pool(tmp_path, workers=1, say=lines.append).run(jobs)
    assert [outcome.job.label for outcome in outcomes] == [job.label for job in jobs]
    assert lines == ["[1/2] rc larger: simulated", "[2/2] rc smaller: simulated"]


# ----------------------------------------------------------------------------
# Deadline
# ----------------------------------------------------------------------------

def test_deadline_kills_and_stops(tmp_path):
    workers = quiet_pool(tmp_path, deadline=3)
    started = time.monotonic()
    with pytest.raises(DeadlineMissed) as raised:
        workers.run([rc_job(), endless_job(transients=5)])
    assert time.monotonic() - started < 15
    message = str(raised.value)
    assert "rc endless" in message and "rc good" not in message
    assert "1 of 2 decks not started" in message
    assert workers.counts.starts == 1
    assert not deck_runs(os.getpid())


def test_deadline_not_reached(tmp_path):
    outcome, = quiet_pool(tmp_path, deadline=60).run([rc_job()])
    assert isinstance(outcome, Result)


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------

STATES = ["echo WP_STATE a", "echo WP_STATE b", "echo WP_STATE c", *GOOD]


@pytest.mark.parametrize("states, counted", [(3, "of 3 "), (0, "")])
def test_progress_lines(tmp_path, monkeypatch, states, counted):
    monkeypatch.setattr(pool, "PROGRESS_AFTER", 0)
    monkeypatch.setattr(pool, "PROGRESS_EVERY", 0)
    lines = []
    Pool(tmp_path, workers=1, say=lines.append).run([rc_job(STATES, "rc states", states=states)])
    progress = [line for line in lines if line.startswith("  rc states:")]
    assert len(progress) == 3
    for number, line in enumerate(progress, 1):
        assert re.fullmatch(rf"  rc states: {number} {counted}states, \d+ s", line)


def test_progress_lines_are_spaced(tmp_path, monkeypatch):
    # the first state and the last are shown, and none between within the spacing
    monkeypatch.setattr(pool, "PROGRESS_AFTER", 0)
    lines = []
    Pool(tmp_path, workers=1, say=lines.append).run([rc_job(STATES, "rc states", states=3)])
    progress = [line.split(":")[1].split(" states")[0] for line in lines if line.startswith("  rc states:")]
    assert progress == [" 1 of 3", " 3 of 3"]


def test_no_progress_before_its_time(tmp_path):
    lines = []
    Pool(tmp_path, workers=1, say=lines.append).run([rc_job(STATES, "rc states", states=3)])
    assert lines == ["[1/1] rc states: simulated"]


# ----------------------------------------------------------------------------
# Build folder
# ----------------------------------------------------------------------------

def test_second_pool_on_a_folder_is_refused(tmp_path):
    first = Pool(tmp_path, say=lambda text: None)
    with pytest.raises(BuildBusy) as raised:
        Pool(tmp_path, say=lambda text: None)
    assert str(tmp_path) in str(raised.value) and f"process {os.getpid()}" in str(raised.value)

    first.close()
    with Pool(tmp_path, say=lambda text: None):
        assert (tmp_path / "weighpins.lock").read_text() == f"{os.getpid()}\n"
    Pool(tmp_path, say=lambda text: None).close()


def test_pool_of_another_process_is_refused(tmp_path):
    script = ("import sys\n"
              "from weighpins.spice.pool import BuildBusy, Pool\n"
              "try:\n"
              "    Pool(sys.argv[1]).close()\n"
              "except BuildBusy as error:\n"
              "    print(error)\n"
              "    sys.exit(3)\n")

    def other():
        return subprocess.run([sys.executable, "-c", script, str(tmp_path)], capture_output=True, text=True, timeout=60)

    with Pool(tmp_path, say=lambda text: None):
        refused = other()
    assert refused.returncode == 3, refused.stderr
    assert str(tmp_path) in refused.stdout and f"process {os.getpid()}" in refused.stdout

    claimed = other()
    assert claimed.returncode == 0, claimed.stderr
    Pool(tmp_path, say=lambda text: None).close()


def test_build_path_that_is_a_file(tmp_path):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    with pytest.raises(BuildError) as raised:
        Pool(build)
    assert str(raised.value) == f"{build}: Not a directory"


def test_cache_folder_that_is_a_file(tmp_path):
    (tmp_path / "cache").write_text("not a folder\n")
    with pytest.raises(BuildError) as raised:
        Pool(tmp_path)
    assert str(raised.value) == f"{tmp_path / 'cache'}: Not a directory"


def test_cache_part_that_is_a_file(tmp_path):
    workers = quiet_pool(tmp_path)
    job = rc_job()
    part = workers.cache.path(job.key()).parent
    part.write_text("not a folder\n")
    with pytest.raises(BuildError) as raised:
        workers.run([job])
    assert str(raised.value) == f"{part}: Not a directory"
    assert part.read_text() == "not a folder\n"


# ----------------------------------------------------------------------------
# Orphans
# ----------------------------------------------------------------------------

def end_all(python, runs):
    python.kill()
    python.wait()
    for pid in runs:
        if alive(pid):
            os.kill(pid, signal.SIGKILL)


def test_ngspice_ends_with_its_python(tmp_path):
    deck = tmp_path / "endless.sp"
    deck.write_text(endless_job().deck)
    script = ("import sys\n"
              "from weighpins.spice.pool import Job, Pool\n"
              "Pool(sys.argv[1], workers=1).run([Job('rc endless', open(sys.argv[2]).read(), [])])\n")
    python = subprocess.Popen([sys.executable, "-c", script, str(tmp_path / "build"), str(deck)],
                              stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    runs = []
    try:
        runs = wait_for(lambda: deck_runs(python.pid), 30)
        assert len(runs) == 1, "ngspice did not start"
        python.send_signal(signal.SIGKILL)
        python.wait(timeout=10)
        assert wait_for(lambda: not alive(runs[0]), 10)
    finally:
        end_all(python, runs)


INTERRUPTED = """
import os, sys
from pathlib import Path
from weighpins import cli, flow
from weighpins.spice import pool
from weighpins.spice.pool import Job

def characterise(self, library, corner_name, names):
    deck = Path(sys.argv[2]).read_text()
    self.pool.run([Job(f"rc endless {number}", deck, []) for number in (1, 2, 3)])

def ngspice_children():
    found = []
    for entry in Path("/proc").iterdir():
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        if fields[0] != "Z" and int(fields[1]) == os.getpid() and "(ngspice)" in stat:
            found.append(entry.name)
    return found

pool.BASE_SECONDS = 20
flow.Run.characterise = characterise
code = cli.main(["pincap", "--library", "kit", "--workers", "2", "--build", sys.argv[1]])
print(f"ngspice children: {len(ngspice_children())}", flush=True)
sys.exit(code)
"""


def test_interrupt_ends_the_round_in_one_line(tmp_path):
    """Ctrl-C reaches every process of the terminal's group: the runs going are killed, the third deck never
    starts, and nothing is cached or counted."""
    deck = tmp_path / "endless.sp"
    deck.write_text(endless_job().deck)
    build = tmp_path / "build"
    environment = {key: value for key, value in os.environ.items() if key != "MAKELEVEL"}
    python = subprocess.Popen([sys.executable, "-c", INTERRUPTED, str(build), str(deck)], cwd=tmp_path,
                              env={**environment, "PYTHONPATH": str(ROOT)}, start_new_session=True,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    runs = []
    try:
        runs = wait_for(lambda: len(deck_runs(python.pid)) == 2 and deck_runs(python.pid), 30)
        assert runs, "two ngspice runs did not start"
        os.killpg(python.pid, signal.SIGINT)
        printed, error = python.communicate(timeout=60)
    finally:
        end_all(python, runs)
    assert python.returncode == 130, error
    assert error.splitlines()[-1] == ("weighpins pincap: interrupted while 2 ngspice runs were going "
                                      "(rc endless 1, rc endless 2)")
    assert "FAILED" not in error and "Traceback" not in error and "[1/3]" not in error
    assert printed == "ngspice children: 0\n"
    assert not list((build / "cache").rglob("*.npz"))
    assert not (build / "scoped" / "kit" / "counts_pincap.txt").exists()


def test_follow_parent_ends_with_the_shell():
    script = ("import time\n"
              "from weighpins.spice.pool import follow_parent\n"
              "follow_parent()\n"
              "print('ready', flush=True)\n"
              "time.sleep(120)\n")
    shell = subprocess.Popen(["sh", "-c", '"$0" -c "$1" & echo $!; wait', sys.executable, script],
                             stdout=subprocess.PIPE, text=True)
    child = None
    try:
        child = int(shell.stdout.readline())
        assert shell.stdout.readline() == "ready\n"
        shell.send_signal(signal.SIGKILL)
        shell.wait(timeout=10)
        assert wait_for(lambda: not alive(child), 10)
    finally:
        shell.kill()
        shell.wait()
        shell.stdout.close()
        if child and alive(child):
            os.kill(child, signal.SIGKILL)


def test_cache_shared_by_two_build_folders(tmp_path):
    # each build folder keeps its own lock and run folders, and the second finds the first's result
    shared = tmp_path / "cache"
    with Pool(tmp_path / "one", workers=1, say=lambda text: None, cache=shared) as first:
        with Pool(tmp_path / "two", workers=1, say=lambda text: None, cache=shared) as second:
            assert isinstance(first.run([rc_job()])[0], Result)
            assert second.run([rc_job()])[0].cached
    assert not (tmp_path / "one" / "cache").exists() and (tmp_path / "two" / "runs").is_dir()


# ----------------------------------------------------------------------------
# Sample's cache in the unit tests
# ----------------------------------------------------------------------------

def test_deck_held_by_the_sample_is_refused(tmp_path):
    from conftest import refusing_held
    held, fresh = rc_job(label="rc held"), rc_job(["tran 1n 2n", "echo WP_DONE"], "rc fresh")
    Cache(tmp_path / "cache").store(held.key(), {}, "")
    ran = []
    guarded = refusing_held(lambda job, folder, *rest: ran.append(job.label) or ({}, ""), tmp_path / "cache")
    with pytest.raises(AssertionError, match="rc held: the sample's cache .* holds this deck's result"):
        guarded(held, tmp_path / "run")
    assert guarded(fresh, tmp_path / "run") == ({}, "") and ran == ["rc fresh"]


def test_worker_time_is_summed_over_the_workers(tmp_path):
    # two decks of one second each, side by side: about 2 worker-s in about 1 s of wall time
    jobs = [rc_job(["shell sleep 1", *GOOD], f"rc sleep {number}") for number in range(2)]
    workers = Pool(tmp_path, workers=2, say=lambda text: None)
    started = time.monotonic()
    assert all(isinstance(outcome, Result) for outcome in workers.run(jobs))
    wall = time.monotonic() - started
    assert 2.0 <= workers.counts.seconds < 2.0 + 2 * (wall - 1.0) + 0.5
    assert wall < 1.9
    assert workers.counts.line().endswith(f", {workers.counts.seconds:.0f} worker-s")
