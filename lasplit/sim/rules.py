"""The adiabatic audit (`lasplit rules`): the spec's rules S, Q and H on one transient.

Input: an ngspice raw file (one transient plot per ramp, lasplit.sim.raw) and its
sidecar JSON beside it (same stem, .json, written by lasplit.sim.bench) giving the
vdd, each plot's ramp, the power-clocks, the switches with their FETs' vectors (gate,
body, [id]) and the corner's threshold table ("vth_table").

A switch is the FETs that share both channel nodes a, b (a null node is ground):
I = sum of their |id| (ngspice's BSIM4 [id] is the channel current magnitude),
V = |Va - Vb|.

- S, a non-adiabatic event: each contiguous interval with V > event_v and
  I > event_i; its energy is the integral of I*V over it (trapezoids on the
  simulator's own time points, the ends at the interpolated threshold crossings).
  A spark when I crossed event_i after V had crossed event_v (the switch turned on
  across a voltage), else a squelch; an interval already open at the plot's first
  point counts as a spark. Reported above event_energy_aj.
- Q, a squelch by its stranded energy: a switch turns off where its gate overdrive
  crosses zero going down (interpolated). A FET's overdrive is Vg - Vch - |Vth| for
  an nfet (Vch the lower channel node), Vch - Vg - |Vth| for a pfet (Vch the
  higher). A switch of several FETs conducts while any of them does: its overdrive
  is the largest of its FETs', so it turns off when the last of them does. |Vth| is
  the spec's "per-corner table of the model's threshold against the source-body
  voltage", read literally: the sidecar's vth_table of the FET's type (BSIM4's
  threshold of a test device of the cell's kind at the corner, |Vds| 50 mV, measured
  by the bench in the run that made the raw file), interpolated linearly at the FET's
  Vsb = Vch - Vbody for an nfet, Vbody - Vch for a pfet (Vch the source as above, the
  body a saved vector or a constant). A Vsb outside the table is refused, never
  extrapolated; so is a sidecar without the table of a type it uses. Es = 1/2 *
  (I_off * t_off / (vdd/2)) * dV^2, I_off the switch current at the crossing, T the
  plot's ramp time, dV = V(tc + T) - V(tc), not below 0 (the window is cut at the
  plot's end), t_off = min(T, t_g). t_g is the time the gate of the FET that turns
  off (the FET of the largest overdrive at tc, interpolated) would take to swing vdd
  at its rate there: with tb the time since the gate was last 5 % of vdd away from
  its value at tc and ta the time until it next is (above or below; interpolated;
  each counted only when within T), t_g = 10 * (tb + ta), the time through 10 % of
  vdd; 20 * the one counted when only one is; T when neither is. Reported above
  stranded_energy_aj.
- H, a fight: each flat top of each power-clock (the clock within FLAT_TOL * vdd of
  vdd or of 0 over a stretch of positive length; the neutral rest is no flat top);
  the time average, over the flat top's middle 60 %, of the summed power I*V of the
  switches that have the clock as a channel node (trapezoids of I*V on the time
  points, as for S), in nW. Reported above hold_power_nw. An audited plot in which no
  power-clock has a flat top is refused (rule H would look at nothing).

Thresholds come from spec()["rules"]. The energy thresholds (S, Q) are multiplied by
(vdd / vdd_ref)^2, vdd_ref the spec's [supply] vdd_v (1.8 V), vdd the sidecar's
(checked against its corner); event_v, event_i and the hold power are not scaled.
Only plots whose ramp lies within the audit's validity (the spec's "Valid for ramps
from .. ns to .. ns", read from the spec text, its only statement) are audited;
the others are listed as not audited.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from lasplit.errors import LasplitError
from lasplit.sim.raw import read_plots
from lasplit.spec import SPEC_PATH, spec

FLAT_TOL = 1e-3        # fraction of vdd: a power-clock this close to vdd or 0 is on a flat top
HOLD_MIDDLE = 0.6      # rule H averages over the middle 60 % of a flat top (spec)
GATE_BAND = 0.1        # rule Q's t_g: the gate's time through 10 % of vdd, times 1 / GATE_BAND
RULES = ("S", "Q", "H")
UNITS = {"S": "aJ", "Q": "aJ", "H": "nW"}


@dataclass
class Event:
    """One candidate of a rule; reported when its value exceeds the limit."""
    rule: str          # S, Q or H
    kind: str          # spark, squelch or fight
    switch: str        # the switch (H: the power-clock and its switches)
    ramp_ns: float
    t_s: float         # S: interval start; Q: turn-off; H: start of the middle 60 %
    value: float       # aJ (S, Q) or nW (H)
    unit: str
    limit: float       # the threshold at this vdd, same unit
    cycle: int         # cycle of the plot holding t_s (the first is 0)
    detail: dict = field(default_factory=dict)

    @property
    def reported(self) -> bool:
        return self.value > self.limit

    def line(self) -> str:
        what = "energy" if self.unit == "aJ" else "power"
        extra = "  ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}"
                          for k, v in self.detail.items())
        return (f"{self.rule} {self.kind:<7} {self.switch}  ramp {self.ramp_ns:g} ns  "
                f"t {self.t_s * 1e9:.4f} ns (cycle {self.cycle})  {what} {self.value:.4g} {self.unit} "
                f"(limit {self.limit:.4g})  {extra}").rstrip()

    def as_dict(self) -> dict:
        return {**asdict(self), "reported": self.reported}


@dataclass
class PlotAudit:
    ramp_ns: float
    audited: bool
    events: list[Event] = field(default_factory=list)                # the reported ones
    largest: dict[str, Event | None] = field(default_factory=dict)  # per rule, reported or not
    counts: dict[str, int] = field(default_factory=dict)            # candidates per rule


@dataclass
class Report:
    raw: str
    cell: str
    corner: str
    vdd: float
    limits: dict[str, float]
    valid_ramps_ns: tuple[float, float]
    plots: list[PlotAudit]

    @property
    def events(self) -> list[Event]:
        return [e for p in self.plots for e in p.events]

    @property
    def not_audited(self) -> list[float]:
        return [p.ramp_ns for p in self.plots if not p.audited]

    def largest(self, rule: str, ramp_ns: float | None = None) -> Event | None:
        """The largest candidate of a rule over the audited plots (or those of one ramp)."""
        cands = [p.largest.get(rule) for p in self.plots
                 if p.audited and (ramp_ns is None or p.ramp_ns == ramp_ns)]
        return max((c for c in cands if c is not None), key=lambda e: e.value, default=None)

    def to_dict(self) -> dict:
        def ev(e):
            return None if e is None else e.as_dict()
        return {"raw": self.raw, "cell": self.cell, "corner": self.corner, "vdd": self.vdd,
                "units": UNITS, "limits": self.limits, "valid_ramps_ns": list(self.valid_ramps_ns),
                "not_audited_ramps_ns": self.not_audited,
                "events": [ev(e) for e in self.events],
                "plots": [{"ramp_ns": p.ramp_ns, "audited": p.audited, "counts": p.counts,
                           "largest": {r: ev(e) for r, e in p.largest.items()}} for p in self.plots]}


# ---------------------------------------------------------------- thresholds

def valid_ramps_ns() -> tuple[float, float]:
    """The ramps (ns) the audit holds for, as the spec's [rules] section states them."""
    m = re.search(r"Valid for ramps from ([\d.]+) ns to ([\d.]+) ns", SPEC_PATH.read_text())
    if not m:
        raise LasplitError(f"{SPEC_PATH}: the [rules] section no longer states the ramps "
                           "the audit is valid for")
    return float(m.group(1)), float(m.group(2))


