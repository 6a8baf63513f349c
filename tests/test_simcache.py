# ----------------------------------------------------------------------------
# tests/test_simcache.py: the key of a shared run, and its store and copy
# ----------------------------------------------------------------------------
"""nosh.simcache: a run's key follows what ngspice reads (included files' text, not their paths or comments, nor
the run's folder); a stored run is copied with a run.log that names where it came from."""

import threading
import time

import pytest

from nosh.simcache import CacheError, Entry, expanded, key


def deck_for(tmp_path, rundir, body="R1 a 0 1k\n"):
    cells = tmp_path / f"cells_{rundir.name}.spice"
    cells.write_text(f"* the cells of bench {rundir.name}\n{body}")
    return f"* title\n.include {cells}\n.control\nwrdata {rundir}/out.txt v(a)\n.endc\n"


def test_key_ignores_folders_and_comments(tmp_path):
    a, b = tmp_path / "e0", tmp_path / "model"
    assert key(deck_for(tmp_path, a), a, "init") == key(deck_for(tmp_path, b), b, "init")


def test_key_follows_included_text_and_spiceinit(tmp_path):
    a, b = tmp_path / "e0", tmp_path / "model"
    k = key(deck_for(tmp_path, a), a, "init")
    assert key(deck_for(tmp_path, b, "R1 a 0 2k\n"), b, "init") != k
    assert key(deck_for(tmp_path, a), a, "other init") != k


def test_expanded_nested_and_missing(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text("* inner\nC1 a 0 1f\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(f".include {inner}\nR1 a 0 1k\n")
    text = expanded(f".include {outer}\n")
    assert "C1 a 0 1f" in text and "R1 a 0 1k" in text and "* inner" not in text
    with pytest.raises(CacheError):
        expanded(f".include {tmp_path / 'none.spice'}\n")


def test_store_and_load(tmp_path):
    run1, run2 = tmp_path / "r1", tmp_path / "r2"
    run1.mkdir(), run2.mkdir()
    (run1 / "out.txt").write_text("1 2\n")
    (run1 / "run.log").write_text("ngspice said this\n")
    with Entry(tmp_path / "cache", "k") as e:
        assert not e.has(("out.txt",))
        e.store(run1, ("out.txt",))
    with Entry(tmp_path / "cache", "k") as e:
        assert e.has(("out.txt",))
        assert e.load(run2, ("out.txt",)) == "ngspice said this\n"
    assert (run2 / "out.txt").read_text() == "1 2\n"
    assert "ngspice said this" in (run2 / "run.log").read_text()


def test_second_caller_waits_for_the_first(tmp_path):
    order = []

    def first():
        with Entry(tmp_path / "cache", "k"):
            order.append("first in")
            time.sleep(0.3)
            order.append("first out")

    t = threading.Thread(target=first)
    t.start()
    time.sleep(0.1)
    with Entry(tmp_path / "cache", "k"):
        order.append("second in")
    t.join()
    assert order == ["first in", "first out", "second in"]


def test_key_follows_model_files(tmp_path):
    lib = tmp_path / "models.lib"
    lib.write_text(".lib tt\n.model n nmos\n.endl\n")
    run = tmp_path / "r"
    deck = f"* title\n.lib {lib} tt\nR1 a 0 1k\n"
    k = key(deck, run, "init")
    lib.write_text(".lib tt\n.model n nmos level=2\n.endl\n")
    assert key(deck, run, "init") != k
    with pytest.raises(CacheError):
        key(deck, run, f"osdi {tmp_path / 'none.osdi'}\n")


def test_key_reads_a_file_included_from_the_run_folder(tmp_path):
    for name in ("e0", "model"):
        run = tmp_path / name
        run.mkdir()
        (run / "guess.spice").write_text(f"* written by the run {name}\n.nodeset v(a)=0.5\n")
    a, b = tmp_path / "e0", tmp_path / "model"
    deck = "* title\n.include {d}/guess.spice\n.control\nwrdata {d}/out.txt v(a)\n.endc\n"
    assert key(deck.format(d=a), a, "init") == key(deck.format(d=b), b, "init")
    (b / "guess.spice").write_text(".nodeset v(a)=0.6\n")
    assert key(deck.format(d=a), a, "init") != key(deck.format(d=b), b, "init")
