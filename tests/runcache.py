"""Results of identical tool runs, shared by the tests of one pytest run.

A run is known by a key: a hash of everything it reads (the tool's script or deck, the
input's bytes, its top cell). The first test (of any xdist worker) that asks for a key
runs it, holding the key's lock (fcntl.flock); every other test that asks for it waits
for that run and reads its result. A run that raised fails every test that reads it,
with the same exception. The folder is the run's own (the parent of an xdist worker's
base folder is the run's, shared by its workers; without xdist the base folder itself),
so nothing is read from another pytest run.
"""
from __future__ import annotations

import contextlib
import fcntl
import hashlib
import os
import pickle
import threading
from pathlib import Path


def folder(tmp_path_factory) -> Path:
    """This pytest run's cache folder, shared by its xdist workers."""
    base = Path(tmp_path_factory.getbasetemp())
    root = (base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base) / "runcache"
    root.mkdir(parents=True, exist_ok=True)
    return root


def key(*parts) -> str:
    """A hash of parts (str, bytes, or a Path: its bytes), each length-prefixed."""
    h = hashlib.sha256()
    for p in parts:
        data = p.read_bytes() if isinstance(p, Path) else p if isinstance(p, bytes) else str(p).encode()
        h.update(len(data).to_bytes(8, "little") + data)
    return h.hexdigest()


@contextlib.contextmanager
def locked(root: Path, keys: list[str]):
    """Hold the locks of keys, taken in sorted order (no two holders wait on each other)."""
    with contextlib.ExitStack() as stack:
        for k in sorted(set(keys)):
            f = stack.enter_context(open(root / f"{k}.lock", "w"))
            fcntl.flock(f, fcntl.LOCK_EX)
        yield


def _read(root: Path, k: str):
    path = root / f"{k}.pickle"
    return pickle.loads(path.read_bytes()) if path.is_file() else None


def _write(root: Path, k: str, ok: bool, value) -> None:
    try:
        data = pickle.dumps((ok, value))
    except Exception:
        if ok:
            raise
        # an exception that does not pickle still fails every reader, by its text
        data = pickle.dumps((False, RuntimeError(f"{type(value).__name__}: {value}")))
    tmp = root / f".{k}.{os.getpid()}.{threading.get_ident()}"
    tmp.write_bytes(data)
    os.replace(tmp, root / f"{k}.pickle")


def _give(entry):
    ok, value = entry
    if not ok:
        raise value
    return value


def shared(root: Path, k: str, run):
    """run() once for key k in this pytest run; its value (or its exception) for every caller."""
    with locked(root, [k]):
        entry = _read(root, k)
        if entry is None:
            try:
                entry = (True, run())
            except Exception as exc:          # a failed run fails every reader
                entry = (False, exc)
            _write(root, k, *entry)
    return _give(entry)


def shared_each(root: Path, keys: list[str], run_missing) -> list:
    """Results of several keys, each a value or the exception that failed its run.
    run_missing(indices) runs, in one go, the keys no earlier run holds and returns a
    list in the order of indices (a value, or an exception for a run that failed); if it
    raises, that exception is the result of each of them."""
    with locked(root, keys):
        entries = [_read(root, k) for k in keys]
        todo = [i for i, e in enumerate(entries) if e is None]
        if todo:
            try:
                got = [(not isinstance(v, Exception), v) for v in run_missing(todo)]
            except Exception as exc:          # the whole run failed: so does every key it held
                got = [(False, exc)] * len(todo)
            for i, entry in zip(todo, got):
                entries[i] = entry
                _write(root, keys[i], *entry)
    return [value for _, value in entries]
