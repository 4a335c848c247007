"""Gate 6: the Liberty of every corner and the Verilog models read from it, for every
registered cell (lasplit.cells.names(): each test is parametrized over the cells, so a
cell is tested the moment it is registered).

- OpenSTA reads each corner's library, links a netlist of each cell (u1 -> u2 -> y,
  tests/cases/lib_top*.v) and every instance has a liberty cell (a black box only
  warns and exits 0: parsed here).
- OpenSTA's numbers: with lasplit's Liberty read before the kit's, the PHI -> Y
  arrival and Y's slew (the slowest arc), the delay and slew OpenSTA computes for each
  input state's arc (by its `when`) and the setup check of each input against PHI
  that OpenSTA reports at index corners and one inner point equal the table values
  there (lookup), at every corner (tests/cases/lib_numbers.tcl); so does each input's
  hold check (STA_HOLD_TCL: the input rising is held to its hold_rising
  rise_constraint, falling to its fall_constraint).
- The committed lib/lasplit_C.lib equals a fresh characterization, entry by entry (spec
  tolerances.liberty_regen_rel / _abs_ps), cell by cell: every delay, transition,
  energy, capacitance and leakage regenerated in full as `lasplit lib` does; each setup
  and hold simulated at its committed value -/+ the tolerance (characterize's `check`),
  with the full search where the crossing lies outside, so a miss reports the fresh value.
- Independent benches (tests/benches/scrl_bench.py: own decks, own reading)
  re-simulate at every corner the corner points of each table of every input state
  (first and last ramp x the first, second and last load, BENCH_LOADS: the first
  column the project's point below the spec's loads, the second the spec's first;
  setup and hold of each input at first and last input ramp x first and last PHI
  ramp, the hold riding in the setup's sessions), at tt also the index point, the
  arcs from rest, the pin capacitances and every leakage state, and must agree. Each
  setup and hold search starts at the committed library's value (bench_seed): the
  figure is the bench's own crossing, and a value that misses it by more than the
  seed's bracket gives the full search. Damaged copies of the library (a delay halved,
  one only at the last ramp, rise and fall swapped, min for max, one arc's `when`
  swapped with another's, two inputs' setups or the inputs themselves swapped, a hold
  halved or its edges swapped, hold and setup swapped, a leakage state moved ...) fail
  on every cell they apply to, at every corner. Damages name a column (a table kind), a role (the rail_hi pin,
  the first input) or a position (the first two arcs), never one cell's numbers.
- The function of Y from a truth-table simulation of the extracted cell (every input
  state, neutral and released states too) against the Liberty function and the
  Verilog model run in Icarus; the area against the GDS boundary; each pg_pin's type
  and voltage against what it connects to (device bodies, the rail on the top or
  bottom edge).
- lib/CELL.v carries the tt cell_rise/cell_fall of the slowest state at VERILOG_POINT.

Every simulation of the module (the regeneration, one characterization over every corner
and cell with its own pool of LIB_JOBS, and each bench run, each in its own folder)
runs in one bounded pool of POOL process slots (fixture `runs`): the regeneration
holds LIB_JOBS of them, so no more than POOL ngspice processes run at once.
"""
from __future__ import annotations

import json
import math
import os
import pickle
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from functools import cache, partial
from pathlib import Path
from typing import Callable

import pytest

from lasplit import tech
from lasplit.cells import get, names
from lasplit.errors import LasplitError
from lasplit.sim import characterize, sequence
from lasplit.spec import corner, spec
from lasplit.views import liberty as lv
from lasplit.views.verilog import delays as verilog_delays
from lasplit.views.verilog import model

from benches import scrl_bench

pytestmark = pytest.mark.xdist_group("liberty")

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
LIB = REPO / "lib"
CELLS = names()
CORNERS = spec()["signoff"]["liberty_corners"]
CELL_CORNERS = [(cell, c) for cell in CELLS for c in CORNERS]
# The SCRL gates (family scrl_gate): the benches, damages, OpenSTA netlists, truth tables and
# Verilog delays below are theirs (PHI -> Y arcs, setups against PHI). The latch (family
# scrl_latch) has its own: tests/test_latch_liberty.py, tests/test_latch_sta.py and
# tests/test_latch_verilog.py. The regeneration, the library's cell list, the area and the
# pg_pins hold for every registered cell.
GATES = [cell for cell in CELLS if get(cell).family == "scrl_gate"]
GATE_CORNERS = [(cell, c) for cell in GATES for c in CORNERS]
TOLS = spec()["tolerances"]
WAVE = spec()["waveform"]
RAMPS = [float(r) for r in WAVE["ramps_ns"]]
LOADS = characterize.LOADS_FF          # the spec's load_ff and the project's point below it
# the load columns the benches re-simulate: the index's ends and the spec's first point
BENCH_LOADS = [LOADS[0], LOADS[1], LOADS[-1]]
REF_LOAD = float(WAVE["reference_load_ff"])
RAMP, LOAD_FF = lv.VERILOG_POINT                      # 20 ns, 10 fF: the index point
CAP_RAMP = float(spec()["signoff"]["model_check_ramps_ns"][0])   # pin capacitances
INDEX_CORNER = "tt"
CONTROL_ROLES = ("pass", "pass_b", "rail_hi", "rail_lo")         # P, P_B, PHI, PHI_B
DELAY_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# The pool: at most POOL processes at once (a count); at least 2, the machine's cores.
POOL = max(2, int(os.environ.get("LASPLIT_TEST_JOBS") or len(os.sched_getaffinity(0))))
LIB_JOBS = min(3, POOL)      # the regeneration's own pool: it holds that many of POOL's slots

HOLD_ABS_NS = 0.05           # holds: an absolute part where a hold comes near 0 ns
# Independent checks, (relative, absolute) per entry type, the larger wins. Each is
# far inside a factor of 2 and inside half the measured separation where a swap is
# visible (test_tolerances_separate_swapped_entries prints it point by point and holds
# that every swapped pair is visible somewhere at every corner). The arcs are one per
# input state, each of one kind (Y rises where the function is 1): a swap of cell_rise
# and cell_fall, of the transitions or of two arcs of opposite sense leaves a state
# without its table and is caught whatever the numbers. Visible by the numbers (tt):
# inverter, A's setups rising/falling 7.94 / 8.48 ns at the index point (6.8 %), A's
# capacitance 1.073 / 1.088 fF (1.4 %: the narrowest); NAND, A's and B's setups (their
# timing groups swapped) 8.57 / 8.94 ns falling at the index point (4.4 %), 3.22 / 3.43
# ns at 2 / 200 ns (6.4 %) while rising they stay within 3 % everywhere; A's and B's
# capacitances 1.10 / 1.43 fF rising. Too close for a swap: at tt the setups at an
# input ramp of 200 ns (inverter 2.6-3.6 %, NAND 0.1-0.6 %); the swaps are caught at the
# other points.
# Measured (every cell, tt, ss, ff, operating points converged): delays and transitions
# agree within 2e-4, from rest within 1.3e-3, energies 0.03 %, capacitances 1e-5,
# setups 0.25 %, leakage 0.2 % (NAND, tt, A&B with the pass gate on).
TOL = {
    "cell_rise": (TOLS["resim_rel"], TOLS["resim_abs_ps"] * 1e-3),   # spec: 5 % or 2 ps
    "cell_fall": (TOLS["resim_rel"], TOLS["resim_abs_ps"] * 1e-3),
    "rise_transition": (0.01, 0.0),
    "fall_transition": (0.01, 0.0),
    "rise_constraint": (0.02, 0.0),
    "fall_constraint": (0.02, 0.0),
    "hold": (0.02, HOLD_ABS_NS),         # each input's hold, either edge (it crosses 0 ns)
    "rise_power": (0.02, 1e-6),          # pJ: 2 % or 1 aJ
    "fall_power": (0.02, 1e-6),
    "capacitance": (0.005, 0.0),
    "leakage": (0.01, 0.0),
}
STA_TOL = (1e-5, 2e-6)    # OpenSTA against the table: float32 (1e-7), 6 decimals (5e-7 ns)
# OpenSTA's netlist of each cell: u1's inputs on ports of their lower-case names, u1's Y
# into u2's first input, u2's Y on the port y (top module lib_top)
STA_NETLISTS = {"scrl_inv_1": "lib_top.v", "scrl_nand2_1": "lib_top_nand2.v"}


def within(kind: str, got: float, want: float) -> bool:
    rel, ab = TOL[kind]
    return abs(got - want) <= max(rel * abs(want), ab)


def ends(xs: list[float]) -> list[float]:
    return [xs[0], xs[-1]]


def arc_points(c: str) -> list[tuple[float, float]]:
    """(ramp ns, load fF) of the delay, transition and energy tables checked at c."""
    pts = [(r, l) for r in ends(RAMPS) for l in BENCH_LOADS]
    return pts + ([(RAMP, LOAD_FF)] if c == INDEX_CORNER and (RAMP, LOAD_FF) not in pts else [])


def setup_points(c: str) -> list[tuple[float, float]]:
    """(input ramp, PHI ramp) of the setup tables checked at c."""
    pts = [(ta, tp) for ta in ends(RAMPS) for tp in ends(RAMPS)]
    return pts + ([(RAMP, RAMP)] if c == INDEX_CORNER and (RAMP, RAMP) not in pts else [])


def rest_ramps(c: str) -> list[float]:
    """PHI ramps at which the arcs from rest (inputs held) are compared with the tables:
    from 20 ns on, where the cycle's history moves the delay by less than 1e-4 (at 2 ns
    an inverter's rise from rest takes 0.44 ns at tt, in the cycle 0.16 ns)."""
    return sorted({tp for _, tp in setup_points(c) if tp >= RAMP})


def states(cell: str) -> list[tuple[int, ...]]:
    return scrl_bench.states(cell)


def when_of(cell: str, state: tuple[int, ...]) -> str:
    """The Liberty `when` of an input state: 'A&!B'."""
    return "&".join(p if b else f"!{p}" for p, b in zip(get(cell).inputs, state))


def pins_of(cell: str) -> list[str]:
    """The input pins of the library cell: the data inputs, then P, P_B, PHI, PHI_B."""
    mod = get(cell)
    return mod.inputs + [mod.port(r) for r in CONTROL_ROLES]


# Fixtures -------------------------------------------------------------------------

@pytest.fixture(scope="session")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("liberty")


def _regenerate(out: Path, build: Path, work: Path) -> dict:
    """Every corner and cell in one characterization on its own pool of LIB_JOBS processes,
    as the check of the committed library (characterize's `check`): each setup and hold
    point simulated at its committed value -/+ the tolerance, the full search where the
    crossing lies outside; every other figure regenerated in full. The Liberty of each
    corner and the Verilog models written to `out` as `lasplit lib` writes them."""
    from lasplit.sim import characterize, pool
    check = {c: lv.read(LIB / f"lasplit_{c}.lib") for c in CORNERS}
    with pool.executor(LIB_JOBS) as ex:
        data = characterize.characterize(CORNERS, CELLS, build, ex, check=check)
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for c in CORNERS:
        paths[c] = out / f"lasplit_{c}.lib"
        paths[c].write_text(lv.write(c, [d for d in data if d.corner == c]))
    lv.write_verilog(out)
    (work / "lib.log").write_text("".join(
        f"{d.cell} {d.corner}: {d.runs} runs, {d.cpu_seconds:.1f} s CPU, widened {d.widened}\n"
        for d in data))
    return {"paths": paths, "data": data}


class Runs(dict):
    """key -> result; a job that raised raises again where its result is read."""

    def __getitem__(self, key):
        value = dict.__getitem__(self, key)
        if isinstance(value, BaseException):
            raise value
        return value


class Slots:
    """POOL process slots: a job takes its count of them before it runs."""

    def __init__(self, n: int):
        self.free, self.cv = n, threading.Condition()

    @contextmanager
    def take(self, k: int):
        with self.cv:
            self.cv.wait_for(lambda: self.free >= k)
            self.free -= k
        try:
            yield
        finally:
            with self.cv:
                self.free += k
                self.cv.notify_all()


def bench_nets(cell: str, build: Path) -> dict[str, Path]:
    """{cell name: extracted netlist} of F and of its reverse gate R (sequence.wiring)."""
    from lasplit.signoff.extract import netlist
    cells = dict.fromkeys(name for name, _ in sequence.wiring(get(cell)).values())
    return {n: netlist(n, "extracted", build) for n in cells}


@cache
def _committed(c: str) -> lv.Group | None:
    """The committed lib/lasplit_C.lib, read once (None where it is missing or unreadable:
    every test of the committed library then fails on committed_text)."""
    try:
        return lv.read(LIB / f"lasplit_{c}.lib")
    except LasplitError:
        return None


def bench_seed(cell: str, c: str, pin: str, ta: float, tp: float, rises: bool) -> dict:
    """The committed library's setup of `pin` (rising: rise_constraint) and hold of the same
    input state (back from vdd: hold_rising fall_constraint) at (ta, tp): the seeds of the
    bench's searches (scrl_bench.arc_and_setup), NaN where the library lacks one (that
    search is then the full one). The bench's figures never depend on them."""
    lib = _committed(c)
    kind, hkind = (("rise_constraint", "fall_constraint") if rises
                   else ("fall_constraint", "rise_constraint"))
    return {"setup": _try(lambda: lv.lookup(lv.constraint(lib, cell, pin, kind), ta, tp)),
            "hold": _try(lambda: lv.lookup(lv.constraint(lib, cell, pin, hkind, "hold_rising"),
                                           ta, tp))}


def leak_job(cell: str, c: str) -> tuple:
    """The key of the setup job whose first session carries the leakage states (the
    first input's)."""
    return ("setups", cell, c, get(cell).inputs[0])


def cycle_points(c: str) -> list[tuple[float, float]]:
    """(ramp ns, load fF) of the cycle runs at c, in one session: the arc points and the
    pin capacitances' (CAP_RAMP, load 0)."""
    return arc_points(c) + [(CAP_RAMP, 0.0)]


