"""The SCRL bench: a cell F with its reverse gate R on one loaded output, and the cell's
kit counterpart beside it in the same deck, every ramp in one ngspice session per corner.

F and R are wired by sequence.wiring (the one place): F's inputs on their sources, its
rails on PHI/PHI_B, its pass gate on P/P_B; R (scrl_inv_1) on PSI/PSI_B, its pass gate
on P_B/P (it conducts while P is low), its input on the complement of Y (A itself for
an inverter, the source AR for a NAND). Y carries load_ff. VPWR/VPB on a vdd source,
VGND/VNB on a 0 V source. Every signal is a PWL source from sequence.levels through
pwl.pwl; the cycle is sequence.py's and nowhere else. The levels can also be written to
a stimulus file (write_stimulus: the items and each source's level at every tick
boundary, in units of vdd) and a run made from such a file (simulate(stimulus=FILE)).

The conventional reference (the cell's kit counterpart, Cell.kit) gets the same data,
one short edge per input and item at mid-tick 0, conventional 0/vdd levels, the same
load, its own VPWR, VGND and input sources.

Energy of a source is the integral of -v*i over the last period of the data (the last
len(sequence.data(cell)) items: the output alternates and they start and end in the
same state), per data item. It is
measured by ngspice (.meas integ, every run checked by ngspice.run) and checked
again from the raw file. One binary raw file holds one transient plot per ramp;
the JSON beside it describes the plots, the power-clocks and the switches (the
FETs of F and R that share both channel nodes, each FET's gate and body node and
its [id] vector) for the adiabatic audit. The kit inverter's devices are simulated
but left out of the switches and the saved device currents: the audit is for the
SCRL cells only.

The threshold table of the audit's rule Q (spec [rules]: "|Vth| from a per-corner table
of the model's threshold against the source-body voltage") is measured in the same
session, after the transients (models loaded once, the corner's .temp), every source of
the bench first set to 0 V (the sweep then solves the test devices alone: the bench's
nodes sit at 0 V): one test device of each FET kind the cell's netlist uses (its model
and size, read from that netlist), in a DC sweep of Vsb from 0 to vdd in VTH_STEPS
steps, VTH_MARGIN_STEPS more beyond each end (circuit nodes overshoot the rails by up to
0.6 mV through gate coupling, and the audit refuses a Vsb the table does not cover),
|Vds| = VTH_VDS and the gate vdd/2 from the source. The value read is BSIM4's own
threshold, the test device's @m...[vth], not a constant-current definition: the spec
asks for the model's threshold, which the model states; a constant-current threshold
moves with the current chosen. BSIM4's [vth] is a function of Vbs and Vds, not of Vgs
(measured here: the nfet's is the same to 7 digits for |Vgs| of 0.5, 0.9 and 1.3 V, the
pfet's moves 0.7 mV), so the gate bias only keeps the device near threshold (vdd/2 lies
within the table's range of thresholds). The small |Vds| leaves out drain-induced
barrier lowering, as a table against Vsb alone must. The sidecar carries the table
as "vth_table": {"n"|"p": {model, w, l, vds, vgs, vsb: [..], vth: [..]}} (absolute
values, vsb ascending), one FET kind per type; no per-FET [vth] is saved.
"""
from __future__ import annotations

import json
import os
import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.netlist import Subckt, read_subckt  # noqa: F401 (read_subckt re-exported)
from lasplit.sim import levels as lv
from lasplit.sim import ngspice, pwl, raw, sequence
from lasplit.spec import corner as corner_table
from lasplit.util import write_atomic

# Kit inverter input edge (0 to 100 %). 0.1 ns edges with the tight tolerances of
# lasplit.sim.ngspice have aborted with "Timestep too small" (README, Conventions: the
# solver settings). 0.3 ns (0.18 ns 20-80 %) is also the slew an hd gate gives into a few fF,
# and it gives the lower kit figure (0.1 ns: +1.8 % at tt), so the ratio is not flattered.
INV_EDGE_NS = 0.3
STEPS_PER_TICK = 200       # maxstep = T/200 (README, Conventions: the solver settings)
VTH_STEPS = 36             # Vsb steps from 0 to vdd in the threshold table (0.05 V at tt)
VTH_MARGIN_STEPS = 2       # table steps beyond 0 and beyond vdd
VTH_VDS = 0.05             # |Vds| of the threshold test devices, V
SIZE_KEYS = ("w", "l", "nf")   # the instance parameters that size a FET (scale 1u: um)

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}            # cell wells/rails
SUPPLY_OF = {"power": "VDD", "nwell": "VDD", "ground": "VSS", "pwell": "VSS"}
KIT_SUPPLIES = {"VDD": "vddk", "VSS": "vssk"}
KIT_Y = "yk"
POWER_CLOCKS = ["v(phi)", "v(phi_b)", "v(psi)", "v(psi_b)"]


def nodes(cell) -> dict[str, str]:
    """Bench node of each of the cycle's sources (lower case, as ngspice writes them)."""
    return {s: s.lower() for s in sequence.sources(cell)}


