"""Gate 6: the Liberty of every corner and the Verilog model read from it.

- OpenSTA reads each corner's library, links a netlist of scrl_inv_1 and every
  instance has a liberty cell (a black box only warns and exits 0: parsed here).
- OpenSTA's numbers: with lasplit's Liberty read before the kit's, the PHI -> Y
  arrival, Y's slew and the setup check of A against PHI that OpenSTA reports at
  index corners and one inner point equal the table values there (lookup), at
  every corner (tests/cases/lib_numbers.tcl).
- The committed lib/lasplit_C.lib equals `lasplit lib --corner C` regenerated,
  entry by entry (spec tolerances.liberty_regen_rel / _abs_ps).
- Independent benches (tests/benches/scrl_bench.py: own decks, own reading)
  re-simulate at every corner the corner points of each table (first and last
  ramp x first and last load; setup at first and last A ramp x first and last PHI
  ramp), at tt also the index point, the pin capacitances and the leakage states,
  and must agree; damaged copies of the library (a delay halved, one only at the
  last ramp, rise and fall swapped, min for max ...) fail at every corner.
- The function of Y from a truth-table simulation of the extracted cell (neutral
  and released states too) against the Liberty function and the Verilog model run
  in Icarus; the area against the GDS boundary; each pg_pin's type and voltage
  against what it connects to (device bodies, the rail on the top or bottom edge).
- lib/scrl_inv_1.v carries the tt cell_rise/cell_fall at VERILOG_POINT.

Every simulation of the module (the regeneration, one `lasplit lib` over every
corner with its own pool of LIB_JOBS, and each bench run, each in its own folder)
runs in one bounded pool of POOL jobs (fixture `runs`).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import pytest

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.spec import corner, spec
from lasplit.views import liberty as lv
from lasplit.views.verilog import delays as verilog_delays
from lasplit.views.verilog import model

from benches import scrl_bench

pytestmark = pytest.mark.xdist_group("liberty")

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
LIB = REPO / "lib"
CELL = "scrl_inv_1"
CORNERS = spec()["signoff"]["liberty_corners"]
TOLS = spec()["tolerances"]
WAVE = spec()["waveform"]
RAMPS = [float(r) for r in WAVE["ramps_ns"]]
LOADS = [float(c) for c in WAVE["load_ff"]]
REF_LOAD = float(WAVE["reference_load_ff"])
RAMP, LOAD_FF = lv.VERILOG_POINT                      # 20 ns, 10 fF: the index point
CAP_RAMP = float(spec()["signoff"]["model_check_ramps_ns"][0])   # pin capacitances
INDEX_CORNER = "tt"
# The pool: at most POOL processes at once (a count); at least 2, the machine's cores.
POOL = max(2, int(os.environ.get("LASPLIT_TEST_JOBS") or len(os.sched_getaffinity(0))))
LIB_JOBS = 3                 # the regeneration's own pool (one job of POOL): a count

# Independent checks, (relative, absolute) per entry type, the larger wins. Each is
# far inside a factor of 2 and inside half the measured rise/fall separation where a
# swap is visible (test_tolerances_separate_rise_from_fall prints it point by point and
# holds that every pair is visible somewhere at every corner): tt at the index point,
# transitions 19.08 / 19.79 ns (3.7 % apart), setups 7.94 / 8.47 ns (6.6 %), A's
# capacitance 1.061 / 1.077 fF (1.4 %). Too close for a swap to be visible: the
# transitions at the last ramp (200 ns: 0.1-0.6 % apart at every corner; at ff also
# 2 ns / 20 fF, 0.7 %) and at tt the setups at A 200 ns (3.6 %, 2.6 %); the swaps
# are caught at the other points. Measured (tt, ss, ff): delays and transitions agree
# within 1e-5, from rest within 2e-4, energies 0.33 % (tt, 200 ns, 2 fF: 0.2 aJ),
# capacitances 1e-5, setups 0.25 % (2e-3 at ss and ff) where the library's search has
# converged, leakage 3e-4 where the library's operating point has.
TOL = {
    "cell_rise": (TOLS["resim_rel"], TOLS["resim_abs_ps"] * 1e-3),   # spec: 5 % or 2 ps
    "cell_fall": (TOLS["resim_rel"], TOLS["resim_abs_ps"] * 1e-3),
    "rise_transition": (0.01, 0.0),
    "fall_transition": (0.01, 0.0),
    "rise_constraint": (0.02, 0.0),
    "fall_constraint": (0.02, 0.0),
    "rise_power": (0.02, 1e-6),          # pJ: 2 % or 1 aJ
    "fall_power": (0.02, 1e-6),
    "capacitance": (0.005, 0.0),
    "leakage": (0.01, 0.0),
}
# Rise/fall pairs a swap must be visible in (the energy is per data item, the same
# figure in rise_power and fall_power, so a swap of those changes nothing).
PAIRS = [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
         ("rise_constraint", "fall_constraint")]
PINS = ("A", "P", "P_B", "PHI", "PHI_B")
STA_TOL = (1e-5, 2e-6)    # OpenSTA against the table: float32 (1e-7), 6 decimals (5e-7 ns)


def within(kind: str, got: float, want: float) -> bool:
    rel, ab = TOL[kind]
    return abs(got - want) <= max(rel * abs(want), ab)


def ends(xs: list[float]) -> list[float]:
    return [xs[0], xs[-1]]


def arc_points(c: str) -> list[tuple[float, float]]:
    """(ramp ns, load fF) of the delay, transition and energy tables checked at c."""
    pts = [(r, l) for r in ends(RAMPS) for l in ends(LOADS)]
    return pts + ([(RAMP, LOAD_FF)] if c == INDEX_CORNER and (RAMP, LOAD_FF) not in pts else [])


def setup_points(c: str) -> list[tuple[float, float]]:
    """(A ramp, PHI ramp) of the setup tables checked at c."""
    pts = [(ta, tp) for ta in ends(RAMPS) for tp in ends(RAMPS)]
    return pts + ([(RAMP, RAMP)] if c == INDEX_CORNER and (RAMP, RAMP) not in pts else [])


def rest_ramps(c: str) -> list[float]:
    """PHI ramps at which the arc from rest (A held) is compared with the tables: from
    20 ns on, where the cycle's history moves the delay by less than 1e-4 (at 2 ns a
    rise from rest takes 0.44 ns at tt, in the cycle 0.16 ns)."""
    return sorted({tp for _, tp in setup_points(c) if tp >= RAMP})


# Fixtures -------------------------------------------------------------------------

@pytest.fixture(scope="session")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("liberty")


def _regenerate(out: Path, build: Path, work: Path) -> dict[str, Path]:
    """Every corner in one `lasplit lib` call: its own pool of LIB_JOBS processes."""
    with open(work / "lib.log", "w") as log:
        proc = subprocess.run([sys.executable, "-m", "lasplit", "lib", "--corner",
                               ",".join(CORNERS), "--jobs", str(LIB_JOBS), "--out", str(out),
                               "--build", str(build)],
                              cwd=REPO, stdout=log, stderr=subprocess.STDOUT)
    if proc.returncode != 0:
        raise AssertionError(f"lasplit lib --corner {','.join(CORNERS)} failed: "
                             f"{(work / 'lib.log').read_text()[-2000:]}")
    return {c: out / f"lasplit_{c}.lib" for c in CORNERS}


class Runs(dict):
    """key -> result; a job that raised raises again where its result is read."""

    def __getitem__(self, key):
        value = dict.__getitem__(self, key)
        if isinstance(value, BaseException):
            raise value
        return value


@pytest.fixture(scope="session")
def runs(work) -> dict:
    """Every corner regenerated through the CLI and every bench run, in one pool of
    POOL processes, the longest first; one build, extracted once before the pool."""
    from lasplit.signoff.extract import netlist
    out, build, bdir = work / "lib", work / "build", work / "bench"
    net = netlist(CELL, "extracted", build)          # the corners then read it from here
    jobs: list[tuple[tuple, object]] = []
    jobs.append((("lib",), partial(_regenerate, out, build, work)))
    setups = []
    for c in CORNERS:
        for ta, tp in setup_points(c):
            for a_rises in (True, False):
                f = bdir / c / f"setup_{ta:g}_{tp:g}_{'r' if a_rises else 'f'}"
                setups.append((("setup", c, ta, tp, a_rises),
                               partial(scrl_bench.arc_and_setup, net, c, f, CELL, ta, tp, a_rises)))
    # the longest first: a short ramp against a long one (a fine step over a long run)
    jobs += sorted(setups, key=lambda j: -max(j[0][2], j[0][3]) / min(j[0][2], j[0][3]))
    for c in CORNERS:
        for r, l in arc_points(c):
            jobs.append((("cycle", c, r, l), partial(scrl_bench.cycle, net, c,
                                                     bdir / c / f"cycle_{r:g}_{l:g}", CELL, r, l)))
        jobs.append((("caps", c), partial(scrl_bench.cycle, net, c, bdir / c / "caps", CELL,
                                          CAP_RAMP, 0.0)))
        jobs.append((("leak", c), partial(scrl_bench.leakage, net, c, bdir / c / "leak", CELL)))
        jobs.append((("truth", c), partial(scrl_bench.truth_table, net, c, bdir / c / "truth", CELL)))
    res, times = Runs(), {}

    def timed(key, fn):
        t0 = time.monotonic()
        try:
            return fn()
        except BaseException as exc:          # kept, raised where the result is read
            return exc
        finally:
            times[key] = time.monotonic() - t0

    t0 = time.monotonic()
    with ThreadPoolExecutor(POOL) as pool:
        futures = {key: pool.submit(timed, key, fn) for key, fn in jobs}
        for key, fut in futures.items():
            res[key] = fut.result()
    wall = time.monotonic() - t0
    (work / "times.json").write_text(json.dumps(
        {"pool": POOL, "wall": wall, **{" ".join(map(str, k)): v for k, v in times.items()}},
        indent=1))
    res["times"], res["wall"] = times, wall
    return res


@pytest.fixture(scope="session")
def regenerated(runs, work) -> dict:
    return {"paths": runs[("lib",)], "time": runs["times"][("lib",)],
            "build": work / "build", "out": work / "lib"}


def bench_of(runs: dict, c: str) -> dict:
    """The bench results of corner c, by entry."""
    b = {"cycle": {(r, l): runs[("cycle", c, r, l)] for r, l in arc_points(c)},
         "setup": {}, "rest": {}}
    for ta, tp in setup_points(c):
        for a_rises, kind in ((True, "rise_constraint"), (False, "fall_constraint")):
            one = runs[("setup", c, ta, tp, a_rises)]
            b["setup"][(kind, ta, tp)] = one[kind]
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if k in one:                  # A held: the same arc whatever T_A
                    b["rest"].setdefault((k, tp), one[k])
    caps = runs[("caps", c)]["pin_cap"]
    b["pin_cap"] = caps
    b["leakage"] = runs[("leak", c)]
    b["truth"] = runs[("truth", c)]
    return b


@pytest.fixture(scope="session")
def bench(runs) -> dict:
    """corner -> its bench results (a job's failure is raised by the test reading it)."""
    return {c: _Lazy(runs, c) for c in CORNERS}


class _Lazy:
    def __init__(self, runs, c):
        self.runs, self.c, self.value = runs, c, None

    def get(self) -> dict:
        if self.value is None:
            self.value = bench_of(self.runs, self.c)
        return self.value


@pytest.fixture(scope="session")
def committed_text() -> dict:
    out = {}
    for c in CORNERS:
        path = LIB / f"lasplit_{c}.lib"
        assert path.is_file(), f"{path} is missing: run `lasplit lib --corner {c}`"
        out[c] = path.read_text()
    return out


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
        return within(self.kind, self.lib, self.bench)

    @property
    def rel(self) -> float:
        return abs(self.lib - self.bench) / abs(self.bench) if self.bench else float("inf")

    def __str__(self) -> str:
        return (f"{self.entry} at {self.point}: library {self.lib:.6g}, bench {self.bench:.6g} "
                f"({100 * self.rel:.3f} %)")


def rows(lib: lv.Group, b: dict) -> list[Row]:
    """Every compared entry of `lib` against the bench results `b` of its corner."""
    out = []
    for (r, l), one in b["cycle"].items():
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                  "rise_power", "fall_power"):
            out.append(Row(k, f"{r:g} ns, {l:g} fF", k,
                           lv.lookup(lv.arc(lib, CELL, k), r, l * 1e-3), one[k]))
    for (k, ta, tp), s in b["setup"].items():
        out.append(Row(k, f"A {ta:g} ns, PHI {tp:g} ns", k, lv.lookup(lv.arc(lib, CELL, k), ta, tp), s))
    for (k, tp), v in b["rest"].items():
        if tp >= RAMP:
            out.append(Row(f"{k} (from rest)", f"{tp:g} ns, {REF_LOAD:g} fF", k,
                           lv.lookup(lv.arc(lib, CELL, k), tp, REF_LOAD * 1e-3), v))
    cell = lib.one("cell", CELL)
    for pin in PINS:
        p = cell.one("pin", pin)
        rise, fall = b["pin_cap"][(pin, "rise")], b["pin_cap"][(pin, "fall")]
        for attr, want in (("rise_capacitance", rise), ("fall_capacitance", fall),
                           ("capacitance", max(rise, fall))):
            out.append(Row(f"{pin} {attr}", f"{CAP_RAMP:g} ns", "capacitance",
                           float(p.attr(attr)), want))
    states = {}
    for g in cell.find("leakage_power"):
        terms = set(g.attr("when").split("&"))
        key = (int("A" in terms), "P" in terms)
        states[key] = float(g.attr("value"))
        out.append(Row("leakage_power", g.attr("when"), "leakage", states[key], b["leakage"][key]))
    out.append(Row("cell_leakage_power", "worst state", "leakage",
                   float(cell.attr("cell_leakage_power")), max(b["leakage"].values())))
    if len(states) != 4:
        out.append(Row(f"leakage_power states ({len(states)} of 4)", "-", "leakage", 0.0, 1.0))
    return out


