"""The latch's Liberty (scrl_tgl_1 in lib/lasplit_C.lib) against its own independent bench
(tests/benches/latch_bench.py: own decks, own timelines, own search), every entry type at
every corner:

  - AF -> Y and AR -> Y (combinational), F -> Y (rising_edge) and R -> Y (three_state_enable):
    cell_rise, cell_fall, rise_transition, fall_transition at the corners of the index
    (first and last ramp x first and last load), at tt also the index point (20 ns, 10 fF);
  - R -> Y three_state_disable: cell_rise (0 -> Z), cell_fall (1 -> Z) at the first and last
    ramp (tt: also 20 ns);
  - internal_power (rise_power, fall_power: the energy per item) at the arcs' points;
  - setup_falling and hold_falling of AF against F and AR against R, rise_constraint and
    fall_constraint, at the corners of (T_data, T_gate) (tt: also 20 / 20 ns);
  - every pin's rise_capacitance, fall_capacitance and capacitance (the larger);
  - leakage_power of Y held at 0 and at 1 (by `when`) and cell_leakage_power (the worst of
    0, 1 and vdd/2);
  - each arc's timing_sense: Y follows AF and AR (positive_unate), F opening moves Y either
    way (non_unate), R opening enables Y (positive_unate).
Tolerances (TOL, relative and absolute, the larger), the gates' (tests/test_liberty.py):
delays 5 % or 2 ps (spec resim; the disable 1 %), transitions 1 %, constraints 2 % or
0.05 ns, energy 2 % or 1 aJ, capacitances 0.5 %, leakage 1 %. Damaged copies of the library (DAMAGES: a
factor of 2, an edge or sense swapped, min for max, two tables or pins swapped, each of
every entry type) must each fail at every corner; a worst value (capacitance,
cell_leakage_power) is taken over unequal inputs in both orders.

The regeneration check of the latch's committed setups and holds (lasplit.sim.latch_characterize
with committed values, as the driver runs it): an entry moved 0.9 % either way passes, 1.1 %
fails, and a library whose committed values cannot be read is refused before any run.

The bench runs on the netlist kind the latch's Liberty group says it was characterized on.
"""
from __future__ import annotations

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import pytest

from benches import latch_bench as lb
from lasplit.errors import LasplitError
from lasplit.spec import corner, spec
from lasplit.views import liberty as lv

pytestmark = pytest.mark.xdist_group("latch_liberty")

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
CELL = "scrl_tgl_1"
CORNERS = spec()["signoff"]["liberty_corners"]
TOLS = spec()["tolerances"]
WAVE = spec()["waveform"]
RAMPS = [float(r) for r in WAVE["ramps_ns"]]
LOADS = [float(x) for x in WAVE["load_ff"]]
RAMP, LOAD_FF = lv.VERILOG_POINT
CAP_RAMP = float(spec()["signoff"]["model_check_ramps_ns"][0])
INDEX_CORNER = "tt"
JOBS = 3
TOL = {
    "delay": (TOLS["resim_rel"], TOLS["resim_abs_ps"] * 1e-3),
    "disable": (0.01, 0.0),      # its 0 -> Z and 1 -> Z lie 2.7 % apart at tt: 5 % hides a swap
    "transition": (0.01, 0.0),
    "constraint": (0.02, 0.05),
    "power": (0.02, 1e-6),
    "capacitance": (0.005, 0.0),
    "leakage": (0.01, 0.0),
    "sense": (0.0, 0.0),
}
# arc name -> (related pin key, timing_type, its timing_sense as the bench sees it)
ARCS = {"AF": ("AF", "combinational", "positive_unate"), "AR": ("AR", "combinational", "positive_unate"),
        "F": ("F", "rising_edge", "non_unate"), "R": ("R", "three_state_enable", "positive_unate")}
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def within(kind: str, got: float, want: float) -> bool:
    rel, ab = TOL[kind]
    return abs(got - want) <= max(rel * abs(want), ab)       # False where either is NaN