def kit_inputs(cell) -> dict[str, str]:
    """Bench node of each input of the kit counterpart (its pins named as the cell's)."""
    return {p: f"{p.lower()}k" for p in cell.inputs}


def _src(node: str) -> str:
    return f"v{node}"


# Netlists ------------------------------------------------------------------------

def cell_netlist(cell: str, netlist: str | Path, build_dir: Path) -> Path:
    """The cell's SPICE: 'extracted' or 'schematic' from signoff.extract, or a given file."""
    get(cell)
    if isinstance(netlist, Path):
        if not netlist.is_file():
            raise LasplitError(f"netlist file not found: {netlist}")
        return netlist
    if netlist not in ("extracted", "schematic"):
        raise LasplitError(f"unknown netlist kind '{netlist}': extracted or schematic")
    from lasplit.signoff.extract import netlist as extract_netlist
    return Path(extract_netlist(cell, netlist, Path(build_dir)))


def kit_netlist(name: str, kind: str, build_dir: Path, folder: Path) -> Path:
    """A kit cell: extracted with C, or its subckt from the kit SPICE library."""
    from lasplit.signoff.extract import kit_cell_netlist, kit_subckt
    if kind == "extracted":
        return Path(kit_cell_netlist(name, Path(build_dir)))
    return write_atomic(folder / f"{name}.spice", kit_subckt(name))


def _instance_map(sub: Subckt, inst: str, portmap: dict[str, str]) -> dict[str, str]:
    """Subckt node -> bench node name (lower case; inner nodes as inst.node)."""
    out = {}
    for n in sub.nodes:
        if n in portmap:
            out[n] = portmap[n]
        elif n.lower() in ("0", "gnd"):
            out[n] = "0"
        else:
            out[n] = f"{inst}.{n}".lower()
    return out


def portmaps(cell) -> dict[str, tuple[str, dict[str, str]]]:
    """{"xf": (F's cell, port -> bench node), "xr": (R's cell, port -> bench node)}."""
    src = nodes(cell)
    out = {}
    for inst, (name, nets) in zip(("xf", "xr"), sequence.wiring(cell).values()):
        out[inst] = (name, {p: "y" if n == "Y" else SUPPLIES[SUPPLY_OF[n]] if n in SUPPLY_OF
                            else src[n] for p, n in nets.items()})
    return out


def _vec(node: str) -> str | None:
    return None if node == "0" else f"v({node})"


def _dev(inst: str, model: str) -> str:
    """ngspice's name of the BSIM4 device inside a kit FET subckt instance."""
    return f"@m.{inst}.m{model}".lower()


def switches(instances: dict[str, tuple[Subckt, dict[str, str]]]) -> tuple[list[dict], list[str]]:
    """FETs grouped by their unordered channel-node pair; and the device vectors to save.

    instances: name -> (its subckt, port -> bench node). Each FET: name, type, gate
    (vector), body (vector, or 0.0 for ground), id (vector)."""
    groups: dict[frozenset, dict] = {}
    saves: list[str] = []
    for inst, (sub, portmap) in instances.items():
        nm = _instance_map(sub, inst, portmap)
        for f in sub.fets:
            dev = _dev(f"{inst}.{f['name']}", f["model"])
            a, b = nm[sub.net(f["d"])], nm[sub.net(f["s"])]
            key = frozenset((a, b))
            grp = groups.setdefault(key, {"a": _vec(min(key)), "b": _vec(max(key)), "fets": []})
            body = _vec(nm[sub.net(f["b"])])
            grp["fets"].append({"name": f"{inst}.{f['name']}".lower(), "type": f["type"],
                                "gate": _vec(nm[sub.net(f["g"])]),
                                "body": 0.0 if body is None else body, "id": f"i({dev}[id])"})
            saves.append(f"{dev}[id]")
    out = []
    for grp in groups.values():
        grp["name"] = "+".join(x["name"] for x in grp["fets"])
        out.append({"name": grp["name"], "a": grp["a"], "b": grp["b"], "fets": grp["fets"]})
    return out, saves


# The threshold table ---------------------------------------------------------------

VT_DEV = {"n": "xvtn", "p": "xvtp"}    # the test device of each type


def fet_kinds(*subs: Subckt) -> dict[str, dict]:
    """The FET kind of each type ('n', 'p') in the cells: its model and size, as their
    netlists give them. One kind per type (the table is per type): two of one type are
    refused."""
    kinds: dict[str, dict] = {}
    for sub, f in ((s, f) for s in subs for f in s.fets):
        try:
            size = {k: float(f["params"][k]) for k in SIZE_KEYS if k in f["params"]}
        except ValueError:
            raise LasplitError(f"{sub.name}: {f['name']}: size {f['params']} is not plain "
                               "numbers") from None
        if "w" not in size or "l" not in size:
            raise LasplitError(f"{sub.name}: {f['name']} ({f['model']}) has no w= and l=")
        kind = {"model": f["model"], **size}
        if kinds.setdefault(f["type"], kind) != kind:
            raise LasplitError(f"{sub.name}: {f['type']}fets of two kinds ({kinds[f['type']]} and "
                               f"{kind}): the threshold table holds one kind per type")
    return dict(sorted(kinds.items()))