def independent_failures(lib: lv.Group, b: dict) -> list[str]:
    return [str(r) for r in rows(lib, b) if not r.ok]


def new_failures(damaged: lv.Group, good: lv.Group, b: dict) -> list[str]:
    """Failures of `damaged` at entries where `good` passes: a damage is caught by what
    it breaks, not by a disagreement the good library already has."""
    bad = {(r.entry, r.point) for r in rows(good, b) if not r.ok}
    return [str(r) for r in rows(damaged, b) if not r.ok and (r.entry, r.point) not in bad]


# Damaged libraries -----------------------------------------------------------------

def _values_block(text: str, group: str):
    """(start, end) of the values string list of the first `group (...) {` in text."""
    m = re.search(rf"\b{group} \(\"[^\"]*\"\) \{{.*?values \((.*?)\);", text, re.S)
    assert m, f"no {group} table"
    return m.start(1), m.end(1)


NUMBER = r"-?\d+\.?\d*(?:[eE][-+]?\d+)?"


def edit_table(text: str, group: str, fn) -> str:
    """`text` with each value v at (row i, column j) of the first `group` table as fn(i, j, v)."""
    a, b = _values_block(text, group)
    body = text[a:b]
    strings = list(re.finditer(r'"([^"]*)"', body))
    out, last = [], 0
    for i, s in enumerate(strings):
        nums = [float(x) for x in s.group(1).split(",")]
        row = ", ".join(repr(fn(i, j, v)) for j, v in enumerate(nums))
        out += [body[last:s.start(1)], row]
        last = s.end(1)
    out.append(body[last:])
    return text[:a] + "".join(out) + text[b:]


