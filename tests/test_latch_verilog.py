"""The latch's Verilog model (lib/scrl_tgl_1.v, lasplit.views.verilog_latch) over the latch's
own cycle (lasplit.sim.latch), in Icarus (-gspecify, as tests/test_verilog.py runs the
models), against lasplit.sim.latch.expected_y: every boundary of a run of items holding
every bit after every bit, each source changing at mid-ramp and Y sampled at the tick
boundaries (N is 1'bx both ways). The timing and FUNCTIONAL variants, with and without
the power pins at their rails; off its rails every boundary reads x.

Damaged cases must fail the same comparison: the stimulus with the forward and reverse
gates swapped (F <-> R, F_B <-> R_B), and two deliberate test bugs planted in copies of
the model (the held level dropped: a released node reads z; the reverse gate passing AF). The model in lib/ is the writer's text from the committed tt Liberty, and its
specparams are the Liberty's delays there (or 0 where the Liberty's is negative).
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from lasplit.cells import get
from lasplit.sim import latch
from lasplit.views import liberty as lv
from lasplit.views import verilog_latch as vl

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
CELL = "scrl_tgl_1"
TICK_NS = 20.0
# every bit after every bit (itself too), from rest
ITEMS = [(1,), (1,), (0,), (0,), (1,), (0,)]
LIT = {"0": "1'b0", "1": "1'b1", "N": "1'bx"}


def model_text() -> str:
    path = LIB / f"{CELL}.v"
    assert path.is_file(), f"{path} missing: run `lasplit lib --corner tt`"
    return path.read_text()


def expected(items) -> list[str]:
    mod = get(CELL)
    return [{"N": "x"}.get(s, s) for it in items for s in latch.expected_y(mod, it)] + ["x"]


def stimulus(items, swap: bool = False) -> dict[str, list[str]]:
    """Symbols at every boundary of the cycles of `items` and the closing boundary."""
    mod = get(CELL)
    out: dict[str, list[str]] = {}
    for it in items:
        for s, syms in latch.symbols(mod, it).items():
            out.setdefault(s, []).extend(syms)
    for s in out:
        out[s].append(out[s][0])
    if swap:
        f, fb, r, rb = (mod.port(x) for x in ("fwd_gate", "fwd_gate_b", "rev_gate", "rev_gate_b"))
        out[f], out[r], out[fb], out[rb] = out[r], out[f], out[rb], out[fb]
    return out


def bench(items, power: tuple[str, str] | None, swap: bool = False) -> str:
    """Each source changes at mid-ramp ((k - 1/2) T), Y is printed at every boundary k T."""
    mod = get(CELL)
    syms = stimulus(items, swap)
    srcs = list(syms)
    n = len(syms[srcs[0]])
    conns = [f".{s}({s})" for s in srcs] + [f".{mod.output}(Y)"]
    if power:
        conns += [f".VPWR({power[0]})", f".VGND({power[1]})", ".VPB(1'b1)", ".VNB(1'b0)"]
    half = TICK_NS / 2
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(srcs)};", "  wire Y;",
             f"  {CELL} dut ({', '.join(conns)});", "  initial begin"]
    lines += [f"    {s} = {LIT[syms[s][0]]};" for s in srcs]
    lines.append(f'    #{half:g} $display("Y 0 %b", Y);')
    for k in range(1, n):
        lines += [f"    {s} = {LIT[syms[s][k]]};" for s in srcs if syms[s][k] != syms[s][k - 1]]
        lines.append(f'    #{half:g} $display("Y {k} %b", Y);')
        if k + 1 < n:
            lines.append(f"    #{half:g};")
    return "\n".join(lines + ["    $finish;", "  end", "endmodule", ""])


def simulate(text: str, work: Path, items=ITEMS, defines=(), power=None, swap=False) -> list[str]:
    """Y of the model at every boundary ('0', '1', 'x', 'z')."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "model.v").write_text(text)
    (work / "tb.v").write_text(bench(items, power, swap))
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", *[f"-D{d}" for d in defines],
                           "tb.v", "model.v"], cwd=work, text=True, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT)
    assert comp.returncode == 0 and "error" not in comp.stdout.lower(), comp.stdout
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, text=True, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT)
    got = {int(k): v.lower() for k, v in re.findall(r"^Y (\d+) (\S+)$", run.stdout, re.M)}
    n = len(items) * latch.TICKS + 1
    assert sorted(got) == list(range(n)), run.stdout[-2000:]
    return [got[k] for k in range(n)]


