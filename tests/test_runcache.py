"""tests/runcache.py, the tool runs shared by the tests of one pytest run: a key runs once,
a failed run fails every reader, several keys run the missing ones together, and another
process waits for a run in progress and reads it."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

import runcache

HERE = Path(__file__).resolve().parent


def test_key_is_the_content():
    assert runcache.key("a", b"b") == runcache.key("a", b"b") != runcache.key("ab", b"")
    assert runcache.key("x", Path(__file__)) == runcache.key("x", Path(__file__).read_bytes())


def test_a_key_runs_once_and_a_failure_fails_every_reader(tmp_path):
    calls = []
    assert runcache.shared(tmp_path, "k", lambda: calls.append(1) or 7) == 7
    assert runcache.shared(tmp_path, "k", lambda: calls.append(1) or 8) == 7
    assert calls == [1]

    def fail():
        calls.append(2)
        raise ValueError("the run failed")
    for _ in range(2):
        with pytest.raises(ValueError, match="the run failed"):
            runcache.shared(tmp_path, "bad", fail)
    assert calls == [1, 2]


def test_a_failure_that_does_not_pickle_fails_every_reader_by_its_text(tmp_path):
    class Local(Exception):                  # a class of a function's own: pickle refuses it
        pass

    def fail():
        raise Local("half a report")
    with pytest.raises(Local, match="half a report"):
        runcache.shared(tmp_path, "k", fail)
    with pytest.raises(RuntimeError, match="Local: half a report"):
        runcache.shared(tmp_path, "k", lambda: 1)


def test_each_runs_the_missing_keys_together(tmp_path):
    asked = []

    def runner(keys):
        def run(todo):
            asked.append([keys[i] for i in todo])
            return [ValueError(f"no {keys[i]}") if keys[i] == "b" else keys[i] * 2 for i in todo]
        return run
    first = runcache.shared_each(tmp_path, ["a", "b", "c"], runner(["a", "b", "c"]))
    assert first[0] == "aa" and str(first[1]) == "no b" and first[2] == "cc"
    again = runcache.shared_each(tmp_path, ["c", "d", "b"], runner(["c", "d", "b"]))
    assert asked == [["a", "b", "c"], ["d"]]
    assert again[0] == "cc" and again[1] == "dd" and str(again[2]) == "no b"

    def broken(todo):
        raise RuntimeError("the tool is missing")
    got = runcache.shared_each(tmp_path, ["e", "a"], broken)
    assert isinstance(got[0], RuntimeError) and got[1] == "aa"


def test_another_process_waits_and_reads(tmp_path):
    """A second process asks for a key while the first runs it: it waits for that run (the
    first holds it until the test lets it end, after the second has started) and reads its
    value; it never runs the key itself."""
    code = ("import sys, time; sys.path.insert(0, sys.argv[1]); import runcache; "
            "from pathlib import Path; root, mark, name = Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]\n"
            "def run():\n    mark.touch()\n    while not (root / 'go').exists(): time.sleep(0.01)\n    return name\n"
            "print(runcache.shared(root, 'k', run))")
    def start(mark, name):
        return subprocess.Popen([sys.executable, "-c", code, str(HERE), str(tmp_path), str(tmp_path / mark), name],
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    first = start("started", "first")
    while not (tmp_path / "started").exists():
        assert first.poll() is None, first.communicate()
    second = start("again", "second")
    (tmp_path / "go").touch()
    out = [p.communicate() for p in (first, second)]
    assert [o.strip() for o, _ in out] == ["first", "first"], out
    assert not (tmp_path / "again").exists()