def scale_table(text: str, group: str, factor: float, row=None, col=None) -> str:
    return edit_table(text, group, lambda i, j, v: v * factor
                      if (row is None or i == row) and (col is None or j == col) else v)


def swap_names(text: str, x: str, y: str) -> str:
    return re.sub(rf"\b({x}|{y})\b", lambda m: y if m.group(1) == x else x, text)


def set_attr(text: str, pin: str | None, attr: str, fn) -> str:
    """Change the first `attr : value;` (inside pin(`pin`) when given) with fn(value)."""
    start = text.index(f'pin ("{pin}")') if pin else 0
    m = re.compile(rf"\b{attr} : ([-\d.eE+]+);").search(text, start)
    return text[:m.start(1)] + repr(fn(float(m.group(1)))) + text[m.end(1):]


def min_leakage(text: str) -> str:
    low = min(float(v) for v in re.findall(r"leakage_power \(\) \{\s*value : ([-\d.eE+]+);", text))
    return set_attr(text, None, "cell_leakage_power", lambda v: low)


def scale_worst_leakage(text: str, factor: float) -> str:
    """The largest leakage_power state's value scaled (cell_leakage_power left alone)."""
    found = list(re.finditer(r"leakage_power \(\) \{\s*value : ([-\d.eE+]+);", text))
    m = max(found, key=lambda m: float(m.group(1)))
    return text[:m.start(1)] + repr(float(m.group(1)) * factor) + text[m.end(1):]


def pin_block(text: str, pin: str) -> tuple[int, int]:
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


def upside_down(text: str, group: str) -> str:
    """The rows of the `group` table in the reverse order of the ramp index."""
    m = lv.arc(lv.parse(text), CELL, group).matrix()
    return edit_table(text, group, lambda i, j, v: m[len(m) - 1 - i][j])


