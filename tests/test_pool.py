# ----------------------------------------------------------------------------
# test_pool.py : cache key, cache entries and ngspice workers
# ----------------------------------------------------------------------------

import zipfile

import numpy as np
import pytest

from weighpins import kit as kits
from weighpins import pincap, pool, spice
from weighpins.pool import Cache, Failure, Job, Pool, Result
from weighpins.settings import DEFAULT

from decks import rc_deck

CELL = "sky130_fd_sc_hd__a21oi_2"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

GOOD = ["tran 10p 8n", "write x.raw v(out)", "echo WP_DONE"]


def rc_job(control=GOOD, label="rc good"):
    return Job(label, rc_deck(control), ["x.raw"])


def quiet_pool(build):
    return Pool(build, workers=1, say=lambda text: None)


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
    """The kit with its models file moved to the small tree."""
    return kits.Kit(kit_view.kit.name, root, dict(kit_view.kit.paths, models="top.lib"))


def test_key_changes_with_a_model_file(model_tree, kit_view):
    tree = tree_kit(kit_view, model_tree)
    cell = kit_view.cell(CELL)
    chosen = pincap.entries(cell, DEFAULT)

    spice.models_digest.cache_clear()
    before = pincap.deck(cell, kit_view.corner, kit_view.header, tree, DEFAULT, chosen).key()
    (model_tree / "sub" / "b.spice").write_text("* level two\n.model wp_res r (tc1=2e-3)\n")
    spice.models_digest.cache_clear()
    after = pincap.deck(cell, kit_view.corner, kit_view.header, tree, DEFAULT, chosen).key()
    assert before != after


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


def test_kit_models_reach_sky130_fd_pr(kit_view):
    # The tt corner loads special_nfet_01v8 from libs.ref, outside libs.tech/combined
    opened = [str(path) for path, _ in spice.opened_files(kit_view.kit.path("models"), "tt")]
    assert any("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt" in path for path in opened)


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
        raise OSError("no space left on device")

    monkeypatch.setattr(pool.np, "savez_compressed", cut_short)
    with pytest.raises(OSError):
        cache.store(key, {"x.raw": {"v(out)": np.arange(8.0)}}, "second")
    vectors, log = cache.load(key)
    assert log == "first" and len(vectors["x.raw"]["v(out)"]) == 4
    assert not list(tmp_path.rglob("*.tmp"))
