"""The test run's ngspice store (tests/simcache.py): one session per deck, the same files
and Result to every caller, a failed run failing every caller, a deck that differs in
anything ngspice reads never served another's waves."""
from __future__ import annotations

import threading

import pytest

import simcache
from lasplit.errors import LasplitError
from lasplit.sim import bench, ngspice

CELL = "* cell\n.subckt cell a b\nR1 a b {}\n.ends\n"
MEAS = "meas tran q integ v(b) from=0 to=2n"


def deck(include, name: str = "run", body: str = "", meas: str = MEAS) -> str:
    return "\n".join(["* rc", f".include {include}", "V1 a 0 PWL(0 0 1n 1)", "X1 a b cell",
                      "C1 b 0 1p", body, ".control", "tran 10p 3n", meas,
                      f"write {name}.raw v(b)", "quit", ".endc", ".end", ""])


@pytest.fixture
def store(tmp_path, monkeypatch):
    """A store of its own, and a count of the sessions ngspice runs."""
    path = tmp_path / "store"
    path.mkdir()
    monkeypatch.setattr(simcache, "_STORE", [path])
    runs = []
    real = simcache.ngspice.run

    def counted(*args, **kwargs):
        runs.append(args[2])
        return real(*args, **kwargs)
    monkeypatch.setattr(simcache.ngspice, "run", counted)
    return runs


def cell_file(path, ohms="1k", comment="* extracted in 0.5 s from /a/b"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{comment}\n" + CELL.format(ohms))
    return path


def test_the_key_is_what_ngspice_reads(tmp_path):
    """Two builds of one netlist (other paths, other comment lines) and two run names are
    one key; a device changed, a line of the deck changed, op_fallback, are others."""
    a = cell_file(tmp_path / "a" / "cell.spice")
    b = cell_file(tmp_path / "b" / "cell.spice", comment="* extracted in 0.7 s from /c/d")
    c = cell_file(tmp_path / "c" / "cell.spice", ohms="1.01k")
    key = simcache.key(deck(a, "x"), "x", False)
    assert simcache.key(deck(b, "y"), "y", False) == key
    assert simcache.key(deck(c, "x"), "x", False) != key
    assert simcache.key(deck(a, "x"), "x", True) != key
    assert simcache.key(deck(a, "x", body="C2 a 0 1f"), "x", False) != key
    # the name is replaced in the files a write makes, nowhere else
    assert simcache.key(deck(a, "x", meas="let x = 1"), "x", False) != \
        simcache.key(deck(a, "y", meas="let y = 1"), "y", False)


def test_a_second_caller_gets_the_same_files(tmp_path, store):
    net = cell_file(tmp_path / "one" / "cell.spice")
    first = simcache.run(deck(net, "first"), tmp_path / "f1", "first")
    other = cell_file(tmp_path / "two" / "cell.spice", comment="* another build")
    again = simcache.run(deck(other, "again"), tmp_path / "f2", "again")
    assert store == ["first"]                                   # one session
    assert (tmp_path / "f2" / "again.raw").read_bytes() == (tmp_path / "f1" / "first.raw").read_bytes()
    assert again.measures == first.measures and "q" in again.measures
    assert again.folder == tmp_path / "f2" and (tmp_path / "f2" / "again.log").is_file()
    assert (tmp_path / "f2" / "again.cir").read_text() == deck(other, "again")
    changed = cell_file(tmp_path / "three" / "cell.spice", ohms="2k")
    third = simcache.run(deck(changed, "third"), tmp_path / "f3", "third")
    assert store == ["first", "third"] and third.measures["q"] != first.measures["q"]


def test_a_failed_run_fails_every_caller(tmp_path, store):
    net = cell_file(tmp_path / "cell.spice")
    bad = deck(net, meas="meas tran m trig v(b) val=0.2 rise=1 targ v(b) val=2 rise=1")
    for k in range(2):
        with pytest.raises(LasplitError, match="a measure failed"):
            simcache.run(bad, tmp_path / f"f{k}", "run")
    assert store == ["run"]
    with pytest.raises(LasplitError, match="gmin"):          # refused before any session
        simcache.run(ngspice.header("tt").replace("gmin=", "gmin=1") + bad, tmp_path / "g", "run")
    assert store == ["run"]


def test_callers_at_once_wait_for_one_session(tmp_path, store):
    net = cell_file(tmp_path / "cell.spice")
    results = []

    def one(k):
        results.append(simcache.run(deck(net, f"r{k}"), tmp_path / f"f{k}", f"r{k}").measures)
    threads = [threading.Thread(target=one, args=(k,)) for k in range(3)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert len(store) == 1 and len(results) == 3 and all(r == results[0] for r in results)


def test_only_shared_runs_use_the_store(tmp_path, store, monkeypatch):
    """bench's ngspice is the module's own outside simcache.shared()."""
    net = cell_file(tmp_path / "cell.spice")
    bench.ngspice.run(deck(net, "own"), tmp_path / "own", "own")
    assert store == ["own"] and not list((tmp_path / "store").iterdir())
    with simcache.shared():
        bench.ngspice.run(deck(net, "shared"), tmp_path / "shared", "shared")
    assert store == ["own", "shared"] and list((tmp_path / "store").iterdir())


def test_a_missing_include_fails_every_caller(tmp_path, store):
    for k in range(2):
        with pytest.raises(LasplitError, match="aborted|could not|cannot|can't"):
            simcache.run(deck(tmp_path / "none.spice"), tmp_path / f"f{k}", "run")
    assert store == ["run"]
