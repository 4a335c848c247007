"""Independent benches for the Liberty of SCRL cells (tests/test_liberty.py).

They share nothing with lasplit.sim.characterize but the cell netlists, the cell's
description (its ports, roles and function: lasplit.cells), what lasplit.sim.sequence
states once for every user (the cycle's boundaries, written here as PWL and PULSE
sources; the reverse gate's wiring; one period of data items) and the checked ngspice
runner (ngspice.header sets the models and the spec's gmin, ngspice.run refuses
aborts and failed measures): their own deck text, their own reading (crossings,
integrals and charges computed with numpy from raw files), their own sensitizing
states and their own search for the setup. Every function takes any registered cell
and runs at any corner (its name) and any index point, each ngspice session in a
folder of its own (one folder a run), so the callers run them in parallel. A setup
search may start at a seed the caller gives (the library under test's value): the
seed only chooses where the bench simulates first, the figure is the bench's own
crossing, and a seed that misses it (or is missing or garbled) gives the full search
(arc_and_setup).

Every run starts from an operating point of its own (Y's nodeset at the neutral level);
a run that reads its start is refused if ngspice found that point by its fallback
(_supply says why). Runs that share an ngspice session (the models are loaded once a
session) each start from a `reset`: the deck as written, with nothing left by the run
before. `nets` is {cell name: netlist file} holding the cell F and its
reverse gate R (sequence.wiring names R's cell: an scrl_inv_1 fed the complement of Y,
for an inverter its own input, else a source AR of its own). A state is a tuple of
input bits in the order of the cell's inputs.

  cycle(): F and R through the SCRL cycle for one period of the cell's data
      (sequence.data) after LEAD lead items (the period's last: the history a
      periodic run gives its first item), at one (ramp, load); the period is read;
      cycles() runs several (ramp, load) in one session. Per state (the
      largest over its items there): delay PHI 3/4 -> Y 3/4 (Y rises where the
      function is 1) or 1/4 (falls where 0), slew 60-90 % / 40-10 % of vdd divided
      by 0.6; energy per item over the period from every source; charges into F's
      pins during their own ramps (the pin capacitances, at load 0).
  arc_and_setup(), setups(): F with its reverse gate R parked (rails at rest, pass gate off)
      on Y with the reference load, from rest, one input's setup with the other inputs
      at the first state (counting order) where Y depends on it. The setup: the
      input's ramp (T_in, a B source) swept over arrivals, from the seed's bracket or
      on a grid that scales with the ramps, zoomed until the bracket is T_in / 32; the
      latest arrival whose delay is within 1.1 times the delay with the input early,
      linear between the last bracket's points; the hold likewise. The arcs from rest:
      the inputs held (DC) at a state, PHI/PHI_B split once with a linear ramp T_PHI,
      delay and slew as above (from rest, without the history of the cycle, which
      moves the delay at 2 ns).
  leakage(): operating points of F and R with every source DC, rails split, every
      input state with the pass gate on and off; F's power is the sum of v*i over F's
      own ports (0 V sources in series). They ride in an input's setup session
      (setups' leak).
  truth_table(): F alone, Y on a weak probe (1 GOhm to 0.3 vdd, then 0.7 vdd),
      operating points: every input state with the rails split or at rest and the
      pass gate on or off. Y is driven if it does not follow the probe (then 0, 1 or
      x, the neutral level, by the spec's [levels]), released (z) if it does.
"""
from __future__ import annotations

import itertools
import math
from pathlib import Path

import numpy as np

from lasplit.cells import get
from lasplit.sim import ngspice, raw
from lasplit.sim import sequence as seq
from lasplit.spec import corner as corner_table
from lasplit.spec import spec

REF_LOAD_FF = float(spec()["waveform"]["reference_load_ff"])
LEVELS = spec()["levels"]
LEAD = 1                  # cycle: items of the period's end run before the period read
SETUP_POINTS = 9          # grid points a stage (the first stage spans every arrival)
SETUP_RESOLUTION = 32     # zoom until the last bracket is at most T_in / 32
SETUP_MAX_STAGES = 8      # a bound (a count): 8 ** 8 covers any span of the index
SETUP_PUSHOUT = 1.1       # the delay limit: 1.1 times the delay with the input early
SEED_REL = 0.02           # a seeded search first brackets its seed by -/+ 2 % of it ...
SEED_HOLD_ABS_NS = 0.05   # ... a hold's by -/+ 0.05 ns at least (a hold comes near 0 ns)
SEED_SPLIT = 32           # a seeded session splits its bracket into 32 parts at most
RUN_MARK = "LASPLIT-RUN"  # echoed before each run of a session: the log split by run
PROBE_R = 1e9             # truth table: the weak probe on Y (Ohm)
PROBE_LEVELS = (0.3, 0.7)  # fractions of vdd
# Y released: it moves with the probe by more than half the probe's step (at ss, 100 C,
# the off pass gate's leakage holds it 0.06-0.09 V off the probe: 0.95 of the step);
# driven: by less than 5 % of it (measured: below 1e-4 of it).
FOLLOW_RELEASED, FOLLOW_DRIVEN = 0.5, 0.05
# bench node of each net the wiring names: the cycle's sources, Y, the supply roles
SUPPLY = {"power": "vdd_w", "nwell": "vdd_w", "ground": "vss_w", "pwell": "vss_w"}
CONTROL_NODES = {"PHI": "phi", "PHI_B": "phib", "PSI": "psi", "PSI_B": "psib",
                 "P": "p", "P_B": "pb"}


def states(cell: str) -> list[tuple[int, ...]]:
    """Every input state of the cell, in counting order (the first input most significant)."""
    return list(itertools.product((0, 1), repeat=len(get(cell).inputs)))


def output(cell: str, state: tuple[int, ...]) -> int:
    return get(cell).function()(dict(zip(get(cell).inputs, state)))


def sensitizing(cell: str, pin: str) -> tuple[int, ...]:
    """The first state (counting order) with `pin` at 0 where flipping `pin` flips Y."""
    k = get(cell).inputs.index(pin)
    for s in states(cell):
        flipped = s[:k] + (1 - s[k],) + s[k + 1:]
        if s[k] == 0 and output(cell, s) != output(cell, flipped):
            return s
    raise AssertionError(f"{cell}: Y does not depend on {pin}")


def _supply(corner: str) -> tuple[str, float]:
    """The header (models, options, the spec's gmin) with Y's nodeset at the neutral level
    and a larger DC iteration limit, and vdd. At rest Y and the gate's inner nodes are held
    only by subthreshold leakage (every device at Vgs 0): with gmin 1e-15 a cold operating
    point then fails gmin and source stepping within ngspice's 100 iterations and falls back
    to a pseudo-transient that leaves Y tens of mV off (tt, inverter: 0.849 V for 0.900 V),
    which moves a 2 ns setup by 5 % at tt and 18 % at ff. _run refuses a run whose
    operating point fell back."""
    vdd = float(corner_table(corner)["vdd_v"])
    return ngspice.header(corner) + f".nodeset v(y)={vdd / 2:.12g}\n.options itl1=10000\n", vdd