def ends(xs):
    return [xs[0], xs[-1]]


def arc_points(c: str) -> list[tuple[float, float]]:
    pts = [(r, x) for r in ends(RAMPS) for x in ends(LOADS)]
    return pts + ([(RAMP, LOAD_FF)] if c == INDEX_CORNER else [])


def ramps_of(c: str) -> list[float]:
    return ends(RAMPS) + ([RAMP] if c == INDEX_CORNER else [])


def constraint_points(c: str) -> list[tuple]:
    pairs = [(a, b) for a in ends(RAMPS) for b in ends(RAMPS)] + ([(RAMP, RAMP)] if c == INDEX_CORNER else [])
    return [(k, key, e, a, b) for k in ("setup", "hold") for key in ("AF", "AR") for e in ("r", "f")
            for a, b in pairs]


def latch_kind(text: str) -> str:
    a = text.index(f'cell ("{CELL}")')
    m = re.search(r"characterized on its (\w+)\s+netlist", text[a:a + 400])
    assert m, f"{CELL}'s Liberty group names no netlist"
    return m.group(1)


@pytest.fixture(scope="module")
def committed_text() -> dict[str, str]:
    out = {}
    for c in CORNERS:
        path = LIB / f"lasplit_{c}.lib"
        assert path.is_file(), f"{path} is missing: run `lasplit lib --corner {c}`"
        out[c] = path.read_text()
    return out


@pytest.fixture(scope="module")
def bench(committed_text, tmp_path_factory) -> dict:
    """corner -> the bench's figures, every corner's sessions in a pool of JOBS."""
    from lasplit.signoff.extract import netlist
    build = tmp_path_factory.mktemp("latch_bench_build")
    work = tmp_path_factory.mktemp("latch_bench")
    nets = {c: Path(netlist(CELL, latch_kind(committed_text[c]), build)) for c in CORNERS}
    jobs = {}
    with ThreadPoolExecutor(JOBS) as ex:
        for c in CORNERS:
            w = work / c
            jobs[(c, "cycles")] = ex.submit(lb.cycles, c, nets[c], CELL, w, arc_points(c), CAP_RAMP)
            jobs[(c, "edges")] = ex.submit(lb.edges, c, nets[c], CELL, w, arc_points(c))
            jobs[(c, "held")] = ex.submit(lb.held, c, nets[c], CELL, w, ramps_of(c))
            jobs[(c, "constraints")] = ex.submit(lb.constraints, c, nets[c], CELL, w, constraint_points(c))
        res = {k: f.result() for k, f in jobs.items()}
    out = {}
    for c in CORNERS:
        cyc = res[(c, "cycles")]
        vdd = corner(c)["vdd_v"]
        out[c] = {"cycles": cyc, "edges": res[(c, "edges")], "held": res[(c, "held")],
                  "constraints": res[(c, "constraints")],
                  "caps": lb.pin_caps(CELL, vdd, cyc[(CAP_RAMP, 0.0)]["charge"])}
    return out


# Reading the library -----------------------------------------------------------------------

def _try(fn) -> float:
    try:
        return float(fn())
    except (LasplitError, KeyError, ValueError, AttributeError, IndexError, TypeError):
        return math.nan


def arc_group(lib: lv.Group, related: str, ttype: str) -> lv.Group:
    y = lib.one("cell", CELL).one("pin", "Y")
    groups = [t for t in y.find("timing") if t.attrs.get("related_pin") == [related]
              and t.attrs.get("timing_type") == [ttype]]
    if len(groups) != 1:
        raise LasplitError(f"{len(groups)} {ttype} arcs from {related}")
    return groups[0]


@dataclass
class Row:
    entry: str
    point: str
    kind: str
    lib: float
    bench: float

    @property
    def ok(self) -> bool:
        return within(self.kind, self.lib, self.bench)

    def __str__(self) -> str:
        return f"{self.entry} at {self.point}: library {self.lib:.6g}, bench {self.bench:.6g}"