def _vth_vectors(kinds: dict[str, dict]) -> dict[str, str]:
    out = {"vsb": "v(vt_s)"}
    if "p" in kinds:
        out.update({"sp": "v(vt_sp)", "bp": "v(vt_bp)"})
    for t, k in kinds.items():
        out[t] = f"v({_dev(VT_DEV[t], k['model'])}[vth])"
    return out


def vth_elements(kinds: dict[str, dict], vdd: float) -> list[str]:
    """The test devices: vvt_sb sweeps Vsb; nfet body at 0 V, source at Vsb; pfet body at
    vdd, source at vdd - Vsb; |Vds| VTH_VDS, gate vdd/2 from the source (toward on)."""
    g = f"{vdd / 2:.6g}"
    L = [f"* threshold table: Vsb swept by vvt_sb, |Vds| {VTH_VDS} V, |Vgs| {g} V",
         "vvt_sb vt_s 0 DC 0"]
    for t, k in kinds.items():
        size = " ".join(f"{p}={k[p]:g}" for p in SIZE_KEYS if p in k)
        if t == "n":
            L += [f"vvt_dn vt_dn vt_s DC {VTH_VDS}", f"vvt_gn vt_gn vt_s DC {g}",
                  f"{VT_DEV[t]} vt_dn vt_gn vt_s 0 {k['model']} {size}"]
        else:
            L += [f"vvt_bp vt_bp 0 DC {vdd}", "evt_sp vt_sp 0 vt_bp vt_s 1",
                  f"vvt_dp vt_sp vt_dp DC {VTH_VDS}", f"vvt_gp vt_sp vt_gp DC {g}",
                  f"{VT_DEV[t]} vt_dp vt_gp vt_sp vt_bp {k['model']} {size}"]
    return L


def vth_control(kinds: dict[str, dict], vdd: float, raw_name: str, pwl: list[str],
                dc: list[str]) -> list[str]:
    """The DC sweep (after the transients) and its own raw file.

    The bench's sources (`pwl`: its PWL sources, `dc`: its supplies) are first set to
    0 V: every node of the bench then sits at 0 V, which each point of the sweep finds at
    once, so the sweep solves the test devices (their own sources hold every terminal of
    theirs), not the bench at rest."""
    step = vdd / VTH_STEPS
    lo = -VTH_MARGIN_STEPS * step
    hi = vdd + (VTH_MARGIN_STEPS + 0.5) * step    # half a step past the last point: rounding keeps it
    vecs = " ".join(v[2:-1] if v.startswith("v(@") else v for v in _vth_vectors(kinds).values())
    rest = [f"alter @{v}[pwl] = [ 0 0 1 0 ]" for v in pwl] + [f"alter {v} = 0" for v in dc]
    return ["* the threshold table", *rest, f"save {vecs}",
            f"dc vvt_sb {lo:.12g} {hi:.12g} {step:.12g}", f"write {raw_name} {vecs}"]


def vth_table(path: Path, kinds: dict[str, dict], vdd: float) -> dict[str, dict]:
    """The table from the sweep's raw file: per type, the kind, bias, Vsb and |Vth| (V)."""
    plots = raw.read_plots(path)
    n = VTH_STEPS + 2 * VTH_MARGIN_STEPS + 1
    names = _vth_vectors(kinds)
    if len(plots) != 1 or any(v not in plots[0] for v in names.values()):
        raise LasplitError(f"{path}: not the threshold sweep ({len(plots)} plot(s), vectors "
                           f"{sorted(plots[0]) if plots else []})")
    p = plots[0]
    out = {}
    for t, kind in kinds.items():
        vsb = p[names["vsb"]] if t == "n" else p[names["bp"]] - p[names["sp"]]
        vth = np.abs(p[names[t]])
        if (len(vsb) != n or not np.all(np.diff(vsb) > 0) or vsb[0] > 0 or vsb[-1] < vdd - 1e-9
                or not np.all(np.isfinite(vth)) or not np.all(vth > 0)):
            raise LasplitError(f"{path}: the {t}fet threshold sweep is not {n} points of Vsb from "
                               f"below 0 to vdd ({vdd:g} V) with finite |Vth|")
        out[t] = {**kind, "vds": VTH_VDS, "vgs": vdd / 2,
                  "vsb": [round(float(x), 9) + 0.0 for x in vsb], "vth": [float(x) for x in vth]}
    return out


# The deck --------------------------------------------------------------------------

def _kit_pwl_points(bits: list[int], vdd: float, tick_s: float,
                    ticks: int = sequence.TICKS) -> list[tuple[float, float]]:
    """A kit input: the item's bit at 0/vdd, one edge of INV_EDGE_NS at mid-tick 0 of each
    item of `ticks` ticks (the SCRL gate cycle's by default)."""
    e = INV_EDGE_NS * 1e-9
    prev = bits[-1] * vdd
    pts = [(0.0, prev)]
    for k, b in enumerate(bits):
        tc = (k * ticks + 0.5) * tick_s
        pts += [(tc - e / 2, prev), (tc + e / 2, b * vdd)]
        prev = b * vdd
    pts.append((len(bits) * ticks * tick_s, prev))
    return pts