LAST_R, LAST_L = len(RAMPS) - 1, len(LOADS) - 1
DAMAGES = {
    "cell_rise halved": lambda t: scale_table(t, "cell_rise", 0.5),
    "cell_fall doubled": lambda t: scale_table(t, "cell_fall", 2.0),
    "cell_rise halved at the last ramp only": lambda t: scale_table(t, "cell_rise", 0.5, row=LAST_R),
    "cell_fall doubled at the last load only": lambda t: scale_table(t, "cell_fall", 2.0, col=LAST_L),
    "cell_rise ramp rows upside down": lambda t: upside_down(t, "cell_rise"),
    "cell_rise and cell_fall swapped": lambda t: swap_names(t, "cell_rise", "cell_fall"),
    "transitions swapped": lambda t: swap_names(t, "rise_transition", "fall_transition"),
    "rise_transition doubled": lambda t: scale_table(t, "rise_transition", 2.0),
    "fall_transition halved at the last ramp only": lambda t: scale_table(t, "fall_transition", 0.5,
                                                                            row=LAST_R),
    "constraints swapped": lambda t: swap_names(t, "rise_constraint", "fall_constraint"),
    "setup halved": lambda t: scale_table(t, "fall_constraint", 0.5),
    "setup halved at the last A ramp only": lambda t: scale_table(t, "rise_constraint", 0.5, row=LAST_R),
    "setup doubled at the last PHI ramp only": lambda t: scale_table(t, "fall_constraint", 2.0,
                                                                       col=LAST_R),
    "rise energy doubled": lambda t: scale_table(t, "rise_power", 2.0),
    "fall energy doubled": lambda t: scale_table(t, "fall_power", 2.0),
    "energy doubled at the last load only": lambda t: scale_table(
        scale_table(t, "rise_power", 2.0, col=LAST_L), "fall_power", 2.0, col=LAST_L),
    "energy halved at the last ramp only": lambda t: scale_table(
        scale_table(t, "rise_power", 0.5, row=LAST_R), "fall_power", 0.5, row=LAST_R),
    "A rise/fall capacitance swapped": lambda t: swap_in_pin(t, "A", "rise_capacitance",
                                                            "fall_capacitance"),
    "PHI capacitance halved": lambda t: set_attr(t, "PHI", "capacitance", lambda v: v / 2),
    "PHI capacitance the min of rise and fall": lambda t: min_capacitance(t, "PHI"),
    "cell_leakage_power the min state": min_leakage,
    "the worst leakage state doubled": lambda t: scale_worst_leakage(t, 2.0),
}


# OpenSTA: link -------------------------------------------------------------------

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


@pytest.mark.parametrize("c", CORNERS)
def test_sta_links_every_instance(c, committed_text, tmp_path):
    res = sta_link(LIB / f"lasplit_{c}.lib", CASES / "lib_top.v", tmp_path)
    assert sta_failures(res, {"u1", "u2"}) == [], res["log"][-3000:]
    assert res["linked"] == {"u1": CELL, "u2": CELL}
    # the arcs are understood: PHI -> Y launches, A is checked against PHI
    assert "library setup time" in res["log"] and "u1/Y" in res["log"], res["log"][-3000:]


def test_sta_black_box_is_caught(committed_text, tmp_path):
    res = sta_link(LIB / "lasplit_tt.lib", CASES / "lib_blackbox.v", tmp_path)
    assert res["rc"] == 0 and res["done"]           # OpenSTA itself is content
    fails = sta_failures(res, {"u1", "u2"})
    assert "black box: u2" in fails and any("Creating black box" in f for f in fails), fails


# OpenSTA: numbers ----------------------------------------------------------------

# (PHI transition ns, A transition ns, load on Y pF): the four index corners of the
# arc tables, paired so that the four (A, PHI) corners of the setup tables are met
# too, and one inner point (bilinear interpolation in both tables).
STA_POINTS = [(RAMPS[0], RAMPS[0], LOADS[0] * 1e-3), (RAMPS[0], RAMPS[-1], LOADS[-1] * 1e-3),
              (RAMPS[-1], RAMPS[-1], LOADS[0] * 1e-3), (RAMPS[-1], RAMPS[0], LOADS[-1] * 1e-3),
              (11.0, 50.0, 0.007)]


def kit_liberty(c: str) -> Path:
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner(c)['kit_liberty']}.lib")


def sta_numbers(libs: list[Path], work: Path, name: str) -> dict:
    """OpenSTA's numbers per STA_POINTS point: arrival at y and library setup time of
    u1/A (rise, fall), u2/Y's slews (rise, fall)."""
    pts = " ".join(f"{{{tp!r} {ta!r} {ld!r}}}" for tp, ta, ld in STA_POINTS)
    proc = sta_run(f"set libs {{{' '.join(str(p) for p in libs)}}}\n"
                   f"set netlist {{{CASES / 'lib_top.v'}}}\nset top lib_top\n"
                   f"set points {{{pts}}}\nsource {{{CASES / 'lib_numbers.tcl'}}}\n", work, name)
    log = proc.stdout
    assert proc.returncode == 0 and "LASPLIT-DONE" in log, log[-3000:]
    problems = [l for l in log.splitlines() if re.match(r"^(Warning|Error)", l)]
    assert not problems, problems
    out = {}
    chunks = log.split("LASPLIT-POINT ")[1:]
    assert len(chunks) == len(STA_POINTS), log[-3000:]
    for pt, chunk in zip(STA_POINTS, chunks):
        got = {}
        for tag, rf, body in re.findall(r"LASPLIT-(Y|A) (rise|fall)\n(.*?)(?=LASPLIT-)", chunk, re.S):
            if tag == "Y":
                edge = "^" if rf == "rise" else "v"
                assert re.search(rf"{re.escape(edge)} u2/Y \(scrl_inv_1\)", body), body
                got[f"arrival_{rf}"] = float(re.search(rf"({NUMBER})\s+data arrival time", body).group(1))
            else:
                got[f"setup_{rf}"] = -float(re.search(rf"({NUMBER})\s+{NUMBER}\s+library setup time",
                                                      body).group(1))
        sr, sf = re.search(rf"LASPLIT-SLEW ({NUMBER}) ({NUMBER})", chunk).groups()
        got["slew_rise"], got["slew_fall"] = float(sr), float(sf)
        out[pt] = got
    return out