def mismatches(got: list[str], want: list[str]) -> list[str]:
    return [f"boundary {k}: {g} for {w}" for k, (g, w) in enumerate(zip(got, want)) if g != w]


VARIANTS = {"timing": ((), None), "functional": (("FUNCTIONAL",), None),
            "timing-power-pins": (("USE_POWER_PINS",), ("1'b1", "1'b0")),
            "functional-power-pins": (("FUNCTIONAL", "USE_POWER_PINS"), ("1'b1", "1'b0"))}


@pytest.mark.parametrize("variant", list(VARIANTS))
def test_model_follows_the_cycle(variant, tmp_path):
    defines, power = VARIANTS[variant]
    got = simulate(model_text(), tmp_path, defines=defines, power=power)
    want = expected(ITEMS)
    print(f"\n{variant}: model {''.join(got)}\n{' ' * len(variant)}  want  {''.join(want)}")
    assert mismatches(got, want) == []


def test_items_hold_every_order():
    pairs = set(zip(ITEMS, ITEMS[1:]))
    assert pairs == {(a, b) for a in latch.data(get(CELL)) for b in latch.data(get(CELL))}


@pytest.mark.parametrize("power", [("1'b0", "1'b0"), ("1'b1", "1'b1"), ("1'bx", "1'b0")],
                         ids=["vpwr-low", "vgnd-high", "vpwr-x"])
def test_power_pins_gate_the_output(power, tmp_path):
    """Off its rails (the Liberty's power_down_function) every boundary reads x; a model that
    ignored VPWR/VGND (a copy with `powered` forced) follows the cycle instead."""
    got = simulate(model_text(), tmp_path / "off", defines=("USE_POWER_PINS",), power=power)
    assert set(got) == {"x"}, got
    blind = model_text().replace("wire powered = (", "wire powered = 1'b1 || (")
    assert blind != model_text()
    got = simulate(blind, tmp_path / "blind", defines=("USE_POWER_PINS",), power=power)
    assert mismatches(got, expected(ITEMS)) == []


# Deliberate test bugs, each a patch applied to a copy of the model.
BUGS = {
    # deliberate test bug: the held level dropped, a released node reads z
    "no hold": ("    assign Y = powered ? held : 1'bx;",
                "    assign Y = powered ? node : 1'bx;"),
    # deliberate test bug: the reverse gate passes AF instead of AR
    "reverse gate on AF": ("wire rev = ((R === 1'b1) && (R_B === 1'b0)) ? AR",
                           "wire rev = ((R === 1'b1) && (R_B === 1'b0)) ? AF"),
}


@pytest.mark.parametrize("bug", list(BUGS))
def test_a_damaged_model_is_caught(bug, tmp_path):
    old, new = BUGS[bug]
    assert old in model_text(), old
    bad = model_text().replace(old, new)
    got = simulate(bad, tmp_path, defines=("FUNCTIONAL",))
    want = expected(ITEMS)
    assert mismatches(got, want), f"'{bug}' was not caught"


def test_swapped_gates_are_caught(tmp_path):
    got = simulate(model_text(), tmp_path, swap=True, defines=("FUNCTIONAL",))
    assert mismatches(got, expected(ITEMS))


def test_model_is_the_writers_from_the_liberty():
    """lib/scrl_tgl_1.v is verilog_latch's text from lib/lasplit_tt.lib: each specparam the
    Liberty's table at VERILOG_POINT (0 where that is negative), within 5e-5 ns."""
    text = model_text()
    assert text == vl.from_liberty(CELL, LIB / "lasplit_tt.lib")
    lib = lv.read(LIB / "lasplit_tt.lib")
    mod = get(CELL)
    y = lib.one("cell", CELL).one("pin", mod.output)
    got = vl.delays(text)
    assert sorted(got) == sorted(vl.ARCS)
    for name, (role, timing_type, kind) in vl.ARCS.items():
        (t,) = [t for t in y.find("timing") if t.attrs["related_pin"] == [mod.port(role)]
                and t.attrs["timing_type"] == [timing_type]]
        want = lv.lookup(t.one(kind), *lv.VERILOG_POINT[:1], lv.VERILOG_POINT[1] * 1e-3)
        assert abs(got[name] - max(want, 0.0)) <= 5e-5, (name, got[name], want)
    off = vl.delays(vl.model(CELL, {**got, "t_af_rise": got["t_af_rise"] + 1e-3}))
    assert abs(off["t_af_rise"] - got["t_af_rise"]) > 5e-5