def _fmt_pts(pts) -> str:
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in pts)


def _pwl_points(levels: list[float], tick_s: float) -> str:
    return _fmt_pts(pwl.points(levels, tick_s))


@dataclass
class Netlists:
    """The SPICE files of a bench: F's cell, R's cell (the same file when F is R's cell)
    and the kit counterpart; their subckts as read."""
    f: Path
    r: Path
    kit: Path
    f_sub: Subckt
    r_sub: Subckt
    kit_sub: Subckt

    def includes(self) -> list[Path]:
        return list(dict.fromkeys([self.f, self.r, self.kit]))


def build_deck(cell: str, corner: str, nets: Netlists, lev: dict[str, list[float]],
               items: list[tuple[int, ...]], ramps_ns: list[float], load_ff: float,
               raw_name: str, saves: list[str], vth_raw: str, window: int) -> tuple[str, dict]:
    """The deck text and the measure plan {ramp index: {source: (name, t0, t1)}}; after the
    transients, the threshold sweep of the cells' FET kinds into vth_raw."""
    mod = get(cell)
    vdd = corner_table(corner)["vdd_v"]
    src = nodes(mod)
    maps = portmaps(mod)
    kin = kit_inputs(mod)
    kmap = {**kin, "Y": KIT_Y}
    kit = nets.kit_sub
    for p in kit.ports:
        if p not in kmap:
            role = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}.get(p)
            if role is None:
                raise LasplitError(f"{nets.kit}: {kit.name} port {p} is none of the cell's inputs "
                                   f"{mod.inputs}, Y or a rail")
            kmap[p] = KIT_SUPPLIES[role]
    if set(kit.ports) != set(kmap):
        raise LasplitError(f"{nets.kit}: {kit.name} ports {kit.ports}, expected {sorted(kmap)}")
    kit_bits = {p: [it[k] for it in items] for k, p in enumerate(mod.inputs)}
    t0 = ramps_ns[0] * 1e-9
    L = [ngspice.header(corner, nets.includes()).rstrip(),
         f"* bench: {cell} F + reverse R ({maps['xr'][0]}), load {load_ff} fF; {kit.name} beside it",
         f"{_src(SUPPLIES['VDD'])} {SUPPLIES['VDD']} 0 DC {vdd}",
         f"{_src(SUPPLIES['VSS'])} {SUPPLIES['VSS']} 0 DC 0",
         f"{_src(KIT_SUPPLIES['VDD'])} {KIT_SUPPLIES['VDD']} 0 DC {vdd}",
         f"{_src(KIT_SUPPLIES['VSS'])} {KIT_SUPPLIES['VSS']} 0 DC 0"]
    for s, node in src.items():
        L.append(f"{_src(node)} {node} 0 PWL({_pwl_points(lev[s], t0)})")
    for p, node in kin.items():
        L.append(f"{_src(node)} {node} 0 PWL({_fmt_pts(_kit_pwl_points(kit_bits[p], vdd, t0))})")
    for inst, sub in (("xf", nets.f_sub), ("xr", nets.r_sub)):
        L.append(f"{inst} {' '.join(maps[inst][1][p] for p in sub.ports)} {sub.name}")
    L.append(f"xk {' '.join(kmap[p] for p in kit.ports)} {kit.name}")
    L.append(f"cload y 0 {float(load_ff):.17g}f")
    L.append(f"cloadk {KIT_Y} 0 {float(load_ff):.17g}f")
    kinds = fet_kinds(nets.f_sub, nets.r_sub)
    L += vth_elements(kinds, vdd)
    # what is saved: every node (inner ones too), every source current, F/R device id
    energy_nodes = {**src, **SUPPLIES, **{"KIT_" + k: v for k, v in KIT_SUPPLIES.items()},
                    **{"KIT_" + p: v for p, v in kin.items()}}
    inner = sorted({n for inst, sub in (("xf", nets.f_sub), ("xr", nets.r_sub))
                    for n in _instance_map(sub, inst, maps[inst][1]).values() if "." in n})
    vecs = sorted(set(src.values()) | set(SUPPLIES.values()) | set(KIT_SUPPLIES.values())
                  | set(kin.values()) | {"y", KIT_Y})
    vecs += inner + [f"{_src(n)}#branch" for n in energy_nodes.values()] + saves
    n_ticks = len(items) * sequence.TICKS
    plan: dict[int, dict] = {}
    C = [".control", "set filetype=binary", "set appendwrite", "save " + " ".join(vecs)]
    for i, T_ns in enumerate(ramps_ns):
        T = T_ns * 1e-9
        alters = [(node, _pwl_points(lev[s], T)) for s, node in src.items()]
        alters += [(node, _fmt_pts(_kit_pwl_points(kit_bits[p], vdd, T))) for p, node in kin.items()]
        lines, plan[i] = ramp_block(i, T_ns, n_ticks, (len(items) - window) * sequence.TICKS,
                                    alters, energy_nodes, raw_name)
        C += lines
    C += vth_control(kinds, vdd, vth_raw, [_src(n) for n in [*src.values(), *kin.values()]],
                     [_src(n) for n in [*SUPPLIES.values(), *KIT_SUPPLIES.values()]])
    C += ["quit", ".endc", ".end", ""]
    return "\n".join(L + C), plan


