"""One ngspice session per deck in a test run, shared by every pytest-xdist worker.

The benches' runs (lasplit.sim.bench.simulate and lasplit.sim.latch_bench.simulate)
that several tests read (the audits, the rule audits' good cell, the model check's runs,
the latch's proof) are made once per test run, whichever test, module, xdist group or
worker asks first. simcases.simulate calls the product's
bench with its ngspice session made by run() below; bench builds and reads the run as
it always does, only the ngspice session itself is shared:

- The key of a session is its deck as ngspice reads it: the deck's text with each
  .include'd file replaced by the SHA-256 of its lines that are no comment (two
  workers' build folders hold the same extraction under other paths, with another
  "extracted in .. s from PATH" line) and the run's name in the names of the files its
  write commands make replaced by a placeholder; .spiceinit and op_fallback are part
  of it.
- The first caller of a key runs ngspice (lasplit.sim.ngspice.run, every check of it)
  under an exclusive fcntl lock on the key, and keeps what the session wrote in its run
  folder (the raw files, the log) and its outcome. A second caller, a thread or another
  worker, waits on the lock, then gets those files in its own run folder under its own
  name and the log checked again (ngspice.check) as its own: the same waves a fresh
  run of the same deck writes. A run that failed fails every caller with the first
  run's error; a run stopped by anything but a LasplitError keeps nothing, so the
  next caller runs it again.
- The store is a folder in tests/runcache.py's folder of the test run (shared by its
  xdist workers, one per test run), and a key's lock is runcache's (runcache.locked).

Only the runs made on a thread inside shared() use the store (simcases.simulate,
test_latch's runs); every other call of a bench's simulate in the process, and every
`lasplit` child process, runs ngspice as a user's does.
"""
from __future__ import annotations

import contextlib
import hashlib
import json
import os
import re
import shutil
import threading
from pathlib import Path

import runcache
from lasplit.errors import LasplitError
from lasplit.sim import bench, latch_bench, ngspice
from lasplit.util import write_atomic

PLACEHOLDER = "@run@"
_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.I | re.M)
_WRITE = re.compile(r"^(\s*(?:write|wrdata)\s+)(.*)$", re.I | re.M)
_LOCAL = threading.local()
_STORE: list[Path] = []


def configure(tmp_path_factory) -> Path:
    """The store of this test run (made once per process; see the module's words): a
    folder in runcache's folder of the test run."""
    if not _STORE:
        path = runcache.folder(tmp_path_factory) / "ngspice_store"
        path.mkdir(parents=True, exist_ok=True)
        _STORE.append(path)
    return _STORE[0]


@contextlib.contextmanager
def shared():
    """bench.simulate calls on this thread, inside the block, run ngspice through the store."""
    if not _STORE:
        raise RuntimeError("simcache.configure(tmp_path_factory) first")
    before = getattr(_LOCAL, "on", False)
    _LOCAL.on = True
    try:
        yield
    finally:
        _LOCAL.on = before


def _file_key(path: Path) -> str:
    """The SHA-256 of the file's lines that are no comment; a file that cannot be read is
    keyed by its path (ngspice then refuses the run, as it would)."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError):
        return f"unread {path}"
    lines = [ln for ln in text.splitlines() if not ln.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def key(deck: str, name: str, op_fallback: bool) -> str:
    """The session's key: the deck, its includes by content, its name a placeholder."""
    text = _INCLUDE.sub(lambda m: f"{m.group(1)}<{_file_key(Path(m.group(2)))}>", deck)
    text = _WRITE.sub(lambda m: m.group(1) + re.sub(rf"(?<![\w./-]){re.escape(name)}(?=[._])",
                                                  PLACEHOLDER, m.group(2)), text)
    blob = json.dumps([ngspice.SPICEINIT, bool(op_fallback), text])
    return hashlib.sha256(blob.encode()).hexdigest()[:32]


def run(deck: str, folder: str | Path, name: str = "run", op_fallback: bool = False) -> ngspice.Result:
    """ngspice.run's contract (the same files in `folder`, the same Result, the same
    refusals), the session made once per key in the test run."""
    if not _STORE:
        raise RuntimeError("simcache.configure(tmp_path_factory) first")
    ngspice.check_gmin(deck, name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    k = key(deck, name, op_fallback)
    entry = _STORE[0] / k
    with runcache.locked(_STORE[0], [k]):
        if not (entry / "outcome.json").is_file():
            return _first(deck, folder, name, op_fallback, entry)
    return _replay(entry, deck, folder, name, op_fallback)


def _first(deck: str, folder: Path, name: str, op_fallback: bool, entry: Path) -> ngspice.Result:
    before = {p.name: p.stat().st_mtime_ns for p in folder.iterdir()}
    tmp = entry.with_name(entry.name + ".tmp")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir()
    try:
        res = ngspice.run(deck, folder, name, op_fallback)
    except LasplitError as exc:
        _keep(folder, name, before, tmp)
        (tmp / "outcome.json").write_text(json.dumps({"error": str(exc)}))
        os.replace(tmp, entry)
        raise
    _keep(folder, name, before, tmp)
    (tmp / "outcome.json").write_text(json.dumps({"error": None}))
    os.replace(tmp, entry)
    return res


def _keep(folder: Path, name: str, before: dict, tmp: Path) -> None:
    """The files the session wrote (new or changed; not its deck nor .spiceinit), linked
    (every later write of the bench's replaces a file, never writes into one)."""
    inputs = {f"{name}.cir", ".spiceinit"}
    for p in folder.iterdir():
        if p.is_file() and p.name not in inputs and before.get(p.name) != p.stat().st_mtime_ns:
            dst = tmp / p.name.replace(name, PLACEHOLDER)
            try:
                os.link(p, dst)
            except OSError:
                shutil.copyfile(p, dst)


def _replay(entry: Path, deck: str, folder: Path, name: str, op_fallback: bool) -> ngspice.Result:
    write_atomic(folder / ".spiceinit", ngspice.SPICEINIT)
    write_atomic(folder / f"{name}.cir", deck)
    for p in entry.iterdir():
        if p.name != "outcome.json":
            shutil.copyfile(p, folder / p.name.replace(PLACEHOLDER, name))
    error = json.loads((entry / "outcome.json").read_text())["error"]
    if error is not None:
        raise LasplitError(error)
    log = (folder / f"{name}.log").read_text()
    ngspice.check(log, f"{folder / name}.cir", op_fallback)
    return ngspice.Result(log, ngspice.measures(log), folder)


class _BenchNgspice:
    """lasplit.sim.ngspice as the benches (bench, latch_bench) see it in a test process:
    run() through the store on a thread inside shared(), the module's own run() everywhere
    else."""

    def __getattr__(self, attr):
        return getattr(ngspice, attr)

    @staticmethod
    def run(deck, folder, name="run", op_fallback=False):
        if getattr(_LOCAL, "on", False):
            return run(deck, folder, name, op_fallback)
        return ngspice.run(deck, folder, name, op_fallback)


for _bench in (bench, latch_bench):
    if not isinstance(_bench.ngspice, _BenchNgspice):
        _bench.ngspice = _BenchNgspice()