def limits(vdd: float) -> dict[str, float]:
    """The spec's thresholds at this vdd (spec units); energies times (vdd/vdd_ref)^2,
    the hold power not scaled."""
    r = spec()["rules"]
    scale = (vdd / spec()["supply"]["vdd_v"]) ** 2
    return {"event_v": r["event_v"], "event_i_na": r["event_i_na"],
            "event_energy_aj": r["event_energy_aj"] * scale,
            "stranded_energy_aj": r["stranded_energy_aj"] * scale,
            "hold_power_nw": r["hold_power_nw"], "energy_scale": scale}


# ---------------------------------------------------------------- numerics

def _runs(mask: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """First and last index of each run of True."""
    d = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    return np.flatnonzero(d == 1), np.flatnonzero(d == -1) - 1


def _cross(t: np.ndarray, y: np.ndarray, k: np.ndarray, where: np.ndarray | None = None,
           other: float = np.nan) -> np.ndarray:
    """Where y crosses 0 between points k and k+1 (linear); `other` where `where` is False."""
    where = np.ones(k.shape, bool) if where is None else where
    y0, y1 = y[k], y[k + 1]
    step = np.where(where, y0 - y1, 1.0)
    return np.where(where, t[k] + (t[k + 1] - t[k]) * (y0 / step), other)


def _run_max(y: np.ndarray, starts: np.ndarray, ends: np.ndarray) -> np.ndarray:
    """The largest y of each run."""
    idx = np.ravel(np.column_stack((starts, ends + 1)))
    return np.maximum.reduceat(np.append(y, -np.inf), idx)[::2]


class _Integral:
    """F(t): the integral of y from t[0], trapezoids on the time points, y linear between."""

    def __init__(self, t: np.ndarray, y: np.ndarray):
        self.t, self.y = t, y
        self.c = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))

    def __call__(self, tq) -> np.ndarray:
        t, y = self.t, self.y
        tq = np.asarray(tq, dtype=float)
        k = np.clip(np.searchsorted(t, tq, side="right") - 1, 0, len(t) - 2)
        dt = tq - t[k]
        span = t[k + 1] - t[k]
        yq = y[k] + (y[k + 1] - y[k]) * np.divide(dt, span, out=np.zeros_like(dt), where=span > 0)
        return self.c[k] + 0.5 * (y[k] + yq) * dt

    def between(self, t0, t1) -> np.ndarray:
        return self(t1) - self(t0)