# Simulation ----------------------------------------------------------------------

def window_problem(cell, items: list[tuple[int, ...]]) -> str | None:
    """Why `items` give no energy basis (spec [energy]), or None: the window (the last
    period of the cell's data) must have the output alternating item by item and start
    in the state it ends in (the kit cell holds the last item's state)."""
    mod = get(cell) if isinstance(cell, str) else cell
    n = len(sequence.data(mod))
    f = mod.function()
    if len(items) < n + 1:
        return f"at least {n + 1} items are needed, {len(items)} given"
    ys = [f(it) for it in items[-n:]]
    if any(a == b for a, b in zip(ys, ys[1:])):
        return f"the output must alternate over the last {n} items, it reads {ys}"
    if tuple(items[-n - 1]) != tuple(items[-1]):
        return f"the item before the window {items[-n - 1]} is not the last {items[-1]}"
    return None


def _items(mod, bits, cycles: int | None) -> list[tuple[int, ...]]:
    """Items as tuples of input bits: given (a bit per item for one input, or tuples),
    or `cycles` items of the cell's data (default sequence.PERIODS periods)."""
    if bits is None:
        return sequence.items(mod, cycles)
    out = []
    for b in bits:
        it = tuple(int(x) for x in b) if isinstance(b, (tuple, list)) else (int(b),)
        if len(it) != len(mod.inputs) or any(x not in (0, 1) for x in it):
            raise LasplitError(f"bits must be 0/1 items of {len(mod.inputs)} input(s) "
                               f"{mod.inputs}: {list(bits)}")
        out.append(it)
    return out


def netlists(cell: str, netlist: str | Path, build_dir: Path, folder: Path) -> Netlists:
    """F's netlist (kind or file), R's (the same file when F is R's cell, else R's cell of
    the same kind, extracted for a given file) and the kit counterpart's."""
    mod = get(cell)
    kind = "schematic" if netlist == "schematic" else "extracted"
    f = cell_netlist(cell, netlist, build_dir).resolve()
    rev = sequence.wiring(mod)["R"][0]
    r = f if rev == cell else cell_netlist(rev, kind, build_dir).resolve()
    k = kit_netlist(mod.kit, kind, build_dir, folder).resolve()
    f_sub = read_subckt(f, mod.name)
    if set(f_sub.ports) != set(mod.ports):
        raise LasplitError(f"{f}: ports {f_sub.ports} are not the cell's {mod.ports}")
    return Netlists(f, r, k, f_sub, read_subckt(r, rev), read_subckt(k, mod.kit))


# The stimulus ----------------------------------------------------------------------

STIMULUS_TITLE = "* lasplit stimulus"


def _level(x: float) -> str:
    """A level as the shortest text that reads back as the same float."""
    s = repr(float(x))
    return s[:-2] if s.endswith(".0") else s


def stimulus(cell: str, bits: list | None = None, cycles: int | None = None) -> str:
    """The bench's stimulus as text: its items (bits and cycles as simulate() takes them),
    then every source of the cycle (sequence.sources) on a line of its own, its level at
    every tick boundary of the run (sequence.levels) in units of vdd: the same at every
    corner. simulate(stimulus=FILE) runs a file of this form."""
    mod = get(cell)
    items = _items(mod, bits, cycles)
    lev = sequence.levels(mod, items, 1.0)
    lines = [f"{STIMULUS_TITLE}: {mod.name}, {len(items)} items of {sequence.TICKS} ticks; each "
             f"source's level (units of vdd) at its {len(items) * sequence.TICKS + 1} tick boundaries",
             "items " + " ".join("".join(map(str, it)) for it in items)]
    lines += [f"{s} " + " ".join(_level(v) for v in lev[s]) for s in sequence.sources(mod)]
    return "\n".join(lines) + "\n"


def write_stimulus(cell: str, path: str | Path, bits: list | None = None,
                   cycles: int | None = None) -> Path:
    """stimulus() written to `path` (whole or not at all)."""
    return write_atomic(Path(path), stimulus(cell, bits, cycles))