def rows(lib: lv.Group, b: dict, c: str) -> list[Row]:
    out = []
    names = lb.roles(CELL)
    for (r, x), one in b["cycles"].items():
        if x == 0.0:
            continue
        for arc in ("AF", "AR"):
            rel, ttype, _ = ARCS[arc]
            for k in KINDS:
                out.append(Row(f"{arc} -> Y {k}", f"{r:g} ns, {x:g} fF",
                               "delay" if k.startswith("cell") else "transition",
                               _try(lambda: lv.lookup(arc_group(lib, names[rel], ttype).one(k), r, x * 1e-3)),
                               one[arc][k]))
        for k in ("rise_power", "fall_power"):
            out.append(Row(f"internal_power {k}", f"{r:g} ns, {x:g} fF", "power",
                           _try(lambda: lv.lookup(lib.one("cell", CELL).one("pin", "Y")
                                                  .one("internal_power").one(k), r, x * 1e-3)),
                           one["energy"]))
    for (r, x), one in b["edges"].items():
        for arc in ("F", "R"):
            rel, ttype, _ = ARCS[arc]
            for k in KINDS:
                out.append(Row(f"{arc} -> Y ({ttype}) {k}", f"{r:g} ns, {x:g} fF",
                               "delay" if k.startswith("cell") else "transition",
                               _try(lambda: lv.lookup(arc_group(lib, names[rel], ttype).one(k), r, x * 1e-3)),
                               one[arc][k]))
    for r, one in b["held"]["disable"].items():
        for k in ("cell_rise", "cell_fall"):
            out.append(Row(f"R -> Y (three_state_disable) {k}", f"{r:g} ns", "disable",
                           _try(lambda: lv.lookup(arc_group(lib, names["R"], "three_state_disable").one(k),
                                                  r, LOADS[0] * 1e-3)), one[k]))
    for (kind, key, e, td, tg), v in b["constraints"].items():
        table = f"{'rise' if e == 'r' else 'fall'}_constraint"
        out.append(Row(f"{key} {kind}_falling {table}", f"{key} {td:g} ns, gate {tg:g} ns", "constraint",
                       _try(lambda: lv.lookup(lv.constraint(lib, CELL, names[key], table, f"{kind}_falling"),
                                              td, tg)), v))
    try:
        lcell = lib.one("cell", CELL)
    except LasplitError:
        return out + [Row(f"cell {CELL}", "-", "leakage", math.nan, 0.0)]
    for pin, caps in b["caps"].items():
        for attr, key in (("rise_capacitance", "rise"), ("fall_capacitance", "fall"),
                          ("capacitance", "capacitance")):
            out.append(Row(f"{pin} {attr}", f"{CAP_RAMP:g} ns", "capacitance",
                           _try(lambda: lcell.one("pin", pin).attr(attr)), caps[key]))
    leak = b["held"]["leakage"]
    seen = {}
    for g in lcell.find("leakage_power"):
        when = str(g.attrs.get("when", [""])[0])
        state = ("1" if re.search(r"(^|&)Y($|&)", when) else "0" if "!Y" in when.split("&") else None)
        gates_off = {"!F", "F_B", "!R", "R_B"} <= set(when.split("&"))
        if state is None or not gates_off or state in seen:
            out.append(Row(f"leakage_power when {when} (no such state, or twice)", "-", "leakage",
                           math.nan, 0.0))
            continue
        seen[state] = True
        out.append(Row("leakage_power", when, "leakage", _try(lambda: g.attr("value")), leak[state]))
    for state in ("0", "1"):
        if state not in seen:
            out.append(Row(f"leakage_power with Y {state} (missing)", "-", "leakage", math.nan, leak[state]))
    out.append(Row("cell_leakage_power", "the worst held state", "leakage",
                   _try(lambda: lcell.attr("cell_leakage_power")), lb.worst(*leak.values())))
    for arc, (rel, ttype, sense) in ARCS.items():
        got = _try(lambda: 1.0 if arc_group(lib, names[rel], ttype).attr("timing_sense") == sense else 0.0)
        out.append(Row(f"{arc} -> Y timing_sense {sense}", "-", "sense", got, 1.0))
    got = _try(lambda: 1.0 if arc_group(lib, names["R"], "three_state_disable").attr("timing_sense")
               == "positive_unate" else 0.0)
    out.append(Row("R -> Y (disable) timing_sense positive_unate", "-", "sense", got, 1.0))
    return out