def sta_table_rows(sta: dict, lib: lv.Group) -> list[tuple[str, float, float]]:
    """(what, OpenSTA, table) per number: arrivals are cell_rise/cell_fall at (PHI
    transition, load), slews rise/fall_transition there, the setup check of A rising
    (falling) rise_constraint (fall_constraint) at (A transition, PHI transition)."""
    out = []
    for (tp, ta, ld), got in sta.items():
        where = f"PHI {tp:g} ns, A {ta:g} ns, {ld * 1e3:g} fF"
        for key, kind, x1, x2 in (("arrival_rise", "cell_rise", tp, ld),
                                  ("arrival_fall", "cell_fall", tp, ld),
                                  ("slew_rise", "rise_transition", tp, ld),
                                  ("slew_fall", "fall_transition", tp, ld),
                                  ("setup_rise", "rise_constraint", ta, tp),
                                  ("setup_fall", "fall_constraint", ta, tp)):
            out.append((f"{key} ({kind}) at {where}", got[key], lv.lookup(lv.arc(lib, CELL, kind), x1, x2)))
    return out


def sta_mismatches(sta: dict, lib: lv.Group) -> list[str]:
    rel, ab = STA_TOL
    return [f"{w}: OpenSTA {s:.7g}, table {t:.7g}" for w, s, t in sta_table_rows(sta, lib)
            if abs(s - t) > max(rel * abs(t), ab)]


@pytest.mark.parametrize("c", CORNERS)
def test_sta_numbers_equal_the_tables(c, committed_text, tmp_path):
    """OpenSTA (ours read first) reports the table values: the arrival at y (clock edge
    0, ideal clock) is cell_rise / cell_fall at (PHI transition, load), the library
    setup time of u1/A rise_constraint / fall_constraint at (A transition, PHI
    transition), and Y's slew at the driver u2/Y and at the port y is the table's
    rise_transition / fall_transition itself (the derated 20-80 % figure), not half
    of it. OpenSTA (3.1.0) converts a slew only where it passes between libraries of
    other thresholds (slew x (upper-lower)/derate of the load's library over the
    driver's, arrival + slew x (vth_load - vth_drvr)/(upper-lower)_drvr), and top-level
    ports take the first library read: with the kit's first, y's slew shows 1.2 times
    the table ((0.8-0.2)/1.0 over (0.9-0.6)/0.6), y's arrival moves by -0.83 times
    the slew (-15.9 ns at 20 ns, 10 fF) and a's 2 ns transition reaches u1/A as 1.67 ns,
    0.83 ns late (test_sta_numbers_catch_a_damaged_library)."""
    sta = sta_numbers([LIB / f"lasplit_{c}.lib", kit_liberty(c)], tmp_path, f"numbers_{c}")
    lib = lv.parse(committed_text[c])
    print(f"\nOpenSTA against the table, {c}:")
    for w, s, t in sta_table_rows(sta, lib):
        print(f"  {w:58s} {s:12.6f} {t:12.6f}")
    assert sta_mismatches(sta, lib) == []


@pytest.mark.parametrize("damage", ["cell_rise halved", "setup template variables swapped",
                                    "the kit's Liberty read first"])
def test_sta_numbers_catch_a_damaged_library(damage, committed_text, tmp_path):
    c = INDEX_CORNER
    text = committed_text[c]
    libs = [tmp_path / f"lasplit_{c}.lib", kit_liberty(c)]
    if damage == "cell_rise halved":
        text = DAMAGES["cell_rise halved"](text)
    elif damage == "setup template variables swapped":
        text = re.sub(r'(lu_table_template \("scrl_setup"\) \{\s*variable_1 : ")(\w+)(";\s*'
                      r'variable_2 : ")(\w+)', r"\g<1>\g<4>\g<3>\g<2>", text)
    else:
        libs.reverse()
    assert damage == "the kit's Liberty read first" or text != committed_text[c]
    libs[libs.index(tmp_path / f"lasplit_{c}.lib")].write_text(text)
    sta = sta_numbers(libs, tmp_path, "numbers_damaged")
    assert sta_mismatches(sta, lv.parse(committed_text[c])), f"'{damage}' was not caught"


# Regeneration ----------------------------------------------------------------------

@pytest.mark.parametrize("c", CORNERS)
def test_regenerated_equals_committed(c, regenerated, committed_text):
    diffs = lv.compare(lv.parse(committed_text[c]), lv.read(regenerated["paths"][c]))
    assert diffs == [], f"lib/lasplit_{c}.lib is not what `lasplit lib` writes now:\n" + "\n".join(diffs[:20])


def _one_entry(text: str, group: str, factor: float, col: int = 0) -> str:
    """`text` with one number of the first `group` table scaled by `factor`."""
    a, b = _values_block(text, group)
    nums = list(re.finditer(NUMBER, text[a:b]))
    m = nums[col]
    return text[:a + m.start()] + repr(float(m.group(0)) * factor) + text[a + m.end():]


def _shift_entry(text: str, group: str, delta: float, col: int = 0) -> str:
    a, b = _values_block(text, group)
    m = list(re.finditer(NUMBER, text[a:b]))[col]
    return text[:a + m.start()] + repr(float(m.group(0)) + delta) + text[a + m.end():]


@pytest.mark.parametrize("edit,ok", [
    (lambda t: _one_entry(t, "rise_power", 1.009), True),       # 0.9 %: inside 1 %
    (lambda t: _one_entry(t, "rise_power", 1.011), False),      # 1.1 %: past it
    (lambda t: _one_entry(t, "rise_power", 0.989), False),
    (lambda t: _one_entry(t, "cell_rise", 1.011), False),       # 1.1 % of ~100 ps > 0.5 ps
    (lambda t: _shift_entry(t, "cell_fall", 0.00045), True),    # 0.45 ps: inside 0.5 ps
    (lambda t: _shift_entry(t, "cell_fall", 0.00055), False),   # 0.55 ps: past it
    (lambda t: _shift_entry(t, "cell_fall", -0.00055), False),
    (lambda t: _shift_entry(t, "fall_power", 4.5e-4), False),   # no 0.5 ps for energies
    (lambda t: t.replace('timing_sense : "non_unate"', 'timing_sense : "negative_unate"'), False),
    (lambda t: t.replace('clock : "true"', 'clock : "false"'), False),
])
def test_regeneration_tolerance(edit, ok, committed_text):
    base = committed_text["ff"]              # ff's cell_fall at 2 ns / 2 fF is ~10 ps
    diffs = lv.compare(lv.parse(base), lv.parse(edit(base)))
    assert (diffs == []) == ok, diffs