def read_stimulus(cell: str, path: str | Path) -> tuple[list[tuple[int, ...]], dict[str, list[float]]]:
    """The items and the levels (units of vdd) of a stimulus file, refused unless it is one
    of `cell`'s: its title, one items line of the cell's inputs, every source of the cycle
    once and no other, len(items) * sequence.TICKS + 1 levels each, each from 0 to 1."""
    mod = get(cell)
    path = Path(path)
    if not path.is_file():
        raise LasplitError(f"stimulus file not found: {path}")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    head = path.read_text().splitlines()[:1]
    if not head or not head[0].startswith(f"{STIMULUS_TITLE}: {mod.name},"):
        raise LasplitError(f"stimulus {path}: no '{STIMULUS_TITLE}: {mod.name}, ...' title line "
                           "(bench.write_stimulus writes one)")
    rows = lines[1:]
    if not rows or rows[0][0] != "items":
        raise LasplitError(f"stimulus {path}: the line after the title must be 'items ...'")
    if not all(w.isdigit() for w in rows[0][1:]):
        raise LasplitError(f"stimulus {path}: items are words of 0/1 bits, one bit an input")
    items = _items(mod, [tuple(int(b) for b in w) for w in rows[0][1:]], None)
    srcs = sequence.sources(mod)
    names = [r[0] for r in rows[1:]]
    n = len(items) * sequence.TICKS + 1
    if sorted(names) != sorted(srcs):
        raise LasplitError(f"stimulus {path}: sources {names}, wanted {srcs} once each")
    out: dict[str, list[float]] = {}
    for r in rows[1:]:
        try:
            vals = [float(x) for x in r[1:]]
        except ValueError:
            raise LasplitError(f"stimulus {path}: {r[0]}: levels must be numbers") from None
        if len(vals) != n:
            raise LasplitError(f"stimulus {path}: {r[0]} has {len(vals)} levels, {n} wanted "
                               f"({len(items)} items of {sequence.TICKS} ticks and the closing boundary)")
        if not all(0.0 <= v <= 1.0 for v in vals):
            raise LasplitError(f"stimulus {path}: {r[0]}: levels are in units of vdd, from 0 to 1")
        out[r[0]] = vals
    return items, {s: out[s] for s in srcs}


def ramp_block(i: int, T_ns: float, n_ticks: int, w0_ticks: int, alters: list[tuple[str, str]],
               energy_nodes: dict[str, str], raw_name: str) -> tuple[list[str], dict]:
    """One ramp's transient in a bench session (.control lines) and its measure plan
    {source: (measure, node, t0, t1)}: each PWL source set to its points (alters: node,
    points), the transient of n_ticks ticks at T/STEPS_PER_TICK written to raw_name, and
    the energy of each source (energy_nodes: source -> node) integrated from tick w0_ticks
    to the end."""
    T = T_ns * 1e-9
    tstop = n_ticks * T
    w0, w1 = w0_ticks * T, tstop
    C = [f"* ramp {i}: T = {T_ns:g} ns"]
    C += [f"alter @{_src(node)}[pwl] = [ {pts} ]" for node, pts in alters]
    step = T / STEPS_PER_TICK
    C += [f"tran {step:.6g} {tstop:.9g} 0 {step:.6g}", f"write {raw_name}"]
    plan = {}
    for key, node in energy_nodes.items():
        name = f"e{i}_{node}"
        C.append(f"let pow_{node} = -v({node})*i({_src(node)})")
        C.append(f"meas tran {name} integ pow_{node} from={w0:.9g} to={w1:.9g}")
        plan[key] = (name, node, w0, w1)
    C.append("destroy all")
    return C, plan


def session_files(folder: Path, stem: str) -> tuple[Path, Path]:
    """The raw files of one bench session in its folder (the transients', the threshold
    sweep's), removed first: ngspice's appendwrite never appends to an old file."""
    raw_tmp, vth_raw = folder / f"{stem}.raw", folder / f"{stem}_vth.raw"
    for f in (raw_tmp, vth_raw):
        f.unlink(missing_ok=True)
    return raw_tmp, vth_raw


def run_session(deck: str, folder: Path, stem: str, n_ramps: int, sw: list[dict],
                kinds: dict[str, dict], vdd: float) -> tuple:
    """Run a bench deck (its raw files session_files'), check it: one plot a ramp, every
    switch's device vector saved; (measures, plots, threshold table, seconds)."""
    raw_tmp, vth_raw = folder / f"{stem}.raw", folder / f"{stem}_vth.raw"
    t_start = time.monotonic()
    res = ngspice.run(deck, folder, stem, op_fallback=True)   # its energy is the last period's
    seconds = time.monotonic() - t_start
    plots = raw.read_plots(raw_tmp)
    if len(plots) != n_ramps:
        raise LasplitError(f"{raw_tmp}: {len(plots)} plots for {n_ramps} ramps")
    need = {x["id"] for s in sw for x in s["fets"]}
    missing = need - set(plots[0])
    if missing:
        raise LasplitError(f"{raw_tmp}: device vectors missing: {sorted(missing)[:3]}")
    return res, plots, vth_table(vth_raw, kinds, vdd), seconds