def new_failures(damaged: lv.Group, good: lv.Group, b: dict, c: str) -> list[Row]:
    bad = {(r.entry, r.point) for r in rows(good, b, c) if not r.ok}
    return [r for r in rows(damaged, b, c) if not r.ok and (r.entry, r.point) not in bad]


@pytest.mark.parametrize("c", CORNERS)
def test_bench_agrees(c, bench, committed_text):
    got = rows(lv.parse(committed_text[c]), bench[c], c)
    worst_rel: dict[str, Row] = {}
    print(f"\n{CELL} at {c}, the library against the independent bench:")
    for r in got:
        rel = abs(r.lib - r.bench) / abs(r.bench) if r.bench else abs(r.lib - r.bench)
        print(f"  {'ok  ' if r.ok else 'FAIL'} {r.entry:45s} {r.point:26s} {r.lib:13.6g} {r.bench:13.6g}"
              f" {100 * rel:8.3f} %")
        if r.kind not in worst_rel or rel > abs(worst_rel[r.kind].lib - worst_rel[r.kind].bench) / (
                abs(worst_rel[r.kind].bench) or 1):
            worst_rel[r.kind] = r
    print("  largest difference per kind: " + "; ".join(f"{k}: {r}" for k, r in worst_rel.items()))
    assert [str(r) for r in got if not r.ok] == []


# Damaged libraries -------------------------------------------------------------------------

NUMBER = r"-?\d+\.?\d*(?:[eE][-+]?\d+)?"


def group_span(text: str, head: str, start: int = 0) -> tuple[int, int]:
    a = text.index(head, start)
    k = text.index("{", a) + 1
    depth = 1
    while depth:
        nxt = min(i for i in (text.find("{", k), text.find("}", k)) if i >= 0)
        depth += 1 if text[nxt] == "{" else -1
        k = nxt + 1
    return a, k


def timings(text: str, pin: str) -> list[tuple[int, int]]:
    a, b = group_span(text, f'pin ("{pin}")')
    out, k = [], a
    while (k := text.find("timing () {", k, b)) >= 0:
        out.append(group_span(text, "timing () {", k))
        k = out[-1][1]
    return out


def in_timing(pin: str, related: str, ttype: str, fn: Callable[[str], str]) -> Callable[[str], str]:
    """A damage of one timing group of the latch's pin (by related pin and type)."""
    def damage(block: str) -> str:
        (a, b), = [(a, b) for a, b in timings(block, pin)
                   if f'related_pin : "{related}";' in block[a:b]
                   and f'timing_type : "{ttype}";' in block[a:b]]
        return block[:a] + fn(block[a:b]) + block[b:]
    return damage


def scale(group: str, factor: float, row: int | None = None, col: int | None = None
          ) -> Callable[[str], str]:
    def fn(text: str) -> str:
        spans = [(m.start(1), m.end(1)) for m in
                 re.finditer(rf"\b{group} \(\"[^\"]*\"\) \{{.*?values \((.*?)\);", text, re.S)]
        assert spans, group
        for a, b in reversed(spans):
            body, out, last = text[a:b], [], 0
            for i, s in enumerate(re.finditer(r'"([^"]*)"', body)):
                nums = [float(x) for x in s.group(1).split(",")]
                new = [v * factor if (row is None or i == row) and (col is None or j == col) else v
                       for j, v in enumerate(nums)]
                out += [body[last:s.start(1)], ", ".join(repr(v) for v in new)]
                last = s.end(1)
            out.append(body[last:])
            text = text[:a] + "".join(out) + text[b:]
        return text
    return fn