def bench_jobs(cell: str, nets: dict[str, Path], bdir: Path,
               seeded: bool = True) -> list[tuple[tuple, Callable]]:
    """Every bench job of a cell at every corner: (key, job). Per input one job
    (scrl_bench.setups: every setup point and edge of the input side by side in shared
    sessions), each search starting at the committed library's values (bench_seed;
    `seeded` False: the full search); the first input's carries the leakage states and
    the arcs from rest; one job of every cycle run of the corner (scrl_bench.cycles:
    one session); the truth table."""
    mod = get(cell)
    jobs = []
    for c in CORNERS:
        # the arcs from rest of every state, at each PHI ramp compared, ride with one setup
        held_at = {tp: next(ta for ta, t in setup_points(c) if t == tp) for tp in rest_ramps(c)}
        for pin in mod.inputs:
            points = []
            for ta, tp in setup_points(c):
                for rises in (True, False):
                    held = tuple(states(cell)) if (pin == mod.inputs[0] and rises
                                                   and held_at.get(tp) == ta) else ()
                    points.append({"in_ramp_ns": ta, "phi_ramp_ns": tp, "rises": rises, "held": held,
                                   "seed": bench_seed(cell, c, pin, ta, tp, rises) if seeded else None})
            key = ("setups", cell, c, pin)
            jobs.append((key, partial(scrl_bench.setups, nets, c, bdir / cell / c / f"setups_{pin}",
                                      cell, pin, points, REF_LOAD, key == leak_job(cell, c))))
        jobs.append((("cycle", cell, c), partial(scrl_bench.cycles, nets, c, bdir / cell / c / "cycle",
                                                 cell, cycle_points(c))))
        jobs.append((("truth", cell, c), partial(scrl_bench.truth_table, nets, c,
                                                 bdir / cell / c / "truth", cell)))
    return jobs


def _length(key: tuple) -> float:
    """A rough cost for the order of the pool (the longest first): an input's setup
    points (sessions of many runs), a corner's cycle runs (one session of every cycle
    point), a truth table (operating points)."""
    return {"setups": 2.0, "cycle": 1.0}.get(key[0], 0.0)


@pytest.fixture(scope="session")
def runs(work) -> dict:
    """Every corner and cell regenerated through the CLI and every bench run, in one pool
    of POOL slots, the longest first; one build, extracted once before the pool."""
    out, build, bdir = work / "lib", work / "build", work / "bench"
    res, times = Runs(), {}
    jobs: list[tuple[tuple, Callable, int]] = [(("lib",), partial(_regenerate, out, build, work),
                                                LIB_JOBS)]
    benches = []
    for cell in GATES:
        try:
            nets = bench_nets(cell, build)      # the regeneration then reads them from here
        except Exception as exc:                # kept, raised where a result is read
            for key, _ in bench_jobs(cell, {}, bdir):
                res[key] = exc
            continue
        benches += bench_jobs(cell, nets, bdir)
    jobs += [(key, fn, 1) for key, fn in sorted(benches, key=lambda j: -_length(j[0]))]
    slots = Slots(POOL)

    def timed(key, fn, k):
        with slots.take(k):
            t0 = time.monotonic()
            try:
                return fn()
            except BaseException as exc:          # kept, raised where the result is read
                return exc
            finally:
                times[key] = time.monotonic() - t0

    t0 = time.monotonic()
    with ThreadPoolExecutor(POOL) as pool:
        futures = {key: pool.submit(timed, key, fn, k) for key, fn, k in jobs}
        for key, fut in futures.items():
            res[key] = fut.result()
    wall = time.monotonic() - t0
    with open(work / "results.pkl", "wb") as f:            # for a look after the run
        pickle.dump({k: v for k, v in res.items() if not isinstance(v, BaseException)}, f)
    (work / "times.json").write_text(json.dumps(
        {"pool": POOL, "wall": wall, **{" ".join(map(str, k)): v for k, v in times.items()}},
        indent=1))
    res["times"], res["wall"] = times, wall
    return res


@pytest.fixture(scope="session")
def regenerated(runs, work) -> dict:
    lib = runs[("lib",)]
    return {"paths": lib["paths"], "data": lib["data"], "time": runs["times"][("lib",)],
            "build": work / "build", "out": work / "lib"}


def bench_of(runs: dict, cell: str, c: str) -> dict:
    """The bench results of a cell at corner c, by entry."""
    mod = get(cell)
    cyc = runs[("cycle", cell, c)]
    b = {"cycle": {(r, l): cyc[(r, l)] for r, l in arc_points(c)},
         "setup": {}, "hold": {}, "others": {}, "rest": {}}
    for ta, tp in setup_points(c):
        for pin in mod.inputs:
            for rises, kind in ((True, "rise_constraint"), (False, "fall_constraint")):
                one = runs[("setups", cell, c, pin)]["points"][(ta, tp, rises)]
                b["setup"][(pin, kind, ta, tp)] = one[kind]
                for hkind, h in one["hold"].items():       # the same input state, back
                    b["hold"][(pin, hkind, ta, tp)] = h
                b["others"][pin] = one["others"]
                for state, arcs in one["held"].items():
                    for k, v in arcs.items():
                        b["rest"][(state, k, tp)] = v
    b["pin_cap"] = cyc[(CAP_RAMP, 0.0)]["pin_cap"]
    b["leakage"] = runs[leak_job(cell, c)]["leakage"]
    b["truth"] = runs[("truth", cell, c)]
    return b


@pytest.fixture(scope="session")
def bench(runs) -> dict:
    """(cell, corner) -> its bench results (a job's failure is raised by the test reading it)."""
    return {(cell, c): _Lazy(runs, cell, c) for cell, c in GATE_CORNERS}


class _Lazy:
    def __init__(self, runs, cell, c):
        self.runs, self.cell, self.c, self.value = runs, cell, c, None

    def get(self) -> dict:
        if self.value is None:
            self.value = bench_of(self.runs, self.cell, self.c)
        return self.value

    def truth(self) -> dict:
        """The truth table alone (the function's tests need no other run)."""
        return self.runs[("truth", self.cell, self.c)]


@pytest.fixture(scope="session")
def committed_text() -> dict:
    out = {}
    for c in CORNERS:
        path = LIB / f"lasplit_{c}.lib"
        assert path.is_file(), f"{path} is missing: run `lasplit lib --corner {c}`"
        out[c] = path.read_text()
    return out


# Reading the library ------------------------------------------------------------------

def _try(fn, *args) -> float:
    """A number read from the library, or NaN when it is not there (a failing row)."""
    try:
        return float(fn(*args))
    except (LasplitError, KeyError, ValueError, AttributeError, IndexError, TypeError):
        return math.nan


def y_arcs(lib: lv.Group, cell: str) -> tuple[dict, list[str]]:
    """{(when, kind): table} of the PHI -> Y timing groups of the cell's output, and the
    (when, kind) that occur more than once."""
    out, twice = {}, []
    try:
        y = lib.one("cell", cell).one("pin", get(cell).output)
    except LasplitError:
        return out, twice
    for t in y.find("timing"):
        when = t.attr("when") if "when" in t.attrs else ""
        for g in t.groups:
            if g.kind in DELAY_KINDS:
                if (when, g.kind) in out:
                    twice.append(f"{g.kind} when {when}")
                out[(when, g.kind)] = g
    return out, twice


def energy(lib: lv.Group, cell: str, kind: str) -> lv.Group:
    return lib.one("cell", cell).one("pin", get(cell).output).one("internal_power").one(kind)


def leakage_states(cell: str, when: str):
    """(state, pass gate on) of a leakage `when`, or None if it names no such state."""
    mod = get(cell)
    terms = when.split("&")
    state = []
    for p in mod.inputs:
        if (p in terms) == (f"!{p}" in terms):
            return None
        state.append(int(p in terms))
    pg, pgb = mod.port("pass"), mod.port("pass_b")
    rails = {mod.port("rail_hi"), f"!{mod.port('rail_lo')}"}
    if not rails <= set(terms):
        return None
    if {pg, f"!{pgb}"} <= set(terms):
        return tuple(state), True
    if {f"!{pg}", pgb} <= set(terms):
        return tuple(state), False
    return None


# Independent comparison ----------------------------------------------------------

@dataclass
class Row:
    entry: str           # what is compared (table, pin, state)
    point: str           # where
    kind: str            # TOL key
    lib: float
    bench: float

    @property
    def ok(self) -> bool:
        return within(self.kind, self.lib, self.bench)      # False where either is NaN

    @property
    def rel(self) -> float:
        return abs(self.lib - self.bench) / abs(self.bench) if self.bench else float("inf")

    def __str__(self) -> str:
        return (f"{self.entry} at {self.point}: library {self.lib:.6g}, bench {self.bench:.6g} "
                f"({100 * self.rel:.3f} %)")


def rows(lib: lv.Group, b: dict, cell: str) -> list[Row]:
    """Every compared entry of `cell` in `lib` against the bench results `b` of its corner.
    An entry the library lacks, or holds where the bench has none, is a failing row (NaN)."""
    mod = get(cell)
    out = []
    arcs, twice = y_arcs(lib, cell)
    out += [Row(f"{e} (twice)", "-", "cell_rise", math.nan, 0.0) for e in twice]
    expected = set()
    for (r, l), one in b["cycle"].items():
        for state, kinds in one["arcs"].items():
            w = when_of(cell, state)
            for k, v in kinds.items():
                expected.add((w, k))
                out.append(Row(f"{k} when {w}", f"{r:g} ns, {l:g} fF", k,
                               _try(lambda: lv.lookup(arcs[(w, k)], r, l * 1e-3)), v))
        for k in ("rise_power", "fall_power"):
            out.append(Row(k, f"{r:g} ns, {l:g} fF", k,
                           _try(lambda: lv.lookup(energy(lib, cell, k), r, l * 1e-3)), one["power"]))
    for (w, k) in arcs:
        if (w, k) not in expected:
            out.append(Row(f"{k} when {w} (no such arc simulated)", "-", k, 1.0, math.nan))
    for (pin, k, ta, tp), s in b["setup"].items():
        out.append(Row(f"{pin} {k}", f"{pin} {ta:g} ns, PHI {tp:g} ns", k,
                       _try(lambda: lv.lookup(lv.constraint(lib, cell, pin, k), ta, tp)), s))
    for (pin, k, ta, tp), h in b["hold"].items():
        out.append(Row(f"{pin} hold {k}", f"{pin} {ta:g} ns, PHI {tp:g} ns", "hold",
                       _try(lambda: lv.lookup(lv.constraint(lib, cell, pin, k, "hold_rising"),
                                              ta, tp)), h))
    for (state, k, tp), v in b["rest"].items():
        if tp >= RAMP:
            w = when_of(cell, state)
            out.append(Row(f"{k} when {w} (from rest)", f"{tp:g} ns, {REF_LOAD:g} fF", k,
                           _try(lambda: lv.lookup(arcs[(w, k)], tp, REF_LOAD * 1e-3)), v))
    try:
        lcell = lib.one("cell", cell)
    except LasplitError:
        return out + [Row(f"cell {cell}", "-", "leakage", math.nan, 0.0)]
    for pin in pins_of(cell):
        rise, fall = b["pin_cap"][(pin, "rise")], b["pin_cap"][(pin, "fall")]
        for attr, want in (("rise_capacitance", rise), ("fall_capacitance", fall),
                           ("capacitance", max(rise, fall))):
            out.append(Row(f"{pin} {attr}", f"{CAP_RAMP:g} ns", "capacitance",
                           _try(lambda: lcell.one("pin", pin).attr(attr)), want))
    seen = set()
    for g in lcell.find("leakage_power"):
        when = g.attr("when")
        key = leakage_states(cell, when)
        if key is None or key in seen:
            out.append(Row(f"leakage_power when {when} ({'twice' if key else 'no such state'})",
                           "-", "leakage", math.nan, 0.0))
            continue
        seen.add(key)
        out.append(Row("leakage_power", when, "leakage", _try(g.attr, "value"), b["leakage"][key]))
    for key in sorted(set(b["leakage"]) - seen):
        out.append(Row("leakage_power (missing)", f"{key}", "leakage", math.nan, b["leakage"][key]))
    out.append(Row("cell_leakage_power", "worst state", "leakage",
                   _try(lcell.attr, "cell_leakage_power"), max(b["leakage"].values())))
    return out


def independent_failures(lib: lv.Group, b: dict, cell: str) -> list[str]:
    return [str(r) for r in rows(lib, b, cell) if not r.ok]


def new_failure_rows(damaged: lv.Group, good: lv.Group, b: dict, cell: str) -> list[Row]:
    """Failures of `damaged` at entries where `good` passes: a damage is caught by what
    it breaks, not by a disagreement the good library already has."""
    bad = {(r.entry, r.point) for r in rows(good, b, cell) if not r.ok}
    return [r for r in rows(damaged, b, cell) if not r.ok and (r.entry, r.point) not in bad]


def new_failures(damaged: lv.Group, good: lv.Group, b: dict, cell: str) -> list[str]:
    return [str(r) for r in new_failure_rows(damaged, good, b, cell)]


# Damaged libraries -----------------------------------------------------------------

NUMBER = r"-?\d+\.?\d*(?:[eE][-+]?\d+)?"


def group_span(text: str, head: str, start: int = 0) -> tuple[int, int]:
    """(start, end) of the group whose header `head` (e.g. 'cell ("x")') is found first
    from `start`, through its closing brace."""
    a = text.index(head, start)
    k = text.index("{", a) + 1
    depth = 1
    while depth:
        nxt = min(i for i in (text.find("{", k), text.find("}", k)) if i >= 0)
        depth += 1 if text[nxt] == "{" else -1
        k = nxt + 1
    return a, k


def in_cell(fn: Callable[[str, str], str]) -> Callable[[str, str], str]:
    """A damage of one cell's group only (the library holds every cell)."""
    def damage(text: str, cell: str) -> str:
        a, b = group_span(text, f'cell ("{cell}")')
        return text[:a] + fn(text[a:b], cell) + text[b:]
    return damage


def tables(text: str, group: str) -> list[tuple[int, int]]:
    """(start, end) of the values string list of every `group ("...") {` table in text."""
    return [(m.start(1), m.end(1)) for m in
            re.finditer(rf"\b{group} \(\"[^\"]*\"\) \{{.*?values \((.*?)\);", text, re.S)]