def simulate(cell: str, corner: str, ramps_ns: list[float], out_dir: str | Path,
             load_ff: float = 10, netlist: str | Path = "extracted", build_dir: Path = Path("build"),
             bits: list | None = None, cycles: int | None = None,
             stimulus: str | Path | None = None, name: str | None = None) -> dict:
    """Run the bench at every ramp (ns) in one ngspice session; write NAME.raw and NAME.json.

    bits: the items (a bit per item for a one-input cell, or tuples of input bits);
    default three periods of sequence.data(cell). stimulus: a stimulus file
    (write_stimulus's form, read_stimulus's checks) whose items and levels the bench runs
    instead; bits and cycles are then not given. Returns the results: per ramp, energy
    per item (fJ) of the cell pair and of the kit counterpart, from every source, their
    ratio, and Y read at every tick boundary against the SCRL cycle; with 4 ramps or
    more, the fit E(T) = a*T^n + b + c*T.
    """
    mod = get(cell)
    ctab = corner_table(corner)
    vdd = ctab["vdd_v"]
    if not ramps_ns or any(not (r > 0) for r in ramps_ns):
        raise LasplitError(f"ramps must be positive times in ns, got {ramps_ns}")
    if not load_ff > 0:
        raise LasplitError(f"load must be a positive capacitance in fF, got {load_ff}")
    if stimulus is not None and (bits is not None or cycles is not None):
        raise LasplitError(f"a stimulus file ({stimulus}) holds its items: give no bits or cycles")
    if stimulus is None:
        items = _items(mod, bits, cycles)
        units = sequence.levels(mod, items, 1.0)
    else:
        items, units = read_stimulus(cell, stimulus)
    window = len(sequence.data(mod))
    # the energy basis (spec [energy]): a whole period of data, the output alternating,
    # the window starting in the state it ends in (the kit cell holds the last item)
    why = window_problem(mod, items)
    if why:
        raise LasplitError(f"items {items}: no energy window: {why}")
    stem = name or stem_of(cell, corner)
    out_dir, build_dir = Path(out_dir), Path(build_dir)
    lev = {s: [u * vdd for u in v] for s, v in units.items()}

    # one run folder per run: two runs of one cell and corner never share a file
    (build_dir / "sim").mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{stem}.", dir=build_dir / "sim")).resolve()
    try:
        nets = netlists(cell, netlist, build_dir, folder)
    except BaseException:
        shutil.rmtree(folder, ignore_errors=True)
        raise
    maps = portmaps(mod)
    sw, saves = switches({"xf": (nets.f_sub, maps["xf"][1]), "xr": (nets.r_sub, maps["xr"][1])})
    raw_tmp, vth_raw = session_files(folder, stem)
    deck, plan = build_deck(cell, corner, nets, lev, items, ramps_ns, load_ff,
                            raw_tmp.name, saves, vth_raw.name, window)
    res, plots, table, seconds = run_session(deck, folder, stem, len(ramps_ns), sw,
                                             fet_kinds(nets.f_sub, nets.r_sub), vdd)

    want_y = lv.expected_y(cell, items)
    n_bound = len(items) * sequence.TICKS
    rows = []
    for i, T_ns in enumerate(ramps_ns):
        T = T_ns * 1e-9
        p = plots[i]
        t_end = p["time"][-1]
        if abs(t_end - n_bound * T) > 1e-6 * n_bound * T:
            raise LasplitError(f"ramp {T_ns} ns: transient ends at {t_end:.6g} s, not {n_bound * T:.6g} s")
        yv = lv.at_boundaries(p["time"], p["v(y)"], T, n_bound)
        errs = lv.compare(yv, want_y, vdd, sequence.read_boundaries(len(items)))
        rows.append({"ramp_ns": T_ns, **energy_row(p, plan[i], res.measures, window, T_ns),
                     "levels_ok": not errs, "level_errors": errs[:12], "n_level_errors": len(errs),
                     "y_boundaries_v": [float(v) for v in yv]})
    results = {"netlist": str(nets.f), "stimulus": None if stimulus is None else str(stimulus),
               "reverse_netlist": str(nets.r), "inv_netlist": str(nets.kit),
               "kit": mod.kit, "load_ff": load_ff, "bits": [list(it) for it in items],
               "window_cycles": list(range(len(items) - window, len(items))),
               "items": window, "inv_edge_ns": INV_EDGE_NS, "ngspice_s": round(seconds, 2),
               "ramps": rows, "fit": None}
    results["fit"] = fit_of(rows)
    side = {"cell": cell, "corner": corner, "vdd": vdd,
            "plots": [{"ramp_ns": float(T_ns), "tick_s": T_ns * 1e-9, "cycles": len(items),
                       "ticks_per_cycle": sequence.TICKS} for T_ns in ramps_ns],
            "power_clocks": POWER_CLOCKS, "switches": sw, "vth_table": table, "results": results}
    write_waves(raw_tmp, side, out_dir, stem, folder)
    return results


def energy_row(plot: dict, plan: dict, measures: dict[str, float], window: int,
               T_ns: float) -> dict:
    """One ramp's energies per item (fJ) from its plan (key -> (measure, node, w0, w1)):
    each source's measure, held equal to the raw file's integral; the cell's sources and
    the kit counterpart's (keys KIT_...) summed apart, and their ratio."""
    e_raw = {key: _integral(plot, node, w0, w1) for key, (_, node, w0, w1) in plan.items()}
    scale = max(abs(v) for v in e_raw.values())
    e_src = {}
    for key, (mname, node, w0, w1) in plan.items():
        if mname not in measures:
            raise LasplitError(f"ramp {T_ns} ns: measure {mname} missing from the ngspice log")
        e_meas = measures[mname]
        # the measure and the raw file must tell the same energy (a wrong window,
        # a clipped interval or a stale vector would not)
        if abs(e_meas - e_raw[key]) > 1e-3 * abs(e_raw[key]) + 1e-4 * scale:
            raise LasplitError(f"ramp {T_ns} ns: {mname} = {e_meas:.6g} J by ngspice but "
                               f"{e_raw[key]:.6g} J from the raw file")
        e_src[key] = e_meas / window * 1e15
    kit_keys = [k for k in e_src if k.startswith("KIT_")]
    cell_keys = [k for k in e_src if k not in kit_keys]
    e_cell = sum(e_src[k] for k in cell_keys)
    e_inv = sum(e_src[k] for k in kit_keys)
    return {"e_item_fj": e_cell, "inv_e_item_fj": e_inv,
            "ratio": e_inv / e_cell if e_cell > 0 else float("inf"),
            "sources_fj": {k: e_src[k] for k in cell_keys},
            "inv_sources_fj": {k[4:]: e_src[k] for k in kit_keys}}