def swap(x: str, y: str) -> Callable[[str], str]:
    return lambda t: re.sub(rf"\b({x}|{y})\b", lambda m: y if m.group(1) == x else x, t)


def in_pin(pin: str, fn: Callable[[str], str]) -> Callable[[str], str]:
    def damage(block: str) -> str:
        a, b = group_span(block, f'pin ("{pin}")')
        return block[:a] + fn(block[a:b]) + block[b:]
    return damage


def pin_attrs(pin: str, fn: Callable[[str], str]) -> Callable[[str], str]:
    """A damage of the pin's attributes before its timing groups."""
    def damage(block: str) -> str:
        a = block.index(f'pin ("{pin}")')
        b = block.index("related_ground_pin", a)
        return block[:a] + fn(block[a:b]) + block[b:]
    return damage


def set_attr(attr: str, fn) -> Callable[[str], str]:
    def damage(text: str) -> str:
        m = re.search(rf"(\n\s*{attr} : )({NUMBER});", text)
        return text[:m.start(2)] + repr(fn(float(m.group(2)))) + text[m.end(2):]
    return damage


def min_cap(text: str) -> str:
    low = min(float(v) for v in re.findall(rf"\b(?:rise|fall)_capacitance : ({NUMBER});", text))
    return set_attr("capacitance", lambda v: low)(text)


LEAK = rf'leakage_power \(\) \{{\s*value : ({NUMBER});\s*when : "([^"]*)";'


def min_leak(text: str) -> str:
    low = min(float(v) for v, _ in re.findall(LEAK, text))
    return set_attr("cell_leakage_power", lambda v: low)(text)


def swap_whens(text: str) -> str:
    (m1, m2) = list(re.finditer(LEAK, text))
    for m, w in sorted(((m1, m2.group(2)), (m2, m1.group(2))), key=lambda x: -x[0].start(2)):
        text = text[:m.start(2)] + w + text[m.end(2):]
    return text


def double_worst_leak(text: str) -> str:
    m = max(re.finditer(LEAK, text), key=lambda m: float(m.group(1)))
    return text[:m.start(1)] + repr(float(m.group(1)) * 2) + text[m.end(1):]


def swap_pins_timing(text: str) -> str:
    """AF's and AR's setup and hold groups exchanged (their related pins kept with them)."""
    a1, b1 = group_span(text, 'pin ("AF")')
    a2, b2 = group_span(text, 'pin ("AR")')
    t1 = text[a1:b1][text[a1:b1].index("timing () {"):text[a1:b1].rindex("}")]
    t2 = text[a2:b2][text[a2:b2].index("timing () {"):text[a2:b2].rindex("}")]
    g1 = text[a1:b1].replace(t1, t2)
    g2 = text[a2:b2].replace(t2, t1)
    return text[:a1] + g1 + text[b1:a2] + g2 + text[b2:]