def edit_tables(text: str, group: str, fn, which: Callable[[int, int], bool] = lambda k, n: True) -> str:
    """`text` with each value v at (row i, column j) of the `group` tables chosen by
    which(k, count) as fn(i, j, v)."""
    spans = tables(text, group)
    assert spans, f"no {group} table"
    for k, (a, b) in reversed(list(enumerate(spans))):
        if not which(k, len(spans)):
            continue
        body = text[a:b]
        out, last = [], 0
        for i, s in enumerate(re.finditer(r'"([^"]*)"', body)):
            nums = [float(x) for x in s.group(1).split(",")]
            out += [body[last:s.start(1)], ", ".join(repr(fn(i, j, v)) for j, v in enumerate(nums))]
            last = s.end(1)
        out.append(body[last:])
        text = text[:a] + "".join(out) + text[b:]
    return text


def scale_tables(text: str, group: str, factor: float, row=None, col=None,
                 which: Callable[[int, int], bool] = lambda k, n: True) -> str:
    return edit_tables(text, group, lambda i, j, v: v * factor
                       if (row is None or i == row) and (col is None or j == col) else v, which)


def upside_down(text: str, group: str) -> str:
    """The rows of every `group` table in the reverse order of the ramp index."""
    spans = tables(text, group)
    for a, b in reversed(spans):
        rows_ = re.findall(r'"[^"]*"', text[a:b])
        body = text[a:b]
        pos, out = 0, []
        for old, new in zip(re.finditer(r'"[^"]*"', body), reversed(rows_)):
            out += [body[pos:old.start()], new]
            pos = old.end()
        text = text[:a] + "".join(out) + body[pos:] + text[b:]
    return text


def swap_names(text: str, x: str, y: str) -> str:
    return re.sub(rf"\b({x}|{y})\b", lambda m: y if m.group(1) == x else x, text)


def set_attr(text: str, pin: str | None, attr: str, fn) -> str:
    """Change the first `attr : value;` (inside pin(`pin`) when given) with fn(value)."""
    start = text.index(f'pin ("{pin}")') if pin else 0
    m = re.compile(rf"\b{attr} : ([-\d.eE+]+);").search(text, start)
    return text[:m.start(1)] + repr(fn(float(m.group(1)))) + text[m.end(1):]


def pin_block(text: str, pin: str) -> tuple[int, int]:
    """The pin's attributes before its timing groups (through related_ground_pin)."""
    a = text.index(f'pin ("{pin}")')
    return a, text.index("related_ground_pin", a)


def swap_in_pin(text: str, pin: str, x: str, y: str) -> str:
    a, b = pin_block(text, pin)
    return text[:a] + swap_names(text[a:b], x, y) + text[b:]


def min_capacitance(text: str, pin: str) -> str:
    a, b = pin_block(text, pin)
    block = text[a:b]
    low = min(float(v) for v in re.findall(r"\b(?:rise|fall)_capacitance : ([-\d.eE+]+);", block))
    block = re.sub(r"(\n\s*capacitance : )([-\d.eE+]+);", lambda m: f"{m.group(1)}{low!r};", block)
    return text[:a] + block + text[b:]


LEAK = r"leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : \"([^\"]*)\";"


def min_leakage(text: str) -> str:
    low = min(float(v) for v, _ in re.findall(LEAK, text))
    return set_attr(text, None, "cell_leakage_power", lambda v: low)


def scale_worst_leakage(text: str, factor: float) -> str:
    """The largest leakage_power state's value scaled (cell_leakage_power left alone)."""
    m = max(re.finditer(LEAK, text), key=lambda m: float(m.group(1)))
    return text[:m.start(1)] + repr(float(m.group(1)) * factor) + text[m.end(1):]


def move_leakage(text: str) -> str:
    """The `when` of the worst and of the least leakage state exchanged."""
    found = list(re.finditer(LEAK, text))
    hi = max(found, key=lambda m: float(m.group(1)))
    lo = min(found, key=lambda m: float(m.group(1)))
    for m, w in sorted(((hi, lo.group(2)), (lo, hi.group(2))), key=lambda x: -x[0].start(2)):
        text = text[:m.start(2)] + w + text[m.end(2):]
    return text


def timing_spans(text: str, pin: str) -> list[tuple[int, int]]:
    """(start, end) of every timing group of pin(`pin`) in text (a cell's group)."""
    a, b = group_span(text, f'pin ("{pin}")')
    out, k = [], a
    while True:
        k = text.find("timing () {", k, b)
        if k < 0:
            return out
        out.append(group_span(text, "timing () {", k))
        k = out[-1][1]


def swap_arc_whens(text: str, cell: str, first: int, second: int) -> str:
    """The `when` (and sdf_cond) of two PHI -> Y arcs (by their order) exchanged."""
    spans = timing_spans(text, get(cell).output)
    (a1, b1), (a2, b2) = spans[first], spans[second]
    w1 = re.search(r'when : "([^"]*)"', text[a1:b1]).group(1)
    w2 = re.search(r'when : "([^"]*)"', text[a2:b2]).group(1)

    def put(block: str, w: str) -> str:
        return re.sub(r'((?:when|sdf_cond) : ")[^"]*"', lambda m: f'{m.group(1)}{w}"', block)
    return text[:a1] + put(text[a1:b1], w2) + text[b1:a2] + put(text[a2:b2], w1) + text[b2:]


def typed_spans(text: str, pin: str, timing_type: str) -> list[tuple[int, int]]:
    """The timing groups of pin(`pin`) whose timing_type is `timing_type`."""
    return [(a, b) for a, b in timing_spans(text, pin)
            if f'timing_type : "{timing_type}";' in text[a:b]]


def swap_setups(text: str, cell: str) -> str:
    """The setup timing groups of the first two inputs exchanged."""
    x, y = get(cell).inputs[:2]
    (a1, b1), = typed_spans(text, x, "setup_rising")
    (a2, b2), = typed_spans(text, y, "setup_rising")
    t1, t2 = text[a1:b1], text[a2:b2]
    return text[:a1] + t2 + text[b1:a2] + t1 + text[b2:]


def in_constraint(timing_type: str, fn: Callable[[str], str],
                  k: int | None = None) -> Callable[[str, str], str]:
    """A damage fn(group) of the timing groups of `timing_type` of every input (of input
    k only where given: 0 the first, -1 the last)."""
    def damage(block: str, cell: str) -> str:
        ins = get(cell).inputs
        for pin in (ins if k is None else [ins[k]]):
            for a, b in reversed(typed_spans(block, pin, timing_type)):
                block = block[:a] + fn(block[a:b]) + block[b:]
        return block
    return damage


def in_input_pin(k: int, fn: Callable[[str], str]) -> Callable[[str, str], str]:
    """A damage of input k's pin group only (0 the first, -1 the last)."""
    def damage(block: str, cell: str) -> str:
        a, b = group_span(block, f'pin ("{get(cell).inputs[k]}")')
        return block[:a] + fn(block[a:b]) + block[b:]
    return damage


def of_role(role: str, fn: Callable[[str, str], str]) -> Callable[[str, str], str]:
    """A damage fn(block, pin) of the pin of a role."""
    return lambda block, cell: fn(block, get(cell).port(role))


@dataclass(frozen=True)
class Damage:
    name: str
    fn: Callable[[str, str], str]                  # (the cell's group, cell) -> damaged group
    applies: Callable[[str], bool] = lambda cell: True


def two_inputs(cell: str) -> bool:
    return len(get(cell).inputs) >= 2


LAST_R, LAST_L = len(RAMPS) - 1, len(LOADS) - 1
LAST = lambda k, n: k == n - 1                     # noqa: E731 - the last table of a kind
DAMAGES = [
    Damage("cell_rise halved", lambda t, c: scale_tables(t, "cell_rise", 0.5)),
    Damage("cell_fall doubled", lambda t, c: scale_tables(t, "cell_fall", 2.0)),
    Damage("cell_rise halved at the last ramp only", lambda t, c: scale_tables(t, "cell_rise", 0.5,
                                                                                row=LAST_R)),
    Damage("cell_fall doubled at the last load only", lambda t, c: scale_tables(t, "cell_fall", 2.0,
                                                                                 col=LAST_L)),
    Damage("cell_rise halved at the first load only (the project's point below the spec's)",
           lambda t, c: scale_tables(t, "cell_rise", 0.5, col=0)),
    Damage("cell_rise halved in the last arc that has one only",
           lambda t, c: scale_tables(t, "cell_rise", 0.5, which=LAST)),
    Damage("cell_rise ramp rows upside down", lambda t, c: upside_down(t, "cell_rise")),
    Damage("cell_rise and cell_fall swapped", lambda t, c: swap_names(t, "cell_rise", "cell_fall")),
    Damage("transitions swapped", lambda t, c: swap_names(t, "rise_transition", "fall_transition")),
    Damage("rise_transition doubled", lambda t, c: scale_tables(t, "rise_transition", 2.0)),
    Damage("fall_transition halved at the last ramp only",
           lambda t, c: scale_tables(t, "fall_transition", 0.5, row=LAST_R)),
    Damage("the first two arcs' when swapped", lambda t, c: swap_arc_whens(t, c, 0, 1)),
    Damage("the last two arcs' when swapped", lambda t, c: swap_arc_whens(t, c, -2, -1)),
    Damage("constraints swapped", lambda t, c: swap_names(t, "rise_constraint", "fall_constraint")),
    Damage("the first input's fall_constraint halved",
           in_input_pin(0, lambda t: scale_tables(t, "fall_constraint", 0.5))),
    Damage("the last input's rise_constraint halved",
           in_input_pin(-1, lambda t: scale_tables(t, "rise_constraint", 0.5))),
    Damage("rise_constraint halved at the last input ramp only",
           lambda t, c: scale_tables(t, "rise_constraint", 0.5, row=LAST_R)),
    Damage("fall_constraint doubled at the last PHI ramp only",
           lambda t, c: scale_tables(t, "fall_constraint", 2.0, col=LAST_R)),
    Damage("the first two inputs' setup tables swapped", swap_setups, two_inputs),
    Damage("hold and setup swapped", lambda t, c: swap_names(t, "setup_rising", "hold_rising")),
    Damage("hold edges swapped", in_constraint(
        "hold_rising", lambda g: swap_names(g, "rise_constraint", "fall_constraint"))),
    Damage("the first input's hold rise_constraint halved", in_constraint(
        "hold_rising", lambda g: scale_tables(g, "rise_constraint", 0.5), 0)),
    Damage("the last input's hold fall_constraint doubled", in_constraint(
        "hold_rising", lambda g: scale_tables(g, "fall_constraint", 2.0), -1)),
    Damage("hold rise_constraint doubled at the last input ramp only", in_constraint(
        "hold_rising", lambda g: scale_tables(g, "rise_constraint", 2.0, row=LAST_R))),
    Damage("hold fall_constraint halved at the first PHI ramp only", in_constraint(
        "hold_rising", lambda g: scale_tables(g, "fall_constraint", 0.5, col=0))),
    Damage("the first two inputs swapped", lambda t, c: swap_names(t, *get(c).inputs[:2]), two_inputs),
    Damage("rise energy doubled", lambda t, c: scale_tables(t, "rise_power", 2.0)),
    Damage("fall energy doubled", lambda t, c: scale_tables(t, "fall_power", 2.0)),
    Damage("energy doubled at the last load only", lambda t, c: scale_tables(
        scale_tables(t, "rise_power", 2.0, col=LAST_L), "fall_power", 2.0, col=LAST_L)),
    Damage("energy halved at the first load only", lambda t, c: scale_tables(
        scale_tables(t, "rise_power", 0.5, col=0), "fall_power", 0.5, col=0)),
    Damage("energy halved at the last ramp only", lambda t, c: scale_tables(
        scale_tables(t, "rise_power", 0.5, row=LAST_R), "fall_power", 0.5, row=LAST_R)),
    Damage("the first input's rise/fall capacitance swapped",
           lambda t, c: swap_in_pin(t, get(c).inputs[0], "rise_capacitance", "fall_capacitance")),
    Damage("the last input's capacitance halved",
           lambda t, c: set_attr(t, get(c).inputs[-1], "capacitance", lambda v: v / 2)),
    Damage("the rail_hi pin's capacitance halved",
           of_role("rail_hi", lambda t, p: set_attr(t, p, "capacitance", lambda v: v / 2))),
    Damage("the rail_hi pin's capacitance the min of rise and fall",
           of_role("rail_hi", min_capacitance)),
    Damage("the pass_b pin's rise/fall capacitance swapped",
           of_role("pass_b", lambda t, p: swap_in_pin(t, p, "rise_capacitance", "fall_capacitance"))),
    Damage("cell_leakage_power the min state", lambda t, c: min_leakage(t)),
    Damage("the worst leakage state doubled", lambda t, c: scale_worst_leakage(t, 2.0)),
    Damage("the worst and the least leakage states' when swapped", lambda t, c: move_leakage(t)),
]
DAMAGE = {d.name: d for d in DAMAGES}


def damaged(text: str, cell: str, name: str) -> str:
    """The library text with damage `name` done to `cell`'s group."""
    return in_cell(DAMAGE[name].fn)(text, cell)


DAMAGE_CASES = [(cell, c, d.name) for cell in GATES for c in CORNERS for d in DAMAGES
                if d.applies(cell)]


# OpenSTA: link -------------------------------------------------------------------

def sta_netlist(cell: str) -> Path:
    assert cell in STA_NETLISTS, (f"{cell} has no OpenSTA netlist: add tests/cases/lib_top_*.v "
                                  "(u1 -> n1 -> u2's first input -> y) to STA_NETLISTS")
    return CASES / STA_NETLISTS[cell]


def sta_run(script_text: str, work: Path, name: str) -> subprocess.CompletedProcess:
    script = work / f"{name}.tcl"
    script.write_text(script_text)
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def sta_link(lib: Path, netlist: Path, work: Path, top: str = "lib_top") -> dict:
    """OpenSTA: instances with their liberty cell, black boxes, problems in the log."""
    proc = sta_run(f"set lib {{{lib}}}\nset netlist {{{netlist}}}\nset top {top}\n"
                   f"source {{{CASES / 'lib_link.tcl'}}}\n", work, f"link_{lib.stem}_{netlist.stem}")
    log = proc.stdout
    return {"log": log, "rc": proc.returncode, "done": "LASPLIT-DONE" in log,
            "linked": dict(re.findall(r"^LASPLIT-LIB (\S+) (\S+)", log, re.M)),
            "black": re.findall(r"^LASPLIT-NOLIB (\S+)", log, re.M),
            "problems": [l for l in log.splitlines() if re.match(r"^(Warning|Error)", l)]}


