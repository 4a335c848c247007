"""The bench of the SCRL latch (family scrl_latch): the latch alone on one loaded held node,
the kit's latch beside it in the same deck, every ramp in one ngspice session per corner.

The latch's ports AF, AR, F, F_B, R, R_B are PWL sources from lasplit.sim.latch.levels
through pwl.points (the cycle is latch.py's and nowhere else); Y carries load_ff;
VPWR/VPB on a vdd source, VGND/VNB on a 0 V source.

At rest both gates are off and only leakage would set Y's operating point, a balance of
currents below the solver's absolute current tolerance, which leaves Y anywhere in a
wide range; where ngspice finds no operating point by Newton it takes one from its
pseudo-transient, which keeps no initial condition. So every run starts with LEAD rest
cycles (latch.symbols of item None: AF and AR at vdd/2, both gates cycling), which put Y
at rest through the cell's own gates, as the cycles before it in a pipeline would; Y
also starts each transient at vdd/2 (.ic) where the operating point is found. Nothing
of the lead is read (levels, turn-ons, energy); the audit of the tests starts after it
(the sidecar's cycles count it). The kit latch's lead items carry the last data item's
bit, so that it too starts the data in the state the window ends in.

The deck's header and solver settings are lasplit.sim.ngspice's (models, .temp,
tolerances, the spec's gmin); each transient's maximum step is T / bench.STEPS_PER_TICK,
as on the gate bench.

The conventional reference is the cell's kit counterpart (Cell.kit, a latch with pins D,
GATE and Q: KIT_PINS) on the same load, with its own VPWR/VPB, VGND/VNB, D and GATE
sources: D carries each item's bit at 0/vdd, one edge of bench.INV_EDGE_NS at mid-tick 0
of the item (bench._kit_pwl_points), and GATE is pulsed once per item, rising at mid-tick
KIT_GATE_TICKS[0] and falling at mid-tick KIT_GATE_TICKS[1] (edges of INV_EDGE_NS), so
that Q takes the item's bit: with alternating data, one Q transition per item. Q is read
at the last boundary of each item; a reference that did not take its bit there is
refused (LasplitError): no comparison is made against a latch that did not latch.

Read per ramp, over the data cycles:
- Y at every read boundary (latch.read_boundaries: the rest that starts a cycle, the end
  of F's on flat, the end of the hold with both gates off, the end of R's on flat)
  against latch.expected_y, with levels.compare (spec [levels]);
- the voltage across each transmission gate as it starts to turn on (latch.turn_ons:
  |V(AF) - V(Y)| at the boundary where F's ramp starts, |V(AR) - V(Y)| where R's does),
  every data cycle, against the spec's [rules] event_v;
- the energy per item of every source (the latch's AF, AR, F, F_B, R, R_B and rails;
  the kit latch's D, GATE and rails): the integral of -v*i over the last period of the
  data (the last len(latch.data(cell)) items, which start and end in one state: the
  latch's every cycle ends at rest, the kit latch holds the last item's bit before the
  window and at its end), divided by the items in it. It is measured by ngspice (.meas
  integ, every run checked by ngspice.run) and checked again from the raw file;
- with 4 ramps or more, the fit E(T) = a*T^n + b + c*T (lasplit.sim.energy).

Files: OUT/STEM.raw (one transient plot per ramp) and OUT/STEM.json, the sidecar the
adiabatic audit reads (lasplit.sim.rules, `lasplit rules RAW`): the plots, the switches
(the latch's FETs grouped by their pair of channel nets: the two transmission gates), the
threshold table of rule Q measured in the same session (bench.vth_control/vth_table), and
as "power_clocks" the latch's data sources AF and AR: the SCRL levels that drive the
switches' channels, whose flats at vdd or 0 are the flats rule H looks at (gates F, F_B,
R, R_B are no channel node). The kit latch's devices are simulated but left out of the
switches and the saved device currents: the audit is for the SCRL cell only.

The results keep the gate bench's contract (lasplit.sim.bench.simulate: per ramp
e_item_fj, inv_e_item_fj (the kit counterpart's), ratio, sources_fj, inv_sources_fj,
levels_ok, level_errors, n_level_errors, y_boundaries_v; "fit" with 4 ramps or more) and
add per ramp turn_ons, turn_on_max_v, turn_on_ok and kit_q_v (the kit latch's Q at the
end of every cycle), and lead_cycles, window_cycles (counted with the lead) and
read_boundaries.
"""
from __future__ import annotations