LAST = len(RAMPS) - 1
DAMAGES: dict[str, Callable[[str], str]] = {
    "AF -> Y cell_rise halved": in_pin("Y", in_timing("Y", "AF", "combinational", scale("cell_rise", 0.5))),
    "AR -> Y cell_fall doubled": in_pin("Y", in_timing("Y", "AR", "combinational", scale("cell_fall", 2.0))),
    "AF -> Y rise_transition doubled at the last load only": in_pin("Y", in_timing(
        "Y", "AF", "combinational", scale("rise_transition", 2.0, col=len(LOADS) - 1))),
    "F -> Y cell_rise doubled at the last ramp only": in_pin("Y", in_timing(
        "Y", "F", "rising_edge", scale("cell_rise", 2.0, row=LAST))),
    "F -> Y cell_fall halved": in_pin("Y", in_timing("Y", "F", "rising_edge", scale("cell_fall", 0.5))),
    "R enable fall_transition halved": in_pin("Y", in_timing(
        "Y", "R", "three_state_enable", scale("fall_transition", 0.5))),
    "R enable cell_rise doubled": in_pin("Y", in_timing("Y", "R", "three_state_enable", scale("cell_rise", 2.0))),
    "R disable cell_fall doubled": in_pin("Y", in_timing("Y", "R", "three_state_disable", scale("cell_fall", 2.0))),
    "R disable cell_rise and cell_fall swapped": in_pin("Y", in_timing(
        "Y", "R", "three_state_disable", swap("cell_rise", "cell_fall"))),
    "AF -> Y rise and fall swapped": in_pin("Y", in_timing(
        "Y", "AF", "combinational", lambda t: swap("rise_transition", "fall_transition")(swap("cell_rise", "cell_fall")(t)))),
    "F -> Y transitions swapped": in_pin("Y", in_timing("Y", "F", "rising_edge", swap("rise_transition", "fall_transition"))),
    "AF -> Y timing_sense negative_unate": in_pin("Y", in_timing(
        "Y", "AF", "combinational", lambda t: t.replace('"positive_unate"', '"negative_unate"'))),
    "F -> Y timing_sense positive_unate": in_pin("Y", in_timing(
        "Y", "F", "rising_edge", lambda t: t.replace('"non_unate"', '"positive_unate"'))),
    "R enable timing_sense negative_unate": in_pin("Y", in_timing(
        "Y", "R", "three_state_enable", lambda t: t.replace('"positive_unate"', '"negative_unate"'))),
    "AF setup rise/fall swapped": in_pin("AF", in_timing("AF", "F", "setup_falling", swap("rise_constraint", "fall_constraint"))),
    "AR hold rise/fall swapped": in_pin("AR", in_timing("AR", "R", "hold_falling", swap("rise_constraint", "fall_constraint"))),
    "AF setup halved": in_pin("AF", in_timing("AF", "F", "setup_falling", scale("rise_constraint", 0.5))),
    "AR setup fall_constraint doubled at the last gate ramp": in_pin("AR", in_timing(
        "AR", "R", "setup_falling", scale("fall_constraint", 2.0, col=LAST))),
    "AF hold fall_constraint halved at the first data ramp": in_pin("AF", in_timing(
        "AF", "F", "hold_falling", scale("fall_constraint", 0.5, row=0))),
    "AR hold rise_constraint doubled": in_pin("AR", in_timing("AR", "R", "hold_falling", scale("rise_constraint", 2.0))),
    "AF setup and hold swapped": in_pin("AF", swap("setup_falling", "hold_falling")),
    "AF's and AR's constraints swapped": swap_pins_timing,
    "energy doubled": in_pin("Y", lambda t: scale("fall_power", 2.0)(scale("rise_power", 2.0)(t))),
    "energy halved at the last ramp": in_pin("Y", lambda t: scale("fall_power", 0.5, row=LAST)(
        scale("rise_power", 0.5, row=LAST)(t))),
    "AF rise/fall capacitance swapped": pin_attrs("AF", swap("rise_capacitance", "fall_capacitance")),
    "R rise/fall capacitance swapped": pin_attrs("R", swap("rise_capacitance", "fall_capacitance")),
    "F capacitance halved": pin_attrs("F", set_attr("capacitance", lambda v: v / 2)),
    "F_B capacitance the min of rise and fall": pin_attrs("F_B", min_cap),
    "AR capacitance the min of rise and fall": pin_attrs("AR", min_cap),
    "cell_leakage_power the min state": min_leak,
    "the leakage states' when swapped": swap_whens,
    "the worst leakage state doubled": double_worst_leak,
}


def damaged(text: str, name: str) -> str:
    a, b = group_span(text, f'cell ("{CELL}")')
    return text[:a] + DAMAGES[name](text[a:b]) + text[b:]


