"""Independent benches for the Liberty of an SCRL inverter (tests/test_liberty.py).

They share nothing with lasplit.sim.characterize but the cell netlist and the
checked ngspice runner: their own deck text (PULSE trains and DC sources written
here from the cycle table of the SCRL inverter, a B-source ramp for A), their own
reading (crossings, integrals and charges computed with numpy from raw files).

  arc_and_setup(): F with its reverse gate R parked (rails at rest, pass gate off)
      on Y with C. A is held (DC), P on, PHI/PHI_B split once with a linear ramp T.
      Delay PHI 3/4 -> Y 3/4 (rising) or 1/4 (falling), slew 60-90 % / 40-10 % of
      vdd divided by 0.6. Setup: A's ramp swept on a fixed grid of arrivals; the
      latest arrival whose delay is within 1.1 times the A-held delay,
      interpolated linearly between grid points.
      Leakage: operating points of F and R with every source DC; F's power is
      the sum of v*i over F's own ten ports (0 V sources in series).
  cycle(): F and R through the SCRL cycle (the boundaries of lasplit.sim.sequence,
      as PULSE trains written here) for alternating data: energy of items 4 (A = 0) and 5 (A = 1) from every source; pin charges
      of F during its own ramps (load 0) for the pin capacitances.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from lasplit.sim import ngspice, raw
from lasplit.sim import sequence as seq

PORTS = ["A", "P", "P_B", "PHI", "PHI_B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def _rails(vdd: float) -> str:
    return (f"VDDW vdd_w 0 {vdd}\nVSSW vss_w 0 0\n")


def _cells(cell: str, f_nodes: dict, r_nodes: dict) -> str:
    """F behind 0 V sources (ammeters named VM_<port>), R wired directly."""
    out = []
    for p in PORTS:
        out.append(f"VM_{p} {f_nodes[p]} fp_{p.lower()} 0")
    out.append(f"XFWD {' '.join('fp_' + p.lower() for p in PORTS)} {cell}")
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


def arc_and_setup(netlist: Path, header: str, vdd: float, folder: Path, cell: str,
                  ramp_ns: float, load_ff: float, setup_grid_ns: list[float]) -> dict:
    """Arcs at one (ramp, load), the setup at (ramp, ramp) on a grid, and leakage."""
    T = ramp_ns * 1e-9
    n = vdd / 2
    t0 = 2 * T                                   # PHI starts splitting
    tmid = t0 + T / 2
    stop = t0 + T + 10e-9
    f_nodes = {"A": "a", "P": "p", "P_B": "pb", "PHI": "phi", "PHI_B": "phib",
               "VGND": "vss_w", "VNB": "vss_w", "VPB": "vdd_w", "VPWR": "vdd_w", "Y": "y"}
    r_nodes = {"A": "a", "P": "r_p", "P_B": "r_pb", "PHI": "r_rail", "PHI_B": "r_rail",
               "VGND": "vss_w", "VNB": "vss_w", "VPB": "vdd_w", "VPWR": "vdd_w", "Y": "y"}
    deck = [header, f".include {netlist}", _rails(vdd),
            f"BAIN a 0 V = {n} + v(a_step) * min(max((time - v(a_at)) / v(a_ramp), 0), 1)",
            "VASTEP a_step 0 0", "VAAT a_at 0 -1", f"VARAMP a_ramp 0 {T}",
            f"VPHI phi 0 PWL(0 {n} {t0} {n} {t0 + T} {vdd} 1 {vdd})",
            f"VPHIB phib 0 PWL(0 {n} {t0} {n} {t0 + T} 0 1 0)",
            f"VPON p 0 {vdd}", "VPOFF pb 0 0",
            f"VRRAIL r_rail 0 {n}", "VRP r_p 0 0", f"VRPB r_pb 0 {vdd}",
            _cells(cell, f_nodes, r_nodes),
            f"CLOAD y 0 {load_ff}f",
            ".control", "set noaskquit"]
    runs = []
    for tag, a_val in (("rise", 0.0), ("fall", vdd)):        # Y rises for A = 0
        deck += [f"alter VASTEP = {a_val - n}", "alter VAAT = -1",
                 f"tran {T / 200} {stop} 0 {T / 200}",
                 f"write {folder}/arc_{tag}.raw v(phi) v(y)", "destroy all"]
        runs.append(tag)
    for tag, a_val in (("rise_constraint", vdd), ("fall_constraint", 0.0)):
        deck.append(f"alter VASTEP = {a_val - n}")
        for k, s in enumerate(setup_grid_ns):
            at = tmid - s * 1e-9 - T / 2                     # A's ramp start
            deck += [f"alter VAAT = {at:.12g}",
                     f"tran {T / 200} {max(stop, at + T + 10e-9):.12g} 0 {T / 200}",
                     f"write {folder}/su_{tag}_{k}.raw v(phi) v(y)", "destroy all"]
    # leakage: every source DC, rails split
    leak = {}
    for a in (0, 1):
        for on in (True, False):
            name = f"lk_{a}_{int(on)}"
            deck += ["alter VAAT = -1", f"alter VASTEP = {vdd * a - n}",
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
    res = ngspice.run("\n".join(deck) + "\n", folder, "arcs")
    out: dict = {"leakage": {k: res.measures[v] * 1e9 for k, v in leak.items()}}   # nW
    for tag in runs:
        d = raw.read(folder / f"arc_{tag}.raw")
        t, phi, y = d["time"], d["v(phi)"], d["v(y)"]
        tp = _crossing(t, phi, 0.75 * vdd, True)
        if tag == "rise":
            ty = _crossing(t, y, 0.75 * vdd, True, t0)
            slew = _crossing(t, y, 0.9 * vdd, True, t0) - _crossing(t, y, 0.6 * vdd, True, t0)
        else:
            ty = _crossing(t, y, 0.25 * vdd, False, t0)
            slew = _crossing(t, y, 0.1 * vdd, False, t0) - _crossing(t, y, 0.4 * vdd, False, t0)
        out[f"cell_{tag}"] = (ty - tp) * 1e9
        out[f"{tag}_transition"] = slew / 0.6 * 1e9
    for tag in ("rise_constraint", "fall_constraint"):
        y_rises = tag == "fall_constraint"                  # A falls -> Y rises
        ref = out["cell_rise" if y_rises else "cell_fall"]
        delays = []
        for k in range(len(setup_grid_ns)):
            d = raw.read(folder / f"su_{tag}_{k}.raw")
            t, phi, y = d["time"], d["v(phi)"], d["v(y)"]
            tp = _crossing(t, phi, 0.75 * vdd, True)
            ty = _crossing(t, y, (0.75 if y_rises else 0.25) * vdd, y_rises, t0)
            delays.append((ty - tp) * 1e9)
        out[f"{tag}_sweep"] = list(zip(setup_grid_ns, delays))
        out[tag] = _latest_within(setup_grid_ns, delays, 1.1 * ref)
    return out


def _latest_within(grid: list[float], delays: list[float], limit: float) -> float:
    """The smallest setup s (latest arrival) with delay <= limit, interpolated."""
    pts = sorted(zip(grid, delays))                      # from late (small s) to early
    for (s0, d0), (s1, d1) in zip(pts, pts[1:]):
        if d0 > limit >= d1:
            return s0 + (s1 - s0) * (d0 - limit) / (d0 - d1)
    raise AssertionError(f"setup sweep does not cross {limit:.4g} ns: {pts}")


def cycle(netlist: Path, header: str, vdd: float, folder: Path, cell: str,
          ramp_ns: float, load_ff: float) -> dict:
    """Energy per item (loaded) and pin charges (unloaded) through the SCRL cycle.

    The schedule's boundaries come from lasplit.sim.sequence (the one place the
    cycle is written); the waveforms are PULSE trains written here.
    """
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
            f"CLOAD y 0 {load_ff}f",
            ".control", "set noaskquit"]
    vecs = " ".join([f"v({x})" for x in srcs.values()] + [f"i({s.lower()})" for s in srcs]
                    + [f"i(vm_{p.lower()})" for p in PORTS] + ["v(y)"])
    for tag, cl in (("energy", f"{load_ff}e-15"), ("charge", "0")):
        deck += [f"alter CLOAD = {cl}", f"tran {T / 200} {6 * per} 0 {T / 200}",
                 f"write {folder}/cycle_{tag}.raw {vecs}", "destroy all"]
    deck += ["quit", ".endc", ".end"]
    ngspice.run("\n".join(deck) + "\n", folder, "cycle")
    out: dict = {}
    d = raw.read(folder / "cycle_energy.raw")
    t = d["time"]
    p = -sum(d[f"v({node})"] * d[f"i({s.lower()})"] for s, node in srcs.items())
    # pJ per item: the pair of items 4 (A = 0) and 5 (A = 1) over two
    out["rise_power"] = out["fall_power"] = _integral(t, p, 4 * per, 6 * per) / 2 * 1e12
    d = raw.read(folder / "cycle_charge.raw")
    t = d["time"]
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