# Independent benches -------------------------------------------------------------

def test_resim_one_arc(bench, committed_text):
    """cell_rise at (20 ns, 10 fF) re-simulated: within 5 % or 2 ps (spec), the larger."""
    b = bench[INDEX_CORNER].get()["cycle"][(RAMP, LOAD_FF)]
    lib = lv.parse(committed_text[INDEX_CORNER])
    table = lv.lookup(lv.arc(lib, CELL, "cell_rise"), RAMP, LOAD_FF * 1e-3)
    assert within("cell_rise", table, b["cell_rise"]), (table, b["cell_rise"])
    halved = lv.parse(DAMAGES["cell_rise halved"](committed_text[INDEX_CORNER]))
    t2 = lv.lookup(lv.arc(halved, CELL, "cell_rise"), RAMP, LOAD_FF * 1e-3)
    assert not within("cell_rise", t2, b["cell_rise"])


@pytest.mark.parametrize("factor,ok", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_resim_tolerance(factor, ok):
    want = 0.4                                   # ns: 5 % (20 ps) is above 2 ps
    assert within("cell_rise", want * factor, want) == ok
    want = 0.02                                  # ns: 2 ps is above 5 % (1 ps)
    assert within("cell_fall", want + 0.0019, want) and not within("cell_fall", want + 0.0021, want)


@pytest.mark.parametrize("c", CORNERS)
def test_independent_bench_agrees(c, bench, committed_text):
    lib = lv.parse(committed_text[c])
    got = rows(lib, bench[c].get())
    worst: dict[str, Row] = {}
    for r in got:
        key = r.kind if r.kind in ("capacitance", "leakage") else r.entry
        if key not in worst or r.rel > worst[key].rel:
            worst[key] = r
    print(f"\nLibrary against the independent benches, {c} (tolerance: rel, abs):")
    for r in got:
        print(f"  {'ok  ' if r.ok else 'FAIL'} {r.entry:32s} {r.point:28s} "
              f"{r.lib:12.6g} {r.bench:12.6g} {100 * r.rel:9.2g} %")
    print(f"  largest relative difference per entry type, {c}:")
    for k, r in worst.items():
        print(f"    {k:32s} {100 * r.rel:9.2g} %  at {r.point}  (tolerance {TOL[r.kind]})")
    fails = [str(r) for r in got if not r.ok]
    assert fails == [], "\n".join(fails)


@pytest.mark.parametrize("name", list(DAMAGES))
@pytest.mark.parametrize("c", CORNERS)
def test_damaged_library_is_caught(c, name, bench, committed_text):
    text = committed_text[c]
    damaged = DAMAGES[name](text)
    assert damaged != text
    assert new_failures(lv.parse(damaged), lv.parse(text), bench[c].get()), \
        f"'{name}' was not caught at {c}"


def separation(b: dict) -> list[tuple[str, str, float, float, bool]]:
    """(pair, point, rise, fall, visible) for every point where a rise/fall pair is
    compared: a swap is visible there if the two differ by more than twice the
    tolerance (each swapped value is then past the tolerance of the other)."""
    out = []
    for r, f in PAIRS:
        rel, ab = TOL[r]
        if r.startswith("cell") or r.endswith("transition"):
            pts = [((r, f), f"{x:g} ns, {y:g} fF", b["cycle"][(x, y)][r], b["cycle"][(x, y)][f])
                   for x, y in b["cycle"]]
        else:
            pts = [((r, f), f"A {ta:g} ns, PHI {tp:g} ns", b["setup"][(r, ta, tp)], b["setup"][(f, ta, tp)])
                   for (k, ta, tp) in b["setup"] if k == r]
        for pair, where, x, y in pts:
            gap = abs(x - y)
            out.append((f"{r}/{f}", where, x, y, gap > 2 * max(rel * max(abs(x), abs(y)), ab)))
    return out


@pytest.mark.parametrize("c", CORNERS)
def test_tolerances_separate_rise_from_fall(c, bench):
    """A swap is only visible where rise and fall differ by more than twice the
    tolerance. Each rise/fall pair must be visible at one compared point at least
    (the swap damages of DAMAGES are caught there); where it is not, it is printed."""
    b = bench[c].get()
    sep = separation(b)
    print(f"\nRise/fall separation, {c} (a swap is visible where marked):")
    for pair, where, x, y, vis in sep:
        print(f"  {pair:34s} {where:24s} {x:12.6g} {y:12.6g} {'visible' if vis else 'too close'}")
    for pair in {p for p, *_ in sep}:
        assert any(vis for p, *_, vis in sep if p == pair), f"{pair}: a swap is visible nowhere at {c}"
    caps = b["pin_cap"]
    for pin in PINS:
        rise, fall = caps[(pin, "rise")], caps[(pin, "fall")]
        if pin == "A":                       # the only capacitance swap tested (DAMAGES)
            assert abs(rise - fall) > 2 * TOL["capacitance"][0] * max(rise, fall), (c, pin, rise, fall)
    leak = b["leakage"].values()
    assert max(leak) > (1 + 2 * TOL["leakage"][0]) * min(leak)


# Function --------------------------------------------------------------------------

def liberty_function(lib: lv.Group) -> str:
    return lib.one("cell", CELL).one("pin", "Y").attr("function")


def eval_function(function: str, a: int) -> int:
    """A Liberty function of A evaluated (! ' not; & * and; | + or; ^ xor)."""
    expr = function.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    expr = expr.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    if not re.fullmatch(r"[\sA()notandor!=01]*", expr):
        raise AssertionError(f"cannot evaluate the function '{function}'")
    return int(bool(eval(expr, {"__builtins__": {}}, {"A": bool(a)})))


def verilog_states(model_text: str, folder: Path) -> dict:
    """Y of the Verilog model (Icarus, -gspecify) in every scrl_bench.TRUTH_STATES state."""
    folder.mkdir(parents=True, exist_ok=True)
    lit = {"split": ("1'b1", "1'b0"), "rest": ("1'bx", "1'bx"),
           "on": ("1'b1", "1'b0"), "off": ("1'b0", "1'b1")}
    lines = ["`timescale 1ns/1ps", "module tb;", "  reg A, P, P_B, PHI, PHI_B;", "  wire Y;",
             f"  {CELL} dut (.A(A), .P(P), .P_B(P_B), .PHI(PHI), .PHI_B(PHI_B), .Y(Y));",
             "  initial begin"]
    for a, rails, gate in scrl_bench.TRUTH_STATES:
        lines += [f"    A = 1'b{a}; PHI = {lit[rails][0]}; PHI_B = {lit[rails][1]};",
                  f"    P = {lit[gate][0]}; P_B = {lit[gate][1]};",
                  f'    #10 $display("LASPLIT-STATE {a} {rails} {gate} %b", Y);']
    lines += ["    $finish;", "  end", "endmodule", ""]
    (folder / "tb.v").write_text("\n".join(lines))
    (folder / "model.v").write_text(model_text)
    comp = subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "model.v"], cwd=folder,
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert comp.returncode == 0 and "error" not in comp.stdout.lower(), comp.stdout
    sim = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    got = {(int(a), r, g): y.lower() for a, r, g, y in
           re.findall(r"^LASPLIT-STATE (\d) (\w+) (\w+) (\S+)", sim.stdout, re.M)}
    assert len(got) == len(scrl_bench.TRUTH_STATES), sim.stdout
    return got