def sta_failures(res: dict, want: set[str]) -> list[str]:
    fails = []
    if res["rc"] != 0 or not res["done"]:
        fails.append(f"OpenSTA did not finish (exit {res['rc']})")
    fails += [f"black box: {i}" for i in res["black"]]
    fails += [f"not linked: {i}" for i in sorted(want - set(res["linked"]))]
    fails += [f"OpenSTA: {p}" for p in res["problems"]]
    return fails


@pytest.mark.parametrize("cell,c", GATE_CORNERS)
def test_sta_links_every_instance(cell, c, committed_text, tmp_path):
    res = sta_link(LIB / f"lasplit_{c}.lib", sta_netlist(cell), tmp_path)
    assert sta_failures(res, {"u1", "u2"}) == [], res["log"][-3000:]
    assert res["linked"] == {"u1": cell, "u2": cell}
    # the arcs are understood: PHI -> Y launches, A is checked against PHI
    assert "library setup time" in res["log"] and "u1/Y" in res["log"], res["log"][-3000:]


def test_sta_black_box_is_caught(committed_text, tmp_path):
    res = sta_link(LIB / "lasplit_tt.lib", CASES / "lib_blackbox.v", tmp_path)
    assert res["rc"] == 0 and res["done"]           # OpenSTA itself is content
    fails = sta_failures(res, {"u1", "u2"})
    assert "black box: u2" in fails and any("Creating black box" in f for f in fails), fails


# OpenSTA: numbers ----------------------------------------------------------------

# (PHI transition ns, input transition ns, load on Y pF): the four index corners of the
# arc tables, paired so that the four (input, PHI) corners of the setup tables are met
# too, and one inner point (bilinear interpolation in both tables).
STA_POINTS = [(RAMPS[0], RAMPS[0], LOADS[0] * 1e-3), (RAMPS[0], RAMPS[-1], LOADS[-1] * 1e-3),
              (RAMPS[-1], RAMPS[-1], LOADS[0] * 1e-3), (RAMPS[-1], RAMPS[0], LOADS[-1] * 1e-3),
              (11.0, 50.0, 0.007)]


def kit_liberty(c: str) -> Path:
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner(c)['kit_liberty']}.lib")


def sta_numbers(libs: list[Path], cell: str, work: Path, name: str) -> dict:
    """OpenSTA's numbers per STA_POINTS point: the arrival at y and u2/Y's slew of each
    edge (the slowest arc); per arc of u2 (by its `when`) the delay and slew of each edge
    it has; per input of u1 its library setup time (rise, fall)."""
    mod = get(cell)
    pts = " ".join(f"{{{tp!r} {ta!r} {ld!r}}}" for tp, ta, ld in STA_POINTS)
    proc = sta_run(f"set libs {{{' '.join(str(p) for p in libs)}}}\n"
                   f"set netlist {{{sta_netlist(cell)}}}\nset top lib_top\n"
                   f"set points {{{pts}}}\nset inputs {{{' '.join(mod.inputs)}}}\n"
                   f"source {{{CASES / 'lib_numbers.tcl'}}}\n", work, name)
    log = proc.stdout
    assert proc.returncode == 0 and "LASPLIT-DONE" in log, log[-3000:]
    problems = [l for l in log.splitlines() if re.match(r"^(Warning|Error)", l)]
    assert not problems, problems
    out = {}
    chunks = log.split("LASPLIT-POINT ")[1:]
    assert len(chunks) == len(STA_POINTS), log[-3000:]
    for pt, chunk in zip(STA_POINTS, chunks):
        chunk += "LASPLIT-END"
        got = {"worst": {}, "arcs": {}, "setup": {}}
        for rf, body in re.findall(r"LASPLIT-Y (rise|fall)\n(.*?)(?=LASPLIT-)", chunk, re.S):
            edge = "^" if rf == "rise" else "v"
            assert re.search(rf"{re.escape(edge)} u2/Y \({cell}\)", body), body
            got["worst"][("arrival", rf)] = float(re.search(rf"({NUMBER})\s+data arrival time",
                                                            body).group(1))
        sr, sf = re.search(rf"LASPLIT-SLEW ({NUMBER}) ({NUMBER})", chunk).groups()
        got["worst"][("slew", "rise")], got["worst"][("slew", "fall")] = float(sr), float(sf)
        # each edge (its condition the last word of its name, '*' for '&'), then OpenSTA's
        # delay calculation of the same arcs in the same order: paired, and the pairing
        # held by the delay each reports
        edges = re.findall(rf"^LASPLIT-ARC \{{(.*)\}} ({NUMBER}) ({NUMBER})$", chunk, re.M)
        dcalc = chunk.split("LASPLIT-DCALC", 1)[1].split("LASPLIT-", 1)[0]
        calcs = [(m.group(1), float(m.group(2)), float(m.group(3))) for m in re.finditer(
            rf"PHI \^ -> Y (\^|v)\n.*?Delay = ({NUMBER}).*?Slew = ({NUMBER})", dcalc, re.S)]
        assert edges and len(calcs) == sum((float(r) != 0) + (float(f) != 0) for _, r, f in edges), \
            dcalc
        k = 0
        for full, r, f in edges:
            when = full.rsplit(" ", 1)[-1].replace("*", "&")
            for rf, d in (("rise", float(r)), ("fall", float(f))):
                if d == 0:
                    continue
                edge, delay, slew = calcs[k]
                k += 1
                assert edge == ("^" if rf == "rise" else "v") and abs(delay - d) <= 1e-6, (full, calcs)
                assert (when, rf) not in got["arcs"], f"two {rf} arcs when {when}"
                got["arcs"][(when, rf)] = (delay, slew)
        for pin, rf, body in re.findall(r"LASPLIT-SETUP (\w+) (rise|fall)\n(.*?)(?=LASPLIT-)",
                                        chunk, re.S):
            m = re.search(rf"({NUMBER})\s+{NUMBER}\s+library setup time", body)
            assert m, body
            got["setup"][(pin, rf)] = -float(m.group(1))
        out[pt] = got
    return out


def sta_table_rows(sta: dict, lib: lv.Group, cell: str) -> list[tuple[str, float, float]]:
    """(what, OpenSTA, table) per number: the arrival at y and u2/Y's slew of each edge are
    the largest over the arcs of cell_rise / rise_transition (cell_fall /
    fall_transition) at (PHI transition, load) (lv.worst); each arc's delay and slew, by
    its `when`, its own table (cell_rise and rise_transition where Y rises in that state,
    else cell_fall and fall_transition), and no arc of the other edge (NaN where OpenSTA
    has one, or lacks the state's); the setup check of an input rising (falling) its
    rise_constraint (fall_constraint) at (input transition, PHI transition)."""
    mod = get(cell)
    out = []
    for (tp, ta, ld), got in sta.items():
        where = f"PHI {tp:g} ns, input {ta:g} ns, {ld * 1e3:g} fF"
        for (what, rf), v in got["worst"].items():
            kind = {("arrival", "rise"): "cell_rise", ("arrival", "fall"): "cell_fall",
                    ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}[(what, rf)]
            out.append((f"y {what} {rf} ({kind}, the slowest arc) at {where}", v,
                        _try(lv.worst, lib, cell, kind, tp, ld)))
        seen = set()
        for s in states(cell):
            w = when_of(cell, s)
            rf = "rise" if mod.function()(s) == 1 else "fall"
            kind, slew = (("cell_rise", "rise_transition") if rf == "rise"
                          else ("cell_fall", "fall_transition"))
            delay_s, slew_s = got["arcs"].get((w, rf), (math.nan, math.nan))
            seen.add((w, rf))
            out.append((f"{w}: {kind} at {where}", delay_s,
                        _try(lambda: lv.lookup(lv.arc(lib, cell, kind, w), tp, ld))))
            out.append((f"{w}: {slew} at {where}", slew_s,
                        _try(lambda: lv.lookup(lv.arc(lib, cell, slew, w), tp, ld))))
        for (w, rf), (d, _) in got["arcs"].items():
            if (w, rf) not in seen:
                out.append((f"{w}: a {rf} arc no state has, at {where}", d, math.nan))
        for pin in mod.inputs:
            for rf in ("rise", "fall"):
                kind = f"{rf}_constraint"
                out.append((f"{pin} setup {rf} ({kind}) at {where}", got["setup"].get((pin, rf), math.nan),
                            _try(lambda: lv.lookup(lv.constraint(lib, cell, pin, kind), ta, tp))))
    return out


def sta_agrees(s: float, t: float) -> bool:
    rel, ab = STA_TOL
    return abs(s - t) <= max(rel * abs(t), ab)          # False where either is NaN


def sta_mismatches(sta: dict, lib: lv.Group, cell: str) -> list[str]:
    return [f"{w}: OpenSTA {s:.7g}, table {t:.7g}" for w, s, t in sta_table_rows(sta, lib, cell)
            if not sta_agrees(s, t)]


@pytest.mark.parametrize("t,d,ok", [(100.0, 0.99e-3, True), (100.0, 1.01e-3, False),
                                    (0.1, 1.99e-6, True), (0.1, 2.01e-6, False),
                                    (0.1, math.nan, False)])
def test_sta_tolerance(t, d, ok):
    """OpenSTA against the table: 1e-5 relative or 2e-6 ns, the larger."""
    assert sta_agrees(t + d, t) == ok and sta_agrees(t - d, t) == ok


@pytest.mark.parametrize("cell,c", GATE_CORNERS)
def test_sta_numbers_equal_the_tables(cell, c, committed_text, tmp_path):
    """OpenSTA (ours read first) reports the table values: the arrival at y (clock edge
    0, ideal clock) is the largest cell_rise / cell_fall over the arcs at (PHI
    transition, load), each arc's delay (by its `when`) its own table's; the library
    setup time of each u1 input its
    rise_constraint / fall_constraint at (input transition, PHI transition), and Y's
    slew at the driver u2/Y is the table's rise_transition / fall_transition itself (the
    derated 20-80 % figure), not half of it. OpenSTA (3.1.0) converts a slew only where
    it passes between libraries of other thresholds (slew x (upper-lower)/derate of the
    load's library over the driver's, arrival + slew x (vth_load - vth_drvr)/
    (upper-lower)_drvr), and top-level ports take the first library read: with the
    kit's first, y's slew shows 1.2 times the table ((0.8-0.2)/1.0 over (0.9-0.6)/0.6),
    y's arrival moves by -0.83 times the slew (-15.9 ns at 20 ns, 10 fF) and a's 2 ns
    transition reaches u1/A as 1.67 ns, 0.83 ns late (test_sta_numbers_catch_a_damaged_library)."""
    sta = sta_numbers([LIB / f"lasplit_{c}.lib", kit_liberty(c)], cell, tmp_path, f"numbers_{c}")
    lib = lv.parse(committed_text[c])
    print(f"\nOpenSTA against the table, {cell}, {c}:")
    for w, s, t in sta_table_rows(sta, lib, cell):
        print(f"  {w:70s} {s:12.6f} {t:12.6f}")
    assert sta_mismatches(sta, lib, cell) == []


STA_DAMAGES = ["cell_rise halved in the last arc that has one only", "constraints swapped",
               "the first two arcs' when swapped", "the last input's rise_constraint halved",
               "setup template variables swapped",
               "the kit's Liberty read first"]


@pytest.mark.parametrize("damage", STA_DAMAGES)
@pytest.mark.parametrize("cell", GATES)
def test_sta_numbers_catch_a_damaged_library(cell, damage, committed_text, tmp_path):
    c = INDEX_CORNER
    text = committed_text[c]
    libs = [tmp_path / f"lasplit_{c}.lib", kit_liberty(c)]
    if damage in DAMAGE:
        text = damaged(text, cell, damage)
    elif damage == "setup template variables swapped":
        text = re.sub(r'(lu_table_template \("scrl_setup"\) \{\s*variable_1 : ")(\w+)(";\s*'
                      r'variable_2 : ")(\w+)', r"\g<1>\g<4>\g<3>\g<2>", text)
    else:
        libs.reverse()
    assert damage == "the kit's Liberty read first" or text != committed_text[c]
    libs[libs.index(tmp_path / f"lasplit_{c}.lib")].write_text(text)
    sta = sta_numbers(libs, cell, tmp_path, "numbers_damaged")
    assert sta_mismatches(sta, lv.parse(committed_text[c]), cell), f"'{damage}' was not caught"


# OpenSTA: hold checks ---------------------------------------------------------------

# Each point of STA_POINTS sets PHI's and the inputs' transitions; per input of u1 the
# hold check of its rising and its falling edge against PHI (a min path ending at the pin)
# between LASPLIT-HOLD markers. Variables: libs, netlist, top, points, inputs.
STA_HOLD_TCL = """
foreach l $libs { read_liberty $l }
read_verilog $netlist
link_design $top
create_clock -name phi -period 2000 -waveform {0 1000} [get_ports phi]
foreach pin $inputs { set_input_delay 0 -clock phi [get_ports [string tolower $pin]] }
foreach pt $points {
  lassign $pt tphi ta
  set_clock_transition $tphi [get_clocks phi]
  foreach pin $inputs { set_input_transition $ta [get_ports [string tolower $pin]] }
  puts "LASPLIT-POINT $tphi $ta"
  foreach pin $inputs {
    foreach rf {rise fall} {
      puts "LASPLIT-HOLD $pin $rf"
      report_checks -path_delay min -${rf}_to [get_pins u1/$pin] -digits 6
    }
  }
}
puts LASPLIT-END
puts LASPLIT-DONE
"""


