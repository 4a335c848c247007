"""The characterization pool (lasplit.sim.pool): the same Liberty whatever runs it.

- One corner of one cell (POOL_CELLS: the pool's behaviour is no cell's; every cell's
  Liberty is regenerated and checked by tests/test_liberty.py) through `lasplit lib`
  twice at once on one build folder: one run on the local process pool, one on a Dask
  LocalCluster (two worker processes, one thread each) through --scheduler. Both
  succeed, their Liberty and Verilog files are byte-identical, and no run folder is
  left behind.
- The pieces' measures of the local run replayed through a ThreadPoolExecutor of 1
  worker (finishing in order) and of as many as the pieces (finishing in reverse):
  the same Liberty to the byte.
- pool.run keeps the order of its arguments and raises the first failure; --jobs 0
  and --scheduler without Dask's package are one-line errors.
- pool.Reporting (the progress of `lasplit lib`): a step for each job that finishes
  well, none for a failed or cancelled one, every step shown before the last line.
"""
from __future__ import annotations

import functools
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import REPO, run_lasplit
from lasplit import cli
from lasplit.errors import LasplitError
import simcases as sc
from lasplit.sim import characterize, pool
from lasplit.views import liberty

pytestmark = pytest.mark.xdist_group("pool")

CORNER = "tt"
LOCAL_JOBS = 3                   # a count of processes: the cell's pieces (2) run at once
# the first registered cell: its pieces run at once on the local pool, and the cycle runs,
# submitted last, end first (out of submission order); each cell costs a corner's
# characterization twice here
POOL_CELLS = sc.CELLS[:1]


@functools.cache
def _both(root: Path, cell: str) -> dict:
    """The corner on the local pool (in this process, its pieces recorded) and, at the
    same time, on a Dask LocalCluster through the CLI; one build folder."""
    from dask.distributed import LocalCluster
    work = root / cell
    work.mkdir()
    build = work / "build"
    characterize.netlists(cell, build)               # built and extracted before either run
    recorded: dict = {}
    real_run = pool.run

    def recording_run(fn, args, executor):
        results = real_run(fn, args, executor)
        recorded.update((a, r.value) for a, r in zip(args, results))
        return results

    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as cluster, pytest.MonkeyPatch.context() as mp:
        with open(work / "dask.log", "w") as log:
            dask_run = subprocess.Popen(
                [sys.executable, "-m", "lasplit", "lib", "--corner", CORNER, "--cells", cell,
                 "--scheduler", cluster.scheduler_address, "--out", str(work / "dask"),
                 "--build", str(build)], cwd=REPO, stdout=log, stderr=subprocess.STDOUT)
            mp.setattr(pool, "run", recording_run)
            local_rc = cli.main(["lib", "--corner", CORNER, "--cells", cell,
                                 "--jobs", str(LOCAL_JOBS), "--out", str(work / "local"),
                                 "--build", str(build)])
            dask_rc = dask_run.wait()
    return {"work": work, "build": build, "local_rc": local_rc, "dask_rc": dask_rc,
            "dask_log": (work / "dask.log").read_text(), "measures": recorded}