def function_failures(truth: dict, function: str, model_states: dict) -> list[str]:
    """The simulated states against the Liberty function (rails split, pass gate on)
    and the Verilog model (every state: 0/1 rails, x neutral, z released)."""
    fails = []
    for (a, rails, gate), (sym, volts) in truth.items():
        where = f"A={a}, rails {rails}, pass gate {gate} (Y {', '.join(f'{v:.4g}' for v in volts)} V)"
        if sym == "?":
            fails.append(f"{where}: Y is neither driven to a level nor released")
        if rails == "split" and gate == "on" and sym != str(eval_function(function, a)):
            fails.append(f"{where}: simulated {sym}, Liberty function '{function}' gives "
                         f"{eval_function(function, a)}")
        if model_states[(a, rails, gate)] != sym:
            fails.append(f"{where}: simulated {sym}, Verilog model {model_states[(a, rails, gate)]}")
    return fails


@pytest.fixture(scope="module")
def model_states(tmp_path_factory) -> dict:
    return verilog_states((LIB / f"{CELL}.v").read_text(), tmp_path_factory.mktemp("verilog_states"))


@pytest.mark.parametrize("c", CORNERS)
def test_function_from_truth_table(c, bench, committed_text, model_states):
    truth = bench[c].get()["truth"]
    function = liberty_function(lv.parse(committed_text[c]))
    print(f"\nTruth table of the extracted cell, {c} (Y with the probe at "
          f"{scrl_bench.PROBE_LEVELS} vdd; Liberty '{function}'):")
    for (a, rails, gate), (sym, volts) in truth.items():
        print(f"  A={a} rails {rails:5s} pass {gate:3s}: {sym}  model {model_states[(a, rails, gate)]}"
              f"  {', '.join(f'{v:.4f}' for v in volts)} V")
    # every kind of state is met: both levels, neutral, released
    assert {s for s, _ in truth.values()} == {"0", "1", "x", "z"}, truth
    assert function_failures(truth, function, model_states) == []


@pytest.mark.parametrize("damage", ["(A)", "(!A&A)", "(A|!A)"])
def test_damaged_function_is_caught(damage, bench, committed_text, model_states):
    text = committed_text[INDEX_CORNER].replace('function : "(!A)"', f'function : "{damage}"')
    assert text != committed_text[INDEX_CORNER]
    fn = liberty_function(lv.parse(text))
    truth = bench[INDEX_CORNER].get()["truth"]
    good = function_failures(truth, liberty_function(lv.parse(committed_text[INDEX_CORNER])),
                             model_states)
    assert set(function_failures(truth, fn, model_states)) - set(good)


@pytest.mark.parametrize("old,new", [("? ~A :", "? A :"),                 # inverts nothing
                                     ("pass_off ? 1'bz", "pass_off ? 1'bx"),  # off: neutral
                                     ("~A : 1'bx", "~A : 1'b0")])         # rest is a level
def test_damaged_verilog_model_is_caught(old, new, bench, committed_text, tmp_path):
    text = (LIB / f"{CELL}.v").read_text()
    assert old in text
    states = verilog_states(text.replace(old, new), tmp_path / "damaged")
    fn = liberty_function(lv.parse(committed_text[INDEX_CORNER]))
    truth = bench[INDEX_CORNER].get()["truth"]
    good = function_failures(truth, fn, verilog_states(text, tmp_path / "good"))
    assert set(function_failures(truth, fn, states)) - set(good)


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


def device_bodies(netlist_path: Path) -> dict:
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
        if w[0].lower() == ".subckt" and w[1] == CELL:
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
def layout_facts(cell_build) -> dict:
    """The GDS and the extracted netlist of the cell (conftest's build of the worker)."""
    from lasplit.signoff.extract import cell_gds, netlist
    return {"gds": gds_facts(cell_gds(CELL, cell_build)),
            "bodies": device_bodies(netlist(CELL, "extracted", cell_build))}


def area_failures(lib: lv.Group, facts: dict) -> list[str]:
    got = float(lib.one("cell", CELL).attr("area"))
    want = facts["gds"]["area"]
    return [] if abs(got - want) <= 1e-6 * want else [f"area {got} um^2, GDS boundary {want:.6g} um^2"]


@pytest.mark.parametrize("c", CORNERS)
def test_area_is_the_gds_boundary(c, committed_text, layout_facts):
    assert area_failures(lv.parse(committed_text[c]), layout_facts) == []


def test_damaged_area_is_caught(committed_text, layout_facts):
    assert area_failures(lv.parse(committed_text[INDEX_CORNER]), layout_facts) == []
    for f in (1.25, 0.75, 1.001):
        text = set_attr(committed_text[INDEX_CORNER], None, "area", lambda v: v * f)
        assert area_failures(lv.parse(text), layout_facts), f