@pytest.mark.parametrize("name", list(DAMAGES))
@pytest.mark.parametrize("c", CORNERS)
def test_damaged_library_is_caught(c, name, bench, committed_text):
    text = committed_text[c]
    bad = damaged(text, name)
    assert bad != text, name
    caught = new_failures(lv.parse(bad), lv.parse(text), bench[c], c)
    print(f"\nLASPLIT-CAUGHT {c} '{name}': {len(caught)} entries; first: {caught[0] if caught else '-'}")
    assert caught, f"'{name}' was not caught at {c}"


@pytest.mark.parametrize("kind", list(TOL))
def test_tolerance_edges(kind):
    rel, ab = TOL[kind]
    if rel == ab == 0.0:
        assert within(kind, 1.0, 1.0) and not within(kind, 0.0, 1.0) and not within(kind, math.nan, 1.0)
        return
    want = 10.0 if rel * 10.0 >= ab else ab / 10
    edge = max(rel * want, ab)
    assert within(kind, want + 0.99 * edge, want) and within(kind, want - 0.99 * edge, want)
    assert not within(kind, want + 1.01 * edge, want) and not within(kind, want - 1.01 * edge, want)
    assert not within(kind, math.nan, want) and not within(kind, want, math.nan)


def test_worst_in_both_orders():
    """The bench's worst (capacitance, cell_leakage_power) on unequal inputs, each order."""
    assert lb.worst(1.0, 2.0) == lb.worst(2.0, 1.0) == 2.0
    assert lb.worst(0.5, 3.0, 1.0) == lb.worst(3.0, 1.0, 0.5) == 3.0
    # AF's departure in item 1 rises by vdd/2, in item 2 falls by vdd/2 (pF = C / V * 1e12)
    caps = lb.pin_caps(CELL, 1.8, {("AF", 1, 1): 1.8e-15, ("AF", 1, 2): -0.9e-15})
    assert caps["AF"]["rise"] == pytest.approx(2e-3) and caps["AF"]["fall"] == pytest.approx(1e-3)
    assert caps["AF"]["capacitance"] == pytest.approx(2e-3)
    caps = lb.pin_caps(CELL, 1.8, {("AF", 1, 1): 0.9e-15, ("AF", 1, 2): -1.8e-15})
    assert caps["AF"]["rise"] == pytest.approx(1e-3) and caps["AF"]["fall"] == pytest.approx(2e-3)
    assert caps["AF"]["capacitance"] == pytest.approx(2e-3)


@pytest.mark.parametrize("c", CORNERS)
def test_worst_entries_have_unequal_inputs(c, bench):
    """The worst values the library states are taken over inputs that differ by more than
    twice their tolerance, so that min for max is visible: each pin's rise and fall
    capacitance (at least one pin), the held states' leakage."""
    caps = bench[c]["caps"]
    rel = TOL["capacitance"][0]
    assert any(abs(x["rise"] - x["fall"]) > 2 * rel * max(x["rise"], x["fall"]) for x in caps.values()), caps
    leak = bench[c]["held"]["leakage"]
    assert max(leak.values()) > (1 + 2 * TOL["leakage"][0]) * min(leak.values()), leak


# The regeneration check (lasplit.sim.latch_characterize with committed values) -----------------

def _entry_span(text: str, p) -> tuple[int, int]:
    """(start, end) of point p's number (latch_characterize.Point) in the library text."""
    timing_type, kind = p.table
    a, b = group_span(text, f'cell ("{CELL}")')
    (ta, tb), = [(a + x, a + y) for x, y in timings(text[a:b], p.pin)
                 if f'timing_type : "{timing_type}";' in text[a + x:a + y]]
    m = re.search(rf"\b{kind} \(\"[^\"]*\"\) \{{.*?values \((.*?)\);", text[ta:tb], re.S)
    va = ta + m.start(1)
    num = list(re.finditer(NUMBER, m.group(1)))[p.i * len(RAMPS) + p.j]
    return va + num.start(), va + num.end()


