"""Reading waveforms as logic (spec [levels]) and the Verilog model at the same boundaries.

A level is read at the end of each flat top (sequence.READ: the last boundary of
each power-clock's flat top, of the rest all clocks share, and of P's high flat top
while F is split, where F alone drives Y), t = k*T.
A node reads 0 below low_max*vdd, 1 above high_min*vdd, N within neutral_band*vdd
of vdd/2, '?' otherwise. Where a full-swing value is expected ('0' or '1') the node
must end within (1 - full_swing_min)*vdd of its rail; where neutral is expected it
must be in the neutral band.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import sequence
from lasplit.spec import spec
from lasplit.util import run_tool, write_atomic

L = spec()["levels"]


def classify(v: float, vdd: float) -> str:
    """'0', '1', 'N' (neutral band) or '?' (none of them)."""
    if v < L["low_max"] * vdd:
        return "0"
    if v > L["high_min"] * vdd:
        return "1"
    if abs(v - vdd / 2) <= L["neutral_band"] * vdd:
        return "N"
    return "?"


def matches(v: float, vdd: float, want: str) -> bool:
    """Does v hold the expected level: '0'/'1' at full swing, 'N' in the neutral band?"""
    swing = (1.0 - L["full_swing_min"]) * vdd
    if want == "0":
        return v <= swing
    if want == "1":
        return v >= vdd - swing
    if want == "N":
        return abs(v - vdd / 2) <= L["neutral_band"] * vdd
    return False          # 'z' or anything else: no analog node level matches it


def at_boundaries(t: np.ndarray, v: np.ndarray, tick_s: float, count: int) -> np.ndarray:
    """v at t = 0, T, ..., (count-1)*T (linear interpolation between solver points)."""
    times = np.arange(count) * tick_s
    if times[-1] > t[-1] * (1 + 1e-9):
        raise LasplitError(f"waveform ends at {t[-1]:.4g} s, before boundary {times[-1]:.4g} s")
    return np.interp(times, t, v)


def compare(volts: list[float] | np.ndarray, want: list[str], vdd: float,
            read: list[int] | None = None) -> list[dict]:
    """Mismatches of node voltages against expected symbols at the boundaries `read`
    (every boundary when None), one dict per mismatch."""
    if len(volts) != len(want):
        raise LasplitError(f"{len(volts)} levels read against {len(want)} expected")
    ks = range(len(volts)) if read is None else read
    return [{"boundary": k, "want": want[k], "v": float(volts[k]), "read": classify(volts[k], vdd)}
            for k in ks if not matches(volts[k], vdd, want[k])]


def expected_y(cell: str, items: list) -> list[str]:
    """Y of the SCRL cycle (sequence.expected_y) for every boundary of len(items) cycles;
    items are tuples of input bits (or bits of a one-input cell)."""
    mod = get(cell)
    out: list[str] = []
    for it in items:
        out += sequence.expected_y(mod, it if isinstance(it, (tuple, list)) else (it,))
    return out


# The Verilog model under the same stimulus ------------------------------------------

def model_levels(cell: str, bits: list, tick_ns: float, folder: str | Path,
                 rise_ns: float = 1.0, fall_ns: float = 1.0, swap_pass: bool = False) -> list[str]:
    """Y of the Verilog models of F and R (sequence.wiring), Icarus with -gspecify, at
    every tick boundary.

    The stimulus is sequence.cycle_symbols (N is 1'bx); each input changes at mid-ramp,
    (k - 1/2)*T, and Y is sampled at k*T. swap_pass feeds P and P_B swapped to both
    instances (a damaged stimulus for the tests). Returns '0', '1', 'x' or 'z'.
    """
    from lasplit.views.verilog import model
    if max(rise_ns, fall_ns) >= tick_ns / 2:
        raise LasplitError(f"model delays {rise_ns}/{fall_ns} ns do not settle within half a tick ({tick_ns} ns)")
    mod = get(cell)
    folder = Path(folder)
    items = [b if isinstance(b, (tuple, list)) else (b,) for b in bits]
    syms = sequence.cycle_symbols(mod, items)
    srcs = list(syms)
    n = len(syms[srcs[0]])
    lit = {"0": "1'b0", "1": "1'b1", "N": "1'bx"}
    swap = {"P": "P_B", "P_B": "P"} if swap_pass else {}
    half = tick_ns / 2
    lines = ["`timescale 1ns/1ps", "module tb;",
             f"  reg {', '.join(srcs)};", "  wire Y;"]
    for inst, (name, nets) in zip(("F", "R"), sequence.wiring(mod).values()):
        conn = ", ".join(f".{p}({swap.get(net, net)})" for p, net in nets.items()
                         if net in srcs or net == "Y")
        lines.append(f"  {name} {inst} ({conn});")
    lines.append("  initial begin")
    lines += [f"    {s} = {lit[syms[s][0]]};" for s in srcs]
    lines.append(f'    #{half:g} $display("Y %0d %b", 0, Y);')
    for k in range(1, n):
        lines += [f"    {s} = {lit[syms[s][k]]};" for s in srcs if syms[s][k] != syms[s][k - 1]]
        lines.append(f'    #{half:g} $display("Y %0d %b", {k}, Y);')
        if k + 1 < n:
            lines.append(f"    #{half:g};")
    lines += ["    $finish;", "  end", "endmodule", ""]
    models = sorted({name for name, _ in sequence.wiring(mod).values()})
    write_atomic(folder / "model.v", "".join(model(m, rise_ns, fall_ns) for m in models))
    write_atomic(folder / "tb.v", "\n".join(lines))
    comp = run_tool(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "model.v"], cwd=folder,
                    log=folder / "iverilog.log")
    if comp.returncode != 0 or "error" in comp.stdout.lower():
        raise LasplitError(f"iverilog failed on the {cell} model bench: {comp.stdout.strip()[:300]}")
    sim = run_tool(["vvp", "-n", "tb.vvp"], cwd=folder, log=folder / "vvp.log")
    got: dict[int, str] = {}
    for line in sim.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "Y":
            got[int(parts[1])] = parts[2].lower()
    if sorted(got) != list(range(n)) or any(v not in ("0", "1", "x", "z") for v in got.values()):
        raise LasplitError(f"vvp gave {len(got)} of {n} samples of Y (see {folder / 'vvp.log'})")
    return [got[k] for k in range(n)]


def model_want(sym: str) -> str:
    """A model value as the analog level it stands for: x is neutral, z matches nothing."""
    return {"0": "0", "1": "1", "x": "N"}.get(sym, "z")