def pg_failures(lib: lv.Group, facts: dict, c: str) -> list[str]:
    """pg_pin types from what each pin connects to, their voltages from the corner."""
    vdd = float(corner(c)["vdd_v"])
    rails, bodies = facts["gds"]["rails"], facts["bodies"]
    want = {"primary_power": rails.get("top", []), "primary_ground": rails.get("bottom", []),
            "nwell": sorted(bodies["pfet"]), "pwell": sorted(bodies["nfet"])}
    volts = {"primary_power": vdd, "primary_ground": 0.0, "nwell": vdd, "pwell": 0.0}
    vm = lib.attrs.get("voltage_map", [])
    vmap = {vm[k]: float(vm[k + 1]) for k in range(0, len(vm) - 1, 2)}
    cell = lib.one("cell", CELL)
    fails = [f"{k}: connects to {v}, not one pin" for k, v in want.items() if len(v) != 1]
    got = {}
    for g in cell.find("pg_pin"):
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
    for p in cell.find("pin"):
        if p.attrs.get("related_power_pin") != want["primary_power"][:1]:
            fails.append(f"pin {p.args[0]}: related_power_pin {p.attrs.get('related_power_pin')}")
        if p.attrs.get("related_ground_pin") != want["primary_ground"][:1]:
            fails.append(f"pin {p.args[0]}: related_ground_pin {p.attrs.get('related_ground_pin')}")
    return fails


@pytest.mark.parametrize("c", CORNERS)
def test_pg_pins_from_what_they_connect_to(c, committed_text, layout_facts):
    f = layout_facts
    assert f["gds"]["rails"] == {"top": ["VPWR"], "bottom": ["VGND"]}, f["gds"]
    assert abs(f["gds"]["height"] - tech.ROW_H) < 1e-9
    assert f["bodies"] == {"pfet": {"VPB"}, "nfet": {"VNB"}}, f["bodies"]
    assert pg_failures(lv.parse(committed_text[c]), layout_facts, c) == []


def _swap_pg_types(text: str, a: str, b: str) -> str:
    """pg_pin a takes b's pg_type and b takes a's."""
    types = {p: re.search(rf'pg_pin \("{p}"\) \{{\s*pg_type : "(\w+)"', text).group(1) for p in (a, b)}
    for p, q in ((a, b), (b, a)):
        text = re.sub(rf'(pg_pin \("{p}"\) \{{\s*pg_type : ")\w+', rf"\g<1>{types[q]}", text)
    return text


PG_DAMAGES = {
    "VPB and VNB pg_types swapped": lambda t: _swap_pg_types(t, "VPB", "VNB"),
    "VPWR and VGND pg_types swapped": lambda t: _swap_pg_types(t, "VPWR", "VGND"),
    "VPWR's voltage_map 0": lambda t: re.sub(r'voltage_map \("VPWR", [\d.]+\)',
                                             'voltage_map ("VPWR", 0.0)', t),
    "VPWR's voltage_map 0.15 V high": lambda t: re.sub(
        r'voltage_map \("VPWR", ([\d.]+)\)', lambda m: f'voltage_map ("VPWR", {float(m.group(1)) + 0.15})', t),
}


@pytest.mark.parametrize("name", list(PG_DAMAGES))
@pytest.mark.parametrize("c", CORNERS)
def test_damaged_pg_pins_are_caught(c, name, committed_text, layout_facts):
    text = PG_DAMAGES[name](committed_text[c])
    assert text != committed_text[c]
    good = pg_failures(lv.parse(committed_text[c]), layout_facts, c)
    assert set(pg_failures(lv.parse(text), layout_facts, c)) - set(good), \
        f"'{name}' was not caught at {c}"


# Verilog model ---------------------------------------------------------------------

def test_verilog_model_carries_liberty_delays(committed_text):
    path = LIB / f"{CELL}.v"
    assert path.is_file(), f"{path} missing: run `lasplit lib --corner tt`"
    got = verilog_delays(path.read_text())
    rise, fall = lv.delays_from_liberty(LIB / "lasplit_tt.lib", CELL, RAMP, LOAD_FF)
    assert abs(got["t_rise"] - rise) <= 5e-5 and abs(got["t_fall"] - fall) <= 5e-5, (got, rise, fall)
    assert path.read_text() == lv.verilog_model(CELL, LIB / "lasplit_tt.lib")
    off = verilog_delays(model(CELL, rise + 1e-3, fall))            # 1 ps off: caught
    assert abs(off["t_rise"] - rise) > 5e-5


def test_verilog_written_with_tt_liberty(regenerated, tmp_path):
    """`lasplit lib --corner tt` wrote the model beside the Liberty, with its delays."""
    got = verilog_delays((regenerated["out"] / f"{CELL}.v").read_text())
    want = verilog_delays((LIB / f"{CELL}.v").read_text())
    assert got == pytest.approx(want, abs=1e-3)
    with pytest.raises(LasplitError, match="Liberty file not found"):
        lv.write_verilog(tmp_path)


# Run time ----------------------------------------------------------------------------

def test_report_run_times(runs):
    """The pool's wall time and the longest jobs (printed for the record)."""
    times = runs["times"]
    print(f"\nLiberty simulations: {len(times)} jobs in a pool of {POOL}, "
          f"{runs['wall']:.0f} s wall, {sum(times.values()):.0f} s summed; longest:")
    for k, v in sorted(times.items(), key=lambda kv: -kv[1])[:8]:
        print(f"  {' '.join(map(str, k)):40s} {v:7.1f} s")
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


def test_lookup_outside_the_index_is_refused(committed_text):
    table = lv.arc(lv.parse(committed_text["tt"]), CELL, "cell_rise")
    with pytest.raises(LasplitError, match="outside the table index"):
        lv.lookup(table, 500.0, 0.01)


def test_cli_refuses_unknown_corner():
    proc = subprocess.run([sys.executable, "-m", "lasplit", "lib", "--corner", "xx"], cwd=REPO,
                          text=True, capture_output=True)
    assert proc.returncode == 2 and "unknown corner 'xx'" in proc.stderr