import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.netlist import Subckt, read_subckt
from lasplit.sim import bench, latch, ngspice, pwl
from lasplit.sim import levels as lv
from lasplit.spec import corner as corner_table

PERIODS = 3                # `lasplit sim`'s run of data: three periods of latch.data, the last read
LEAD = 1                   # rest cycles (item None) before the data: none of them is read
KIT_PINS = {"D": "dk", "GATE": "gatek", "Q": "qk"}   # the kit latch's pins -> bench nodes
KIT_GATE_TICKS = (1, 3)    # GATE rises at mid-tick 1 and falls at mid-tick 3 of every item
KIT_RAILS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
Y_NODE = "y"


def nodes(cell) -> dict[str, str]:
    """Bench node of each of the cycle's sources (lower case, as ngspice writes them)."""
    return {s: s.lower() for s in latch.sources(cell)}


def portmap(cell) -> dict[str, str]:
    """The latch's port -> bench node: sources by name, the output on Y_NODE, supplies on
    the bench's vdd and 0 V sources by role."""
    src = nodes(cell)
    out = {}
    for port, role in cell.roles.items():
        if port in src:
            out[port] = src[port]
        elif role == "output":
            out[port] = Y_NODE
        elif role in bench.SUPPLY_OF:
            out[port] = bench.SUPPLIES[bench.SUPPLY_OF[role]]
        else:
            raise LasplitError(f"{cell.name}: port {port} ({role}) is no source of the latch's "
                               "cycle, output or supply")
    return out


def power_clocks(cell) -> list[str]:
    """The sidecar's power-clocks: the vectors of the latch's data sources (AF, AR)."""
    src = nodes(cell)
    return [f"v({src[cell.port(r)]})" for r in ("fwd_data", "rev_data")]


def kit_portmap(kit: Subckt) -> dict[str, str]:
    """The kit latch's port -> bench node (KIT_PINS, its rails on the kit's own sources)."""
    out = {}
    for p in kit.ports:
        if p in KIT_PINS:
            out[p] = KIT_PINS[p]
        elif p in KIT_RAILS:
            out[p] = bench.KIT_SUPPLIES[KIT_RAILS[p]]
        else:
            raise LasplitError(f"{kit.name}: port {p} is none of the kit latch's {sorted(KIT_PINS)} "
                               "or a rail")
    if set(out) != set(KIT_PINS) | set(KIT_RAILS):
        raise LasplitError(f"{kit.name}: ports {kit.ports}, expected "
                           f"{sorted(set(KIT_PINS) | set(KIT_RAILS))}")
    return out


# Items ---------------------------------------------------------------------------

def window_problem(cell, items: list[tuple[int, ...]]) -> str | None:
    """Why `items` give no energy basis (spec [energy]), or None: the window (the last
    period of the latch's data) must alternate item by item (one Q transition an item of
    the kit latch) and follow an item equal to its last (the kit latch starts the window
    in the state it ends in; the SCRL latch returns to rest every cycle)."""
    mod = get(cell) if isinstance(cell, str) else cell
    n = len(latch.data(mod))
    if len(items) < n + 1:
        return f"at least {n + 1} items are needed, {len(items)} given"
    bits = [it[0] for it in items[-n:]]
    if any(a == b for a, b in zip(bits, bits[1:])):
        return f"the data must alternate over the last {n} items, they read {bits}"
    if tuple(items[-n - 1]) != tuple(items[-1]):
        return f"the item before the window {items[-n - 1]} is not the last {items[-1]}"
    return None


def items_of(cell, bits=None, cycles: int | None = None) -> list[tuple[int]]:
    """Items as 1-tuples of the bit passed: given (bits or 1-tuples), or `cycles` items of
    latch.data (default PERIODS periods)."""
    mod = get(cell) if isinstance(cell, str) else cell
    if bits is None:
        period = latch.data(mod)
        return [period[k % len(period)] for k in range(cycles or PERIODS * len(period))]
    out = []
    for b in bits:
        it = tuple(int(x) for x in b) if isinstance(b, (tuple, list)) else (int(b),)
        if len(it) != 1 or it[0] not in (0, 1):
            raise LasplitError(f"bits must be 0/1, one a latch item: {list(bits)}")
        out.append(it)
    return out


