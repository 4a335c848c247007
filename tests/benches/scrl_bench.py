"""Independent benches for the Liberty of an SCRL inverter (tests/test_liberty.py).

They share nothing with lasplit.sim.characterize but the cell netlist, the cycle
table of lasplit.sim.sequence (its boundaries, written here as PULSE trains) and
the checked ngspice runner (ngspice.header sets the models and the spec's gmin,
ngspice.run refuses aborts and failed measures): their own deck text, their own
reading (crossings, integrals and charges computed with numpy from raw files), their
own search for the setup. Every function runs at any corner (its name) and any
index point, each ngspice session in a folder of its own (one folder a run), so
the callers run them in parallel.

  cycle(): F and R through the SCRL cycle for alternating data (items 0, 1, 0, 1,
      0, 1) at one (ramp, load). Items 4 (A = 0, Y rises) and 5 (A = 1, Y falls):
      delay PHI 3/4 -> Y 3/4 (rising) or 1/4 (falling), slew 60-90 % / 40-10 % of
      vdd divided by 0.6, energy per item of the pair from every source; charges
      into F's pins during their own ramps (the pin capacitances, at load 0).
  arc_and_setup(): F with its reverse gate R parked (rails at rest, pass gate off)
      on Y with the reference load, from rest. The arc: A held (DC) at its value,
      PHI/PHI_B split once with a linear ramp T_PHI: delay and slew as above (from
      rest, so without the history of the cycle, which moves the delay at 2 ns).
      The setup: A's ramp (T_A, a B source) swept over arrivals on a grid that
      scales with the ramps, zoomed in stages until the bracket is T_A / 32; the
      latest arrival whose delay is within 1.1 times the delay with A early,
      linear between the last grid points.
  leakage(): operating points of F and R with every source DC; F's power is the
      sum of v*i over F's own ten ports (0 V sources in series).
  truth_table(): F alone, Y on a weak probe (1 GOhm to 0.3 vdd, then 0.7 vdd),
      operating points: A = 0, 1 with the rails split or at rest and the pass gate
      on or off. Y is driven if it does not follow the probe (then 0, 1 or x, the
      neutral level, by the spec's [levels]), released (z) if it does.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from lasplit.sim import ngspice, raw
from lasplit.sim import sequence as seq
from lasplit.spec import corner as corner_table
from lasplit.spec import spec

PORTS = ["A", "P", "P_B", "PHI", "PHI_B", "VGND", "VNB", "VPB", "VPWR", "Y"]
REF_LOAD_FF = float(spec()["waveform"]["reference_load_ff"])
LEVELS = spec()["levels"]
SETUP_POINTS = 9          # grid points a stage (the first stage spans every arrival)
SETUP_RESOLUTION = 32     # zoom until the last bracket is at most T_A / 32
SETUP_MAX_STAGES = 8      # a bound (a count): 8 ** 8 covers any span of the index
PROBE_R = 1e9             # truth table: the weak probe on Y (Ohm)
PROBE_LEVELS = (0.3, 0.7)  # fractions of vdd
# Y released: it moves with the probe by more than half the probe's step (at ss, 100 C,
# the off pass gate's leakage holds it 0.06-0.09 V off the probe: 0.95 of the step);
# driven: by less than 5 % of it (measured: below 1e-4 of it).
FOLLOW_RELEASED, FOLLOW_DRIVEN = 0.5, 0.05


def _supply(corner: str) -> tuple[str, float]:
    return ngspice.header(corner), float(corner_table(corner)["vdd_v"])


def _rails(vdd: float) -> str:
    return f"VDDW vdd_w 0 {vdd}\nVSSW vss_w 0 0\n"


def _cells(cell: str, f_nodes: dict, r_nodes: dict | None) -> str:
    """F behind 0 V sources (ammeters named VM_<port>), R (when given) wired directly."""
    out = []
    for p in PORTS:
        out.append(f"VM_{p} {f_nodes[p]} fp_{p.lower()} 0")
    out.append(f"XFWD {' '.join('fp_' + p.lower() for p in PORTS)} {cell}")
    if r_nodes is not None:
        out.append(f"XREV {' '.join(r_nodes[p] for p in PORTS)} {cell}")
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


# The cycle -------------------------------------------------------------------------

def cycle(netlist: Path, corner: str, folder: Path, cell: str, ramp_ns: float,
          load_ff: float) -> dict:
    """Delays, transitions and energy per item at (ramp, load), and F's pin charges.

    The schedule's boundaries come from lasplit.sim.sequence (the one place the
    cycle is written); the waveforms are PULSE trains written here. The pin
    capacitances mean what the library says only at load 0 (no load charge in PHI's).
    """
    header, vdd = _supply(corner)
    T = ramp_ns * 1e-9
    n = vdd / 2
    per = seq.TICKS * T
    (ph0, ph1), (ps0, ps1) = seq.SPLIT["PHI"], seq.SPLIT["PSI"]
    pl0, pl1 = seq.PASS_LOW
    iv0, iv1 = seq.INPUT_VALID

    def pulse(lo, hi, first, last):            # at `hi` from boundary first to last
        return f"PULSE({lo} {hi} {(first - 1) * T:.12g} {T} {T} {(last - first) * T:.12g} {per:.12g})"

    # A: items 0, 2, 4 are 0s, items 1, 3, 5 are 1s, valid from boundary iv0 to iv1
    a_pts: list[tuple[float, float]] = []
    for item in range(6):
        a, v = item * per, (0.0 if item % 2 == 0 else vdd)
        for t, lvl in ((a, n), (a + (iv0 - 1) * T, n), (a + iv0 * T, v), (a + iv1 * T, v),
                       (a + (iv1 + 1) * T, n)):
            if not a_pts or t > a_pts[-1][0] + 1e-15:
                a_pts.append((t, lvl))
    a_pts.append((6 * per + T, n))
    a_pwl = " ".join(f"{t:.12g} {v}" for t, v in a_pts)
    f_nodes = {"A": "a", "P": "p", "P_B": "pb", "PHI": "phi", "PHI_B": "phib",
               "VGND": "vss_w", "VNB": "vss_w", "VPB": "vdd_w", "VPWR": "vdd_w", "Y": "y"}
    r_nodes = {"A": "a", "P": "pb", "P_B": "p", "PHI": "psi", "PHI_B": "psib",
               "VGND": "vss_w", "VNB": "vss_w", "VPB": "vdd_w", "VPWR": "vdd_w", "Y": "y"}
    srcs = {"VA": "a", "VPHI": "phi", "VPHIB": "phib", "VPSI": "psi", "VPSIB": "psib",
            "VP": "p", "VPB": "pb", "VDDW": "vdd_w", "VSSW": "vss_w"}
    deck = [header, f".include {netlist}", _rails(vdd),
            f"VA a 0 PWL({a_pwl})",
            f"VPHI phi 0 {pulse(n, vdd, ph0, ph1)}", f"VPHIB phib 0 {pulse(n, 0, ph0, ph1)}",
            f"VPSI psi 0 {pulse(n, vdd, ps0, ps1)}", f"VPSIB psib 0 {pulse(n, 0, ps0, ps1)}",
            f"VP p 0 {pulse(vdd, 0, pl0, pl1)}", f"VPB pb 0 {pulse(0, vdd, pl0, pl1)}",
            _cells(cell, f_nodes, r_nodes),
            f"CLOAD y 0 {load_ff * 1e-15:.12g}",
            ".control", "set noaskquit"]
    vecs = " ".join([f"v({x})" for x in srcs.values()] + [f"i({s.lower()})" for s in srcs]
                    + [f"i(vm_{p.lower()})" for p in PORTS] + ["v(y)"])
    deck += [f"tran {T / 200:.12g} {6 * per:.12g} 0 {T / 200:.12g}",
             f"write {folder}/cycle.raw {vecs}", "destroy all",
             "quit", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", folder, "cycle")
    d = raw.read(folder / "cycle.raw")
    t = d["time"]
    out: dict = {}
    for item, tag in ((4, "rise"), (5, "fall")):          # A = 0: Y rises; A = 1: Y falls
        split = item * per + (ph0 - 1) * T                # PHI starts its split here
        out[f"cell_{tag}"], out[f"{tag}_transition"] = _edge(t, d["v(phi)"], d["v(y)"], vdd,
                                                             tag == "rise", split)
    p = -sum(d[f"v({node})"] * d[f"i({s.lower()})"] for s, node in srcs.items())
    # pJ per item: the pair of items 4 (A = 0) and 5 (A = 1) over two
    out["rise_power"] = out["fall_power"] = _integral(t, p, 4 * per, 6 * per) / 2 * 1e12
    # (pin, ramp (tick) within the item, voltage step in a 0 item, in a 1 item)
    ramps = [("A", iv0 - 1, -n, n), ("PHI", ph0 - 1, n, n), ("PHI", ph1, -n, -n),
             ("PHI_B", ph0 - 1, -n, -n), ("PHI_B", ph1, n, n), ("P", pl0 - 1, -vdd, -vdd),
             ("P", pl1, vdd, vdd), ("P_B", pl0 - 1, vdd, vdd), ("P_B", pl1, -vdd, -vdd)]
    caps: dict = {}
    for pin, k, dv0, dv1 in ramps:
        for item, dv in ((4, dv0), (5, dv1)):
            a = item * per + k * T
            q = _integral(t, d[f"i(vm_{pin.lower()})"], a, a + T)
            key = (pin, "rise" if dv > 0 else "fall")
            caps[key] = max(caps.get(key, 0.0), q / dv * 1e12)            # pF
    out["pin_cap"] = caps
    return out


# From rest: the arc and the setup -------------------------------------------------

def _parked(cell: str, netlist: Path, header: str, vdd: float, load_ff: float,
            a_ramp: float, phi_ramp: float, t0: float) -> list[str]:
    """F (A a B-source ramp, P on), R parked, PHI/PHI_B splitting at t0 over phi_ramp."""
    n = vdd / 2
    f_nodes = {"A": "a", "P": "p", "P_B": "pb", "PHI": "phi", "PHI_B": "phib",
               "VGND": "vss_w", "VNB": "vss_w", "VPB": "vdd_w", "VPWR": "vdd_w", "Y": "y"}
    r_nodes = {"A": "a", "P": "r_p", "P_B": "r_pb", "PHI": "r_rail", "PHI_B": "r_rail",
               "VGND": "vss_w", "VNB": "vss_w", "VPB": "vdd_w", "VPWR": "vdd_w", "Y": "y"}
    end = t0 + phi_ramp
    return [header, f".include {netlist}", _rails(vdd),
            f"BAIN a 0 V = {n} + v(a_step) * min(max((time - v(a_at)) / v(a_ramp), 0), 1)",
            "VASTEP a_step 0 0", "VAAT a_at 0 -1", f"VARAMP a_ramp 0 {a_ramp:.12g}",
            f"VPHI phi 0 PWL(0 {n} {t0:.12g} {n} {end:.12g} {vdd} 1 {vdd})",
            f"VPHIB phib 0 PWL(0 {n} {t0:.12g} {n} {end:.12g} 0 1 0)",
            f"VPON p 0 {vdd}", "VPOFF pb 0 0",
            f"VRRAIL r_rail 0 {n}", "VRP r_p 0 0", f"VRPB r_pb 0 {vdd}",
            _cells(cell, f_nodes, r_nodes),
            f"CLOAD y 0 {load_ff * 1e-15:.12g}",
            ".control", "set noaskquit"]


def arc_and_setup(netlist: Path, corner: str, folder: Path, cell: str, a_ramp_ns: float,
                  phi_ramp_ns: float, a_rises: bool, load_ff: float = REF_LOAD_FF) -> dict:
    """The setup of A (rising to vdd or falling to 0) against PHI at (T_A, T_PHI), and
    the arc from rest at (T_PHI, load) with A held at its value.

    Setup s is PHI's midpoint minus A's midpoint (ns): the latest arrival whose PHI ->
    Y delay is within 1.1 times the delay with A early (A's ramp ending where PHI's
    starts, s = (T_A + T_PHI)/2: the library's definition). The first grid spans every
    arrival from A early to A starting where PHI ends (s = -(T_A + T_PHI)/2, must be
    past the limit); each further stage puts SETUP_POINTS points on the bracket of the
    latest crossing, until the bracket is at most T_A / SETUP_RESOLUTION: the delay
    turns over on the scale of A's own ramp, not of the span (tt, T_A 2 ns, T_PHI
    200 ns, A rising: 2.5 times the reference at s = 0.79 ns, 1.04 at 1.18 ns, 1.0005
    at 1.58 ns), so a bracket of the span's 1/256 (0.79 ns) interpolated linearly
    lands 0.42 ns (37 %) late; T_A / 32 there is within 0.3 % of T_A / 256. Each stage
    is one ngspice session in its own folder (folder/stage_K); the grid runs stop 10 ns
    + 5 % of the longer ramp after A's end or PHI's midpoint, the later.
    """
    header, vdd = _supply(corner)
    n = vdd / 2
    ta, tp = a_ramp_ns * 1e-9, phi_ramp_ns * 1e-9
    t0 = ta + min(ta, tp)                     # PHI starts; A early has ended by then
    tmid = t0 + tp / 2
    # maxstep: the slower ramp / 300 (the library's search takes / 200). ngspice's
    # truncation-error control still shortens the step through the faster ramp; a step
    # of the faster ramp / 200 held over the slower one's window costs 50 times more
    # at T_A 2 ns, T_PHI 200 ns, and moves this bench's setups there by 0.003 % (A
    # rising) and 0.28 % (A falling) at tt.
    step = max(ta, tp) / 300
    settle = 10e-9 + 0.05 * max(ta, tp)
    y_rises = not a_rises                     # an inverter: A falls -> Y rises
    a_step = (vdd if a_rises else 0.0) - n
    span = (ta + tp) / 2

    def session(k: int, runs: list[tuple[str, float | None]]) -> dict[str, tuple[float, float]]:
        """Transients in one session: (tag, s), s None for A held. -> tag: (delay, slew)."""
        sub = Path(folder) / f"stage_{k}"
        deck = _parked(cell, netlist, header, vdd, load_ff, ta, tp, t0)
        deck.append(f"alter VASTEP = {a_step}")
        for tag, s in runs:
            if s is None:                     # A held: the whole edge, for its slew
                at, stop = -1.0, t0 + tp + settle
            else:
                at = tmid - s - ta / 2
                stop = max(tmid, at + ta) + settle
            deck += [f"alter VAAT = {at:.12g}",
                     f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
                     f"write {sub}/{tag}.raw v(phi) v(y)", "destroy all"]
        deck += ["quit", ".endc", ".end"]
        ngspice.run("\n".join(deck) + "\n", sub, "setup")
        out = {}
        for tag, s in runs:
            d = raw.read(sub / f"{tag}.raw")
            if s is None:
                out[tag] = _edge(d["time"], d["v(phi)"], d["v(y)"], vdd, y_rises, t0)
            else:
                tph = _crossing(d["time"], d["v(phi)"], 0.75 * vdd, True, t0)
                ty = _crossing(d["time"], d["v(y)"], (0.75 if y_rises else 0.25) * vdd,
                               y_rises, t0)
                out[tag] = ((ty - tph) * 1e9, float("nan"))
        return out

    what = f"setup {corner} T_A {a_ramp_ns:g} T_PHI {phi_ramp_ns:g} A {'rises' if a_rises else 'falls'}"
    grid = list(np.linspace(-span, span, SETUP_POINTS))
    res = session(0, [("held", None)] + [(f"s{j}", s) for j, s in enumerate(grid)])
    held, held_slew = res.pop("held")
    sweep = {s: res[f"s{j}"][0] for j, s in enumerate(grid)}
    ref = sweep[grid[-1]]                     # A early
    limit = 1.1 * ref
    for k in range(1, SETUP_MAX_STAGES + 1):
        pts = sorted(sweep.items(), reverse=True)           # early (large s) to late
        hit = next((j for j, (_, dly) in enumerate(pts) if dly > limit), None)
        if hit is None or hit == 0:
            raise AssertionError(f"{what}: the sweep does not cross {limit:.4g} ns: {pts}")
        (s_late, _), (s_early, _) = pts[hit], pts[hit - 1]
        if s_early - s_late <= ta / SETUP_RESOLUTION * (1 + 1e-9):
            break
        new = list(np.linspace(s_late, s_early, SETUP_POINTS))[1:-1]
        res = session(k, [(f"s{j}", s) for j, s in enumerate(new)])
        sweep.update({s: res[f"s{j}"][0] for j, s in enumerate(new)})
    else:
        raise AssertionError(f"{what}: bracket still {s_early - s_late:.3g} s after "
                             f"{SETUP_MAX_STAGES} stages")
    d_late, d_early = sweep[s_late], sweep[s_early]
    setup = s_late + (s_early - s_late) * (d_late - limit) / (d_late - d_early)
    kind = "rise_constraint" if a_rises else "fall_constraint"
    arc = "cell_rise" if y_rises else "cell_fall"
    tr = "rise_transition" if y_rises else "fall_transition"
    return {kind: setup * 1e9, arc: held, tr: held_slew, "reference": ref, "limit": limit,
            "sweep": sorted((s * 1e9, dly) for s, dly in sweep.items()), "stages": k}


def leakage(netlist: Path, corner: str, folder: Path, cell: str) -> dict:
    """F's static power (nW) with the rails split, per (A, pass gate on)."""
    header, vdd = _supply(corner)
    deck = _parked(cell, netlist, header, vdd, REF_LOAD_FF, 1e-9, 1e-9, 1e-9)
    leak = {}
    for a in (0, 1):
        for on in (True, False):
            name = f"lk_{a}_{int(on)}"
            deck += ["alter VAAT = -1", f"alter VASTEP = {vdd * a - vdd / 2}",
                     f"alter @VPHI[pwl] = [ 0 {vdd} 1 {vdd} ]",
                     "alter @VPHIB[pwl] = [ 0 0 1 0 ]",
                     f"alter VPON = {vdd if on else 0}", f"alter VPOFF = {0 if on else vdd}",
                     f"alter VRP = {0 if on else vdd}", f"alter VRPB = {vdd if on else 0}",
                     "op",
                     f"let {name} = " + " + ".join(
                         f"v(fp_{p.lower()})*i(vm_{p.lower()})" for p in PORTS),
                     f"print {name}", "destroy all"]
            leak[(a, on)] = name
    deck += ["quit", ".endc", ".end"]
    res = ngspice.run("\n".join(deck) + "\n", folder, "leakage")
    return {k: res.measures[v] * 1e9 for k, v in leak.items()}


# Function ----------------------------------------------------------------------------

# (rails, pass gate) states: rails "split" (PHI = vdd, PHI_B = 0) or "rest" (both vdd/2);
# pass gate "on" (P = vdd, P_B = 0) or "off" (P = 0, P_B = vdd).
TRUTH_STATES = [(a, rails, gate) for rails in ("split", "rest") for gate in ("on", "off")
                for a in (0, 1)]


def truth_table(netlist: Path, corner: str, folder: Path, cell: str) -> dict:
    """Y of F alone in every TRUTH_STATES state: '0', '1', 'x' (neutral), 'z'
    (released: Y follows the probe) or '?' (none of these); with the volts read."""
    header, vdd = _supply(corner)
    n = vdd / 2
    nodes = {"A": "a", "P": "p", "P_B": "pb", "PHI": "phi", "PHI_B": "phib",
             "VGND": "vss_w", "VNB": "vss_w", "VPB": "vdd_w", "VPWR": "vdd_w", "Y": "y"}
    deck = [header, f".include {netlist}", _rails(vdd),
            "VSA a 0 0", "VSP p 0 0", "VSPB pb 0 0", "VSPHI phi 0 0", "VSPHIB phib 0 0",
            f"RPROBE y probe {PROBE_R:g}", "VPROBE probe 0 0",
            _cells(cell, nodes, None), ".control", "set noaskquit"]
    names = {}
    for a, rails, gate in TRUTH_STATES:
        phi, phib = (vdd, 0.0) if rails == "split" else (n, n)
        p, pb = (vdd, 0.0) if gate == "on" else (0.0, vdd)
        for k, frac in enumerate(PROBE_LEVELS):
            name = f"y_{a}_{rails}_{gate}_{k}"
            deck += [f"alter VSA = {vdd * a}", f"alter VSPHI = {phi}", f"alter VSPHIB = {phib}",
                     f"alter VSP = {p}", f"alter VSPB = {pb}", f"alter VPROBE = {frac * vdd}",
                     "op", f"let {name} = v(y)", f"print {name}", "destroy all"]
            names[(a, rails, gate, k)] = name
    deck += ["quit", ".endc", ".end"]
    res = ngspice.run("\n".join(deck) + "\n", folder, "truth")
    out = {}
    for a, rails, gate in TRUTH_STATES:
        y = [res.measures[names[(a, rails, gate, k)]] for k in range(len(PROBE_LEVELS))]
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
        out[(a, rails, gate)] = (sym, y)
    return out
