"""A job pool over any concurrent.futures executor: a local process pool by default, a
Dask distributed cluster's executor where a team has one.

Jobs are independent calls fn(arg) (ngspice sessions, each in a run folder of its
own); results come back in the order of the arguments, whatever the executor, the
number of workers or the order the jobs finish in, so what is made of them repeats
to the byte. Each result carries the CPU seconds of the child processes the job
waited for (ngspice) and its start and end: exact where a worker runs one job at a
time (the local pool, Dask workers with one thread), since RUSAGE_CHILDREN is the
worker process's. fn and its arguments travel to other processes: module-level
functions and picklable values.

reporting(executor, progress) wraps any executor so that every job it runs steps a
lasplit.progress.Progress as it finishes (`lasplit lib`'s progress): the code that
submits the jobs (liberty.write_corners -> characterize -> run) is not touched.
"""
from __future__ import annotations

import multiprocessing
import os
import resource
import threading
import time
from concurrent import futures
from concurrent.futures import Executor
from contextlib import contextmanager
from dataclasses import dataclass
from typing import TYPE_CHECKING, Any, Callable, Iterator

from lasplit.errors import LasplitError

if TYPE_CHECKING:
    from lasplit.progress import Progress


@dataclass
class Done:
    """One job's value, its children's CPU seconds and its wall-clock span (epoch s)."""
    value: Any
    cpu_s: float
    start: float
    end: float


def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def timed(fn: Callable, arg) -> Done:
    """fn(arg) with its accounting (runs in the worker)."""
    c0, t0 = _cpu(), time.time()
    value = fn(arg)
    return Done(value, _cpu() - c0, t0, time.time())


def cores() -> int:
    """The cores this process may run on (its affinity: taskset and cpusets count)."""
    return len(os.sched_getaffinity(0))


def run(fn: Callable, args: list, executor: Executor) -> list[Done]:
    """fn(arg) for every arg on `executor`, submitted in the order of `args` (a pool
    starts them in that order: put the longest first); the results in that order.
    The first failure (in that order) is raised once the jobs not yet started are
    cancelled."""
    subs = [executor.submit(timed, fn, a) for a in args]
    done, _ = futures.wait(subs, return_when=futures.FIRST_EXCEPTION)
    failed = [f for f in subs if f in done and f.exception() is not None]
    if failed:
        for f in subs:
            f.cancel()
        raise failed[0].exception()
    return [f.result() for f in subs]


@contextmanager
def executor(jobs: int | None = None, scheduler: str | None = None) -> Iterator[Executor]:
    """A local process pool of `jobs` workers (default: cores()), or, with
    `scheduler` (a Dask distributed scheduler's address), that cluster's executor: its
    workers must import lasplit and run ngspice with the kit, and may write under the
    build folder's path (run folders)."""
    if jobs is not None and jobs < 1:
        raise LasplitError(f"--jobs {jobs}: at least one job at a time")
    if scheduler is None:
        # forkserver: workers start clean whatever threads the caller runs (a Dask
        # client, a test's cluster), where a fork could inherit a held lock
        ctx = multiprocessing.get_context("forkserver")
        with futures.ProcessPoolExecutor(jobs or cores(), mp_context=ctx) as ex:
            try:
                yield ex
            except BaseException:
                ex.shutdown(cancel_futures=True)
                raise
        return
    try:
        from dask.distributed import Client
    except ImportError:
        raise LasplitError("--scheduler needs Dask's distributed package: "
                           "pip install 'lasplit[dask]' (or pip install distributed)") from None
    try:
        client = Client(scheduler)
    except (OSError, TimeoutError, ValueError) as exc:
        raise LasplitError(f"cannot reach the Dask scheduler at {scheduler}: {exc}") from None
    try:
        yield client.get_executor(pure=False)    # pure=False: every piece runs, none is shared
    finally:
        client.close()


def describe(arg) -> str:
    """A job's words in a progress line: a characterization piece as 'CELL CORNER NAME'
    (scrl_inv_1 tt setup_A_r), anything else as its text, cut to 60 characters."""
    if all(hasattr(arg, k) for k in ("cell", "corner", "name")):
        return f"{arg.cell} {arg.corner} {arg.name}"
    text = str(arg)
    return text if len(text) <= 60 else text[:57] + "..."


class Reporting(Executor):
    """`inner` with a Progress stepped by each job that finishes well (a failed or
    cancelled job is not a step), labelled describe(its last argument). The first
    submit starts the progress (its header, its clock). settle() returns once the
    steps of every job already finished are shown: a future's waiters wake before its
    callbacks run, so without it a last step could follow the progress's last line."""

    def __init__(self, inner: Executor, progress: "Progress",
                 label: Callable[[Any], str] = describe):
        self.inner = inner
        self.progress = progress
        self.label = label
        self._stepped: list[tuple[futures.Future, threading.Event]] = []
        self._lock = threading.Lock()

    def submit(self, fn, /, *args, **kwargs):
        self.progress.start()
        what = self.label(args[-1]) if args else getattr(fn, "__name__", "")
        fut = self.inner.submit(fn, *args, **kwargs)
        shown = threading.Event()

        def done(f):
            try:
                if not f.cancelled() and f.exception() is None:
                    self.progress.step(what)
            finally:
                shown.set()
        with self._lock:
            self._stepped.append((fut, shown))
        fut.add_done_callback(done)
        return fut

    def settle(self) -> None:
        with self._lock:
            pending = list(self._stepped)
        for fut, shown in pending:
            if fut.done():
                shown.wait()

    def shutdown(self, wait: bool = True, *, cancel_futures: bool = False) -> None:
        if cancel_futures:
            self.inner.shutdown(wait=wait, cancel_futures=True)
        else:
            self.inner.shutdown(wait=wait)


@contextmanager
def reporting(inner: Executor, progress: "Progress",
              label: Callable[[Any], str] = describe) -> Iterator[Reporting]:
    """Reporting(inner, progress) for a block; settled when the block ends."""
    rex = Reporting(inner, progress, label)
    try:
        yield rex
    finally:
        rex.settle()