def expected_y(cell, items: list) -> list[str]:
    """Y of the latch's cycle (latch.expected_y) at every boundary of len(items) cycles."""
    mod = get(cell) if isinstance(cell, str) else cell
    out: list[str] = []
    for it in items:
        out += latch.expected_y(mod, it)
    return out


# Netlists ------------------------------------------------------------------------

@dataclass
class Netlists:
    """The SPICE files of the latch's bench: the cell's and its kit counterpart's."""
    f: Path
    kit: Path
    f_sub: Subckt
    kit_sub: Subckt

    def includes(self) -> list[Path]:
        return [self.f, self.kit]


def netlists(cell: str, netlist: str | Path, build_dir: Path, folder: Path) -> Netlists:
    """The cell's netlist (kind or file) and the kit counterpart's (extracted, or its kit
    subckt for a schematic run)."""
    mod = get(cell)
    kind = "schematic" if netlist == "schematic" else "extracted"
    f = bench.cell_netlist(cell, netlist, build_dir).resolve()
    k = bench.kit_netlist(mod.kit, kind, build_dir, folder).resolve()
    f_sub = read_subckt(f, mod.name)
    if set(f_sub.ports) != set(mod.ports):
        raise LasplitError(f"{f}: ports {f_sub.ports} are not the cell's {mod.ports}")
    return Netlists(f, k, f_sub, read_subckt(k, mod.kit))


# The deck --------------------------------------------------------------------------

def gate_points(n_items: int, vdd: float, tick_s: float) -> list[tuple[float, float]]:
    """The kit latch's GATE: low, one pulse to vdd per item (KIT_GATE_TICKS), edges of
    bench.INV_EDGE_NS."""
    e = bench.INV_EDGE_NS * 1e-9
    up, down = KIT_GATE_TICKS
    pts = [(0.0, 0.0)]
    for k in range(n_items):
        t_up, t_dn = ((k * latch.TICKS + up + 0.5) * tick_s, (k * latch.TICKS + down + 0.5) * tick_s)
        pts += [(t_up - e / 2, 0.0), (t_up + e / 2, vdd), (t_dn - e / 2, vdd), (t_dn + e / 2, 0.0)]
    pts.append((n_items * latch.TICKS * tick_s, 0.0))
    return pts


def run_of(items: list[tuple[int]]) -> tuple[list, list[int]]:
    """The cycles of a run: LEAD rest items (None) then the data items; and the kit
    latch's bit of each (the lead's the last data item's)."""
    return [None] * LEAD + list(items), [items[-1][0]] * LEAD + [it[0] for it in items]


def _kit_sources(bits: list[int], vdd: float, tick_s: float) -> dict[str, str]:
    """Bench node -> PWL points text of the kit latch's D and GATE (one item a bit)."""
    return {KIT_PINS["D"]: bench._fmt_pts(bench._kit_pwl_points(bits, vdd, tick_s, latch.TICKS)),
            KIT_PINS["GATE"]: bench._fmt_pts(gate_points(len(bits), vdd, tick_s))}


def _pts(levels: list[float], tick_s: float) -> str:
    return bench._fmt_pts(pwl.points(levels, tick_s))