def sta_holds(libs: list[Path], cell: str, work: Path, name: str) -> dict:
    """OpenSTA's library hold time of each input of u1, rising and falling, per
    (PHI transition, input transition) of STA_POINTS: {point: {(pin, rf): ns}}."""
    mod = get(cell)
    pts = list(dict.fromkeys((tp, ta) for tp, ta, _ in STA_POINTS))
    proc = sta_run(f"set libs {{{' '.join(str(p) for p in libs)}}}\n"
                   f"set netlist {{{sta_netlist(cell)}}}\nset top lib_top\n"
                   f"set points {{{' '.join(f'{{{tp!r} {ta!r}}}' for tp, ta in pts)}}}\n"
                   f"set inputs {{{' '.join(mod.inputs)}}}\n" + STA_HOLD_TCL, work, name)
    log = proc.stdout
    assert proc.returncode == 0 and "LASPLIT-DONE" in log, log[-3000:]
    problems = [l for l in log.splitlines() if re.match(r"^(Warning|Error)", l)]
    assert not problems, problems
    chunks = log.split("LASPLIT-POINT ")[1:]
    assert len(chunks) == len(pts), log[-3000:]
    out = {}
    for pt, chunk in zip(pts, chunks):
        got = {}
        for pin, rf, body in re.findall(r"LASPLIT-HOLD (\w+) (rise|fall)\n(.*?)(?=LASPLIT-)",
                                        chunk + "LASPLIT-", re.S):
            edge = re.escape("^" if rf == "rise" else "v")
            assert re.search(rf"{edge} u1/{pin} \({cell}\)", body), body
            m = re.search(rf"({NUMBER})\s+{NUMBER}\s+library hold time", body)
            assert m, body
            got[(pin, rf)] = float(m.group(1))
        out[pt] = got
    return out


def sta_hold_rows(sta: dict, lib: lv.Group, cell: str) -> list[tuple[str, float, float]]:
    """(what, OpenSTA, table): the hold check of an input rising (falling) is its
    hold_rising rise_constraint (fall_constraint) at (input transition, PHI transition)."""
    out = []
    for (tp, ta), got in sta.items():
        for pin in get(cell).inputs:
            for rf in ("rise", "fall"):
                kind = f"{rf}_constraint"
                out.append((f"{pin} hold {rf} ({kind}) at PHI {tp:g} ns, input {ta:g} ns",
                            got.get((pin, rf), math.nan),
                            _try(lambda: lv.lookup(lv.constraint(lib, cell, pin, kind, "hold_rising"),
                                                   ta, tp))))
    return out


def sta_hold_mismatches(sta: dict, lib: lv.Group, cell: str) -> list[str]:
    return [f"{w}: OpenSTA {s:.7g}, table {t:.7g}" for w, s, t in sta_hold_rows(sta, lib, cell)
            if not sta_agrees(s, t)]


@pytest.mark.parametrize("cell,c", GATE_CORNERS)
def test_sta_hold_equals_the_table(cell, c, committed_text, tmp_path):
    """OpenSTA (ours read first) holds each input's rising edge to the hold_rising
    rise_constraint and its falling edge to the fall_constraint: the library's convention
    (an input back from 0 rises: rise_constraint)."""
    sta = sta_holds([LIB / f"lasplit_{c}.lib", kit_liberty(c)], cell, tmp_path, f"holds_{c}")
    lib = lv.parse(committed_text[c])
    print(f"\nOpenSTA's hold checks against the table, {cell}, {c}:")
    for w, s, t in sta_hold_rows(sta, lib, cell):
        print(f"  {w:60s} {s:12.6f} {t:12.6f}")
    assert sta_hold_mismatches(sta, lib, cell) == []


STA_HOLD_DAMAGES = ["hold edges swapped", "hold and setup swapped",
                    "the last input's hold fall_constraint doubled"]


@pytest.mark.parametrize("damage", STA_HOLD_DAMAGES)
@pytest.mark.parametrize("cell", GATES)
def test_sta_hold_catches_a_damaged_library(cell, damage, committed_text, tmp_path):
    c = INDEX_CORNER
    text = damaged(committed_text[c], cell, damage)
    assert text != committed_text[c]
    (tmp_path / f"lasplit_{c}.lib").write_text(text)
    sta = sta_holds([tmp_path / f"lasplit_{c}.lib", kit_liberty(c)], cell, tmp_path, "holds_damaged")
    assert sta_hold_mismatches(sta, lv.parse(committed_text[c]), cell), f"'{damage}' was not caught"


# Regeneration ----------------------------------------------------------------------

def regen_diffs(committed: str, regenerated_path: Path) -> list[str]:
    return lv.compare(lv.parse(committed), lv.read(regenerated_path))


@pytest.mark.parametrize("cell,c", CELL_CORNERS)
def test_regenerated_equals_committed(cell, c, regenerated, committed_text):
    """Each committed entry within the spec's tolerance of a fresh simulation: the setups
    and holds checked at their committed values (a point whose crossing lies outside the
    window is searched in full, and its fresh figure is what the difference names)."""
    diffs = [d for d in regen_diffs(committed_text[c], regenerated["paths"][c]) if f"/cell({cell})" in d]
    widened = [w for d in regenerated["data"] if (d.cell, d.corner) == (cell, c) for w in d.widened]
    assert diffs == [], (f"{cell} in lib/lasplit_{c}.lib is not what `lasplit lib` writes now "
                         f"(searched in full: {widened}):\n" + "\n".join(diffs[:20]))


@pytest.mark.parametrize("c", CORNERS)
def test_regenerated_library_level_equals_committed(c, regenerated, committed_text):
    """The library's own entries (units, thresholds, templates) and its set of cells."""
    diffs = [d for d in regen_diffs(committed_text[c], regenerated["paths"][c])
             if "/cell(" not in d]
    assert diffs == [], f"lib/lasplit_{c}.lib:\n" + "\n".join(diffs[:20])
    assert [g.args[0] for g in lv.parse(committed_text[c]).find("cell")] == CELLS


def _one_entry(text: str, group: str, factor: float, col: int = 0) -> str:
    """`text` with one number of the first `group` table scaled by `factor`."""
    a, b = tables(text, group)[0]
    m = list(re.finditer(NUMBER, text[a:b]))[col]
    return text[:a + m.start()] + repr(float(m.group(0)) * factor) + text[a + m.end():]


def _shift_entry(text: str, group: str, delta: float, col: int = 0) -> str:
    a, b = tables(text, group)[0]
    m = list(re.finditer(NUMBER, text[a:b]))[col]
    return text[:a + m.start()] + repr(float(m.group(0)) + delta) + text[a + m.end():]


@pytest.mark.parametrize("edit,ok", [
    (lambda t: _one_entry(t, "rise_power", 1.009), True),       # 0.9 %: inside 1 %
    (lambda t: _one_entry(t, "rise_power", 1.011), False),      # 1.1 %: past it
    (lambda t: _one_entry(t, "rise_power", 0.989), False),
    (lambda t: _one_entry(t, "cell_rise", 1.011), False),       # 1.1 % of ~74 ps > 0.5 ps
    (lambda t: _shift_entry(t, "cell_fall", 0.00045), True),    # 0.45 ps: inside 0.5 ps
    (lambda t: _shift_entry(t, "cell_fall", 0.00055), False),   # 0.55 ps: past it
    (lambda t: _shift_entry(t, "cell_fall", -0.00055), False),
    (lambda t: _shift_entry(t, "fall_power", 4.5e-4), False),   # no 0.5 ps for energies
    (lambda t: t.replace('timing_sense : "non_unate"', 'timing_sense : "negative_unate"', 1), False),
    (lambda t: t.replace('clock : "true"', 'clock : "false"', 1), False),
])
def test_regeneration_tolerance(edit, ok, committed_text):
    base = committed_text["ff"]              # ff's cell_fall at 2 ns / 0.5 fF is ~11 ps
    diffs = lv.compare(lv.parse(base), lv.parse(edit(base)))
    assert (diffs == []) == ok, diffs


def _entry_span(text: str, cell: str, p) -> tuple[int, int]:
    """(start, end) of the number of point p (characterize.Point) in the library text."""
    timing_type, kind = p.table
    a, b = group_span(text, f'cell ("{cell}")')
    (ta, tb), = [(a + x, a + y) for x, y in typed_spans(text[a:b], p.pin, timing_type)]
    (va, vb), = [(ta + x, ta + y) for x, y in tables(text[ta:tb], kind)]
    m = list(re.finditer(NUMBER, text[va:vb]))[p.i * len(RAMPS) + p.j]
    return va + m.start(), va + m.end()


def with_entry(text: str, cell: str, p, value_ns: float) -> str:
    """`text` with point p's entry set to value_ns."""
    a, b = _entry_span(text, cell, p)
    return text[:a] + repr(value_ns) + text[b:]


def entry(text: str, cell: str, p) -> float:
    a, b = _entry_span(text, cell, p)
    return float(text[a:b])


def _session_blocks(deck: str) -> tuple[str, list[list[str]], str]:
    """A deck's text before its first point, its points (each from its '* --- ' line),
    and its end (quit onwards)."""
    head, rest = deck.split("\n* --- ", 1)
    body, end = ("* --- " + rest).rsplit("\nquit\n", 1)
    blocks: list[list[str]] = []
    for line in body.splitlines():
        if line.startswith("* --- "):
            blocks.append([])
        blocks[-1].append(line)
    return head + "\n", blocks, "quit\n" + end


def _block(blocks: list[list[str]], start: str, tag: str, new_tag: str) -> list[str]:
    """The block whose first line starts with `start`, its measures renamed tag -> new_tag."""
    (b,), = [[x for x in blocks if x[0].startswith(start)]]
    return [re.sub(rf"_{tag}\b", f"_{new_tag}", x) for x in b]


HISTORY_CELL, HISTORY_CORNER = "scrl_nand2_1", "ff"     # where a point without reset moves


def test_regeneration_point_does_not_depend_on_history(work):
    """A point gives the same figures first in a session and after other runs: a setup
    point (A falling, 2 / 2 ns) and a cycle run (2 ns, the first load) of the product's
    pieces, each first, then again after the other, in one session, agree within 1e-6.
    A deliberate test bug (the `reset` at the start of the second setup point removed, in
    a copy of the session) moves it by more than that: the check has teeth."""
    from lasplit.sim import characterize as ch
    build = work / "build"
    texts, kind = ch.netlists(HISTORY_CELL, build)
    texts = {n: ch.canonical(t) for n, t in texts.items()}
    ps = {p.name: p for p in ch.pieces(HISTORY_CORNER, HISTORY_CELL, kind, texts, build)}
    head, cycle_blocks, end = _session_blocks(ps["cycle"].deck)
    _, point_blocks, _ = _session_blocks(ps["points"].deck)
    pin = get(HISTORY_CELL).inputs[0]
    tag = f"{pin.lower()}_f_0_0"
    setup = lambda new: _block(point_blocks, f"* --- setup {tag}:", tag, new)
    cycle = lambda new: _block(cycle_blocks, "* --- cycle run 0_0:", "0_0", new)

    def run(blocks: list[list[str]], name: str) -> dict:
        deck = head + "\n".join(x for b in blocks for x in b) + "\n" + end
        # the cycle piece's circuit and checks (a cycle run's operating point may fall back)
        return ch.run_piece(ch.Piece(HISTORY_CORNER, HISTORY_CELL, "cycle", deck,
                                     ps["cycle"].netlists, str(work / "history" / name)))

    m = run([setup("first"), cycle("first"), setup("again"), cycle("again")], "reset")
    assert m["su_first"] == pytest.approx(m["su_again"], rel=1e-6, abs=0), m
    for k in [k for k in m if k.endswith("_first") and not k.startswith(("su_", "sref_", "slim_",
                                                                           "slate_", "sn_"))]:
        assert m[k] == pytest.approx(m[k[:-len("first")] + "again"], rel=1e-6, abs=1e-21), k
    # the deliberate test bug: the second setup point without its reset
    bug = setup("again")
    bug.remove("reset")
    m_bug = run([setup("first"), cycle("first"), bug], "no_reset")
    assert m_bug["su_first"] == pytest.approx(m["su_first"], rel=1e-9)
    assert abs(m_bug["su_again"] / m_bug["su_first"] - 1) > 1e-6, m_bug


def _check_cases(cell: str, c: str, text: str) -> list[tuple[str, object, float, bool]]:
    """(name, point, committed value ns, passes) of the regeneration check's edge cases
    on one cell and corner: a setup point and a hold point (the first input rising, 2 / 2
    ns: a crossing inside the span) and a hold at its floor (the input back from vdd)."""
    from lasplit.sim import characterize as ch
    pin = get(cell).inputs[0]
    setup, hold, floor = (ch.Point("setup", pin, "r", 0, 0), ch.Point("hold", pin, "r", 0, 0),
                          ch.Point("hold", pin, "f", 0, 0))
    assert entry(text, cell, floor) == -(RAMPS[0] + RAMPS[0]) / 2, "no floor at 2 / 2 ns"
    cases = []
    for name, p in (("setup", setup), ("hold", hold), ("floor hold", floor)):
        v = entry(text, cell, p)
        for f, ok in ((1.0, True), (1.009, True), (0.991, True), (1.011, False), (0.989, False)):
            cases.append((f"{name} x {f}", p, v * f, ok))
    # a floor committed where the early end fails: the check runs the early end
    cases.append(("hold at the floor where it fails", hold, entry(text, cell, floor), False))
    return cases


def test_regeneration_check_just_past(work, committed_text):
    """The check through the real thing on one point each (one ngspice session): a copy of
    the committed library with one setup (hold) entry moved 0.9 % either way passes, 1.1 %
    either way fails (its crossing lies outside the window, so the point is searched in
    full and compare names the fresh figure); a hold at its floor passes where the early
    end holds, and a floor committed where it does not fails."""
    from lasplit.sim import characterize as ch
    cell, c = GATES[0], INDEX_CORNER
    text = committed_text[c]
    cases = _check_cases(cell, c, text)
    moved = [with_entry(text, cell, p, v) for _, p, v, _ in cases]
    committed = [ch.committed_points(lv.parse(t), cell)[p] for t, (_, p, _, _) in zip(moved, cases)]
    got = ch.run_points(c, cell, work / "build",
                        [ch.Case(p, v) for (_, p, _, _), v in zip(cases, committed)])
    fails = []
    for (name, p, v, ok), t, (fresh, inside) in zip(cases, moved, got):
        diffs = lv.compare(lv.parse(t), lv.parse(with_entry(t, cell, p, fresh * 1e9)))
        if (diffs == []) != ok:
            fails.append(f"{name}: {'passed' if ok else 'failed'} expected; {diffs}")
        if not ok and inside and not name.startswith("floor"):  # a floor lies at the span's end
            fails.append(f"{name}: the crossing lay inside the window of {v}")
    assert fails == []