def with_entry(text: str, p, value_ns: float) -> str:
    a, b = _entry_span(text, p)
    return text[:a] + repr(value_ns) + text[b:]


def entry(text: str, p) -> float:
    a, b = _entry_span(text, p)
    return float(text[a:b])


def test_regeneration_check_just_past(committed_text, tmp_path):
    """The latch's check of its committed setups and holds (one session): an entry moved
    0.9 % either way passes (its crossing lies inside the window about it), 1.1 % either
    way fails (the point is searched in full and compare names the fresh figure); on a
    setup and a hold of each data pin."""
    from lasplit.sim import characterize as ch
    from lasplit.sim import latch_characterize as lc
    c = INDEX_CORNER
    text = committed_text[c]
    pts = [lc.Point("setup", "AF", "r", 1, 1), lc.Point("hold", "AF", "f", 0, 2),
           lc.Point("setup", "AR", "f", 2, 0), lc.Point("hold", "AR", "r", 2, 2)]
    cases = [(p, entry(text, p) * f, ok) for p in pts
             for f, ok in ((1.0, True), (1.009, True), (0.991, True), (1.011, False), (0.989, False))]
    moved = [with_entry(text, p, v) for p, v, _ in cases]
    committed = [lc.committed_points(lv.parse(t), CELL)[p] for t, (p, _, _) in zip(moved, cases)]
    got = lc.run_points(c, CELL, tmp_path, [ch.Case(p, v) for (p, _, _), v in zip(cases, committed)],
                        latch_kind(text))
    fails = []
    for (p, v, ok), t, (fresh, inside) in zip(cases, moved, got):
        diffs = lv.compare(lv.parse(t), lv.parse(with_entry(t, p, fresh * 1e9)))
        print(f"  {p}: committed {v:.6g} ns, checked {fresh * 1e9:.6g} ns, inside {inside}, diffs {len(diffs)}")
        if (diffs == []) != ok:
            fails.append(f"{p} at {v:.6g}: {'passed' if ok else 'failed'} expected; {diffs}")
        if not ok and inside:
            fails.append(f"{p} at {v:.6g}: the crossing lay inside the window")
    assert fails == []


@pytest.mark.parametrize("damage", ["a setup group removed", "a hold table renamed", "a value nan",
                                    "an index moved", "the cell renamed"])
def test_committed_points_refuse_a_garbled_library(damage, committed_text):
    """A check that cannot read its committed value fails before any run."""
    from lasplit.sim import latch_characterize as lc
    text = committed_text[INDEX_CORNER]
    a, b = group_span(text, f'cell ("{CELL}")')
    inner = text[a:b]
    if damage == "a setup group removed":
        (x, y), = [(x, y) for x, y in timings(inner, "AR") if 'setup_falling' in inner[x:y]]
        inner = inner[:x] + inner[y:]
    elif damage == "a hold table renamed":
        (x, y), = [(x, y) for x, y in timings(inner, "AF") if 'hold_falling' in inner[x:y]]
        inner = inner[:x] + inner[x:y].replace("rise_constraint (", "rise_constraint_x (", 1) + inner[y:]
    elif damage == "a value nan":
        x, y = _entry_span(inner, lc.Point("setup", "AF", "f", 1, 1))
        inner = inner[:x] + "nan" + inner[y:]
    elif damage == "an index moved":
        (x, y), = [(x, y) for x, y in timings(inner, "AR") if 'hold_falling' in inner[x:y]]
        inner = inner[:x] + inner[x:y].replace('index_2 ("2.0,', 'index_2 ("3.0,', 1) + inner[y:]
    else:
        inner = inner.replace(f'cell ("{CELL}")', 'cell ("other")', 1)
    assert inner != text[a:b], damage
    with pytest.raises(LasplitError, match="committed Liberty"):
        lc.committed_points(lv.parse(text[:a] + inner + text[b:]), CELL)