def build_deck(cell: str, corner: str, nets: Netlists, lev: dict[str, list[float]],
               kit_bits: list[int], ramps_ns: list[float], load_ff: float,
               raw_name: str, saves: list[str], vth_raw: str, window: int) -> tuple[str, dict]:
    """The deck text and the measure plan {ramp index: {source: (measure, node, t0, t1)}};
    after the transients, the threshold sweep of the latch's FET kinds into vth_raw.
    lev: the latch's sources over the run's cycles; kit_bits: the kit latch's bit of each
    cycle; the energy window is the last `window` cycles."""
    mod = get(cell)
    vdd = corner_table(corner)["vdd_v"]
    src = nodes(mod)
    pmap = portmap(mod)
    kmap = kit_portmap(nets.kit_sub)
    S, K = bench.SUPPLIES, bench.KIT_SUPPLIES
    v = bench._src
    t0 = ramps_ns[0] * 1e-9
    L = [ngspice.header(corner, nets.includes()).rstrip(),
         f"* bench: {cell} (latch), load {load_ff} fF; {nets.kit_sub.name} beside it",
         f"{v(S['VDD'])} {S['VDD']} 0 DC {vdd}", f"{v(S['VSS'])} {S['VSS']} 0 DC 0",
         f"{v(K['VDD'])} {K['VDD']} 0 DC {vdd}", f"{v(K['VSS'])} {K['VSS']} 0 DC 0"]
    for s, node in src.items():
        L.append(f"{v(node)} {node} 0 PWL({_pts(lev[s], t0)})")
    for node, pts in _kit_sources(kit_bits, vdd, t0).items():
        L.append(f"{v(node)} {node} 0 PWL({pts})")
    L.append(f"xf {' '.join(pmap[p] for p in nets.f_sub.ports)} {nets.f_sub.name}")
    L.append(f"xk {' '.join(kmap[p] for p in nets.kit_sub.ports)} {nets.kit_sub.name}")
    L.append(f"cload {Y_NODE} 0 {float(load_ff):.17g}f")
    L.append(f"cloadk {KIT_PINS['Q']} 0 {float(load_ff):.17g}f")
    L.append(f".ic v({Y_NODE})={vdd / 2:.6g}")
    kinds = bench.fet_kinds(nets.f_sub)
    L += bench.vth_elements(kinds, vdd)
    kit_in = [KIT_PINS["D"], KIT_PINS["GATE"]]
    energy_nodes = {**src, **S, **{"KIT_" + k: n for k, n in K.items()},
                    **{"KIT_" + p: KIT_PINS[p] for p in ("D", "GATE")}}
    inner = sorted({n for n in bench._instance_map(nets.f_sub, "xf", pmap).values() if "." in n})
    vecs = sorted(set(src.values()) | set(S.values()) | set(K.values()) | set(kit_in)
                  | {Y_NODE, KIT_PINS["Q"]})
    vecs += inner + [f"{v(n)}#branch" for n in energy_nodes.values()] + saves
    n_ticks = len(kit_bits) * latch.TICKS
    plan: dict[int, dict] = {}
    C = [".control", "set filetype=binary", "set appendwrite", "save " + " ".join(vecs)]
    for i, T_ns in enumerate(ramps_ns):
        T = T_ns * 1e-9
        alters = [(node, _pts(lev[s], T)) for s, node in src.items()]
        alters += list(_kit_sources(kit_bits, vdd, T).items())
        lines, plan[i] = bench.ramp_block(i, T_ns, n_ticks, (len(kit_bits) - window) * latch.TICKS,
                                          alters, energy_nodes, raw_name)
        C += lines
    C += bench.vth_control(kinds, vdd, vth_raw, [v(n) for n in [*src.values(), *kit_in]],
                           [v(n) for n in [*S.values(), *K.values()]])
    C += ["quit", ".endc", ".end", ""]
    return "\n".join(L + C), plan


# Reading -------------------------------------------------------------------------

def turn_on_volts(cell, plot: dict[str, np.ndarray], tick_s: float, cycles: int,
                  first: int = 0) -> list[dict]:
    """The voltage across each transmission gate where its gate's ramp starts
    (latch.turn_ons), every cycle from `first` to `cycles`: one dict per gate and cycle
    (gate, data port, cycle, boundary, t_s, v: |V(data) - V(Y)|)."""
    mod = get(cell) if isinstance(cell, str) else cell
    src = nodes(mod)
    want = ["time", f"v({Y_NODE})"] + [f"v({src[d]})" for _, d, _ in latch.turn_ons(mod).values()]
    missing = [x for x in want if x not in plot]
    if missing:
        raise LasplitError(f"the waves lack {', '.join(missing)}: no turn-on can be read")
    t = plot["time"]
    out = []
    for c in range(first, cycles):
        for gate, (tick, data, _) in latch.turn_ons(mod).items():
            b = c * latch.TICKS + tick
            tq = b * tick_s
            if tq > t[-1] * (1 + 1e-9):
                raise LasplitError(f"waveform ends at {t[-1]:.4g} s, before {gate}'s turn-on at {tq:.4g} s")
            vd = float(np.interp(tq, t, plot[f"v({src[data]})"]))
            vy = float(np.interp(tq, t, plot[f"v({Y_NODE})"]))
            if not (np.isfinite(vd) and np.isfinite(vy)):
                raise LasplitError(f"{gate}'s turn-on at {tq:.4g} s: no finite voltage of {data} or Y")
            out.append({"gate": gate, "data": data, "cycle": c, "boundary": b, "t_s": tq,
                        "v": abs(vd - vy)})
    return out