BRACKET_CELL, BRACKET_CORNER = "scrl_nand2_1", "ff"   # the worst points of a bisection


def test_regeneration_bracket_halved_once_more(work):
    """On the worst points of the bisection (the first input's setup rising at T_in 20,
    T_PHI 200 ns, where the delay bends sharply; its hold back from 0 at 20 / 2 ns, near 0
    ns), halving the last bracket once more (the search's bracket_tol halved) moves no
    figure by more than BRACKET_TOL of the regeneration tolerance. Just past: with a
    bracket 16 times coarser (at most 4 tolerances, about T_in / 32 there), halving once
    more moves the setup by more than that."""
    from lasplit.sim import characterize as ch
    pin = get(BRACKET_CELL).inputs[0]
    setup, hold = ch.Point("setup", pin, "r", 1, 2), ch.Point("hold", pin, "r", 1, 0)
    q = ch.BRACKET_TOL
    assert (RAMPS[1], RAMPS[2], RAMPS[0]) == (20.0, 200.0, 2.0)
    cases = [ch.Case(setup, None, q), ch.Case(setup, None, q / 2),
             ch.Case(hold, None, q), ch.Case(hold, None, q / 2),
             ch.Case(setup, None, 16 * q), ch.Case(setup, None, 8 * q)]
    got = [v for v, _ in ch.run_points(BRACKET_CORNER, BRACKET_CELL, work / "build", cases)]

    def moved(a: float, b: float) -> float:
        """|b - a| in tolerances of a (the spec's, as compare reads it)."""
        return abs(b - a) / max(ch.REGEN_REL * abs(a), ch.REGEN_ABS_S)

    print(f"\nhalved once more (tolerances): setup {moved(got[0], got[1]):.3f}, "
          f"hold {moved(got[2], got[3]):.3f}; 16x coarser: setup {moved(got[4], got[5]):.3f}")
    assert moved(got[0], got[1]) <= q and moved(got[2], got[3]) <= q, got
    assert moved(got[4], got[5]) > q, got


def _damaged_for_check(text: str, cell: str, damage: str) -> str:
    """The library text with the check's input of `cell` removed or garbled."""
    from lasplit.sim import characterize as ch
    pin = get(cell).inputs[0]
    a, b = group_span(text, f'cell ("{cell}")')
    inner = text[a:b]
    if damage == "a setup group removed":
        (x, y), = typed_spans(inner, pin, "setup_rising")
        inner = inner[:x] + inner[y:]
    elif damage == "a hold table renamed":
        (x, y), = typed_spans(inner, pin, "hold_rising")
        inner = inner[:x] + inner[x:y].replace("fall_constraint (", "fall_constraint_x (", 1) + inner[y:]
    elif damage in ("a setup value nan", "a setup value garbled"):
        x, y = _entry_span(inner, cell, ch.Point("setup", pin, "f", 1, 1))
        inner = inner[:x] + ("nan" if damage.endswith("nan") else "1.0e") + inner[y:]
    elif damage == "a hold index moved":
        (x, y), = typed_spans(inner, pin, "hold_rising")
        inner = inner[:x] + inner[x:y].replace('index_1 ("2.0,', 'index_1 ("3.0,', 1) + inner[y:]
    elif damage == "the cell renamed":
        inner = inner.replace(f'cell ("{cell}")', 'cell ("other")', 1)
    assert inner != text[a:b], damage
    return text[:a] + inner + text[b:]


@pytest.mark.parametrize("damage", [
    "a setup group removed", "a hold table renamed", "a setup value nan",
    "a setup value garbled", "a hold index moved", "the cell renamed", "the corner missing"])
def test_regeneration_check_cannot_run(damage, committed_text, tmp_path):
    """A check that cannot read its committed value fails before any run, never passes."""
    from lasplit.sim import characterize as ch
    cell, c = GATES[0], INDEX_CORNER
    check = ({} if damage == "the corner missing"
             else {c: lv.parse(_damaged_for_check(committed_text[c], cell, damage))})
    with pytest.raises(LasplitError, match="committed Liberty"):
        ch.characterize([c], [cell], tmp_path, None, check=check)


# Independent benches -------------------------------------------------------------

@pytest.mark.parametrize("cell", GATES)
def test_resim_one_arc(cell, bench, committed_text):
    """Each state's delay at (20 ns, 10 fF) re-simulated: within 5 % or 2 ps (spec), the
    larger; halved, not."""
    one = bench[(cell, INDEX_CORNER)].get()["cycle"][(RAMP, LOAD_FF)]
    good = lv.parse(committed_text[INDEX_CORNER])
    halved = lv.parse(damaged(damaged(committed_text[INDEX_CORNER], cell, "cell_rise halved"),
                              cell, "cell_fall doubled"))
    for state, kinds in one["arcs"].items():
        kind = next(k for k in kinds if k.startswith("cell_"))
        w = when_of(cell, state)
        table = lv.lookup(lv.arc(good, cell, kind, w), RAMP, LOAD_FF * 1e-3)
        assert within(kind, table, kinds[kind]), (w, kind, table, kinds[kind])
        t2 = lv.lookup(lv.arc(halved, cell, kind, w), RAMP, LOAD_FF * 1e-3)
        assert not within(kind, t2, kinds[kind]), (w, kind, t2, kinds[kind])


@pytest.mark.parametrize("factor,ok", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_resim_tolerance(factor, ok):
    want = 0.4                                   # ns: 5 % (20 ps) is above 2 ps
    assert within("cell_rise", want * factor, want) == ok
    want = 0.02                                  # ns: 2 ps is above 5 % (1 ps)
    assert within("cell_fall", want + 0.0019, want) and not within("cell_fall", want + 0.0021, want)


@pytest.mark.parametrize("kind", list(TOL))
def test_tolerance_edges(kind):
    """Each entry type's own tolerance: a value just inside passes, one just past fails,
    NaN (an entry missing) fails."""
    rel, ab = TOL[kind]
    want = 10.0 if rel * 10.0 >= ab else ab / 10
    edge = max(rel * want, ab)
    assert within(kind, want + 0.99 * edge, want) and within(kind, want - 0.99 * edge, want)
    assert not within(kind, want + 1.01 * edge, want) and not within(kind, want - 1.01 * edge, want)
    assert not within(kind, math.nan, want) and not within(kind, want, math.nan)


@pytest.mark.parametrize("cell,c", GATE_CORNERS)
def test_independent_bench_agrees(cell, c, bench, committed_text):
    lib = lv.parse(committed_text[c])
    got = rows(lib, bench[(cell, c)].get(), cell)
    worst: dict[str, Row] = {}
    for r in got:
        key = r.kind if r.kind in ("capacitance", "leakage") else \
            r.kind + (" (from rest)" if "from rest" in r.entry else "")
        if key not in worst or not r.rel <= worst[key].rel:
            worst[key] = r
    print(f"\nLibrary against the independent benches, {cell}, {c}:")
    for r in got:
        print(f"  {'ok  ' if r.ok else 'FAIL'} {r.entry:40s} {r.point:28s} "
              f"{r.lib:12.6g} {r.bench:12.6g} {100 * r.rel:9.2g} %")
    print(f"  largest relative difference per entry type, {cell}, {c}:")
    for k, r in worst.items():
        print(f"    {k:32s} {100 * r.rel:9.2g} %  {r.entry} at {r.point}  (tolerance {TOL[r.kind]})")
    fails = [str(r) for r in got if not r.ok]
    assert fails == [], "\n".join(fails)


@pytest.mark.parametrize("cell,c,name", DAMAGE_CASES)
def test_damaged_library_is_caught(cell, c, name, bench, committed_text):
    text = committed_text[c]
    bad = damaged(text, cell, name)
    assert bad != text
    caught = new_failure_rows(lv.parse(bad), lv.parse(text), bench[(cell, c)].get(), cell)
    kinds: dict[str, int] = {}
    for r in caught:
        kinds[r.kind] = kinds.get(r.kind, 0) + 1
    print(f"\nLASPLIT-CAUGHT {cell} {c} '{name}': {len(caught)} entries "
          f"({', '.join(f'{k} {n}' for k, n in kinds.items())}); first: {caught[0] if caught else '-'}")
    assert caught, f"'{name}' was not caught on {cell} at {c}"


def separation(b: dict, cell: str) -> list[tuple[str, str, float, float, bool]]:
    """(pair, point, x, y, visible) for the pairs of entries a swap damage exchanges and
    only the numbers can tell apart: each input's rise and fall constraint, of its setup
    and of its hold; each input's setup and hold (both kinds: the damage swaps the timing
    types); the first two inputs' setups (both kinds: the damage swaps their timing groups
    whole) and their capacitances; the first input's and the pass_b pin's rise and fall
    capacitance. A
    swap is visible where the two differ by more than twice the tolerance (each swapped
    value is then past the tolerance of the other)."""
    mod = get(cell)
    out = []

    def add(pair, where, x, y, kind):
        rel, ab = TOL[kind]
        out.append((pair, where, x, y, abs(x - y) > 2 * max(rel * max(abs(x), abs(y)), ab)))

    for (pin, k, ta, tp), s in b["setup"].items():
        where = f"{ta:g} ns, PHI {tp:g} ns"
        if k == "rise_constraint":
            add(f"{pin} rise/fall_constraint", where, s, b["setup"][(pin, "fall_constraint", ta, tp)], k)
        if two_inputs(cell) and pin == mod.inputs[0]:       # the damage swaps both kinds
            add(f"{mod.inputs[0]}/{mod.inputs[1]} setups", f"{k} {where}", s,
                b["setup"][(mod.inputs[1], k, ta, tp)], k)
        h = b["hold"][(pin, k, ta, tp)]
        if k == "rise_constraint":
            add(f"{pin} hold rise/fall_constraint", where, h,
                b["hold"][(pin, "fall_constraint", ta, tp)], "hold")
        add(f"{pin} setup/hold", f"{k} {where}", s, h, "hold")   # the looser tolerance
    caps = b["pin_cap"]
    p0 = mod.inputs[0]
    add(f"{p0} rise/fall_capacitance", f"{CAP_RAMP:g} ns", caps[(p0, "rise")], caps[(p0, "fall")],
        "capacitance")
    pb = mod.port("pass_b")
    add(f"{pb} rise/fall_capacitance", f"{CAP_RAMP:g} ns", caps[(pb, "rise")], caps[(pb, "fall")],
        "capacitance")
    if two_inputs(cell):
        p1 = mod.inputs[1]
        for e in ("rise", "fall"):                          # the damage swaps both
            add(f"{p0}/{p1} capacitances", f"{e}, {CAP_RAMP:g} ns", caps[(p0, e)], caps[(p1, e)],
                "capacitance")
    return out


@pytest.mark.parametrize("cell,c", GATE_CORNERS)
def test_tolerances_separate_swapped_entries(cell, c, bench):
    """A swap of two entries of one kind is only visible where they differ by more than
    twice the tolerance. Each pair must be visible at one compared point at least (the
    swap damages of DAMAGES are caught there); where it is not, it is printed."""
    b = bench[(cell, c)].get()
    sep = separation(b, cell)
    print(f"\nSeparation of swapped entries, {cell}, {c} (a swap is visible where marked):")
    for pair, where, x, y, vis in sep:
        print(f"  {pair:34s} {where:24s} {x:12.6g} {y:12.6g} {'visible' if vis else 'too close'}")
    for pair in dict.fromkeys(p for p, *_ in sep):
        assert any(vis for p, *_, vis in sep if p == pair), f"{pair}: a swap is visible nowhere at {c}"
    leak = b["leakage"].values()
    assert max(leak) > (1 + 2 * TOL["leakage"][0]) * min(leak)


# The benches' own searches and sessions ----------------------------------------------

SEED_AGREE = 0.0012       # a seeded figure against the full search's (relative)
SEED_CASE = (GATES[0], INDEX_CORNER, get(GATES[0]).inputs[0], RAMPS[-1], RAMPS[0], True)


def test_seed_brackets():
    """The seeded bracket: -/+ SEED_REL of the seed (a hold's at least SEED_HOLD_ABS_NS),
    clipped to the span; no bracket (the full search) for a missing, non-numeric or
    non-finite seed or one outside the span. The split: one part where the bracket is
    narrow, else the fewest sessions of at most SEED_SPLIT parts, evenly."""
    rel, floor = scrl_bench.SEED_REL, scrl_bench.SEED_HOLD_ABS_NS * 1e-9
    (lo, hi), why = scrl_bench.seed_bracket(10.0, -100e-9, 100e-9, rel)
    assert why == "" and lo == pytest.approx(9.8e-9) and hi == pytest.approx(10.2e-9)
    (lo, hi), _ = scrl_bench.seed_bracket(-2.0, -2e-9, 6e-9, rel, floor)     # a hold at the floor
    assert lo == -2e-9 and hi == pytest.approx(-1.95e-9)
    (lo, hi), _ = scrl_bench.seed_bracket(0.5, -2e-9, 6e-9, rel, floor)      # near 0: the floor
    assert lo == pytest.approx(0.45e-9) and hi == pytest.approx(0.55e-9)
    for bad in (None, math.nan, math.inf, -math.inf, "3.1", True, [3.1]):
        b, why = scrl_bench.seed_bracket(bad, -100e-9, 100e-9, rel)
        assert b is None and why, bad
    b, why = scrl_bench.seed_bracket(150.0, -100e-9, 100e-9, rel)
    assert b is None and "outside" in why
    split = scrl_bench.seed_split
    assert split(1.0, 1.0) == 1 and split(0.5, 1.0) == 1 and split(4.0, 1.0) == 4
    assert split(32.0, 1.0) == 32 and split(33.0, 1.0) == 6          # two sessions: 6 x 6 >= 33
    assert split(277.0, 1.0) == 17 and split(2000.0, 1.0) == 13      # 17^2 >= 277, 13^3 >= 2000


def test_seeded_search_is_the_full_search(runs, work):
    """At one point (the first cell, the index corner, its first input rising, T_in 200 ns,
    T_PHI 2 ns): the runs' search seeded by the committed library (in its input's shared
    sessions) is what arc_and_setup of the point alone gives, and lands within
    SEED_AGREE of the full search; a seed off by 5 % (past its bracket) falls back to
    the full search and gives its very figures and runs; a garbled seed (NaN) or none
    at all (no entry) runs the full search and says so."""
    cell, c, pin, ta, tp, rises = SEED_CASE
    assert (ta, tp) in setup_points(c)
    seeded = runs[("setups", cell, c, pin)]["points"][(ta, tp, rises)]
    kind, hkind = "rise_constraint", "fall_constraint"
    nets = bench_nets(cell, work / "build")

    def search(name, seed):
        return scrl_bench.arc_and_setup(nets, c, work / "seed_case" / name, cell, pin, ta, tp, rises,
                                        seed=seed)

    seed = bench_seed(cell, c, pin, ta, tp, rises)
    alone = search("alone", seed)
    for k in (kind, "hold", "sweep", "hold_sweep", "reference", "search"):
        assert alone[k] == seeded[k], (k, alone[k], seeded[k])
    full = search("full", None)
    assert full["search"] == {"setup": "full: no seed", "hold": "full: no seed"}
    assert seeded["search"] == {"setup": "seeded", "hold": "seeded"}, seeded["search"]
    assert abs(seeded[kind] - full[kind]) <= SEED_AGREE * abs(full[kind]), (seeded[kind], full[kind])
    assert abs(seeded["hold"][hkind] - full["hold"][hkind]) <= SEED_AGREE * abs(full["hold"][hkind])
    off = search("off", {"setup": seed["setup"] * 1.05,
                         "hold": seed["hold"] + 2.5 * max(scrl_bench.SEED_REL * abs(seed["hold"]),
                                                          scrl_bench.SEED_HOLD_ABS_NS)})
    garbled = search("garbled", {"setup": math.nan})
    assert off["search"]["setup"].startswith("full: the crossing lies outside the seed's bracket")
    assert off["search"]["hold"].startswith("full: the crossing lies outside the seed's bracket")
    assert garbled["search"] == {"setup": "full: the seed is not a finite number (nan)",
                                 "hold": "full: no seed"}
    for one in (off, garbled):
        assert one[kind] == full[kind] and one["hold"] == full["hold"]
        assert one["sweep"] == full["sweep"] and one["hold_sweep"] == full["hold_sweep"]
    assert off["stages"] == full["stages"] + 1 and garbled["stages"] == full["stages"]


def test_bench_runs_do_not_depend_on_their_session(runs, work):
    """Each run of a session starts from a reset: a setup run of one point gives the same
    delay first in a session of its own and after a hold run, a held arc, a leakage
    state and a setup run of another point (T_in and T_PHI 200 ns) in that point's
    deck; a hold run the same first and after a setup run; a leakage state the same
    in the leakage job's session and after those runs (the last cell at ff, its first
    input)."""
    cell, c = GATES[-1], "ff"
    nets = bench_nets(cell, work / "build")
    pin = get(cell).inputs[0]
    ta, tp = RAMPS[0], RAMPS[0]
    pt = scrl_bench.SetupPoint(nets, c, cell, pin, ta, tp, False)
    other = scrl_bench.SetupPoint(nets, c, cell, pin, RAMPS[-1], RAMPS[-1], True)
    seed = bench_seed(cell, c, pin, ta, tp, False)
    s, h = seed["setup"] * 1e-9, seed["hold"] * 1e-9 + (pt.hs["late"] - pt.hs["early"]) / 4
    state = states(cell)[-1]
    lk = f"lk_{''.join(map(str, state))}_1"
    mixed = scrl_bench.run_session(work / "history" / "mixed", [
        (other, "r0", "hold", other.hs["late"]), (other, "h0", "held", state),
        (other, lk, "leak", (state, True)), (other, "s1", "setup", 0.0),
        (pt, "r1", "hold", h), (pt, "s0", "setup", s)])
    first = pt.session(work / "history" / "first", [("s0", "setup", s), ("r1", "hold", h)])
    assert mixed["s0"] == first["s0"] and mixed["r1"] == first["r1"], (mixed, first)
    leak = runs[leak_job(cell, c)]["leakage"][(state, True)]
    assert mixed[lk] * 1e9 == pytest.approx(leak, rel=1e-9, abs=0), (mixed[lk] * 1e9, leak)


def test_cycle_session_does_not_move_a_point(runs, work):
    """A corner's cycle runs share one session (scrl_bench.cycles), each from a reset: the
    last of them (the pin capacitances' point) gives every figure as it does alone."""
    cell, c = GATES[0], INDEX_CORNER
    pts = cycle_points(c)
    merged = runs[("cycle", cell, c)][pts[-1]]
    alone = scrl_bench.cycle(bench_nets(cell, work / "build"), c, work / "cycle_alone", cell, *pts[-1])
    assert len(pts) > 1 and alone == merged, (alone, merged)


# Function --------------------------------------------------------------------------

def liberty_function(lib: lv.Group, cell: str) -> str:
    return lib.one("cell", cell).one("pin", get(cell).output).attr("function")


def eval_function(function: str, env: dict[str, int]) -> int:
    """A Liberty function of the inputs evaluated (! not, & * and, | + or, 0 1); anything
    else (^, ', an unknown name) is refused."""
    out = []
    for tok in re.findall(r"[A-Za-z_]\w*|\S", function):
        if tok in env:
            out.append(f"({bool(env[tok])})")
        elif tok in ("0", "1"):
            out.append(f"({bool(int(tok))})")
        else:
            out.append({"!": " not ", "&": " and ", "*": " and ", "|": " or ", "+": " or ",
                        "(": "(", ")": ")"}.get(tok) or "?")
    expr = "".join(out)
    if "?" in expr:
        raise AssertionError(f"cannot evaluate the function '{function}'")
    return int(bool(eval(expr, {"__builtins__": {}}, {})))


def verilog_states(model_text: str, folder: Path, cell: str) -> dict:
    """Y of the Verilog model (Icarus, -gspecify) in every scrl_bench.truth_states state."""
    mod = get(cell)
    folder.mkdir(parents=True, exist_ok=True)
    hi, lo, pg, pgb = (mod.port(r) for r in ("rail_hi", "rail_lo", "pass", "pass_b"))
    lit = {"split": ("1'b1", "1'b0"), "rest": ("1'bx", "1'bx"),
           "on": ("1'b1", "1'b0"), "off": ("1'b0", "1'b1")}
    regs = mod.inputs + [pg, pgb, hi, lo]
    conns = ", ".join(f".{p}({p})" for p in regs + [mod.output])
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(regs)};", f"  wire {mod.output};",
             f"  {cell} dut ({conns});", "  initial begin"]
    for state, rails, gate in scrl_bench.truth_states(cell):
        bits = "".join(map(str, state))
        lines += ["    " + " ".join(f"{p} = 1'b{b};" for p, b in zip(mod.inputs, state)),
                  f"    {hi} = {lit[rails][0]}; {lo} = {lit[rails][1]};",
                  f"    {pg} = {lit[gate][0]}; {pgb} = {lit[gate][1]};",
                  f'    #10 $display("LASPLIT-STATE {bits} {rails} {gate} %b", {mod.output});']
    lines += ["    $finish;", "  end", "endmodule", ""]
    (folder / "tb.v").write_text("\n".join(lines))
    (folder / "model.v").write_text(model_text)
    comp = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "model.v"], cwd=folder,
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert comp.returncode == 0 and "error" not in comp.stdout.lower(), comp.stdout
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    got = {(tuple(int(b) for b in s), r, g): y.lower() for s, r, g, y in
           re.findall(r"^LASPLIT-STATE (\d+) (\w+) (\w+) (\S+)", sim.stdout, re.M)}
    assert len(got) == len(scrl_bench.truth_states(cell)), sim.stdout
    return got