# ---------------------------------------------------------------- the rules

@dataclass
class Switch:
    name: str
    nodes: tuple[str | None, str | None]
    i: np.ndarray          # A, sum of |id|
    v: np.ndarray          # V, |Va - Vb|
    overdrive: np.ndarray  # V, the largest of its FETs'
    fets: list[str]        # its FETs' names, the rows of the two below
    fet_overdrive: np.ndarray  # V, each FET's
    gates: np.ndarray      # V, each FET's gate


def vth(table: dict, vsb: np.ndarray, fet: str, t: np.ndarray, ramp_ns: float) -> np.ndarray:
    """|Vth| at each Vsb: the table (one type's) interpolated; a Vsb outside it is refused."""
    x, y = np.asarray(table["vsb"]), np.asarray(table["vth"])
    out = (vsb < x[0]) | (vsb > x[-1])
    if np.any(out):
        k = int(np.argmax(np.where(out, np.abs(vsb - np.clip(vsb, x[0], x[-1])), -1.0)))
        raise LasplitError(f"{fet} meets Vsb = {vsb[k]:.6g} V at {t[k] * 1e9:.4f} ns in the "
                           f"{ramp_ns:g} ns plot, outside its threshold table ({x[0]:g} to "
                           f"{x[-1]:g} V): re-run `lasplit sim` with a table that covers it")
    return np.interp(vsb, x, y)