def turn_on_problems(turn_ons: list[dict], limit: float) -> list[dict]:
    """The turn-ons across more than `limit` V (the spec's [rules] event_v). None read is
    a problem of its own (nothing was checked)."""
    if not turn_ons:
        return [{"gate": None, "problem": "no turn-on was read"}]
    return [x for x in turn_ons if not x["v"] <= limit]


def kit_q(plot: dict[str, np.ndarray], bits: list[int], vdd: float, tick_s: float) -> list[float]:
    """The kit latch's Q at the last boundary of each cycle; LasplitError unless each
    holds the cycle's bit at full swing (spec [levels])."""
    n = len(bits) * latch.TICKS
    q = lv.at_boundaries(plot["time"], plot[f"v({KIT_PINS['Q']})"], tick_s, n)
    out = [float(q[k * latch.TICKS + latch.TICKS - 1]) for k in range(len(bits))]
    bad = [(k, b, x) for k, (b, x) in enumerate(zip(bits, out)) if not lv.matches(x, vdd, str(b))]
    if bad:
        k, b, x = bad[0]
        raise LasplitError(f"the reference latch did not take its data: Q reads {x:.3g} V at the "
                           f"end of cycle {k} (bit {b}); {len(bad)} of {len(bits)} cycles missed")
    return out


# Simulation ----------------------------------------------------------------------

def simulate(cell: str, corner: str, ramps_ns: list[float], out_dir: str | Path,
             load_ff: float = 10, netlist: str | Path = "extracted", build_dir: Path = Path("build"),
             bits: list | None = None, cycles: int | None = None,
             name: str | None = None) -> dict:
    """Run the latch's bench at every ramp (ns) in one ngspice session; write NAME.raw and
    NAME.json in out_dir.

    bits: the items (the bit passed, one an item); default PERIODS periods of latch.data;
    the run is LEAD rest cycles, then the items. Returns the results (the module's
    words)."""
    from lasplit.sim.rules import limits
    mod = get(cell)
    if mod.module("bench").__name__ != __name__:
        raise LasplitError(f"{cell} is of family {mod.family}, not a latch: its bench is "
                           f"{mod.module('bench').__name__}")
    vdd = corner_table(corner)["vdd_v"]
    if not ramps_ns or any(not (r > 0) for r in ramps_ns):
        raise LasplitError(f"ramps must be positive times in ns, got {ramps_ns}")
    if not load_ff > 0:
        raise LasplitError(f"load must be a positive capacitance in fF, got {load_ff}")
    items = items_of(mod, bits, cycles)
    window = len(latch.data(mod))
    why = window_problem(mod, items)
    if why:
        raise LasplitError(f"items {items}: no energy window: {why}")
    stem = name or bench.stem_of(cell, corner)
    out_dir, build_dir = Path(out_dir), Path(build_dir)
    event_v = limits(vdd)["event_v"]

    run, kit_bits = run_of(items)
    lev = latch.levels(mod, run, vdd)

    (build_dir / "sim").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{stem}.", dir=build_dir / "sim")).resolve()
    try:
        nets = netlists(cell, netlist, build_dir, folder)
    except BaseException:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    sw, saves = bench.switches({"xf": (nets.f_sub, portmap(mod))})
    raw_tmp, vth_raw = bench.session_files(folder, stem)
    deck, plan = build_deck(cell, corner, nets, lev, kit_bits, ramps_ns, load_ff,
                            raw_tmp.name, saves, vth_raw.name, window)
    res, plots, table, seconds = bench.run_session(deck, folder, stem, len(ramps_ns), sw,
                                                   bench.fet_kinds(nets.f_sub), vdd)

    want_y = expected_y(mod, run)
    n_bound = len(run) * latch.TICKS
    read = [b for b in latch.read_boundaries(len(run)) if b >= LEAD * latch.TICKS]
    rows = []
    for i, T_ns in enumerate(ramps_ns):
        T = T_ns * 1e-9
        p = plots[i]
        t_end = p["time"][-1]
        if abs(t_end - n_bound * T) > 1e-6 * n_bound * T:
            raise LasplitError(f"ramp {T_ns} ns: transient ends at {t_end:.6g} s, not {n_bound * T:.6g} s")
        yv = lv.at_boundaries(p["time"], p[f"v({Y_NODE})"], T, n_bound)
        errs = lv.compare(yv, want_y, vdd, read)
        ons = turn_on_volts(mod, p, T, len(run), first=LEAD)
        rows.append({"ramp_ns": T_ns, **bench.energy_row(p, plan[i], res.measures, window, T_ns),
                     "levels_ok": not errs, "level_errors": errs[:12], "n_level_errors": len(errs),
                     "y_boundaries_v": [float(x) for x in yv],
                     "turn_ons": ons,
                     "turn_on_max_v": {g: max(x["v"] for x in ons if x["gate"] == g)
                                       for g in latch.turn_ons(mod)},
                     "turn_on_ok": not turn_on_problems(ons, event_v),
                     "kit_q_v": kit_q(p, kit_bits, vdd, T)})
    results = {"netlist": str(nets.f), "inv_netlist": str(nets.kit),
               "kit": mod.kit, "load_ff": load_ff, "bits": [list(it) for it in items],
               "lead_cycles": LEAD, "window_cycles": list(range(len(run) - window, len(run))),
               "items": window, "inv_edge_ns": bench.INV_EDGE_NS, "kit_gate_ticks": list(KIT_GATE_TICKS),
               "event_v": event_v, "read_boundaries": read, "ngspice_s": round(seconds, 2),
               "ramps": rows, "fit": None}
    results["fit"] = bench.fit_of(rows)
    side = {"cell": cell, "corner": corner, "vdd": vdd,
            "plots": [{"ramp_ns": float(T_ns), "tick_s": T_ns * 1e-9, "cycles": len(run),
                       "ticks_per_cycle": latch.TICKS} for T_ns in ramps_ns],
            "power_clocks": power_clocks(mod), "switches": sw, "vth_table": table, "results": results}
    bench.write_waves(raw_tmp, side, out_dir, stem, folder)
    return results