OP_REPEAT_REL = 1e-6       # an operating point read twice in a row agrees to this


def _op(name: str, expr: str) -> list[str]:
    """Control lines of an operating point read as `name` (expr): a first op (ngspice's
    fallback may find it), then two more, each from the one before, read as NAME_a and
    NAME. A converged point repeats; one the fallback left does not (_repeated)."""
    return ["op", "op", f"let {name}_a = {expr}", f"print {name}_a", "destroy all",
            "op", f"let {name} = {expr}", f"print {name}", "destroy all"]


def _repeated(res: ngspice.Result, name: str, floor: float) -> float:
    """The operating point NAME, refused unless it repeats (OP_REPEAT_REL, or `floor`)."""
    a, b = res.measures[f"{name}_a"], res.measures[name]
    assert abs(a - b) <= max(OP_REPEAT_REL * abs(b), floor), \
        f"{res.folder}: the operating point {name} did not converge ({a!r} then {b!r})"
    return b


def _run(deck: str, folder: Path, name: str, start_read: bool = True) -> ngspice.Result:
    """ngspice.run, and (where the run reads its start: start_read) no operating point
    found by a fallback. A cycle run reads its period after the lead item only, and its
    start is not read; an operating point that is the figure is read by _op and checked by _repeated."""
    return ngspice.run(deck, folder, name, op_fallback=not start_read)


def _node(net: str) -> str:
    """The bench node of a net of sequence.wiring."""
    if net == "Y":
        return "y"
    if net in SUPPLY:
        return SUPPLY[net]
    if net in CONTROL_NODES:
        return CONTROL_NODES[net]
    return f"in_{net.lower()}"             # an input of F, or AR


def _includes(nets: dict[str, Path], cell: str, with_r: bool) -> str:
    w = seq.wiring(get(cell))
    want = [w["F"][0]] + ([w["R"][0]] if with_r else [])
    missing = [n for n in want if n not in nets]
    assert not missing, f"bench of {cell}: no netlist for {missing} (given {sorted(nets)})"
    return "".join(f".include {nets[n]}\n" for n in dict.fromkeys(want))


def _rails(vdd: float) -> str:
    return f"VDDW vdd_w 0 {vdd}\nVSSW vss_w 0 0\n"


def _cells(cell: str, rename: dict[str, str] | None = None, with_r: bool = True) -> str:
    """F behind 0 V sources (ammeters VM_<port>), R (when with_r) wired directly; nets by
    sequence.wiring, mapped to bench nodes (`rename` replaces some, by net name)."""
    rename = rename or {}
    w = seq.wiring(get(cell))
    (fname, fnets), (rname, rnets) = w["F"], w["R"]

    def node(net: str, side: str) -> str:
        return rename.get((side, net), rename.get(net, _node(net)))

    out = [f"VM_{p} {node(fnets[p], 'F')} fp_{p.lower()} 0" for p in get(fname).ports]
    out.append(f"XFWD {' '.join('fp_' + p.lower() for p in get(fname).ports)} {fname}")
    if with_r:
        out.append(f"XREV {' '.join(node(rnets[p], 'R') for p in get(rname).ports)} {rname}")
    return "\n".join(out) + "\n"


def _crossing(t, v, level, rising, after=0.0):
    """First time v crosses `level` in the given direction after `after` (linear)."""
    ok = t >= after
    s = v - level
    if not rising:
        s = -s
    idx = np.nonzero(ok[1:] & (s[:-1] < 0) & (s[1:] >= 0))[0]
    if not len(idx):
        raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    k = idx[0]
    return t[k] + (t[k + 1] - t[k]) * (0 - s[k]) / (s[k + 1] - s[k])


def _integral(t, y, a, b):
    """Trapezoid integral of y over [a, b] (end points interpolated)."""
    grid = np.concatenate([[a], t[(t > a) & (t < b)], [b]])
    vals = np.interp(grid, t, y)
    return float(np.sum((vals[1:] + vals[:-1]) * np.diff(grid)) / 2)


def _edge(t, phi, y, vdd, y_rises: bool, after: float) -> tuple[float, float]:
    """(delay, transition) in ns of Y's edge after `after`: PHI's 3/4 crossing to Y's
    own midpoint, Y's 20-80 % of its own swing divided by 0.6."""
    tp = _crossing(t, phi, 0.75 * vdd, True, after)
    if y_rises:
        ty = _crossing(t, y, 0.75 * vdd, True, after)
        slew = _crossing(t, y, 0.9 * vdd, True, after) - _crossing(t, y, 0.6 * vdd, True, after)
    else:
        ty = _crossing(t, y, 0.25 * vdd, False, after)
        slew = _crossing(t, y, 0.1 * vdd, False, after) - _crossing(t, y, 0.4 * vdd, False, after)
    return (ty - tp) * 1e9, slew / 0.6 * 1e9


def arc_kinds(y_rises: bool) -> tuple[str, str]:
    return ("cell_rise", "rise_transition") if y_rises else ("cell_fall", "fall_transition")


# The cycle -------------------------------------------------------------------------

def _valid_points(values: list[float], n: float, T: float, per: float) -> list[tuple[float, float]]:
    """The (time, level) points of a PWL at vdd/2 that takes values[k] over item k while
    the inputs are valid."""
    iv0, iv1 = seq.INPUT_VALID
    pts: list[tuple[float, float]] = []
    for item, v in enumerate(values):
        a = item * per
        for t, lvl in ((a, n), (a + (iv0 - 1) * T, n), (a + iv0 * T, v), (a + iv1 * T, v),
                       (a + (iv1 + 1) * T, n)):
            if not pts or t > pts[-1][0] + 1e-15:
                pts.append((t, lvl))
    pts.append((len(values) * per + T, n))
    return pts


def _cycle_sources(cell: str, vdd: float, T: float, items: list) -> dict[str, tuple[str, list]]:
    """Every time-dependent source of the cycle bench at ramp T: {name: (node, (kind,
    values))}, kind "pwl" (time, level pairs flattened) or "pulse" (ngspice's 7 values)."""
    mod = get(cell)
    n = vdd / 2
    per = seq.TICKS * T
    (ph0, ph1), (ps0, ps1) = seq.SPLIT["PHI"], seq.SPLIT["PSI"]
    pl0, pl1 = seq.PASS_LOW

    def pwl(values):
        return ("pwl", [x for pt in _valid_points(values, n, T, per) for x in pt])

    def pulse(lo, hi, a, b):            # at `hi` from boundary a to b
        return ("pulse", [lo, hi, (a - 1) * T, T, T, (b - a) * T, per])

    out = {f"VIN_{p}": (_node(p), pwl([vdd * s[k] for s in items]))
           for k, p in enumerate(mod.inputs)}
    r_input = seq.wiring(mod)["R"][1][get(seq.wiring(mod)["R"][0]).inputs[0]]
    if r_input not in mod.inputs:        # R's own input: the complement of Y
        out[f"VIN_{r_input}"] = (_node(r_input),
                                 pwl([vdd * (1 - output(cell, s)) for s in items]))
    out.update({"VPHI": ("phi", pulse(n, vdd, ph0, ph1)), "VPHIB": ("phib", pulse(n, 0, ph0, ph1)),
                "VPSI": ("psi", pulse(n, vdd, ps0, ps1)), "VPSIB": ("psib", pulse(n, 0, ps0, ps1)),
                "VP": ("p", pulse(vdd, 0, pl0, pl1)), "VPB": ("pb", pulse(0, vdd, pl0, pl1))})
    return out