def switches(plot: dict[str, np.ndarray], side: dict, ramp_ns: float = 0.0) -> list[Switch]:
    """The sidecar's switches with their current, voltage and overdrive in this plot."""
    t = plot["time"]
    zero = np.zeros_like(t)
    out = []
    for sw in side["switches"]:
        va = plot[sw["a"]] if sw["a"] else zero
        vb = plot[sw["b"]] if sw["b"] else zero
        lo, hi = np.minimum(va, vb), np.maximum(va, vb)
        i = np.sum([np.abs(plot[f["id"]]) for f in sw["fets"]], axis=0)
        od, gates = [], []
        for f in sw["fets"]:
            gates.append(plot[f["gate"]])
            body = plot[f["body"]] if isinstance(f["body"], str) else np.full_like(t, f["body"])
            tab = side["vth_table"][f["type"]]
            if f["type"] == "n":
                od.append(plot[f["gate"]] - lo - vth(tab, lo - body, f["name"], t, ramp_ns))
            else:
                od.append(hi - plot[f["gate"]] - vth(tab, body - hi, f["name"], t, ramp_ns))
        od = np.array(od)
        out.append(Switch(sw["name"], (sw["a"], sw["b"]), i, hi - lo, od.max(axis=0),
                          [f["name"] for f in sw["fets"]], od, np.array(gates)))
    return out


def rule_s(t: np.ndarray, sw: Switch, lim: dict, ramp_ns: float, cycle) -> list[Event]:
    """Every interval with V > event_v and I > event_i: its energy and kind."""
    a = sw.v - lim["event_v"]
    b = sw.i - lim["event_i_na"] * 1e-9
    starts, ends = _runs((a > 0) & (b > 0))
    if not len(starts):
        return []
    inner = starts > 0
    k = np.where(inner, starts - 1, 0)
    t_v = _cross(t, a, k, inner & (a[k] <= 0), -np.inf)    # V crossed here, or earlier
    t_i = _cross(t, b, k, inner & (b[k] <= 0), -np.inf)
    t0 = np.where(inner, np.maximum(t_v, t_i), t[0])
    spark = t_i >= t_v
    inner = ends < len(t) - 1
    k = np.where(inner, ends, 0)
    e_v = _cross(t, a, k, inner & (a[k + 1] <= 0), np.inf)  # V falls here, or later
    e_i = _cross(t, b, k, inner & (b[k + 1] <= 0), np.inf)
    t1 = np.where(inner, np.minimum(e_v, e_i), t[-1])
    energy = _Integral(t, sw.i * sw.v).between(t0, t1) * 1e18
    return [Event("S", "spark" if sp else "squelch", sw.name, ramp_ns, float(ta), float(en), UNITS["S"],
                  lim["event_energy_aj"], cycle(ta), {"t_end_ns": float(tb) * 1e9, "v_max": float(vm)})
            for ta, tb, en, sp, vm in zip(t0, t1, energy, spark, _run_max(sw.v, starts, ends))]


def _at(t: np.ndarray, y: np.ndarray, k: np.ndarray, tc: np.ndarray) -> np.ndarray:
    """y (rows over the time points) at tc, linear between points k and k+1."""
    span = t[k + 1] - t[k]
    frac = np.divide(tc - t[k], span, out=np.zeros_like(tc), where=span > 0)
    return y[..., k] + (y[..., k + 1] - y[..., k]) * frac


def _band_exit(t: np.ndarray, gates: np.ndarray, row: np.ndarray, tc: np.ndarray, k: np.ndarray,
               half: float, horizon: float, forward: bool) -> np.ndarray:
    """Per crossing (at tc, between points k and k+1; its gate gates[row]): the time until
    (forward) or since the gate is `half` away from its value at tc, above or below,
    interpolated; nan when that is not within `horizon` of tc."""
    n, r = len(t), np.arange(len(tc))
    if forward:
        first, step = k + 1, 1
        last = np.minimum(np.searchsorted(t, tc + horizon, side="left"), n - 1)
    else:
        first, step = k, -1
        last = np.maximum(np.searchsorted(t, tc - horizon, side="right") - 1, 0)
    length = np.abs(last - first) + 1         # up to the first point beyond the horizon
    offs = np.arange(length.max())
    idx = np.clip(first[:, None] + step * offs, 0, n - 1)
    vc = _at(t, gates, k, tc)[row, r]
    # each walk starts at tc itself: the first point out of the band has one before it
    ts = np.column_stack((tc, t[idx]))
    gs = np.column_stack((vc, gates[row[:, None], idx]))
    d = gs - vc[:, None]
    out = (np.abs(d) >= half) & np.column_stack((np.ones(len(tc), bool), offs < length[:, None]))
    found = out.any(axis=1)
    j = np.where(found, np.argmax(out, axis=1), 1)
    ga, gb = gs[r, j - 1], gs[r, j]
    frac = np.divide(vc + np.copysign(half, d[r, j]) - ga, gb - ga, out=np.zeros_like(ga), where=found)
    dt = np.abs(ts[r, j - 1] + (ts[r, j] - ts[r, j - 1]) * frac - tc)
    return np.where(found & (dt <= horizon), dt, np.nan)


