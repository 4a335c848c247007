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
folder of its own (one folder a run), so the callers run them in parallel.

Every run starts from an operating point of its own (Y's nodeset at the neutral level);
a run that reads its start is refused if ngspice found that point by its fallback
(_supply says why). `nets` is {cell name: netlist file} holding the cell F and its
reverse gate R (sequence.wiring names R's cell: an scrl_inv_1 fed the complement of Y,
for an inverter its own input, else a source AR of its own). A state is a tuple of
input bits in the order of the cell's inputs.

  cycle(): F and R through the SCRL cycle for three periods of the cell's data
      (sequence.data), at one (ramp, load); the last period is read. Per state (the
      largest over its items there): delay PHI 3/4 -> Y 3/4 (Y rises where the
      function is 1) or 1/4 (falls where 0), slew 60-90 % / 40-10 % of vdd divided
      by 0.6; energy per item over the period from every source; charges into F's
      pins during their own ramps (the pin capacitances, at load 0).
  arc_and_setup(): F with its reverse gate R parked (rails at rest, pass gate off)
      on Y with the reference load, from rest, one input's setup with the other inputs
      at the first state (counting order) where Y depends on it. The setup: the
      input's ramp (T_in, a B source) swept over arrivals on a grid that scales with
      the ramps, zoomed in stages until the bracket is T_in / 32; the latest arrival
      whose delay is within 1.1 times the delay with the input early, linear between
      the last grid points. The arcs from rest: the inputs held (DC) at a state, PHI/
      PHI_B split once with a linear ramp T_PHI, delay and slew as above (from rest,
      without the history of the cycle, which moves the delay at 2 ns).
  leakage(): operating points of F and R with every source DC, rails split, every
      input state with the pass gate on and off; F's power is the sum of v*i over F's
      own ports (0 V sources in series).
  truth_table(): F alone, Y on a weak probe (1 GOhm to 0.3 vdd, then 0.7 vdd),
      operating points: every input state with the rails split or at rest and the
      pass gate on or off. Y is driven if it does not follow the probe (then 0, 1 or
      x, the neutral level, by the spec's [levels]), released (z) if it does.
"""
from __future__ import annotations

import itertools
from pathlib import Path

import numpy as np

from lasplit.cells import get
from lasplit.sim import ngspice, raw
from lasplit.sim import sequence as seq
from lasplit.spec import corner as corner_table
from lasplit.spec import spec

REF_LOAD_FF = float(spec()["waveform"]["reference_load_ff"])
LEVELS = spec()["levels"]
PERIODS = 3               # cycle: periods of the data run, the last one read
SETUP_POINTS = 9          # grid points a stage (the first stage spans every arrival)
SETUP_RESOLUTION = 32     # zoom until the last bracket is at most T_in / 32
SETUP_MAX_STAGES = 8      # a bound (a count): 8 ** 8 covers any span of the index
SETUP_PUSHOUT = 1.1       # the delay limit: 1.1 times the delay with the input early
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
    found by a fallback. A cycle run reads its last period only, and its start is not
    read; an operating point that is the figure is read by _op and checked by _repeated."""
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

def _valid_pwl(values: list[float], n: float, T: float, per: float) -> str:
    """A PWL at vdd/2 that takes values[k] over item k while the inputs are valid."""
    iv0, iv1 = seq.INPUT_VALID
    pts: list[tuple[float, float]] = []
    for item, v in enumerate(values):
        a = item * per
        for t, lvl in ((a, n), (a + (iv0 - 1) * T, n), (a + iv0 * T, v), (a + iv1 * T, v),
                       (a + (iv1 + 1) * T, n)):
            if not pts or t > pts[-1][0] + 1e-15:
                pts.append((t, lvl))
    pts.append((len(values) * per + T, n))
    return "PWL(" + " ".join(f"{t:.12g} {v}" for t, v in pts) + ")"


def cycle(nets: dict[str, Path], corner: str, folder: Path, cell: str, ramp_ns: float,
          load_ff: float) -> dict:
    """Per state the delay and transition, the energy per item, and F's pin charges, at
    (ramp, load), read on the last of PERIODS periods of the cell's data.

    Returns {"arcs": {state: {kind: ns}}, "power": pJ per item, "pin_cap": {(pin,
    "rise"|"fall"): pF}, "items": the last period's states}. The pin capacitances mean
    what the library says only at load 0 (no load charge in PHI's).
    """
    header, vdd = _supply(corner)
    mod = get(cell)
    T = ramp_ns * 1e-9
    n = vdd / 2
    per = seq.TICKS * T
    (ph0, ph1), (ps0, ps1) = seq.SPLIT["PHI"], seq.SPLIT["PSI"]
    pl0, pl1 = seq.PASS_LOW
    iv0 = seq.INPUT_VALID[0]
    period = seq.data(mod)
    items = period * PERIODS
    first = (PERIODS - 1) * len(period)

    def pulse(lo, hi, a, b):            # at `hi` from boundary a to b
        return f"PULSE({lo} {hi} {(a - 1) * T:.12g} {T} {T} {(b - a) * T:.12g} {per:.12g})"

    r_input = seq.wiring(mod)["R"][1][get(seq.wiring(mod)["R"][0]).inputs[0]]
    srcs = {f"VIN_{p}": _node(p) for p in mod.inputs}
    data_src = [f"VIN_{p} {_node(p)} 0 {_valid_pwl([vdd * s[k] for s in items], n, T, per)}"
                for k, p in enumerate(mod.inputs)]
    if r_input not in mod.inputs:        # R's own input: the complement of Y
        srcs[f"VIN_{r_input}"] = _node(r_input)
        data_src.append(f"VIN_{r_input} {_node(r_input)} 0 "
                        f"{_valid_pwl([vdd * (1 - output(cell, s)) for s in items], n, T, per)}")
    srcs.update({"VPHI": "phi", "VPHIB": "phib", "VPSI": "psi", "VPSIB": "psib",
                 "VP": "p", "VPB": "pb", "VDDW": "vdd_w", "VSSW": "vss_w"})
    deck = [header, _includes(nets, cell, True), _rails(vdd), *data_src,
            f"VPHI phi 0 {pulse(n, vdd, ph0, ph1)}", f"VPHIB phib 0 {pulse(n, 0, ph0, ph1)}",
            f"VPSI psi 0 {pulse(n, vdd, ps0, ps1)}", f"VPSIB psib 0 {pulse(n, 0, ps0, ps1)}",
            f"VP p 0 {pulse(vdd, 0, pl0, pl1)}", f"VPB pb 0 {pulse(0, vdd, pl0, pl1)}",
            _cells(cell),
            f"CLOAD y 0 {load_ff * 1e-15:.12g}",
            ".control", "set noaskquit"]
    vecs = " ".join([f"v({x})" for x in dict.fromkeys(srcs.values())]
                    + [f"i({s.lower()})" for s in srcs]
                    + [f"i(vm_{p.lower()})" for p in mod.ports] + ["v(y)"])
    deck += [f"tran {T / 200:.12g} {len(items) * per:.12g} 0 {T / 200:.12g}",
             f"write {folder}/cycle.raw {vecs}", "destroy all",
             "quit", ".endc", ".end"]
    _run("\n".join(deck) + "\n", folder, "cycle", start_read=False)
    d = raw.read(folder / "cycle.raw")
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


def arc_and_setup(nets: dict[str, Path], corner: str, folder: Path, cell: str, pin: str,
                  in_ramp_ns: float, phi_ramp_ns: float, rises: bool,
                  load_ff: float = REF_LOAD_FF, held: tuple = ()) -> dict:
    """The setup of input `pin` (rising to vdd or falling to 0) against PHI at (T_in,
    T_PHI), the other inputs at sensitizing(cell, pin); the hold of the same input state
    (the input back from vdd: its fall_constraint; back from 0: its rise_constraint); and
    the arcs from rest at (T_PHI, load) of the states in `held`.

    Setup s is PHI's midpoint minus the input's midpoint (ns): the latest arrival whose
    PHI -> Y delay is within 1.1 times the delay with the input early (its ramp ending
    where PHI's starts, s = (T_in + T_PHI)/2: the library's definition). The first grid
    spans every arrival from early to the input starting where PHI ends (s = -(T_in +
    T_PHI)/2, must be past the limit); each further stage puts SETUP_POINTS points on
    the bracket of the latest crossing, until the bracket is at most T_in /
    SETUP_RESOLUTION: the delay turns over on the scale of the input's own ramp, not of
    the span (tt, inverter, T_in 2 ns, T_PHI 200 ns, A rising: 2.5 times the reference
    at s = 0.79 ns, 1.04 at 1.18 ns, 1.0005 at 1.58 ns), so a bracket of the span's
    1/256 (0.79 ns) interpolated linearly lands 0.42 ns (37 %) late; T_in / 32 there is
    within 0.3 % of T_in / 256. The grid runs stop 10 ns + 5 % of the longer ramp after
    the input's end or PHI's midpoint, the later.

    Hold h is the midpoint of the input's return (a ramp of T_in back to vdd/2) minus
    PHI's midpoint (ns), on the hold_span timeline: F's pass gate (P, P_B) swings off
    in the cycle's hand-off tick, R stays parked, and Y, read where the swing ends, must
    hold its level within (1 - full_swing_min) vdd of its rail (spec [levels]). Every
    return after the latest failing one must hold: the grid spans early to late (late
    must hold); each stage zooms on the bracket of the latest failure as for the setup,
    down to T_in / SETUP_RESOLUTION, linear in Y's margin between its ends. Where no
    return fails, not even the earliest (Y keeps its level with the input back at vdd/2
    before PHI splits), the hold is the early end (the library's floor).

    Each stage is one ngspice session in its own folder (folder/stage_K) holding the
    held arcs (stage 0), then the setup runs, then the hold runs (which move PHI's and
    F's pass gate's sources to their own timeline) that the stage needs.

    Returns {kind: setup ns (rise_constraint or fall_constraint), "others": the
    sensitizing state, "held": {state: {kind: ns}}, "reference", "limit", "sweep",
    "stages", "hold": {kind: hold ns}, "hold_sweep": [(h ns, Y's margin V)],
    "hold_floor": no return failed}.
    """
    header, vdd = _supply(corner)
    mod = get(cell)
    n = vdd / 2
    ta, tp = in_ramp_ns * 1e-9, phi_ramp_ns * 1e-9
    t0 = ta + min(ta, tp)                     # PHI starts; the input early has ended by then
    tmid = t0 + tp / 2
    # maxstep: the slower ramp / 300 (the library's search takes / 200). ngspice's
    # truncation-error control still shortens the step through the faster ramp; a step
    # of the faster ramp / 200 held over the slower one's window costs 50 times more
    # at T_in 2 ns, T_PHI 200 ns, and moves this bench's setups there by 0.003 % (rising)
    # and 0.28 % (falling) at tt (inverter).
    step = max(ta, tp) / 300
    settle = 10e-9 + 0.05 * max(ta, tp)
    base = sensitizing(cell, pin)
    k_pin = mod.inputs.index(pin)
    final = base[:k_pin] + (1 if rises else 0,) + base[k_pin + 1:]
    y_rises = output(cell, final) == 1
    span = (ta + tp) / 2
    hs = hold_span(ta, tp)
    band = (1.0 - LEVELS["full_swing_min"]) * vdd          # Y's margin: >= 0 holds

    def margin(y: float) -> float:
        return y - (vdd - band) if y_rises else band - y

    def hold_lines(h: float, sub: Path, tag: str) -> list[str]:
        stop = hs["read"] + step
        end = stop + 1e-9
        lines = _held(cell, final, pin, vdd)
        lines += [f"alter VINAT = {hs['g']:.12g}",
                  f"alter VINBACK = {hs['phi_mid'] + h - ta / 2:.12g}",
                  f"alter @VPHI[pwl] = [ 0 {n} {hs['phi0']:.12g} {n} {hs['phi0'] + tp:.12g} {vdd} "
                  f"{end:.12g} {vdd} ]",
                  f"alter @VPHIB[pwl] = [ 0 {n} {hs['phi0']:.12g} {n} {hs['phi0'] + tp:.12g} 0 "
                  f"{end:.12g} 0 ]",
                  f"alter @VPON[pwl] = [ 0 {vdd} {hs['pass0']:.12g} {vdd} {hs['read']:.12g} 0 "
                  f"{end:.12g} 0 ]",
                  f"alter @VPOFF[pwl] = [ 0 0 {hs['pass0']:.12g} 0 {hs['read']:.12g} {vdd} "
                  f"{end:.12g} {vdd} ]",
                  f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
                  f"write {sub}/{tag}.raw v(y) v(p)", "destroy all"]
        return lines

    def session(k: int, runs: list[tuple[str, str, object]]) -> dict:
        """Transients in one session, (tag, kind, what): a held arc (what its state), a
        setup run (its s) or a hold run (its h); hold runs last."""
        sub = Path(folder) / f"stage_{k}"
        deck = _parked(cell, nets, header, vdd, load_ff, pin, ta, tp, t0, returns=True)
        for tag, kind, what in sorted(runs, key=lambda r: r[1] == "hold"):
            if kind == "held":                # the whole edge, for its slew
                deck += _held(cell, what, pin, vdd)
                stop = t0 + tp + settle
            elif kind == "setup":
                deck += _held(cell, final, pin, vdd)
                deck.append(f"alter VINAT = {tmid - what - ta / 2:.12g}")
                stop = max(tmid, tmid - what + ta / 2) + settle
            else:
                deck += hold_lines(what, sub, tag)
                continue
            deck += [f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
                     f"write {sub}/{tag}.raw v(phi) v(y)", "destroy all"]
        deck += ["quit", ".endc", ".end"]
        _run("\n".join(deck) + "\n", sub, "setup")
        out = {}
        for tag, kind, what in runs:
            d = raw.read(sub / f"{tag}.raw")
            if kind == "held":
                out[tag] = _edge(d["time"], d["v(phi)"], d["v(y)"], vdd, output(cell, what) == 1, t0)
            elif kind == "setup":
                tph = _crossing(d["time"], d["v(phi)"], 0.75 * vdd, True, t0)
                ty = _crossing(d["time"], d["v(y)"], (0.75 if y_rises else 0.25) * vdd,
                               y_rises, t0)
                out[tag] = (ty - tph) * 1e9
            else:
                t = d["time"]
                assert t[-1] >= hs["read"] and abs(np.interp(hs["read"], t, d["v(p)"])) < 1e-6 * vdd, \
                    f"{sub}/{tag}.raw: P not off at the read"
                out[tag] = margin(float(np.interp(hs["read"], t, d["v(y)"])))
        return out

    what = (f"{cell} setup {corner} {pin} T_in {in_ramp_ns:g} T_PHI {phi_ramp_ns:g} "
            f"{'rises' if rises else 'falls'}")
    grid = list(np.linspace(-span, span, SETUP_POINTS))
    hgrid = list(np.linspace(hs["early"], hs["late"], SETUP_POINTS))
    held = [tuple(s) for s in held]
    res = session(0, [(f"h{j}", "held", s) for j, s in enumerate(held)]
                  + [(f"s{j}", "setup", s) for j, s in enumerate(grid)]
                  + [(f"r{j}", "hold", h) for j, h in enumerate(hgrid)])
    arcs = {}
    for j, s in enumerate(held):
        dk, sk = arc_kinds(output(cell, s) == 1)
        arcs[s] = dict(zip((dk, sk), res[f"h{j}"]))
    sweep = {s: res[f"s{j}"] for j, s in enumerate(grid)}
    hsweep = {h: res[f"r{j}"] for j, h in enumerate(hgrid)}
    ref = sweep[grid[-1]]                     # the input early
    limit = SETUP_PUSHOUT * ref
    assert hsweep[hgrid[-1]] >= 0, (f"{what}: Y misses its level ({hsweep[hgrid[-1]]:.4g} V) "
                                    "with the input held past the read")

    def setup_bracket():
        pts = sorted(sweep.items(), reverse=True)           # early (large s) to late
        hit = next((j for j, (_, dly) in enumerate(pts) if dly > limit), None)
        if hit is None or hit == 0:
            raise AssertionError(f"{what}: the sweep does not cross {limit:.4g} ns: {pts}")
        return pts[hit][0], pts[hit - 1][0]                 # (late, early)

    def hold_bracket():
        """(latest failing h, next h) or None where no return fails."""
        pts = sorted(hsweep.items())
        fail = [j for j, (_, m) in enumerate(pts) if m < 0]
        return None if not fail else (pts[fail[-1]][0], pts[fail[-1] + 1][0])

    def narrow(b) -> bool:
        return b is None or b[1] - b[0] <= ta / SETUP_RESOLUTION * (1 + 1e-9)

    k = 0
    for k in range(1, SETUP_MAX_STAGES + 2):
        sb, hb = setup_bracket(), hold_bracket()
        if narrow(sb) and narrow(hb):
            break
        if k > SETUP_MAX_STAGES:
            raise AssertionError(f"{what}: brackets {sb}, {hb} after {SETUP_MAX_STAGES} stages")
        runs = []
        new_s = [] if narrow(sb) else list(np.linspace(sb[0], sb[1], SETUP_POINTS))[1:-1]
        new_h = [] if narrow(hb) else list(np.linspace(hb[0], hb[1], SETUP_POINTS))[1:-1]
        runs = ([(f"s{j}", "setup", s) for j, s in enumerate(new_s)]
                + [(f"r{j}", "hold", h) for j, h in enumerate(new_h)])
        res = session(k, runs)
        sweep.update({s: res[f"s{j}"] for j, s in enumerate(new_s)})
        hsweep.update({h: res[f"r{j}"] for j, h in enumerate(new_h)})
    s_late, s_early = setup_bracket()
    d_late, d_early = sweep[s_late], sweep[s_early]
    setup = s_late + (s_early - s_late) * (d_late - limit) / (d_late - d_early)
    hb = hold_bracket()
    if hb is None:
        hold = hs["early"]
    else:
        m0, m1 = hsweep[hb[0]], hsweep[hb[1]]
        hold = hb[0] + (hb[1] - hb[0]) * (0 - m0) / (m1 - m0)
    kind = "rise_constraint" if rises else "fall_constraint"
    hkind = "fall_constraint" if rises else "rise_constraint"      # the input's return
    return {kind: setup * 1e9, "others": base, "held": arcs, "reference": ref, "limit": limit,
            "sweep": sorted((s * 1e9, dly) for s, dly in sweep.items()), "stages": k,
            "hold": {hkind: hold * 1e9}, "hold_floor": hb is None,
            "hold_sweep": sorted((h * 1e9, m) for h, m in hsweep.items())}


def leakage(nets: dict[str, Path], corner: str, folder: Path, cell: str) -> dict:
    """F's static power (nW) with the rails split, per (state, pass gate on)."""
    header, vdd = _supply(corner)
    mod = get(cell)
    ramp_pin = mod.inputs[0]
    deck = _parked(cell, nets, header, vdd, REF_LOAD_FF, ramp_pin, 1e-9, 1e-9, 1e-9)
    leak = {}
    for state in states(cell):
        for on in (True, False):
            name = f"lk_{''.join(map(str, state))}_{int(on)}"
            deck += _held(cell, state, ramp_pin, vdd)
            deck += [f"alter @VPHI[pwl] = [ 0 {vdd} 1 {vdd} ]",
                     "alter @VPHIB[pwl] = [ 0 0 1 0 ]",
                     f"alter VPON = {vdd if on else 0}", f"alter VPOFF = {0 if on else vdd}",
                     f"alter VRP = {0 if on else vdd}", f"alter VRPB = {vdd if on else 0}",
                     *_op(name, " + ".join(f"v(fp_{p.lower()})*i(vm_{p.lower()})"
                                           for p in mod.ports))]
            leak[(state, on)] = name
    deck += ["quit", ".endc", ".end"]
    res = _run("\n".join(deck) + "\n", folder, "leakage", start_read=False)
    return {k: _repeated(res, v, 1e-21) * 1e9 for k, v in leak.items()}       # W: 1e-21 is 1e-12 nW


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