def cycle_items(cell: str) -> tuple[list[tuple[int, ...]], int]:
    """(the items of a cycle run, the index of the first one read): LEAD items of the
    period's end (the history a periodic run gives the period's first item), then one
    period of the cell's data (sequence.data), which is read."""
    period = seq.data(get(cell))
    return period[len(period) - LEAD:] + period, LEAD


def cycles(nets: dict[str, Path], corner: str, folder: Path, cell: str,
           points: list[tuple[float, float]]) -> dict:
    """cycle() at each (ramp ns, load fF) of `points`, in one ngspice session (the models
    loaded once): each point starts from a `reset` (the deck as written: no source, load
    or solution left by the point before), alters every time-dependent source and the
    load to its own, and runs from an operating point of its own. {point: cycle()'s
    dict}; the raw file of each point is folder/cycle_RAMP_LOAD.raw."""
    header, vdd = _supply(corner)
    mod = get(cell)
    items, first = cycle_items(cell)
    srcs = {f"VIN_{p}": _node(p) for p in mod.inputs}
    r0, l0 = points[0]
    first_srcs = _cycle_sources(cell, vdd, r0 * 1e-9, items)
    srcs.update({name: node for name, (node, _) in first_srcs.items()})
    srcs.update({"VDDW": "vdd_w", "VSSW": "vss_w"})

    def spice(kind, vals):
        if kind == "pwl":
            return "PWL(" + " ".join(f"{v:.12g}" for v in vals) + ")"
        return "PULSE(" + " ".join(f"{v:.12g}" for v in vals) + ")"

    deck = [header, _includes(nets, cell, True), _rails(vdd),
            *[f"{name} {node} 0 {spice(*wave)}" for name, (node, wave) in first_srcs.items()],
            _cells(cell), f"CLOAD y 0 {l0 * 1e-15:.12g}", ".control", "set noaskquit"]
    vecs = " ".join([f"v({x})" for x in dict.fromkeys(srcs.values())]
                    + [f"i({s.lower()})" for s in srcs]
                    + [f"i(vm_{p.lower()})" for p in mod.ports] + ["v(y)"])
    raws = {}
    for ramp_ns, load_ff in points:
        T = ramp_ns * 1e-9
        per = seq.TICKS * T
        raws[(ramp_ns, load_ff)] = folder / f"cycle_{ramp_ns:g}_{load_ff:g}.raw"
        deck.append("reset")
        for name, (_, (kind, vals)) in _cycle_sources(cell, vdd, T, items).items():
            deck.append(f"alter @{name}[{kind}] = [ " + " ".join(f"{v:.12g}" for v in vals) + " ]")
        deck += [f"alter CLOAD = {load_ff * 1e-15:.12g}",
                 f"tran {T / 200:.12g} {len(items) * per:.12g} 0 {T / 200:.12g}",
                 f"write {raws[(ramp_ns, load_ff)]} {vecs}", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    _run("\n".join(deck) + "\n", folder, "cycle", start_read=False)
    return {pt: _read_cycle(raws[pt], cell, vdd, pt[0] * 1e-9, items, first, srcs)
            for pt in points}


def cycle(nets: dict[str, Path], corner: str, folder: Path, cell: str, ramp_ns: float,
          load_ff: float) -> dict:
    """Per state the delay and transition, the energy per item, and F's pin charges, at
    (ramp, load), read on the period of the cell's data that follows LEAD lead items
    (cycle_items).

    Returns {"arcs": {state: {kind: ns}}, "power": pJ per item, "pin_cap": {(pin,
    "rise"|"fall"): pF}, "items": the period's states}. The pin capacitances mean what
    the library says only at load 0 (no load charge in PHI's).
    """
    return cycles(nets, corner, folder, cell, [(ramp_ns, load_ff)])[(ramp_ns, load_ff)]


def _read_cycle(path: Path, cell: str, vdd: float, T: float, items: list, first: int,
                srcs: dict[str, str]) -> dict:
    """cycle()'s dict from the raw file of one cycle run."""
    mod = get(cell)
    n = vdd / 2
    per = seq.TICKS * T
    ph0, ph1 = seq.SPLIT["PHI"]
    pl0, pl1 = seq.PASS_LOW
    iv0 = seq.INPUT_VALID[0]
    d = raw.read(path)
    t = d["time"]
    arcs: dict = {}
    for k in range(first, len(items)):
        state = items[k]
        rises = output(cell, state) == 1
        split = k * per + (ph0 - 1) * T                   # PHI starts its split here
        delay, slew = _edge(t, d["v(phi)"], d["v(y)"], vdd, rises, split)
        dk, sk = arc_kinds(rises)
        one = arcs.setdefault(state, {dk: -np.inf, sk: -np.inf})
        one[dk], one[sk] = max(one[dk], delay), max(one[sk], slew)
    p = -sum(d[f"v({node})"] * d[f"i({s.lower()})"] for s, node in srcs.items())
    power = _integral(t, p, first * per, len(items) * per) / (len(items) - first) * 1e12
    # (F's port, tick of its ramp within an item, voltage step of that ramp in an item)
    ramps = [(p, iv0 - 1, lambda s, k=k: vdd * s[k] - n) for k, p in enumerate(mod.inputs)]
    ramps += [(mod.port("rail_hi"), ph0 - 1, lambda s: n), (mod.port("rail_hi"), ph1, lambda s: -n),
              (mod.port("rail_lo"), ph0 - 1, lambda s: -n), (mod.port("rail_lo"), ph1, lambda s: n),
              (mod.port("pass"), pl0 - 1, lambda s: -vdd), (mod.port("pass"), pl1, lambda s: vdd),
              (mod.port("pass_b"), pl0 - 1, lambda s: vdd), (mod.port("pass_b"), pl1, lambda s: -vdd)]
    caps: dict = {}
    for pin, tick, step in ramps:
        for k in range(first, len(items)):
            dv = step(items[k])
            a = k * per + tick * T
            q = _integral(t, d[f"i(vm_{pin.lower()})"], a, a + T)
            key = (pin, "rise" if dv > 0 else "fall")
            caps[key] = max(caps.get(key, -np.inf), q / dv * 1e12)            # pF
    return {"arcs": arcs, "power": power, "pin_cap": caps, "items": items[first:]}


# From rest: the arcs and the setup ----------------------------------------------------

def _parked(cell: str, nets: dict[str, Path], header: str, vdd: float, load_ff: float,
            ramp_pin: str, in_ramp: float, phi_ramp: float, t0: float,
            returns: bool = False) -> list[str]:
    """F (`ramp_pin` a B-source ramp, the other inputs DC sources VH_<pin>, P on), R parked
    (rails at rest, its pass gate off, any input of its own at rest), PHI/PHI_B splitting
    at t0 over phi_ramp. `returns`: what a hold run moves besides: the ramped pin goes
    back by its step over in_ramp from v(in_back) on (1 s: never), and F's pass gate is
    on PWL sources (VPON, VPOFF: constant until a run alters them)."""
    mod = get(cell)
    n = vdd / 2
    end = t0 + phi_ramp
    back = " - min(max((time - v(in_back)) / v(in_ramp), 0), 1)" if returns else ""
    lines = [header, _includes(nets, cell, True), _rails(vdd),
             f"BIN {_node(ramp_pin)} 0 V = {n} + v(in_step) * "
             + (f"(min(max((time - v(in_at)) / v(in_ramp), 0), 1){back})" if returns
                else "min(max((time - v(in_at)) / v(in_ramp), 0), 1)"),
             "VINSTEP in_step 0 0", "VINAT in_at 0 -1", f"VINRAMP in_ramp 0 {in_ramp:.12g}"]
    if returns:
        lines.append("VINBACK in_back 0 1")
    lines += [f"VH_{p} {_node(p)} 0 {n}" for p in mod.inputs if p != ramp_pin]
    r_in = seq.wiring(mod)["R"][1][get(seq.wiring(mod)["R"][0]).inputs[0]]
    if r_in not in mod.inputs:
        lines.append(f"VRIN {_node(r_in)} 0 {n}")
    lines += [f"VPHI phi 0 PWL(0 {n} {t0:.12g} {n} {end:.12g} {vdd} 1 {vdd})",
              f"VPHIB phib 0 PWL(0 {n} {t0:.12g} {n} {end:.12g} 0 1 0)",
              *([f"VPON p 0 PWL(0 {vdd} 1 {vdd})", "VPOFF pb 0 PWL(0 0 1 0)"] if returns
                else [f"VPON p 0 {vdd}", "VPOFF pb 0 0"]),
              f"VRRAIL r_rail 0 {n}", "VRP r_p 0 0", f"VRPB r_pb 0 {vdd}",
              # R: both rails at rest, its pass gate (the wiring's P_B on its nfet, P on
              # its pfet) held off by sources of its own
              _cells(cell, {("R", "PSI"): "r_rail", ("R", "PSI_B"): "r_rail",
                            ("R", "P_B"): "r_p", ("R", "P"): "r_pb"}),
              f"CLOAD y 0 {load_ff * 1e-15:.12g}",
              ".control", "set noaskquit"]
    return lines


def _held(cell: str, state: tuple[int, ...], ramp_pin: str, vdd: float) -> list[str]:
    """alter lines holding every input at `state` (the ramped pin through its B source)."""
    mod = get(cell)
    out = []
    for p, b in zip(mod.inputs, state):
        if p == ramp_pin:
            out += ["alter VINAT = -1", f"alter VINSTEP = {vdd * b - vdd / 2}"]
        else:
            out.append(f"alter VH_{p} = {vdd * b}")
    return out


def hold_span(ta: float, tp: float) -> dict[str, float]:
    """The times of a hold run (s), from the cycle's ticks with T_PHI as the tick: the
    input arrives over [g, g + T_in] (g = min(T_in, T_PHI)), PHI splits over one tick
    from g + 2 T_in, F's pass gate swings off over the tick that the cycle's hand-off
    takes (P's first ramp, RAMPS["P"][0], counted from PHI's, RAMPS["PHI"][0]), and Y is
    read at its end. The hold h (trailing midpoint minus PHI's midpoint) spans "early"
    (the trailing ramp ending where PHI starts) to "late" (it starting at the read)."""
    g = min(ta, tp)
    phi0 = g + 2 * ta
    pass0 = phi0 + (seq.RAMPS["P"][0] - seq.RAMPS["PHI"][0]) * tp
    read = pass0 + tp
    mid = phi0 + tp / 2
    return {"g": g, "phi0": phi0, "pass0": pass0, "read": read, "phi_mid": mid,
            "early": phi0 - ta / 2 - mid, "late": read + ta / 2 - mid}


def _finite(x) -> bool:
    """A seed that is a number: an int or float (not a bool), finite."""
    return isinstance(x, (int, float, np.floating)) and not isinstance(x, bool) and math.isfinite(x)


def seed_bracket(seed, low: float, high: float, rel: float, floor: float = 0.0):
    """The bracket (lo, hi) in s of a seeded search: the seed (ns) -/+ the larger of rel
    times it and `floor` (s), clipped to [low, high]; or (None, why) where the seed is
    missing, not a finite number, or its bracket lies outside [low, high]."""
    if seed is None:
        return None, "no seed"
    if not _finite(seed):
        return None, f"the seed is not a finite number ({seed!r})"
    v = float(seed) * 1e-9
    w = max(rel * abs(v), floor)
    lo, hi = max(v - w, low), min(v + w, high)
    if not lo < hi:
        return None, f"the seed {seed!r} ns and its bracket lie outside {low * 1e9:g}..{high * 1e9:g} ns"
    return (lo, hi), ""


def seed_split(width: float, resolution: float) -> int:
    """Parts a seeded session splits its bracket into: the fewest sessions that bring
    `width` to `resolution` or less with SEED_SPLIT parts a session at most, then the
    fewest parts a session that do it in that many (1 where `width` is already narrow)."""
    ratio = width / resolution
    if ratio <= 1 + 1e-9:
        return 1
    k = math.ceil(math.log(ratio) / math.log(SEED_SPLIT) - 1e-12)
    return min(SEED_SPLIT, math.ceil(ratio ** (1 / k) * (1 - 1e-12)))


def _inside(lo: float, hi: float, parts: int) -> list[float]:
    """The points inside [lo, hi] that split it into `parts` equal brackets."""
    return list(np.linspace(lo, hi, parts + 1))[1:-1]


class SetupPoint:
    """One setup point's bench: F with R parked on Y at (T_in, T_PHI, load), `pin` the
    ramped input (a B source), the other inputs at sensitizing(cell, pin), F's pass gate
    on PWL sources (_parked with returns). The points of one (cell, corner, pin, load)
    share one deck but for the input's ramp (VINRAMP) and PHI's and PHI_B's PWL, which
    every run sets from its reset (_lines): run_session runs the runs of any of them in
    one ngspice session (the models loaded once), each from a `reset`, so no alter,
    source or solution of a run before it is left, and a run's result does not depend
    on what else its session holds or in which order."""

    def __init__(self, nets: dict[str, Path], corner: str, cell: str, pin: str,
                 in_ramp_ns: float, phi_ramp_ns: float, rises: bool,
                 load_ff: float = REF_LOAD_FF):
        self.header, self.vdd = _supply(corner)
        self.nets, self.corner, self.cell, self.pin, self.load_ff = nets, corner, cell, pin, load_ff
        self.deck_of = (corner, cell, pin, load_ff, tuple(sorted((k, str(v)) for k, v in nets.items())))
        mod = get(cell)
        ta, tp = in_ramp_ns * 1e-9, phi_ramp_ns * 1e-9
        self.ta, self.tp, self.rises = ta, tp, rises
        self.t0 = ta + min(ta, tp)             # PHI starts; the input early has ended by then
        self.tmid = self.t0 + tp / 2
        # maxstep: the slower ramp / 300 (the library's search takes / 200). ngspice's
        # truncation-error control still shortens the step through the faster ramp; a
        # step of the faster ramp / 200 held over the slower one's window costs 50 times
        # more at T_in 2 ns, T_PHI 200 ns, and moves this bench's setups there by 0.003 %
        # (rising) and 0.28 % (falling) at tt (inverter).
        self.step = max(ta, tp) / 300
        self.settle = 10e-9 + 0.05 * max(ta, tp)
        self.base = sensitizing(cell, pin)
        k_pin = mod.inputs.index(pin)
        self.final = self.base[:k_pin] + (1 if rises else 0,) + self.base[k_pin + 1:]
        self.y_rises = output(cell, self.final) == 1
        self.span = (ta + tp) / 2
        self.hs = hold_span(ta, tp)
        self.band = (1.0 - LEVELS["full_swing_min"]) * self.vdd     # Y's margin: >= 0 holds

    def margin(self, y: float) -> float:
        return y - (self.vdd - self.band) if self.y_rises else self.band - y

    def deck(self) -> list[str]:
        return _parked(self.cell, self.nets, self.header, self.vdd, self.load_ff, self.pin,
                       self.ta, self.tp, self.t0, returns=True)

    def _lines(self, sub: Path, tag: str, kind: str, what) -> list[str]:
        """The control lines of one run, from its reset and this point's ramps: a held arc
        (what: its state), a setup run (its s), a hold run (its h) or a leakage state
        (what: (state, pass gate on): operating points, _op)."""
        cell, pin, vdd, hs, ta, tp = self.cell, self.pin, self.vdd, self.hs, self.ta, self.tp
        n = vdd / 2
        out = [f"echo {RUN_MARK} {tag}", "reset", f"alter VINRAMP = {ta:.12g}",
               f"alter @VPHI[pwl] = [ 0 {n} {self.t0:.12g} {n} {self.t0 + tp:.12g} {vdd} 1 {vdd} ]",
               f"alter @VPHIB[pwl] = [ 0 {n} {self.t0:.12g} {n} {self.t0 + tp:.12g} 0 1 0 ]"]
        if kind == "leak":
            state, on = what
            out += _held(cell, state, pin, vdd)
            out += [f"alter @VPHI[pwl] = [ 0 {vdd} 1 {vdd} ]", "alter @VPHIB[pwl] = [ 0 0 1 0 ]",
                    f"alter @VPON[pwl] = [ 0 {vdd if on else 0} 1 {vdd if on else 0} ]",
                    f"alter @VPOFF[pwl] = [ 0 {0 if on else vdd} 1 {0 if on else vdd} ]",
                    f"alter VRP = {0 if on else vdd}", f"alter VRPB = {vdd if on else 0}",
                    *_op(tag, " + ".join(f"v(fp_{p.lower()})*i(vm_{p.lower()})"
                                         for p in get(cell).ports))]
            return out
        if kind == "hold":
            stop = hs["read"] + self.step
            end = stop + 1e-9
            out += _held(cell, self.final, pin, vdd)
            out += [f"alter VINAT = {hs['g']:.12g}",
                    f"alter VINBACK = {hs['phi_mid'] + what - ta / 2:.12g}",
                    f"alter @VPHI[pwl] = [ 0 {n} {hs['phi0']:.12g} {n} {hs['phi0'] + tp:.12g} {vdd} "
                    f"{end:.12g} {vdd} ]",
                    f"alter @VPHIB[pwl] = [ 0 {n} {hs['phi0']:.12g} {n} {hs['phi0'] + tp:.12g} 0 "
                    f"{end:.12g} 0 ]",
                    f"alter @VPON[pwl] = [ 0 {vdd} {hs['pass0']:.12g} {vdd} {hs['read']:.12g} 0 "
                    f"{end:.12g} 0 ]",
                    f"alter @VPOFF[pwl] = [ 0 0 {hs['pass0']:.12g} 0 {hs['read']:.12g} {vdd} "
                    f"{end:.12g} {vdd} ]",
                    f"tran {self.step:.12g} {stop:.12g} 0 {self.step:.12g}",
                    f"write {sub}/{tag}.raw v(y) v(p)", "destroy all"]
            return out
        if kind == "held":                    # the whole edge, for its slew
            out += _held(cell, what, pin, vdd)
            stop = self.t0 + tp + self.settle
        else:                                 # setup
            out += _held(cell, self.final, pin, vdd)
            out.append(f"alter VINAT = {self.tmid - what - ta / 2:.12g}")
            stop = max(self.tmid, self.tmid - what + ta / 2) + self.settle
        return out + [f"tran {self.step:.12g} {stop:.12g} 0 {self.step:.12g}",
                      f"write {sub}/{tag}.raw v(phi) v(y)", "destroy all"]

    def _read(self, sub: Path, tag: str, kind: str, what, res: ngspice.Result):
        """One run's result (run_session)."""
        vdd, hs = self.vdd, self.hs
        if kind == "leak":
            return _repeated(res, tag, 1e-21)
        d = raw.read(sub / f"{tag}.raw")
        if kind == "held":
            return _edge(d["time"], d["v(phi)"], d["v(y)"], vdd, output(self.cell, what) == 1, self.t0)
        if kind == "setup":
            tph = _crossing(d["time"], d["v(phi)"], 0.75 * vdd, True, self.t0)
            ty = _crossing(d["time"], d["v(y)"], (0.75 if self.y_rises else 0.25) * vdd,
                           self.y_rises, self.t0)
            return (ty - tph) * 1e9
        t = d["time"]
        assert t[-1] >= hs["read"] and abs(np.interp(hs["read"], t, d["v(p)"])) < 1e-6 * vdd, \
            f"{sub}/{tag}.raw: P not off at the read"
        return self.margin(float(np.interp(hs["read"], t, d["v(y)"])))

    def session(self, sub: Path, runs: list[tuple[str, str, object]]) -> dict:
        """run_session of this point's runs alone."""
        return run_session(sub, [(self, tag, kind, what) for tag, kind, what in runs])


def run_session(sub: Path, runs: list[tuple[SetupPoint, str, str, object]]) -> dict:
    """Runs (point, tag, kind, what) of SetupPoints that share a deck (cell, corner, pin,
    load, netlists) in one ngspice session in folder `sub`, each from a reset (kinds as
    SetupPoint._lines). {tag: result}: a held arc's (delay, transition) ns, a setup run's
    delay PHI -> Y ns, a hold run's margin of Y at the read (V), a leakage state's F power
    (W, an operating point that repeats: _repeated). Every run but the leakage's reads its
    start: the log of each is refused if ngspice found its operating point by its
    fallback (leakage runs: their _op reads past it)."""
    sub = Path(sub)
    assert runs and len({pt.deck_of for pt, *_ in runs}) == 1, \
        f"{sub}: runs of points of different decks ({sorted({pt.deck_of[:4] for pt, *_ in runs})})"
    tags = [tag for _, tag, _, _ in runs]
    assert len(set(tags)) == len(tags), f"{sub}: a tag twice"
    deck = runs[0][0].deck()
    for pt, tag, kind, what in runs:
        deck += pt._lines(sub, tag, kind, what)
    deck += ["quit", ".endc", ".end"]
    leak = any(kind == "leak" for _, _, kind, _ in runs)
    res = ngspice.run("\n".join(deck) + "\n", sub, "setup", op_fallback=leak)
    logs = res.log.split(f"\n{RUN_MARK} ")
    kinds = {tag: kind for _, tag, kind, _ in runs}
    assert [part.split(None, 1)[0] for part in logs[1:]] == tags, \
        f"{sub}/setup.log: the runs logged are not the runs asked"
    for part in logs[1:]:
        tag = part.split(None, 1)[0]
        if kinds[tag] != "leak":              # a start that is read: no fallback
            ngspice.check(part, f"{sub}/setup.cir run {tag}", op_fallback=False)
    return {tag: pt._read(sub, tag, kind, what, res) for pt, tag, kind, what in runs}


def _setup_bracket(sweep: dict, limit: float):
    """(late s, early s) around the latest arrival within the limit: scanning the
    arrivals from early (large s) to late, the first whose delay exceeds `limit` and the
    one before it; None where none exceeds it (or the earliest does)."""
    pts = sorted(sweep.items(), reverse=True)
    hit = next((j for j, (_, dly) in enumerate(pts) if dly > limit), None)
    return None if not hit else (pts[hit][0], pts[hit - 1][0])


def _hold_bracket(hsweep: dict):
    """(the latest failing h, the next h), or None where no return fails."""
    pts = sorted(hsweep.items())
    fail = [j for j, (_, m) in enumerate(pts) if m < 0]
    return None if not fail else (pts[fail[-1]][0], pts[fail[-1] + 1][0])


class _Search:
    """The setup and hold searches of one SetupPoint, session by session (arc_and_setup's
    contract): first() and then next() give the runs of its next session (tags prefixed
    by `tag`), take() reads their results, result() gives arc_and_setup's dict."""

    def __init__(self, pt: SetupPoint, held: tuple = (), seed: dict | None = None, tag: str = ""):
        self.pt, self.tag = pt, tag
        ta, span, hs = pt.ta, pt.span, pt.hs
        self.resolution = ta / SETUP_RESOLUTION
        self.what = (f"{pt.cell} setup {pt.corner} {pt.pin} T_in {ta * 1e9:g} T_PHI {pt.tp * 1e9:g} "
                     f"{'rises' if pt.rises else 'falls'}")
        seed = seed if isinstance(seed, dict) else {}
        self.grid = list(np.linspace(-span, span, SETUP_POINTS))
        self.hgrid = list(np.linspace(hs["early"], hs["late"], SETUP_POINTS))
        self.ref_s, self.late_h = self.grid[-1], self.hgrid[-1]   # the input early; the latest return
        sb, swhy = seed_bracket(seed.get("setup"), -span, span, SEED_REL)
        hb, hwhy = seed_bracket(seed.get("hold"), hs["early"], hs["late"], SEED_REL,
                                SEED_HOLD_ABS_NS * 1e-9)
        self.seeded = {"setup": sb, "hold": hb}
        self.search = {"setup": "seeded" if sb else f"full: {swhy}",
                       "hold": "seeded" if hb else f"full: {hwhy}"}
        self.held = [tuple(s) for s in held]
        self.sweep: dict[float, float] = {}
        self.hsweep: dict[float, float] = {}
        self.zooms = {"setup": 0, "hold": 0}
        self.sessions = 0
        self.asked: list[tuple[str, str, object]] = []
        self.arcs: dict = {}

    def _ask(self, setups: list[float], holds: list[float], extra: list = ()) -> list:
        self.asked = (list(extra) + [(f"{self.tag}s{j}", "setup", s) for j, s in enumerate(setups)]
                      + [(f"{self.tag}r{j}", "hold", h) for j, h in enumerate(holds)])
        if self.asked:
            self.sessions += 1
        return [(self.pt, *r) for r in self.asked]

    def first(self) -> list:
        def points(b) -> list[float]:
            return [b[0], *_inside(b[0], b[1], seed_split(b[1] - b[0], self.resolution)), b[1]]

        sb, hb = self.seeded["setup"], self.seeded["hold"]
        setups = list(dict.fromkeys([self.ref_s] + (points(sb) if sb else self.grid)))
        holds = list(dict.fromkeys((points(hb) if hb else self.hgrid) + [self.late_h]))
        return self._ask(setups, holds, [(f"{self.tag}h{j}", "held", s) for j, s in enumerate(self.held)])

    def take(self, res: dict) -> None:
        first = not self.sweep
        for tag, kind, what in self.asked:
            if kind == "setup":
                self.sweep[what] = res[tag]
            elif kind == "hold":
                self.hsweep[what] = res[tag]
            elif kind == "held":
                dk, sk = arc_kinds(output(self.pt.cell, what) == 1)
                self.arcs[what] = dict(zip((dk, sk), res[tag]))
        self.asked = []
        if first:
            self._first_taken()

    def _first_taken(self) -> None:
        """The reference and the limit; the latest return holds; a seeded bracket that
        misses its crossing: the full search from its first grid."""
        self.ref = self.sweep[self.ref_s]
        self.limit = SETUP_PUSHOUT * self.ref
        late = self.hsweep[self.late_h]
        assert late >= 0, f"{self.what}: Y misses its level ({late:.4g} V) with the input held past the read"
        sb, hb = self.seeded["setup"], self.seeded["hold"]
        if sb:
            b = _setup_bracket(self.sweep, self.limit)
            if not (b and sb[0] <= b[0] and b[1] <= sb[1]):
                self.search["setup"] = (f"full: the crossing lies outside the seed's bracket "
                                        f"{sb[0] * 1e9:.6g}..{sb[1] * 1e9:.6g} ns")
                self.seeded["setup"] = None
                self.sweep = {self.ref_s: self.ref}
        if hb:
            b = _hold_bracket(self.hsweep)
            if not ((b is None and hb[0] == self.pt.hs["early"]) or (b and b[1] <= hb[1])):
                self.search["hold"] = (f"full: the crossing lies outside the seed's bracket "
                                       f"{hb[0] * 1e9:.6g}..{hb[1] * 1e9:.6g} ns")
                self.seeded["hold"] = None
                self.hsweep = {self.late_h: late}

    def _narrow(self, b) -> bool:
        return b is None or b[1] - b[0] <= self.resolution * (1 + 1e-9)

    def _todo(self, name: str, sweep: dict, grid: list, bracket) -> list[float]:
        """The points a search needs next: its grid where it is not run, else the inside of
        its bracket (seeded: seed_split; full: SETUP_POINTS a stage), else none."""
        missing = [x for x in grid if x not in sweep]
        if not self.seeded[name] and missing:
            return missing
        b = bracket()
        if self._narrow(b):
            return []
        self.zooms[name] += 1
        if self.zooms[name] > SETUP_MAX_STAGES:
            raise AssertionError(f"{self.what}: the {name} bracket {b} after {SETUP_MAX_STAGES} stages")
        parts = seed_split(b[1] - b[0], self.resolution) if self.seeded[name] else SETUP_POINTS - 1
        return _inside(b[0], b[1], parts)

    def setup_bracket(self):
        b = _setup_bracket(self.sweep, self.limit)
        if b is None:
            raise AssertionError(f"{self.what}: the sweep does not cross {self.limit:.4g} ns: "
                                 f"{sorted(self.sweep.items(), reverse=True)}")
        return b

    def next(self) -> list:
        return self._ask(self._todo("setup", self.sweep, self.grid, self.setup_bracket),
                         self._todo("hold", self.hsweep, self.hgrid, lambda: _hold_bracket(self.hsweep)))

    def result(self) -> dict:
        pt = self.pt
        s_late, s_early = self.setup_bracket()
        d_late, d_early = self.sweep[s_late], self.sweep[s_early]
        setup = s_late + (s_early - s_late) * (d_late - self.limit) / (d_late - d_early)
        hbk = _hold_bracket(self.hsweep)
        if hbk is None:
            hold = pt.hs["early"]
        else:
            m0, m1 = self.hsweep[hbk[0]], self.hsweep[hbk[1]]
            hold = hbk[0] + (hbk[1] - hbk[0]) * (0 - m0) / (m1 - m0)
        kind = "rise_constraint" if pt.rises else "fall_constraint"
        hkind = "fall_constraint" if pt.rises else "rise_constraint"      # the input's return
        return {kind: setup * 1e9, "others": pt.base, "held": self.arcs, "reference": self.ref,
                "limit": self.limit, "sweep": sorted((s * 1e9, d) for s, d in self.sweep.items()),
                "stages": self.sessions, "hold": {hkind: hold * 1e9}, "hold_floor": hbk is None,
                "hold_sweep": sorted((h * 1e9, m) for h, m in self.hsweep.items()),
                "search": dict(self.search),
                "brackets": {"setup": (s_late * 1e9, s_early * 1e9),
                             "hold": None if hbk is None else (hbk[0] * 1e9, hbk[1] * 1e9)}}


def setups(nets: dict[str, Path], corner: str, folder: Path, cell: str, pin: str,
           points: list[dict], load_ff: float = REF_LOAD_FF, leak: bool = False) -> dict:
    """arc_and_setup at every point of `points` (each {"in_ramp_ns", "phi_ramp_ns",
    "rises"} and optionally "held", "seed"), the searches run side by side: session K
    (folder/stage_K, run_session) holds the runs every search still needs at its K-th
    step, so an input's points take as many sessions as its slowest search. Each run
    from a reset: every figure is what arc_and_setup of its point alone gives. `leak`:
    leakage()'s states ride in the first session.

    Returns {"points": {(in_ramp_ns, phi_ramp_ns, rises): arc_and_setup's dict},
    "leakage": leakage()'s dict or None, "sessions": the sessions run}."""
    searches = []
    for j, p in enumerate(points):
        pt = SetupPoint(nets, corner, cell, pin, p["in_ramp_ns"], p["phi_ramp_ns"], p["rises"], load_ff)
        searches.append(((p["in_ramp_ns"], p["phi_ramp_ns"], p["rises"]),
                         _Search(pt, p.get("held", ()), p.get("seed"), f"p{j}")))
    assert searches and len({k for k, _ in searches}) == len(searches), f"{cell} {pin}: points {points}"
    pt0 = searches[0][1].pt
    leak_runs = [(pt0, f"lk_{''.join(map(str, s))}_{int(on)}", "leak", (s, on))
                 for s in states(cell) for on in (True, False)] if leak else []
    runs = leak_runs + [r for _, s in searches for r in s.first()]
    sessions, leakage_nw = 0, None
    while runs:
        res = run_session(Path(folder) / f"stage_{sessions}", runs)
        if sessions == 0 and leak:
            leakage_nw = {what: res[tag] * 1e9 for _, tag, _, what in leak_runs}   # W -> nW
        sessions += 1
        for _, s in searches:
            if s.asked:
                s.take(res)
        runs = [r for _, s in searches for r in s.next()]
    return {"points": {k: s.result() for k, s in searches}, "leakage": leakage_nw,
            "sessions": sessions}


def arc_and_setup(nets: dict[str, Path], corner: str, folder: Path, cell: str, pin: str,
                  in_ramp_ns: float, phi_ramp_ns: float, rises: bool,
                  load_ff: float = REF_LOAD_FF, held: tuple = (), seed: dict | None = None) -> dict:
    """The setup of input `pin` (rising to vdd or falling to 0) against PHI at (T_in,
    T_PHI), the other inputs at sensitizing(cell, pin); the hold of the same input state
    (the input back from vdd: its fall_constraint; back from 0: its rise_constraint); and
    the arcs from rest at (T_PHI, load) of the states in `held`.

    Setup s is PHI's midpoint minus the input's midpoint (ns): the latest arrival whose
    PHI -> Y delay is within 1.1 times the delay with the input early (its ramp ending
    where PHI's starts, s = (T_in + T_PHI)/2: the library's definition; "the
    reference"), linear between the two points of the last bracket, which is at most
    T_in / SETUP_RESOLUTION wide: the delay turns over on the scale of the input's own
    ramp, not of the span (tt, inverter, T_in 2 ns, T_PHI 200 ns, A rising: 2.5 times
    the reference at s = 0.79 ns, 1.04 at 1.18 ns, 1.0005 at 1.58 ns), so a bracket of
    the span's 1/256 (0.79 ns) interpolated linearly lands 0.42 ns (37 %) late; T_in / 32
    there is within 0.3 % of T_in / 256. The runs stop 10 ns + 5 % of the longer ramp
    after the input's end or PHI's midpoint, the later.

    Hold h is the midpoint of the input's return (a ramp of T_in back to vdd/2) minus
    PHI's midpoint (ns), on the hold_span timeline: F's pass gate (P, P_B) swings off
    in the cycle's hand-off tick, R stays parked, and Y, read where the swing ends, must
    hold its level within (1 - full_swing_min) vdd of its rail (spec [levels]). Every
    return after the latest failing one must hold; the latest return ("late") must hold;
    the hold is linear in Y's margin between the two points of the last bracket of the
    latest failure, at most T_in / SETUP_RESOLUTION wide. Where no return fails, not even
    the earliest ("early": Y keeps its level with the input back at vdd/2 before PHI
    splits), the hold is the early end (the library's floor).

    The search of each (setup, hold) is seeded or full:
    - seeded (`seed` {"setup": ns, "hold": ns}, e.g. the library's values): its first
      session holds the seed's bracket, the seed -/+ SEED_REL of it (a hold's -/+ at
      least SEED_HOLD_ABS_NS), clipped to the span (a hold at the floor: its bracket
      starts at the early end), split by seed_split. Where the crossing lies inside (the
      setup: the bracket's early end within the limit and its late end past it; the
      hold: its late end holding and its early end failing, or holding at the floor),
      further sessions split the bracket of the crossing (seed_split) until it is at
      most T_in / SETUP_RESOLUTION, as the full search's last stage. Where it lies
      outside (a seed off by more than its bracket: a damaged or stale library), or the
      seed is missing or not a finite number, the search is the full one: its seeded
      points are dropped and the full search runs from its first grid, so the figure
      never depends on the seed being right, and equals the unseeded search's.
    - full: the first grid spans every arrival (SETUP_POINTS points from the input
      early to it starting where PHI ends, s = -(T_in + T_PHI)/2, which must be past the
      limit) or every return (early to late); each further stage puts SETUP_POINTS
      points on the bracket of the crossing, until the bracket is at most T_in /
      SETUP_RESOLUTION (at most SETUP_MAX_STAGES stages).
    The first session holds the held arcs, the reference, the latest return and either
    search's first points; each further session the points each search still needs.
    Session K runs in folder/stage_K (run_session: each run from a reset, so the figures
    do not depend on which runs share a session: setups() runs the points of one input
    side by side in shared sessions and gives the same figures).

    Returns {kind: setup ns (rise_constraint or fall_constraint), "others": the
    sensitizing state, "held": {state: {kind: ns}}, "reference", "limit", "sweep":
    [(s ns, delay ns)] of every setup run, "stages": the sessions run, "hold": {kind:
    hold ns}, "hold_sweep": [(h ns, Y's margin V)] of every hold run, "hold_floor": no
    return failed, "search": {"setup", "hold": "seeded" or "full: why"}, "brackets":
    {"setup", "hold": (lo ns, hi ns) of the last bracket, None at the floor}}.
    """
    pt = SetupPoint(nets, corner, cell, pin, in_ramp_ns, phi_ramp_ns, rises, load_ff)
    search = _Search(pt, held, seed)
    runs = search.first()
    while runs:
        search.take(run_session(Path(folder) / f"stage_{search.sessions - 1}", runs))
        runs = search.next()
    return search.result()


def leakage(nets: dict[str, Path], corner: str, folder: Path, cell: str) -> dict:
    """F's static power (nW) with the rails split, per (state, pass gate on): operating
    points of F and R (a SetupPoint's deck: the ramps do not enter an operating point)
    with every source DC, R parked, every input state with F's pass gate on and off;
    F's power is the sum of v*i over F's own ports (0 V sources in series). The same
    runs ride in a setups() session (its leak)."""
    pt = SetupPoint(nets, corner, cell, get(cell).inputs[0], 2.0, 2.0, True)
    runs = [(f"lk_{''.join(map(str, s))}_{int(on)}", "leak", (s, on))
            for s in states(cell) for on in (True, False)]
    res = pt.session(Path(folder), runs)
    return {what: res[tag] * 1e9 for tag, _, what in runs}           # W -> nW


# Function ----------------------------------------------------------------------------

RAILS_STATES = ("split", "rest")          # PHI = vdd, PHI_B = 0; or both at vdd/2
GATE_STATES = ("on", "off")               # P = vdd, P_B = 0; or P = 0, P_B = vdd


def truth_states(cell: str) -> list[tuple[tuple[int, ...], str, str]]:
    """(input state, rails, pass gate) of every truth-table state."""
    return [(s, rails, gate) for rails in RAILS_STATES for gate in GATE_STATES
            for s in states(cell)]


def truth_table(nets: dict[str, Path], corner: str, folder: Path, cell: str) -> dict:
    """Y of F alone in every truth_states state: '0', '1', 'x' (neutral), 'z' (released:
    Y follows the probe) or '?' (none of these); with the volts read."""
    header, vdd = _supply(corner)
    mod = get(cell)
    n = vdd / 2
    deck = [header, _includes(nets, cell, False), _rails(vdd)]
    deck += [f"VS_{p} {_node(p)} 0 0" for p in mod.inputs]
    deck += ["VSP p 0 0", "VSPB pb 0 0", "VSPHI phi 0 0", "VSPHIB phib 0 0",
             f"RPROBE y probe {PROBE_R:g}", "VPROBE probe 0 0",
             _cells(cell, with_r=False), ".control", "set noaskquit"]
    names = {}
    for state, rails, gate in truth_states(cell):
        phi, phib = (vdd, 0.0) if rails == "split" else (n, n)
        p, pb = (vdd, 0.0) if gate == "on" else (0.0, vdd)
        for k, frac in enumerate(PROBE_LEVELS):
            name = f"y_{''.join(map(str, state))}_{rails}_{gate}_{k}"
            deck += [f"alter VS_{pin} = {vdd * b}" for pin, b in zip(mod.inputs, state)]
            deck += [f"alter VSPHI = {phi}", f"alter VSPHIB = {phib}",
                     f"alter VSP = {p}", f"alter VSPB = {pb}", f"alter VPROBE = {frac * vdd}",
                     *_op(name, "v(y)")]
            names[(state, rails, gate, k)] = name
    deck += ["quit", ".endc", ".end"]
    res = _run("\n".join(deck) + "\n", folder, "truth", start_read=False)
    out = {}
    for state, rails, gate in truth_states(cell):
        y = [_repeated(res, names[(state, rails, gate, k)], 1e-9)             # V
             for k in range(len(PROBE_LEVELS))]
        follow = (y[1] - y[0]) / ((PROBE_LEVELS[1] - PROBE_LEVELS[0]) * vdd)
        band = LEVELS["neutral_band"] * vdd
        if follow > FOLLOW_RELEASED:
            sym = "z"                                   # follows the probe: released
        elif abs(follow) > FOLLOW_DRIVEN:
            sym = "?"                                   # neither driven nor released
        elif all(v <= LEVELS["low_max"] * vdd for v in y):
            sym = "0"
        elif all(v >= LEVELS["high_min"] * vdd for v in y):
            sym = "1"
        elif all(abs(v - n) <= band for v in y):
            sym = "x"
        else:
            sym = "?"
        out[(state, rails, gate)] = (sym, y)
    return out