def function_failures(truth: dict, function: str, model_states: dict, cell: str) -> list[str]:
    """The simulated states against the Liberty function (rails split, pass gate on)
    and the Verilog model (every state: 0/1 rails, x neutral, z released)."""
    inputs = get(cell).inputs
    fails = []
    for (state, rails, gate), (sym, volts) in truth.items():
        env = dict(zip(inputs, state))
        where = (f"{when_of(cell, state)}, rails {rails}, pass gate {gate} "
                 f"(Y {', '.join(f'{v:.4g}' for v in volts)} V)")
        if sym == "?":
            fails.append(f"{where}: Y is neither driven to a level nor released")
        if rails == "split" and gate == "on" and sym != str(eval_function(function, env)):
            fails.append(f"{where}: simulated {sym}, Liberty function '{function}' gives "
                         f"{eval_function(function, env)}")
        if model_states[(state, rails, gate)] != sym:
            fails.append(f"{where}: simulated {sym}, Verilog model {model_states[(state, rails, gate)]}")
    return fails


@pytest.fixture(scope="module")
def model_states(tmp_path_factory) -> dict:
    """cell -> the committed Verilog model's Y in every truth state."""
    return {cell: verilog_states((LIB / f"{cell}.v").read_text(),
                                 tmp_path_factory.mktemp(f"verilog_states_{cell}"), cell)
            for cell in GATES if (LIB / f"{cell}.v").is_file()}


@pytest.mark.parametrize("cell,c", GATE_CORNERS)
def test_function_from_truth_table(cell, c, bench, committed_text, model_states):
    assert cell in model_states, f"lib/{cell}.v missing: run `lasplit lib --corner tt`"
    truth = bench[(cell, c)].truth()
    function = liberty_function(lv.parse(committed_text[c]), cell)
    ms = model_states[cell]
    print(f"\nTruth table of the extracted {cell}, {c} (Y with the probe at "
          f"{scrl_bench.PROBE_LEVELS} vdd; Liberty '{function}'):")
    for (state, rails, gate), (sym, volts) in truth.items():
        print(f"  {when_of(cell, state):8s} rails {rails:5s} pass {gate:3s}: {sym}  model "
              f"{ms[(state, rails, gate)]}  {', '.join(f'{v:.4f}' for v in volts)} V")
    # every kind of state is met: both levels, neutral, released
    assert {s for s, _ in truth.values()} == {"0", "1", "x", "z"}, truth
    assert function_failures(truth, function, ms, cell) == []


# Damaged functions: each names the function, so every cell gets it.
FUNCTION_DAMAGES = {
    "negated": lambda f, cell: f"(!{f})",
    "and-ed with the first input": lambda f, cell: f"({get(cell).inputs[0]}&{f})",
    "or-ed with the first input": lambda f, cell: f"({get(cell).inputs[0]}|{f})",
    "the last input tied to 1": lambda f, cell: re.sub(rf"\b{get(cell).inputs[-1]}\b", "1", f),
}


@pytest.mark.parametrize("damage", list(FUNCTION_DAMAGES))
@pytest.mark.parametrize("cell", GATES)
def test_damaged_function_is_caught(cell, damage, bench, committed_text, model_states):
    good_text = committed_text[INDEX_CORNER]
    fn = liberty_function(lv.parse(good_text), cell)
    bad = FUNCTION_DAMAGES[damage](fn, cell)
    text = in_cell(lambda t, c: t.replace(f'function : "{fn}"', f'function : "{bad}"'))(good_text, cell)
    assert text != good_text
    truth = bench[(cell, INDEX_CORNER)].truth()
    good = function_failures(truth, fn, model_states[cell], cell)
    assert set(function_failures(truth, liberty_function(lv.parse(text), cell),
                                 model_states[cell], cell)) - set(good)


INNER = re.compile(r"(wire inner = split \? )(.*)( : 1'bx;)")
VERILOG_DAMAGES = {
    "the function inverted": lambda t: INNER.sub(lambda m: f"{m.group(1)}~({m.group(2)}){m.group(3)}", t),
    "released as neutral": lambda t: t.replace("pass_off ? 1'bz", "pass_off ? 1'bx"),
    "rest as a level": lambda t: INNER.sub(lambda m: f"{m.group(1)}{m.group(2)} : 1'b0;", t),
}


@pytest.mark.parametrize("damage", list(VERILOG_DAMAGES))
@pytest.mark.parametrize("cell", GATES)
def test_damaged_verilog_model_is_caught(cell, damage, bench, committed_text, tmp_path):
    text = (LIB / f"{cell}.v").read_text()
    bad = VERILOG_DAMAGES[damage](text)
    assert bad != text
    states_ = verilog_states(bad, tmp_path / "damaged", cell)
    fn = liberty_function(lv.parse(committed_text[INDEX_CORNER]), cell)
    truth = bench[(cell, INDEX_CORNER)].truth()
    good = function_failures(truth, fn, verilog_states(text, tmp_path / "good", cell), cell)
    assert set(function_failures(truth, fn, states_, cell)) - set(good)