def fit_of(rows: list[dict]) -> dict | None:
    """The energy fit over the rows' ramps (4 or more), with whether its exponent is within
    the stated tolerance; None with fewer ramps."""
    from lasplit.sim import energy
    if len(rows) < 4:
        return None
    f = energy.fit([r["ramp_ns"] for r in rows], [r["e_item_fj"] for r in rows])
    return {**f.as_dict(), "within": energy.within(f.n)}


def fit_words(f: dict) -> str:
    """`lasplit sim`'s line of the energy fit (fit_of's dict)."""
    from lasplit.sim import energy
    return (f"fit E = a*T^n + b + c*T: n = {f['n']:.3f} (target {energy.TARGET:g} +- "
            f"{energy.TOLERANCE:g}: {'met' if f['within'] else 'NOT MET'}), a = {f['a']:.4g} fJ*ns^-n, "
            f"b = {f['b']:.4g} fJ, c = {f['c']:.4g} fJ/ns, rms log residual {f['residual']:.3g}")


def write_waves(raw_tmp: Path, side: dict, out_dir: Path, stem: str, folder: Path) -> None:
    """OUT/STEM.raw (moved whole from the run folder) and OUT/STEM.json (the sidecar); the
    run folder removed (it is kept only when a run fails)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    if os.stat(raw_tmp).st_dev == os.stat(out_dir).st_dev:
        os.replace(raw_tmp, out_dir / f"{stem}.raw")          # whole or not at all
    else:
        write_atomic(out_dir / f"{stem}.raw", raw_tmp.read_bytes())
    write_atomic(out_dir / f"{stem}.json", json.dumps(side, indent=1) + "\n")
    shutil.rmtree(folder, ignore_errors=True)


def stem_of(cell: str, corner: str, tag: str | None = None) -> str:
    """The name of a run's waves: CELL_CORNER[_TAG]."""
    return f"{cell}_{corner}" + (f"_{tag}" if tag else "")


def _integral(plot: dict, node: str, w0: float, w1: float) -> float:
    """integral of -v*i over [w0, w1] from the raw vectors (trapezoids, ends interpolated)."""
    t = plot["time"]
    pw = -plot[f"v({node})"] * plot[f"i({_src(node)})"]
    inside = (t > w0) & (t < w1)
    tt = np.concatenate(([w0], t[inside], [w1]))
    pp = np.concatenate(([np.interp(w0, t, pw)], pw[inside], [np.interp(w1, t, pw)]))
    return float(np.sum((pp[1:] + pp[:-1]) * np.diff(tt)) / 2)


def sim(cell: str, corner: str, ramps: list[float], out: str | Path, load_ff: float = 10,
        netlist: str = "extracted", build_dir: Path = Path("build"), tag: str | None = None,
        say: Callable[[str], None] | None = None) -> dict:
    """`lasplit sim`: simulate and print the table (and the fit with 4 ramps or more),
    each line flushed; a line says what runs before the one ngspice session starts.
    A ramp that misses its levels says so in words, with a legend under the table
    (the words and the exit status: lasplit.cli.level_words, sim_verdict)."""
    from lasplit.cli import level_words, levels_legend
    if say is None:
        def say(line: str) -> None:
            print(line, flush=True)
    t0 = time.monotonic()
    stem = stem_of(cell, corner, tag)
    what = f"{cell} at {corner}, {load_ff:g} fF"
    say(f"{what}: running {len(ramps)} ramp{'s' if len(ramps) != 1 else ''} "
        f"({', '.join(f'{t:g}' for t in ramps)} ns) in one ngspice session")
    r = simulate(cell, corner, ramps, out, load_ff=load_ff, netlist=netlist, build_dir=build_dir,
                 name=stem)
    ref = get(cell).kit.replace("sky130_fd_sc_hd__", "")
    read = len(sequence.read_boundaries(len(r["bits"])))
    say(f"{what}, {r['netlist']}")
    say(f"{'ramp ns':>8} {'E/item fJ':>11} {ref + ' fJ':>11} {'ratio':>8}  levels")
    for row in r["ramps"]:
        say(f"{row['ramp_ns']:>8g} {row['e_item_fj']:>11.4g} {row['inv_e_item_fj']:>11.4g} "
            f"{row['ratio']:>8.4g}  {level_words(row, read)}")
    say(levels_legend())
    if r["fit"]:
        say(fit_words(r["fit"]))
    say(f"waves: {Path(out) / stem}.raw/.json ({time.monotonic() - t0:.1f} s)")
    return r