def gate_time(t: np.ndarray, sw: Switch, tc: np.ndarray, k: np.ndarray, T: float,
              vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """t_g (s) of each turn-off (at tc, between points k and k+1) and the index of the FET
    that turns off (the largest overdrive at tc) in sw.fets."""
    which = np.argmax(_at(t, sw.fet_overdrive, k, tc), axis=0)
    half = GATE_BAND / 2 * vdd
    tb = _band_exit(t, sw.gates, which, tc, k, half, T, forward=False)
    ta = _band_exit(t, sw.gates, which, tc, k, half, T, forward=True)
    one = np.where(np.isnan(ta), tb, ta)
    both = ~np.isnan(ta) & ~np.isnan(tb)
    tg = np.where(np.isnan(one), T, np.where(both, tb + ta, 2 * one) / GATE_BAND)
    return tg, which


def rule_q(t: np.ndarray, sw: Switch, lim: dict, ramp_ns: float, vdd: float, cycle) -> list[Event]:
    """Every turn-off (overdrive crossing 0 going down) and its stranded energy."""
    od = sw.overdrive
    k = np.flatnonzero((od[:-1] > 0) & (od[1:] <= 0))
    if not len(k):
        return []
    T = ramp_ns * 1e-9
    tc = _cross(t, od, k)
    i_off = np.interp(tc, t, sw.i)
    dv = np.maximum(np.interp(np.minimum(tc + T, t[-1]), t, sw.v) - np.interp(tc, t, sw.v), 0.0)
    tg, which = gate_time(t, sw, tc, k, T, vdd)
    t_off = np.minimum(T, tg)
    es = 0.5 * (i_off * t_off / (vdd / 2)) * dv ** 2 * 1e18
    return [Event("Q", "squelch", sw.name, ramp_ns, float(a), float(e), UNITS["Q"],
                  lim["stranded_energy_aj"], cycle(a),
                  {"i_off_na": float(i) * 1e9, "dv": float(d), "fet": sw.fets[f],
                   "t_g_ns": float(g) * 1e9, "t_off_ns": float(o) * 1e9})
            for a, e, i, d, f, g, o in zip(tc, es, i_off, dv, which, tg, t_off)]


def rule_h(t: np.ndarray, clock: str, vclk: np.ndarray, sws: list[Switch], lim: dict, ramp_ns: float,
           vdd: float, cycle) -> list[Event]:
    """The mean power I*V of the clock's switches over the middle of each of its flat tops.

    Power, not current: displacement current through a conducting switch (V near 0)
    dissipates next to nothing and is no fight."""
    touching = [s for s in sws if clock in s.nodes]
    if not touching:
        return []
    tol = FLAT_TOL * vdd
    starts, ends = _runs((np.abs(vclk - vdd) <= tol) | (np.abs(vclk) <= tol))
    ts, te = t[starts], t[ends]
    keep = te > ts
    ts, te = ts[keep], te[keep]
    if not len(ts):        # a clock at rest all along (audit_plot refuses a plot where all are)
        return []
    edge = (1 - HOLD_MIDDLE) / 2 * (te - ts)
    w0, w1 = ts + edge, te - edge
    means = np.array([_Integral(t, s.i * s.v).between(w0, w1) / (w1 - w0) for s in touching]) * 1e9
    names = "+".join(s.name for s in touching)
    return [Event("H", "fight", f"{clock}[{names}]", ramp_ns, float(a), float(m), UNITS["H"],
                  lim["hold_power_nw"], cycle(a),
                  {"level": "vdd" if np.interp(a, t, vclk) > vdd / 2 else "0",
                   "t_end_ns": float(b) * 1e9, "largest": touching[int(np.argmax(means[:, j]))].name})
            for j, (a, b, m) in enumerate(zip(w0, w1, means.sum(axis=0)))]


def audit_plot(plot: dict[str, np.ndarray], side: dict, index: int,
               first_cycle: int = 0) -> PlotAudit:
    """S, Q and H on one plot of the raw file (side: the checked sidecar), on the events
    of cycles from first_cycle on."""
    meta = side["plots"][index]
    ramp = float(meta["ramp_ns"])
    lo, hi = valid_ramps_ns()
    if not lo <= ramp <= hi:
        return PlotAudit(ramp, False)
    vdd = float(side["vdd"])
    lim = limits(vdd)
    t = plot["time"]
    period = float(meta["tick_s"]) * int(meta["ticks_per_cycle"])

    def cycle(x: float) -> int:
        return int(x // period) if period > 0 else 0

    sws = switches(plot, side, ramp)
    found: dict[str, list[Event]] = {r: [] for r in RULES}
    for sw in sws:
        found["S"] += rule_s(t, sw, lim, ramp, cycle)
        found["Q"] += rule_q(t, sw, lim, ramp, vdd, cycle)
    for clock in side["power_clocks"]:
        found["H"] += rule_h(t, clock, plot[clock], sws, lim, ramp, vdd, cycle)
    found = {r: [e for e in found[r] if e.cycle >= first_cycle] for r in RULES}
    if side["power_clocks"] and not found["H"]:   # rule H would have looked at nothing
        raise LasplitError(f"no power-clock ({', '.join(side['power_clocks'])}) has a flat top "
                           f"at 0 or {vdd:g} V in the {ramp:g} ns plot: not power-clocks of this vdd")
    pa = PlotAudit(ramp, True)
    for rule in RULES:
        pa.counts[rule] = len(found[rule])
        pa.largest[rule] = max(found[rule], key=lambda e: e.value, default=None)
        pa.events += [e for e in found[rule] if e.reported]
    pa.events.sort(key=lambda e: (e.t_s, e.rule))
    return pa


# ---------------------------------------------------------------- input

def sidecar_path(raw_path: str | Path) -> Path:
    return Path(raw_path).with_suffix(".json")


def _bad(path: Path, what: str) -> LasplitError:
    return LasplitError(f"corrupt sidecar {path}: {what}")


def _need(obj, key: str, kinds, path: Path, where: str = ""):
    if not isinstance(obj, dict) or key not in obj:
        raise _bad(path, f"{where}'{key}' missing")
    val = obj[key]
    if not isinstance(val, kinds) or isinstance(val, bool):
        raise _bad(path, f"{where}'{key}' has the wrong type ({type(val).__name__})")
    return val


def load_sidecar(raw_path: str | Path) -> dict:
    """The sidecar beside the raw file, its structure checked, vector names in lower case."""
    path = sidecar_path(raw_path)
    if not path.is_file():
        raise LasplitError(f"sidecar not found: {path} (`lasplit sim` writes it beside {Path(raw_path).name})")
    try:
        side = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise _bad(path, f"not JSON ({exc})") from None
    if not isinstance(side, dict):
        raise _bad(path, "not a JSON object")
    _need(side, "cell", str, path)
    _need(side, "corner", str, path)
    vdd = _need(side, "vdd", (int, float), path)
    if not vdd > 0:
        raise _bad(path, f"vdd {vdd} is not positive")
    corners = spec()["corners"]
    if side["corner"] in corners and abs(corners[side["corner"]]["vdd_v"] - vdd) > 1e-6:
        raise _bad(path, f"vdd {vdd} V is not corner {side['corner']}'s "
                         f"{corners[side['corner']]['vdd_v']} V")
    plots = _need(side, "plots", list, path)
    if not plots:
        raise _bad(path, "no plots")
    for k, p in enumerate(plots):
        w = f"plots[{k}]: "
        for key, kinds in (("ramp_ns", (int, float)), ("tick_s", (int, float)),
                           ("cycles", int), ("ticks_per_cycle", int)):
            _need(p, key, kinds, path, w)
        if not p["ramp_ns"] > 0 or not math.isclose(p["ramp_ns"] * 1e-9, p["tick_s"], rel_tol=1e-6):
            raise _bad(path, f"{w}ramp_ns {p['ramp_ns']} and tick_s {p['tick_s']} disagree")
    clocks = _need(side, "power_clocks", list, path)
    if not all(isinstance(c, str) for c in clocks):
        raise _bad(path, "power_clocks must be vector names")
    side["power_clocks"] = [c.lower() for c in clocks]
    if "vth_table" not in side:
        raise _bad(path, "'vth_table' missing (rule Q's per-corner threshold table, which "
                         "`lasplit sim` writes)")
    sws = _need(side, "switches", list, path)
    if not sws:
        raise _bad(path, "no switches")
    for k, sw in enumerate(sws):
        w = f"switches[{k}]: "
        _need(sw, "name", str, path, w)
        for node in ("a", "b"):
            if node not in sw or not (sw[node] is None or isinstance(sw[node], str)):
                raise _bad(path, f"{w}'{node}' missing, or neither a vector name nor null")
            sw[node] = sw[node] and sw[node].lower()
        fets = _need(sw, "fets", list, path, w)
        if not fets:
            raise _bad(path, f"{w}no fets")
        for j, f in enumerate(fets):
            wf = f"{w}fets[{j}]: "
            for key in ("name", "type", "gate", "id"):
                _need(f, key, str, path, wf)
            body = _need(f, "body", (str, int, float), path, wf)
            if f["type"] not in ("n", "p"):
                raise _bad(path, f"{wf}type '{f['type']}' is neither n nor p")
            for key in ("gate", "id"):
                f[key] = f[key].lower()
            if not isinstance(body, str) and not math.isfinite(body):
                raise _bad(path, f"{wf}body {body} is not a finite voltage")
            f["body"] = body.lower() if isinstance(body, str) else float(body)
    nodes = {n for sw in sws for n in (sw["a"], sw["b"])}
    for c in side["power_clocks"]:
        if c not in nodes:   # rule H would see no switch at all
            raise _bad(path, f"power-clock {c} is a channel node of no switch")
    table = _need(side, "vth_table", dict, path)
    for typ in sorted({f["type"] for sw in sws for f in sw["fets"]}):
        w = "vth_table: "
        tab = _need(table, typ, dict, path, w)
        x, y = (_need(tab, key, list, path, f"{w}{typ}: ") for key in ("vsb", "vth"))
        if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                   for v in x + y):
            raise _bad(path, f"{w}{typ}: vsb and vth must be finite numbers")
        if len(x) != len(y) or len(x) < 2:
            raise _bad(path, f"{w}{typ}: {len(x)} vsb and {len(y)} vth values (two or more, "
                             "as many of each)")
        if any(b <= a for a, b in zip(x, x[1:])) or any(v <= 0 for v in y):
            raise _bad(path, f"{w}{typ}: vsb must ascend and |vth| be positive")
    return side


def _vectors(side: dict) -> set[str]:
    names = set(side["power_clocks"]) | {"time"}
    for sw in side["switches"]:
        names |= {sw["a"], sw["b"]} - {None}
        for f in sw["fets"]:
            names |= {f["gate"], f["id"]} | ({f["body"]} if isinstance(f["body"], str) else set())
    return names


def load(raw_path: str | Path) -> tuple[dict, list[dict[str, np.ndarray]]]:
    """The checked sidecar and the raw file's plots, which must match it."""
    raw_path = Path(raw_path)
    plots = read_plots(raw_path)
    side = load_sidecar(raw_path)
    if len(plots) != len(side["plots"]):
        raise LasplitError(f"{raw_path} holds {len(plots)} plot(s) but its sidecar "
                           f"{sidecar_path(raw_path)} describes {len(side['plots'])}")
    need = _vectors(side)
    for k, plot in enumerate(plots):
        missing = sorted(need - set(plot))
        if missing:
            raise LasplitError(f"{raw_path} plot {k} lacks vectors its sidecar names: "
                               f"{', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
        if np.any(np.diff(plot["time"]) < 0):
            raise LasplitError(f"corrupt waveform file {raw_path}: plot {k}'s time goes backwards")
    return side, plots


# ---------------------------------------------------------------- floating nodes

def floating(raw_path: str | Path, instance: str = "xf", at: str = "PHI") -> list[dict]:
    """The inner nodes of `instance` (F) that no switch conducts into at the end of each
    flat top of `at`'s split: every switch with the node as a channel node has its
    overdrive (as rule Q reads it) below 0 there. Not a rule of the spec and never
    reported as one: a floating node while the rails are split is what an SCRL network
    must not leave (the NAND's series node without its hold pfet). One dict per node
    and read boundary: ramp_ns, cycle, node, v (V), overdrive (V, the largest)."""
    from lasplit.sim import sequence
    side, plots = load(raw_path)
    prefix = f"v({instance}."
    out = []
    for k, plot in enumerate(plots):
        meta = side["plots"][k]
        ramp = float(meta["ramp_ns"])
        t = plot["time"]
        sws = switches(plot, side, ramp)
        nodes = sorted({n for sw in sws for n in sw.nodes if n and n.startswith(prefix)})
        for c in range(int(meta["cycles"])):
            tq = (c * int(meta["ticks_per_cycle"]) + sequence.SPLIT[at][1]) * float(meta["tick_s"])
            for node in nodes:
                od = max(float(np.interp(tq, t, sw.overdrive)) for sw in sws if node in sw.nodes)
                if od < 0:
                    out.append({"ramp_ns": ramp, "cycle": c, "node": node,
                                "v": float(np.interp(tq, t, plot[node])), "overdrive": od})
    return out


# ---------------------------------------------------------------- entry points

def audit(raw_path: str | Path, first_cycle: int = 0) -> Report:
    """Audit every plot of a raw file (and its sidecar) against S, Q and H; with
    first_cycle, only the events of cycles from it on (a bench's first cycle starts from
    the operating point at rest, where at ff, -40 C, inner nodes sit off neutral by their
    leakage balance, 0.39-0.43 V in scrl_inv_1 and scrl_nand2_1, and the first turn-on
    sparks once: not an event of the cycle)."""
    side, plots = load(raw_path)
    vdd = float(side["vdd"])
    return Report(str(raw_path), side["cell"], side["corner"], vdd, limits(vdd), valid_ramps_ns(),
                  [audit_plot(p, side, k, first_cycle) for k, p in enumerate(plots)])


def summary(rep: Report) -> str:
    parts = []
    for rule in RULES:
        e = rep.largest(rule)
        parts.append(f"{rule} {e.value:.4g} {e.unit} ({e.kind}, {e.switch}, {e.ramp_ns:g} ns)"
                     if e else f"{rule} none")
    audited = ", ".join(f"{p.ramp_ns:g}" for p in rep.plots if p.audited)
    return (f"rules {rep.cell} {rep.corner} ({rep.vdd:g} V): {len(rep.events)} event(s) reported; "
            f"audited ramps {audited} ns; largest " + "; ".join(parts))


def main(raw_path: Path, json_path: Path | None) -> int:
    """`lasplit rules RAW [--json OUT]`: 0 when nothing is reported, 1 otherwise."""
    rep = audit(raw_path)
    lo, hi = rep.valid_ramps_ns
    if not any(p.audited for p in rep.plots):
        raise LasplitError(f"{raw_path}: no plot has a ramp within the audit's validity "
                           f"({lo:g} to {hi:g} ns): nothing audited")
    for e in rep.events:
        print(e.line())
    for r in rep.not_audited:
        print(f"ramp {r:g} ns: not audited (the audit holds for ramps of {lo:g} to {hi:g} ns)")
    print(summary(rep))
    if json_path is not None:
        from lasplit.util import write_atomic
        write_atomic(json_path, json.dumps(rep.to_dict(), indent=1) + "\n")
    return 1 if rep.events else 0