def turn_on_words(row: dict, event_v: float) -> str:
    """A ramp's turn-on column: the largest voltage across each gate at its turn-on, and
    whether all are within event_v."""
    figs = " ".join(f"{g} {v * 1e3:.3g}" for g, v in row["turn_on_max_v"].items())
    return f"{figs} mV " + ("ok" if row["turn_on_ok"] else f"NOT MET (> {event_v * 1e3:g} mV)")


def sim(cell: str, corner: str, ramps: list[float], out: str | Path, load_ff: float = 10,
        netlist: str = "extracted", build_dir: Path = Path("build"),
        tag: str | None = None, say: Callable[[str], None] | None = None) -> dict:
    """`lasplit sim` of a latch: simulate and print the table (and the fit with 4 ramps or
    more), each line flushed; a line says what runs before the one ngspice session
    starts. The table: per ramp, the energy per item of the latch and of its kit
    counterpart, their ratio, the largest voltage across each gate at its turn-on
    against the spec's event_v, and Y's levels (lasplit.cli.level_words, sim_verdict)."""
    from lasplit.cli import level_words, levels_legend
    if say is None:
        def say(line: str) -> None:
            print(line, flush=True)
    t0 = time.monotonic()
    stem = bench.stem_of(cell, corner, tag)
    what = f"{cell} at {corner}, {load_ff:g} fF"
    say(f"{what}: running {len(ramps)} ramp{'s' if len(ramps) != 1 else ''} "
        f"({', '.join(f'{t:g}' for t in ramps)} ns) in one ngspice session")
    r = simulate(cell, corner, ramps, out, load_ff=load_ff, netlist=netlist, build_dir=build_dir,
                 name=stem)
    ref = get(cell).kit.replace("sky130_fd_sc_hd__", "")
    read = len(r["read_boundaries"])
    say(f"{what}, {r['netlist']}")
    say(f"{'ramp ns':>8} {'E/item fJ':>11} {ref + ' fJ':>11} {'ratio':>8}  {'turn-on':<30}  levels")
    for row in r["ramps"]:
        say(f"{row['ramp_ns']:>8g} {row['e_item_fj']:>11.4g} {row['inv_e_item_fj']:>11.4g} "
            f"{row['ratio']:>8.4g}  {turn_on_words(row, r['event_v']):<30}  {level_words(row, read)}")
    say(f"turn-on: the voltage across each transmission gate as its gate starts to turn on "
        f"(|AF - Y| for F, |AR - Y| for R), the largest over the cycles, against the spec's "
        f"[rules] event_v {r['event_v']:g} V")
    say(levels_legend())
    if r["fit"]:
        say(bench.fit_words(r["fit"]))
    say(f"waves: {Path(out) / stem}.raw/.json ({time.monotonic() - t0:.1f} s)")
    return r
