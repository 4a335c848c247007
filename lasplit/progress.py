"""Progress of a long run, on stderr (stdout stays what scripts parse).

    from lasplit.progress import Progress
    with Progress("lib tt,ss,ff", total=24) as p:   # header: what runs, how many steps
        ...
        p.step("scrl_inv_1 tt setup_A_r")            # one more step finished

On a terminal one line is rewritten in place (\\r):

    lib tt,ss,ff: 7/24 scrl_inv_1 tt setup_A_r, 1m20s, about 3m28s left

elsewhere (a pipe, a CI log) one such line a step, flushed. The estimate is
elapsed / done * (total - done), none before the first step nor when the total is
unknown (total=None: "step 7"). On exit a last line, "lib tt,ss,ff: 24/24 done in
4m02s", or "stopped at 7/24 after 1m20s" when the block raised.

lazy=True shows nothing until start() or the first step(): a run that fails before
its work begins (bad input, a missing tool) then ends in its one error line alone.
start() shows the header and starts the clock (the time before it, e.g. an
extraction, is not the steps' and would spoil the estimate); a step() before any
start() shows the header with the clock from entry. A lazy run that showed nothing
shows no last line either.

The words depend only on the clock (Progress(..., clock=fake)), so tests pin them
exactly. step() and write() may be called from any thread (a pool's completion
callbacks); a step() after the last line is ignored.
"""
from __future__ import annotations

import sys
import threading
import time
from typing import Callable, TextIO


def duration(seconds: float) -> str:
    """42s, 1m20s, 4m02s, 1h05m: whole seconds, rounded down."""
    s = max(0, int(seconds))
    if s < 60:
        return f"{s}s"
    if s < 3600:
        return f"{s // 60}m{s % 60:02d}s"
    return f"{s // 3600}h{s % 3600 // 60:02d}m"


class Progress:
    """Counts finished steps of one run named `what` and says how far it is."""

    def __init__(self, what: str, total: int | None = None, *, unit: str = "step",
                 lazy: bool = False, clock: Callable[[], float] = time.monotonic,
                 stream: TextIO | None = None):
        if total is not None and total < 0:
            raise ValueError(f"total {total}: a count of steps, 0 or more")
        self.what = what
        self.total = total
        self.unit = unit             # the header's word: "24 steps", "24 ngspice runs"
        self.done = 0
        self.lazy = lazy
        self._clock = clock
        self._stream = sys.stderr if stream is None else stream
        self._tty = bool(getattr(self._stream, "isatty", lambda: False)())
        self._lock = threading.Lock()
        self._origin: float | None = None
        self._shown = False          # the header is out
        self._standing = ""          # the line standing on a terminal ("" none)
        self._closed = False

    # -- the words -------------------------------------------------------------
    def header(self) -> str:
        if self.total is None:
            return f"{self.what}: started"
        return f"{self.what}: {self.total} {self.unit}{'' if self.total == 1 else 's'}"

    def line(self, label: str = "") -> str:
        """The words after the latest step (what a terminal shows)."""
        elapsed = self._clock() - self._origin
        where = f"step {self.done}" if self.total is None else f"{self.done}/{self.total}"
        parts = [f"{self.what}: {where}{' ' + label if label else ''}", duration(elapsed)]
        if self.total is not None and self.done > 0:
            left = max(0.0, elapsed / self.done * (self.total - self.done))
            parts.append(f"about {duration(left)} left")
        return ", ".join(parts)

    def final(self, failed: bool = False) -> str:
        elapsed = duration(self._clock() - self._origin)
        where = str(self.done) if self.total is None else f"{self.done}/{self.total}"
        if failed:
            return f"{self.what}: stopped at {where} after {elapsed}"
        return f"{self.what}: {where} done in {elapsed}"

    # -- the output (callers hold the lock) --------------------------------------
    def _emit(self, text: str, *, keep: bool) -> None:
        """Show text: on a terminal over the standing line (left standing when keep),
        elsewhere as a line of its own."""
        if self._tty:
            pad = " " * max(0, len(self._standing) - len(text))
            self._stream.write("\r" + text + pad + ("" if keep else "\n"))
            self._standing = text if keep else ""
        else:
            self._stream.write(text + "\n")
        self._stream.flush()

    def _show_header(self) -> None:
        if not self._shown:
            self._shown = True
            if self._origin is None:
                self._origin = self._clock()
            self._emit(self.header(), keep=False)

    # -- the calls -----------------------------------------------------------------
    def start(self) -> "Progress":
        """Show the header (once); the clock starts now unless it already runs with
        the header out."""
        with self._lock:
            if not self._shown and not self._closed:
                self._origin = self._clock()
                self._show_header()
        return self

    def step(self, label: str = "") -> None:
        """One more step finished; label says which."""
        with self._lock:
            if self._closed:
                return
            self._show_header()
            self.done += 1
            self._emit(self.line(label), keep=True)

    def write(self, text: str, to: TextIO | None = None) -> None:
        """A line of its own (a result) on `to` (default: the progress stream) that
        does not break the line standing on a terminal: cleared, then drawn again."""
        with self._lock:
            standing = self._standing if self._tty else ""
            if standing:
                self._stream.write("\r" + " " * len(standing) + "\r")
                self._stream.flush()
            out = self._stream if to is None else to
            out.write(text + "\n")
            out.flush()
            if standing:
                self._stream.write(standing)
                self._stream.flush()

    def close(self, failed: bool = False) -> None:
        """The last line (once): done, or stopped when failed; none for a lazy run
        that showed nothing."""
        with self._lock:
            if self._closed:
                return
            self._closed = True
            if self._shown:
                self._emit(self.final(failed), keep=False)

    def __enter__(self) -> "Progress":
        if self.lazy:
            with self._lock:
                self._origin = self._clock()
            return self
        return self.start()

    def __exit__(self, exc_type, exc, tb) -> None:
        self.close(failed=exc_type is not None)
