"""Gate 6: the Liberty of every corner and the Verilog model read from it.

- OpenSTA reads each corner's library, links a netlist of scrl_inv_1 and every
  instance has a liberty cell (a black box only warns and exits 0: parsed here).
- The committed lib/lasplit_C.lib equals `lasplit lib --corner C` regenerated,
  entry by entry (spec tolerances.liberty_regen_rel / _abs_ps).
- Independent benches (tests/benches/scrl_bench.py: own decks, own reading)
  re-simulate every entry type at one index point and must agree; damaged copies
  of the library (a delay halved, rise and fall swapped, min for max ...) fail.
- lib/scrl_inv_1.v carries the tt cell_rise/cell_fall at VERILOG_POINT.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from lasplit.errors import LasplitError
from lasplit.sim import ngspice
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
RAMP, LOAD_FF = lv.VERILOG_POINT                      # 20 ns, 10 fF: the index point
BENCH_CORNER = "tt"
SETUP_GRID_NS = [float(x) for x in np.arange(2.0, 14.001, 0.25)]

# Independent checks, (relative, absolute) per entry type, the larger wins. Each is
# far inside a factor of 2 and inside half the measured rise/fall separation
# (test_tolerances_separate_rise_from_fall holds that): tt at the index point,
# transitions 19.08 / 19.79 ns (3.7 % apart), setups 7.94 / 8.47 ns (6.6 %),
# A's capacitance 1.061 / 1.077 fF (1.4 %). The benches agree within 1e-4.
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


def within(kind: str, got: float, want: float) -> bool:
    rel, ab = TOL[kind]
    return abs(got - want) <= max(rel * abs(want), ab)


# Fixtures -------------------------------------------------------------------------

@pytest.fixture(scope="session")
def work(tmp_path_factory) -> Path:
    return tmp_path_factory.mktemp("liberty")


@pytest.fixture(scope="session")
def regenerated(work) -> dict:
    """Every corner regenerated through the CLI, two processes at a time (one build)."""
    out, build = work / "lib", work / "build"
    paths, times, pending, running = {}, {}, list(CORNERS), []
    while pending or running:
        while pending and len(running) < 2:
            c = pending.pop(0)
            log = open(work / f"lib_{c}.log", "w")
            proc = subprocess.Popen([sys.executable, "-m", "lasplit", "lib", "--corner", c,
                                     "--out", str(out), "--build", str(build)],
                                    cwd=REPO, stdout=log, stderr=subprocess.STDOUT)
            running.append((c, proc, log, time.monotonic()))
        c, proc, log, t0 = running.pop(0)
        proc.wait()
        log.close()
        times[c] = time.monotonic() - t0
        assert proc.returncode == 0, f"lasplit lib --corner {c} failed: {(work / f'lib_{c}.log').read_text()[-2000:]}"
        paths[c] = out / f"lasplit_{c}.lib"
    (work / "times.json").write_text(json.dumps(times))
    return {"paths": paths, "times": times, "build": build, "out": out}


@pytest.fixture(scope="session")
def bench(regenerated, work) -> dict:
    """The independent benches at tt on the extracted netlist of the regenerated build."""
    from lasplit.signoff.extract import netlist
    net = netlist(CELL, "extracted", regenerated["build"])
    vdd = corner(BENCH_CORNER)["vdd_v"]
    hdr = ngspice.header(BENCH_CORNER)
    t0 = time.monotonic()
    arcs = scrl_bench.arc_and_setup(net, hdr, vdd, work / "bench_arc", CELL, RAMP, LOAD_FF,
                                    SETUP_GRID_NS)
    cyc = scrl_bench.cycle(net, hdr, vdd, work / "bench_cycle", CELL, RAMP, LOAD_FF)
    (work / "bench_time.txt").write_text(f"{time.monotonic() - t0:.1f}")
    return {**arcs, **cyc}


@pytest.fixture(scope="session")
def committed_text() -> dict:
    out = {}
    for c in CORNERS:
        path = LIB / f"lasplit_{c}.lib"
        assert path.is_file(), f"{path} is missing: run `lasplit lib --corner {c}`"
        out[c] = path.read_text()
    return out


# Independent comparison ----------------------------------------------------------

def independent_failures(lib: lv.Group, b: dict) -> list[str]:
    """Every entry type of `lib` at the index point against the bench `b`."""
    fails = []

    def check(kind, what, got, want):
        if not within(kind, got, want):
            fails.append(f"{what}: library {got:.6g}, bench {want:.6g}")

    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
              "rise_power", "fall_power"):
        check(k, k, lv.lookup(lv.arc(lib, CELL, k), RAMP, LOAD_FF * 1e-3), b[k])
    for k in ("rise_constraint", "fall_constraint"):
        check(k, k, lv.lookup(lv.arc(lib, CELL, k), RAMP, RAMP), b[k])
    cell = lib.one("cell", CELL)
    for pin in ("A", "P", "P_B", "PHI", "PHI_B"):
        p = cell.one("pin", pin)
        rise, fall = b["pin_cap"][(pin, "rise")], b["pin_cap"][(pin, "fall")]
        check("capacitance", f"{pin} rise_capacitance", float(p.attr("rise_capacitance")), rise)
        check("capacitance", f"{pin} fall_capacitance", float(p.attr("fall_capacitance")), fall)
        check("capacitance", f"{pin} capacitance", float(p.attr("capacitance")), max(rise, fall))
    states = {}
    for g in cell.find("leakage_power"):
        terms = set(g.attr("when").split("&"))
        key = ("A" in terms, "P" in terms)
        states[key] = float(g.attr("value"))
        check("leakage", f"leakage_power when {g.attr('when')}", states[key],
              b["leakage"][(int(key[0]), key[1])])
    if len(states) != 4:
        fails.append(f"leakage_power states: {len(states)} of 4")
    check("leakage", "cell_leakage_power", float(cell.attr("cell_leakage_power")),
          max(b["leakage"].values()))
    return fails


def _values_block(text: str, group: str):
    """(start, end) of the values string list of the first `group (...) {` in text."""
    m = re.search(rf"\b{group} \(\"[^\"]*\"\) \{{.*?values \((.*?)\);", text, re.S)
    assert m, f"no {group} table"
    return m.start(1), m.end(1)


def scale_table(text: str, group: str, factor: float) -> str:
    a, b = _values_block(text, group)
    body = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda m: repr(float(m.group(0)) * factor), text[a:b])
    return text[:a] + body + text[b:]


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


DAMAGES = {
    "cell_rise halved": lambda t: scale_table(t, "cell_rise", 0.5),
    "cell_fall doubled": lambda t: scale_table(t, "cell_fall", 2.0),
    "cell_rise and cell_fall swapped": lambda t: swap_names(t, "cell_rise", "cell_fall"),
    "transitions swapped": lambda t: swap_names(t, "rise_transition", "fall_transition"),
    "rise_transition doubled": lambda t: scale_table(t, "rise_transition", 2.0),
    "constraints swapped": lambda t: swap_names(t, "rise_constraint", "fall_constraint"),
    "setup halved": lambda t: scale_table(t, "fall_constraint", 0.5),
    "rise energy doubled": lambda t: scale_table(t, "rise_power", 2.0),
    "fall energy doubled": lambda t: scale_table(t, "fall_power", 2.0),
    "A rise/fall capacitance swapped": lambda t: t.replace(
        t[t.index('pin ("A")'):t.index("timing ()", t.index('pin ("A")'))],
        swap_names(t[t.index('pin ("A")'):t.index("timing ()", t.index('pin ("A")'))],
                   "rise_capacitance", "fall_capacitance")),
    "PHI capacitance halved": lambda t: set_attr(t, "PHI", "capacitance", lambda v: v / 2),
    "cell_leakage_power the min state": min_leakage,
    "a leakage state doubled": lambda t: set_attr(t, None, "value", lambda v: 2 * v),
}


# OpenSTA -------------------------------------------------------------------------

def sta_link(lib: Path, netlist: Path, work: Path, top: str = "lib_top") -> dict:
    """OpenSTA: instances with their liberty cell, black boxes, problems in the log."""
    script = work / f"link_{lib.stem}_{netlist.stem}.tcl"
    script.write_text(f"set lib {{{lib}}}\nset netlist {{{netlist}}}\nset top {top}\n"
                      f"source {{{CASES / 'lib_link.tcl'}}}\n")
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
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


# Regeneration ----------------------------------------------------------------------

@pytest.mark.parametrize("c", CORNERS)
def test_regenerated_equals_committed(c, regenerated, committed_text):
    diffs = lv.compare(lv.parse(committed_text[c]), lv.read(regenerated["paths"][c]))
    assert diffs == [], f"lib/lasplit_{c}.lib is not what `lasplit lib` writes now:\n" + "\n".join(diffs[:20])


def _one_entry(text: str, group: str, factor: float, col: int = 0) -> str:
    """`text` with one number of the first `group` table scaled by `factor`."""
    a, b = _values_block(text, group)
    nums = list(re.finditer(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", text[a:b]))
    m = nums[col]
    return text[:a + m.start()] + repr(float(m.group(0)) * factor) + text[a + m.end():]


def _shift_entry(text: str, group: str, delta: float, col: int = 0) -> str:
    a, b = _values_block(text, group)
    m = list(re.finditer(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", text[a:b]))[col]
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
    lib = lv.parse(committed_text[BENCH_CORNER])
    table = lv.lookup(lv.arc(lib, CELL, "cell_rise"), RAMP, LOAD_FF * 1e-3)
    assert within("cell_rise", table, bench["cell_rise"]), (table, bench["cell_rise"])
    halved = lv.parse(DAMAGES["cell_rise halved"](committed_text[BENCH_CORNER]))
    t2 = lv.lookup(lv.arc(halved, CELL, "cell_rise"), RAMP, LOAD_FF * 1e-3)
    assert not within("cell_rise", t2, bench["cell_rise"])


@pytest.mark.parametrize("factor,ok", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_resim_tolerance(factor, ok):
    want = 0.4                                   # ns: 5 % (20 ps) is above 2 ps
    assert within("cell_rise", want * factor, want) == ok
    want = 0.02                                  # ns: 2 ps is above 5 % (1 ps)
    assert within("cell_fall", want + 0.0019, want) and not within("cell_fall", want + 0.0021, want)


def test_independent_bench_agrees(bench, committed_text):
    fails = independent_failures(lv.parse(committed_text[BENCH_CORNER]), bench)
    assert fails == [], "\n".join(fails)


@pytest.mark.parametrize("name", list(DAMAGES))
def test_damaged_library_is_caught(name, bench, committed_text):
    text = committed_text[BENCH_CORNER]
    damaged = DAMAGES[name](text)
    assert damaged != text
    assert independent_failures(lv.parse(damaged), bench), f"'{name}' was not caught"


def test_tolerances_separate_rise_from_fall(bench):
    """A swap is only visible if rise and fall differ by more than twice the tolerance."""
    for r, f in PAIRS:
        rel, ab = TOL[r]
        gap = abs(bench[r] - bench[f])
        assert gap > 2 * max(rel * max(abs(bench[r]), abs(bench[f])), ab), (r, bench[r], bench[f])
    caps = bench["pin_cap"]
    for pin in ("A", "P", "P_B", "PHI", "PHI_B"):
        rise, fall = caps[(pin, "rise")], caps[(pin, "fall")]
        assert abs(rise - fall) > 2 * TOL["capacitance"][0] * max(rise, fall), (pin, rise, fall)
    leak = bench["leakage"].values()
    assert max(leak) > (1 + 2 * TOL["leakage"][0]) * min(leak)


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