@pytest.fixture(scope="session")
def pool_root(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("pool")


@pytest.fixture
def both(pool_root, cell) -> dict:
    return _both(pool_root, cell)


def _views(folder: Path) -> dict[str, bytes]:
    return {p.name: p.read_bytes() for p in sorted(folder.iterdir())}


@sc.each_cell("pool", cells=POOL_CELLS)
def test_dask_and_local_pool_agree_side_by_side(both, cell):
    assert both["local_rc"] == 0
    assert both["dask_rc"] == 0, both["dask_log"][-3000:]
    local, dask = _views(both["work"] / "local"), _views(both["work"] / "dask")
    assert set(local) == {f"lasplit_{CORNER}.lib", f"{cell}.v"}
    assert dask == local
    runs = both["build"] / "liberty" / CORNER / cell
    assert list(runs.iterdir()) == []                # every run folder removed on success


@sc.each_cell("pool", cells=POOL_CELLS)
def test_liberty_does_not_depend_on_finish_order(both, tmp_path, monkeypatch, cell):
    measures = both["measures"]
    order = list(measures)                           # the order of submission
    n = len(order)
    assert [p.name for p in order] == characterize.piece_names(cell)
    finished: list[int] = []
    gates = [threading.Event() for _ in order]

    def replay(piece, reverse):
        k = order.index(piece)
        if reverse and k + 1 < n:                    # all run at once: wait for the next
            assert gates[k + 1].wait(60), f"piece {k + 1} never finished"
        finished.append(k)
        gates[k].set()
        return measures[piece]

    texts, ends = {}, {}
    for workers in (1, n):
        finished.clear()
        for g in gates:
            g.clear()
        monkeypatch.setattr(characterize, "run_piece", lambda p: replay(p, workers == n))
        out = tmp_path / str(workers)
        with ThreadPoolExecutor(workers) as ex:
            liberty.write_corners([CORNER], [cell], out, both["build"], ex)
        texts[workers], ends[workers] = _views(out), list(finished)
    assert ends == {1: list(range(n)), n: list(reversed(range(n)))}
    assert texts[1] == texts[n] == _views(both["work"] / "local")


def _square(x: int) -> int:
    time.sleep(0.02 * (5 - x))
    return x * x


def _fail_on_3(x: int) -> int:
    if x == 3:
        raise LasplitError(f"job {x} failed")
    return x


def test_pool_run_keeps_the_order_of_its_arguments():
    for workers in (1, 3):
        with ThreadPoolExecutor(workers) as ex:
            done = pool.run(_square, list(range(6)), ex)
        assert [d.value for d in done] == [x * x for x in range(6)]
        assert all(d.end >= d.start and d.cpu_s >= 0 for d in done)


def test_pool_run_raises_the_first_failure():
    with ThreadPoolExecutor(2) as ex, pytest.raises(LasplitError, match="job 3 failed"):
        pool.run(_fail_on_3, list(range(6)), ex)


def _one_line_error(proc, *words):
    lines = [ln for ln in proc.stderr.splitlines() if ln.strip()]
    assert proc.returncode == 2 and len(lines) == 1 and lines[0].startswith("lasplit: error:"), \
        proc.stderr
    for w in words:
        assert w in lines[0], lines[0]


def test_jobs_must_be_positive(tmp_path):
    _one_line_error(run_lasplit("lib", "--corner", CORNER, "--jobs", "0", "--out", tmp_path,
                                "--build", tmp_path / "b"), "--jobs 0")


def test_scheduler_without_dask_names_the_fix(tmp_path):
    """Where Dask's distributed package is missing, --scheduler says what to install."""
    (tmp_path / "dask").mkdir()
    (tmp_path / "dask" / "__init__.py").write_text("raise ImportError('no dask here')\n")
    proc = run_lasplit("lib", "--corner", CORNER, "--scheduler", "tcp://127.0.0.1:1",
                       "--out", tmp_path, "--build", tmp_path / "b",
                       env={"PYTHONPATH": str(tmp_path)})
    _one_line_error(proc, "--scheduler", "pip install")


# Progress of a pool (pool.Reporting: `lasplit lib` steps a Progress per finished job) ----

class _Steps:
    """A Progress stand-in: records what it is told."""

    def __init__(self, gate: threading.Event | None = None):
        self.calls: list[str] = []
        self.gate = gate

    def start(self):                   # once, like Progress.start
        if "start" not in self.calls:
            self.calls.append("start")
        return self

    def step(self, label=""):
        if self.gate is not None:
            assert self.gate.wait(60), "never let through"
        self.calls.append(f"step {label}")


def _piece(cell, corner, name):
    from types import SimpleNamespace
    return SimpleNamespace(cell=cell, corner=corner, name=name)


def test_describe_names_a_piece():
    assert pool.describe(_piece("scrl_inv_1", "tt", "setup_A_r")) == "scrl_inv_1 tt setup_A_r"
    assert pool.describe(7) == "7"
    assert pool.describe("x" * 60) == "x" * 60                       # just inside: whole
    assert pool.describe("x" * 61) == "x" * 57 + "..."                # just past: cut


@pytest.mark.parametrize("workers", [1, 3])
def test_reporting_steps_each_finished_job(workers):
    steps = _Steps()
    with ThreadPoolExecutor(workers) as ex, pool.reporting(ex, steps) as rex:
        done = pool.run(_square, list(range(6)), rex)
    assert [d.value for d in done] == [x * x for x in range(6)]      # results as before
    assert steps.calls[0] == "start"
    assert sorted(steps.calls[1:]) == [f"step {x}" for x in range(6)]


def test_reporting_does_not_step_a_failed_or_cancelled_job():
    steps = _Steps()
    with ThreadPoolExecutor(1) as ex, pool.reporting(ex, steps) as rex:
        with pytest.raises(LasplitError, match="job 3 failed"):
            pool.run(_fail_on_3, list(range(6)), rex)
    # 0, 1, 2 finished; 3 failed; 4 and 5 were cancelled or finished before the cancel
    stepped = [c for c in steps.calls if c.startswith("step")]
    assert stepped[:3] == ["step 0", "step 1", "step 2"] and "step 3" not in stepped


def test_reporting_settles_before_the_last_line():
    """A future's waiters wake before its callbacks run: settle() waits for the step of
    every finished job, so the progress's last line comes after every step."""
    gate = threading.Event()
    steps = _Steps(gate)
    order: list[str] = []
    with ThreadPoolExecutor(1) as ex:
        rex = pool.Reporting(ex, steps)
        fut = rex.submit(_square, 4)
        while not fut.done():                  # the result is set; its callback waits
            time.sleep(0.001)
        settler = threading.Thread(target=lambda: (rex.settle(), order.append("settled")))
        settler.start()
        settler.join(0.05)                     # give it the chance to return too early
        order.append("let through")
        gate.set()
        settler.join()
    assert order == ["let through", "settled"] and steps.calls == ["start", "step 4"]