def test_function_evaluator():
    """The test's own evaluator: NAND and inverter truth, constants, refusals."""
    assert [eval_function("(!(A&B))", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 1, 1, 0]
    assert [eval_function("(!A)", {"A": a}) for a in (0, 1)] == [1, 0]
    assert eval_function("(A|!A)", {"A": 0}) == 1 and eval_function("(!1)", {}) == 0
    for bad in ("(A^B)", "(A')", "(C)"):
        with pytest.raises(AssertionError, match="cannot evaluate"):
            eval_function(bad, {"A": 1, "B": 0})


# Area and pg_pins ------------------------------------------------------------------

def gds_facts(gds: Path) -> dict:
    """Boundary (235/4) area in um^2 and the met1 rail labels at the top and bottom edges."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    dbu = ly.dbu
    boundary = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["boundary"]))).merged()
    box = boundary.bbox()
    met1 = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["met1"])))
    met1 += kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["met1_pin"])))
    rails = {}
    it = top.begin_shapes_rec(ly.layer(*tech.LAYERS["met1_label"]))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            text = s.text.transformed(it.trans())
            p = kdb.Point(text.x, text.y)
            # the rail under the label spans the cell from edge to edge
            under = [r for r in met1.merged().each() if r.inside(p) or r.bbox().contains(p)]
            spans = any(r.bbox().left <= box.left and r.bbox().right >= box.right for r in under)
            if spans and p.y == box.top:
                rails["top"] = rails.get("top", []) + [text.string]
            elif spans and p.y == box.bottom:
                rails["bottom"] = rails.get("bottom", []) + [text.string]
        it.next()
    return {"area": boundary.area() * dbu * dbu, "height": box.height() * dbu, "rails": rails}


def device_bodies(netlist_path: Path, cell: str) -> dict:
    """kind (pfet, nfet) -> the set of ports that are the bodies of those devices, the
    nets joined through the extraction's resistors."""
    lines = []
    for line in netlist_path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    parent: dict[str, str] = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    ports, devices = [], []
    for line in lines:
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and w[1] == cell:
            ports = [x for x in w[2:] if "=" not in x]
        elif w[0][0] in "Rr" and len(w) >= 4:
            parent[find(w[1])] = find(w[2])
        elif w[0][0] in "Xx":
            model_name = next(x for x in w[1:] if "fet" in x)
            devices.append((model_name, w[4]))
    net_port = {find(p): p for p in ports}
    out: dict[str, set] = {"pfet": set(), "nfet": set()}
    for model_name, body in devices:
        kind = "pfet" if "pfet" in model_name else "nfet"
        out[kind].add(net_port.get(find(body), f"(inner net {body})"))
    assert devices and all(out.values()), (devices, out)
    return out


@pytest.fixture(scope="module")
def layout_facts(work) -> Callable[[str], dict]:
    """cell -> the GDS facts and device bodies of its extracted netlist, from the build
    folder the bench runs share (built and extracted once, under extract's lock)."""
    from lasplit.signoff.extract import cell_gds, netlist
    cache: dict[str, dict] = {}

    def facts(cell: str) -> dict:
        if cell not in cache:
            build = work / "build"
            cache[cell] = {"gds": gds_facts(cell_gds(cell, build)),
                           "bodies": device_bodies(netlist(cell, "extracted", build), cell)}
        return cache[cell]
    return facts


def area_failures(lib: lv.Group, facts: dict, cell: str) -> list[str]:
    got = float(lib.one("cell", cell).attr("area"))
    want = facts["gds"]["area"]
    return [] if abs(got - want) <= 1e-6 * want else [f"area {got} um^2, GDS boundary {want:.6g} um^2"]


@pytest.mark.parametrize("cell,c", CELL_CORNERS)
def test_area_is_the_gds_boundary(cell, c, committed_text, layout_facts):
    assert area_failures(lv.parse(committed_text[c]), layout_facts(cell), cell) == []


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_area_is_caught(cell, committed_text, layout_facts):
    text = committed_text[INDEX_CORNER]
    assert area_failures(lv.parse(text), layout_facts(cell), cell) == []
    for f in (1.25, 0.75, 1.001):
        bad = in_cell(lambda t, c: set_attr(t, None, "area", lambda v: v * f))(text, cell)
        assert area_failures(lv.parse(bad), layout_facts(cell), cell), f
    # one site more (the width of the cell next in size) is caught, 1e-7 relative is not
    site = tech.SITE_W * tech.ROW_H
    bad = in_cell(lambda t, c: set_attr(t, None, "area", lambda v: v + site))(text, cell)
    assert area_failures(lv.parse(bad), layout_facts(cell), cell)
    for f, caught in ((1 + 0.9e-6, False), (1 + 1.1e-6, True), (1 - 1.1e-6, True)):
        edge = in_cell(lambda t, c: set_attr(t, None, "area", lambda v: v * f))(text, cell)
        assert bool(area_failures(lv.parse(edge), layout_facts(cell), cell)) == caught, f


def pg_failures(lib: lv.Group, facts: dict, c: str, cell: str) -> list[str]:
    """pg_pin types from what each pin connects to, their voltages from the corner."""
    vdd = float(corner(c)["vdd_v"])
    rails, bodies = facts["gds"]["rails"], facts["bodies"]
    want = {"primary_power": rails.get("top", []), "primary_ground": rails.get("bottom", []),
            "nwell": sorted(bodies["pfet"]), "pwell": sorted(bodies["nfet"])}
    volts = {"primary_power": vdd, "primary_ground": 0.0, "nwell": vdd, "pwell": 0.0}
    vm = lib.attrs.get("voltage_map", [])
    vmap = {vm[k]: float(vm[k + 1]) for k in range(0, len(vm) - 1, 2)}
    lcell = lib.one("cell", cell)
    fails = [f"{k}: connects to {v}, not one pin" for k, v in want.items() if len(v) != 1]
    got = {}
    for g in lcell.find("pg_pin"):
        typ, pin = g.attr("pg_type"), g.args[0]
        got.setdefault(typ, []).append(pin)
        name = g.attr("voltage_name")
        if name not in vmap:
            fails.append(f"pg_pin {pin}: voltage_name {name} has no voltage_map")
        elif abs(vmap[name] - volts.get(typ, float("nan"))) > 1e-9:
            fails.append(f"pg_pin {pin} ({typ}): voltage_map {name} {vmap[name]}, corner {c} "
                         f"wants {volts.get(typ)}")
    for typ, pins in want.items():
        if sorted(got.get(typ, [])) != pins:
            fails.append(f"{typ}: Liberty {got.get(typ, [])}, layout {pins}")
    for t in got:
        if t not in want:
            fails.append(f"unexpected pg_type {t}: {got[t]}")
    for p in lcell.find("pin"):
        if p.attrs.get("related_power_pin") != want["primary_power"][:1]:
            fails.append(f"pin {p.args[0]}: related_power_pin {p.attrs.get('related_power_pin')}")
        if p.attrs.get("related_ground_pin") != want["primary_ground"][:1]:
            fails.append(f"pin {p.args[0]}: related_ground_pin {p.attrs.get('related_ground_pin')}")
    return fails


@pytest.mark.parametrize("cell,c", CELL_CORNERS)
def test_pg_pins_from_what_they_connect_to(cell, c, committed_text, layout_facts):
    f = layout_facts(cell)
    mod = get(cell)
    assert f["gds"]["rails"] == {"top": [mod.port("power")], "bottom": [mod.port("ground")]}, f["gds"]
    assert abs(f["gds"]["height"] - tech.ROW_H) < 1e-9
    assert f["bodies"] == {"pfet": {mod.port("nwell")}, "nfet": {mod.port("pwell")}}, f["bodies"]
    assert pg_failures(lv.parse(committed_text[c]), f, c, cell) == []


def _swap_pg_types(text: str, a: str, b: str) -> str:
    """pg_pin a takes b's pg_type and b takes a's."""
    types = {p: re.search(rf'pg_pin \("{p}"\) \{{\s*pg_type : "(\w+)"', text).group(1) for p in (a, b)}
    for p, q in ((a, b), (b, a)):
        text = re.sub(rf'(pg_pin \("{p}"\) \{{\s*pg_type : ")\w+', rf"\g<1>{types[q]}", text)
    return text


# Damages of the cell's pg_pins (by role) and of the library's voltage_map.
PG_DAMAGES = {
    "nwell and pwell pg_types swapped": in_cell(
        lambda t, c: _swap_pg_types(t, get(c).port("nwell"), get(c).port("pwell"))),
    "power and ground pg_types swapped": in_cell(
        lambda t, c: _swap_pg_types(t, get(c).port("power"), get(c).port("ground"))),
    "VPWR's voltage_map 0": lambda t, c: re.sub(r'voltage_map \("VPWR", [\d.]+\)',
                                                'voltage_map ("VPWR", 0.0)', t),
    "VPWR's voltage_map 0.15 V high": lambda t, c: re.sub(
        r'voltage_map \("VPWR", ([\d.]+)\)', lambda m: f'voltage_map ("VPWR", {float(m.group(1)) + 0.15})', t),
}


@pytest.mark.parametrize("name", list(PG_DAMAGES))
@pytest.mark.parametrize("cell,c", CELL_CORNERS)
def test_damaged_pg_pins_are_caught(cell, c, name, committed_text, layout_facts):
    text = PG_DAMAGES[name](committed_text[c], cell)
    assert text != committed_text[c]
    good = pg_failures(lv.parse(committed_text[c]), layout_facts(cell), c, cell)
    assert set(pg_failures(lv.parse(text), layout_facts(cell), c, cell)) - set(good), \
        f"'{name}' was not caught on {cell} at {c}"


# Verilog model ---------------------------------------------------------------------

@pytest.mark.parametrize("cell", GATES)
def test_verilog_model_carries_liberty_delays(cell, committed_text):
    path = LIB / f"{cell}.v"
    assert path.is_file(), f"{path} missing: run `lasplit lib --corner tt`"
    got = verilog_delays(path.read_text())
    lib = lv.parse(committed_text["tt"])
    # the slowest state of each edge, read here from every arc's table
    arcs, _ = y_arcs(lib, cell)
    rise = max(lv.lookup(t, RAMP, LOAD_FF * 1e-3) for (w, k), t in arcs.items() if k == "cell_rise")
    fall = max(lv.lookup(t, RAMP, LOAD_FF * 1e-3) for (w, k), t in arcs.items() if k == "cell_fall")
    assert abs(got["t_rise"] - rise) <= 5e-5 and abs(got["t_fall"] - fall) <= 5e-5, (got, rise, fall)
    assert path.read_text() == get(cell).module("verilog").from_liberty(cell, LIB / "lasplit_tt.lib")
    off = verilog_delays(model(cell, rise + 1e-3, fall))            # 1 ps off: caught
    assert abs(off["t_rise"] - rise) > 5e-5


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_written_with_tt_liberty(cell, regenerated, tmp_path):
    """`lasplit lib --corner tt` wrote the model beside the Liberty, with its delays (the
    specparams its family's Verilog module writes)."""
    delays = get(cell).module("verilog").delays
    got = delays((regenerated["out"] / f"{cell}.v").read_text())
    want = delays((LIB / f"{cell}.v").read_text())
    assert want and got == pytest.approx(want, abs=1e-3)
    with pytest.raises(LasplitError, match="Liberty file not found"):
        lv.write_verilog(tmp_path)


# Run time ----------------------------------------------------------------------------

def test_report_run_times(runs):
    """The pool's wall time and the longest jobs (printed for the record)."""
    times = runs["times"]
    print(f"\nLiberty simulations: {len(times)} jobs in a pool of {POOL} slots, "
          f"{runs['wall']:.0f} s wall, {sum(times.values()):.0f} s summed; longest:")
    for k, v in sorted(times.items(), key=lambda kv: -kv[1])[:12]:
        print(f"  {' '.join(map(str, k)):50s} {v:7.1f} s")
    by_cell: dict[str, float] = {}
    for k, v in times.items():
        by_cell[k[1] if len(k) > 1 else "lib"] = by_cell.get(k[1] if len(k) > 1 else "lib", 0.0) + v
    print("  summed by cell: " + ", ".join(f"{k} {v:.0f} s" for k, v in by_cell.items()))
    assert times


# Reader and bad input --------------------------------------------------------------

@pytest.mark.parametrize("text,msg", [
    ('library ("x") {', "not closed"),
    ('library ("x") { a : 1; } }', "unbalanced"),
    ('cell ("x") { }', "expected one library"),
    ('library ("x") { a ; }', "unexpected"),
])
def test_reader_refuses_broken_text(text, msg):
    with pytest.raises(LasplitError, match=msg):
        lv.parse(text)


@pytest.mark.parametrize("cell", GATES)
def test_constraint_reader_names_the_timing_type(cell, committed_text):
    """Each input holds one setup_rising and one hold_rising group; the reader takes the
    one named (setup by default) and refuses a type the pin lacks."""
    lib = lv.parse(committed_text[INDEX_CORNER])
    for pin in get(cell).inputs:
        for kind in ("rise_constraint", "fall_constraint"):
            setup = lv.constraint(lib, cell, pin, kind)
            assert setup is lv.constraint(lib, cell, pin, kind, "setup_rising")
            assert setup is not lv.constraint(lib, cell, pin, kind, "hold_rising")
        with pytest.raises(LasplitError, match="0 hold_falling timing groups"):
            lv.constraint(lib, cell, pin, "rise_constraint", "hold_falling")


@pytest.mark.parametrize("ta,tp", [(a, b) for a in RAMPS for b in RAMPS])
def test_hold_timeline_is_the_benchs(ta, tp):
    """The characterizer's hold runs and the bench's put PHI's split, P's hand-off swing,
    the read and the span of the search at the same times (each derived on its own from
    the sequence); the bisection's count brackets to T_in / SETUP_BRACKET, never fewer
    than SETUP_STEPS halvings."""
    from lasplit.sim import characterize as ch
    a, b = ch.hold_times(ta * 1e-9, tp * 1e-9), scrl_bench.hold_span(ta * 1e-9, tp * 1e-9)
    pairs = [("g", "g"), ("tp0", "phi0"), ("tpm", "phi_mid"), ("tpf", "pass0"), ("tr", "read"),
             ("lo", "early"), ("hi", "late")]
    for x, y in pairs:
        assert a[x] == pytest.approx(b[y], rel=1e-12, abs=1e-21), (x, a[x], b[y])
    assert a["tr"] - a["tpf"] == pytest.approx(tp * 1e-9)             # one swing of P
    n = ch.hold_steps(ta * 1e-9, tp * 1e-9)
    span = a["hi"] - a["lo"]
    assert n >= ch.SETUP_STEPS and span / 2 ** n <= ta * 1e-9 / ch.SETUP_BRACKET
    assert n == ch.SETUP_STEPS or span / 2 ** (n - 1) > ta * 1e-9 / ch.SETUP_BRACKET


@pytest.mark.parametrize("cell", GATES)
def test_lookup_outside_the_index_is_refused(cell, committed_text):
    lib = lv.parse(committed_text["tt"])
    for table in lv.arcs(lib, cell, "cell_rise").values():
        with pytest.raises(LasplitError, match="outside the table index"):
            lv.lookup(table, 500.0, 0.01)
    if len(lv.arcs(lib, cell, "cell_rise")) > 1:
        with pytest.raises(LasplitError, match="name the state"):
            lv.arc(lib, cell, "cell_rise")


def test_cli_refuses_unknown_corner():
    proc = subprocess.run([sys.executable, "-m", "lasplit", "lib", "--corner", "xx"], cwd=REPO,
                          text=True, capture_output=True)
    assert proc.returncode == 2 and "unknown corner 'xx'" in proc.stderr
