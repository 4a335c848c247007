"""The adiabatic audit (lasplit.sim.rules, `lasplit rules`): rules S, Q and H.

Synthetic cases are piecewise-linear waveforms written with lasplit.sim.raw.write and
a sidecar (with its threshold table: flat at 0.5 V unless a case needs a Vsb-dependent
one), every corner on the time grid, so each figure has an exact expected value;
every limit has a case just past it (reported) and one just inside (not). The
integration cases (gate 4) run the bench on the extracted netlist of every registered
cell at the spec's audit ramps, tt and ss: the good cell (three periods of its data)
shows no event; faults named by role and planted in every cycle of a lead item and one
period are caught (restore skipped, early hand-back, the inputs at rest while PHI
splits, each input held at 35 % and 65 % of vdd). Each fault is a deliberate test bug:
a patch under tests/patches/stimulus applied to a copy of the stimulus the bench writes
(lasplit.sim.bench.write_stimulus), run by the bench from that copy.
"""
from __future__ import annotations

import functools
import json
from pathlib import Path

import numpy as np
import pytest

import patches
import simcache
import simcases as sc
from lasplit import cli
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import bench, raw, rules, sequence
from lasplit.spec import spec
from lasplit.spec import vdd as corner_vdd

pytestmark = pytest.mark.xdist_group("rules")   # one xdist worker, its session fixtures

R = spec()["rules"]
VREF = spec()["supply"]["vdd_v"]
EV, EI = R["event_v"], R["event_i_na"] * 1e-9
NS = 1e-9
T_END = 400 * NS
JUST = (1.004, 0.996)              # just past a limit, just inside it


def energy_limit(key: str, corner: str = "tt") -> float:
    """A spec energy threshold (J) at a corner: scaled with (vdd / vdd_ref)^2."""
    return R[key] * 1e-18 * (corner_vdd(corner) / VREF) ** 2


# ---------------------------------------------------------------- synthetic cases

def grid(*corners, step=1 * NS, t_end=T_END):
    return np.union1d(np.arange(0.0, t_end + step / 2, step), np.array(corners, dtype=float))


def pw(t, pts):
    """A piecewise-linear waveform through (time, value) corners."""
    ts, vs = zip(*pts)
    return np.interp(t, ts, vs)


def corner_times(*waves):
    return [p[0] for w in waves for p in w]


def fet(name, typ, gate, body=None):
    """A FET of a switch; its body a vector name or a voltage (nfet 0 V, pfet 1.8 V)."""
    body = (0.0 if typ == "n" else VREF) if body is None else body
    return {"name": name, "type": typ, "gate": gate, "body": body, "id": f"i(@m.{name}[id])"}


def table(vth0=0.5, k=0.0, lo=-0.25, hi=2.0, step=0.25):
    """A threshold table: |Vth| = vth0 + k * Vsb at Vsb from lo to hi (both included)."""
    vsb = [float(x) for x in np.arange(lo, hi + step / 2, step) if x <= hi]
    if vsb[-1] != hi:
        vsb.append(hi)
    return {"vsb": vsb, "vth": [vth0 + k * x for x in vsb]}


FLAT = {"n": table(), "p": table()}       # |Vth| 0.5 V at every Vsb


def write_case(folder, name, plots, switches, clocks=(), corner="tt", ramps=(20.0,), vth_table=FLAT):
    """NAME.raw (the plots) and NAME.json (the sidecar) in folder; returns the raw path."""
    path = raw.write(folder / f"{name}.raw", plots)
    side = {"cell": "synthetic", "corner": corner, "vdd": corner_vdd(corner),
            "plots": [{"ramp_ns": r, "tick_s": r * NS, "cycles": 1, "ticks_per_cycle": 12}
                      for r in ramps],
            "power_clocks": list(clocks), "switches": switches, "vth_table": vth_table,
            "results": {}}
    (folder / f"{name}.json").write_text(json.dumps(side))
    return path


def one_switch(t, v, i, gate=None, corner="tt"):
    """Switch 'sw': one nfet between v(a) and ground; gate at vdd unless given (always on)."""
    vdd = corner_vdd(corner)
    return {"time": t, "v(a)": v, "v(g)": np.full_like(t, vdd) if gate is None else gate,
            "i(@m.m1[id])": i}


SW = [{"name": "sw", "a": "v(a)", "b": None, "fets": [fet("m1", "n", "v(g)")]}]


def audit_one(tmp_path, plot, switches=SW, clocks=(), corner="tt", ramp=20.0, name="case",
              vth_table=FLAT):
    return rules.audit(write_case(tmp_path, name, [plot], switches, clocks, corner, (ramp,),
                                  vth_table))


def reported(rep, rule):
    return [e for e in rep.events if e.rule == rule]


# ---------------------------------------------------------------- rule S

PULSE = [(0, 0), (100 * NS, 0), (110 * NS, 1), (150 * NS, 1), (160 * NS, 0), (T_END, 0)]
RISE, FLAT = 10 * NS, 40 * NS


def area_above(peak, level):
    """Integral of PULSE*peak over where it exceeds level (ramps of RISE, flat FLAT)."""
    c = level / peak
    return peak * (FLAT + RISE * (1 - c * c))


def s_case(kind, energy):
    """A spark (V held, I pulse) or a squelch (I held, V pulse) of the given energy (J)."""
    t = grid(*corner_times(PULSE))
    if kind == "spark":
        ip = 10e-9
        return one_switch(t, np.full_like(t, energy / area_above(ip, EI)), ip * pw(t, PULSE))
    vp = 0.5
    return one_switch(t, vp * pw(t, PULSE), np.full_like(t, energy / area_above(vp, EV)))


@pytest.mark.parametrize("kind", ["spark", "squelch"])
@pytest.mark.parametrize("factor", JUST)
def test_s_energy_limit(tmp_path, kind, factor):
    energy = energy_limit("event_energy_aj") * factor
    rep = audit_one(tmp_path, s_case(kind, energy))
    e = rep.largest("S")
    assert e.kind == kind and e.switch == "sw"
    assert e.value == pytest.approx(energy * 1e18, rel=1e-9)
    assert rep.plots[0].counts["S"] == 1
    assert len(reported(rep, "S")) == (1 if factor > 1 else 0)
    # the interval starts where the later of V and I crosses its threshold
    t_start = 100 * NS + RISE * ((EI / 10e-9) if kind == "spark" else (EV / 0.5))
    assert e.t_s == pytest.approx(t_start, rel=1e-12)


@pytest.mark.parametrize("factor", (1.001, 0.999))
def test_s_event_v(tmp_path, factor):
    """V just above event_v with a large current is an event; just below, nothing."""
    t = grid(*corner_times(PULSE))
    rep = audit_one(tmp_path, one_switch(t, np.full_like(t, EV * factor), 1e-6 * pw(t, PULSE)))
    assert len(reported(rep, "S")) == (1 if factor > 1 else 0)
    assert rep.plots[0].counts["S"] == (1 if factor > 1 else 0)


@pytest.mark.parametrize("factor", (1.001, 0.999))
def test_s_event_i(tmp_path, factor):
    """I just above event_i across a large voltage is an event; just below, nothing."""
    t = grid()
    v = pw(t, [(0, 0), (50 * NS, 0), (60 * NS, 1.8), (340 * NS, 1.8), (350 * NS, 0), (T_END, 0)])
    rep = audit_one(tmp_path, one_switch(t, v, np.full_like(t, EI * factor)))
    assert len(reported(rep, "S")) == (1 if factor > 1 else 0)
    if factor > 1:
        assert rep.events[0].kind == "squelch"


@pytest.mark.parametrize("first,kind", [("v", "spark"), ("i", "squelch")])
def test_s_kind_inside_one_step(tmp_path, first, kind):
    """V and I cross their thresholds between the same two time points: the
    interpolated order decides (I last: a spark; V last: a squelch)."""
    t = np.array([0, 100, 110, 300, 310, 400]) * NS
    early, late = 5.0, 1.25          # crossing at 20 % and at 80 % of the step
    v = EV * np.array([0, early if first == "v" else late, 10, 10, 0, 0])
    i = EI * np.array([0, late if first == "v" else early, 1000, 1000, 0, 0])
    rep = audit_one(tmp_path, one_switch(t, v, i))
    (e,) = reported(rep, "S")
    assert e.kind == kind
    assert e.t_s == pytest.approx(100 * NS * 0.8, rel=1e-12)   # in the step 0..100 ns


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("factor", JUST)
def test_s_energy_scales_with_vdd(tmp_path, corner, factor):
    """At ss (1.6 V) and ff (1.95 V) the event energy limit is 250 aJ * (vdd/1.8)^2."""
    energy = energy_limit("event_energy_aj", corner) * factor
    t = grid(*corner_times(PULSE))
    plot = one_switch(t, np.full_like(t, energy / area_above(10e-9, EI)), 10e-9 * pw(t, PULSE),
                      corner=corner)
    rep = audit_one(tmp_path, plot, corner=corner)
    assert rep.limits["event_energy_aj"] == pytest.approx(energy_limit("event_energy_aj", corner) * 1e18)
    assert len(reported(rep, "S")) == (1 if factor > 1 else 0)
    if (corner, factor > 1) in (("ss", True), ("ff", False)):   # the tt limit would say otherwise
        assert (energy > energy_limit("event_energy_aj", "tt")) != (factor > 1)


# ---------------------------------------------------------------- rule Q

def q_case(i_off, corner="tt", v_rise=None, v_top=0.9, step=1 * NS, edge=10 * NS):
    """An nfet (vth 0.5) whose gate falls from vdd to 0 over 100 ns .. 100 ns + edge carries
    i_off until 1 ns after it turns off; then V rises from 0 to v_top over v_rise (by
    default over the 5 ns after the gate's edge). The gate passes the 10 % of vdd around
    its value at the turn-off in edge / 10 on its straight edge: t_g = edge."""
    vdd = corner_vdd(corner)
    v_rise = v_rise or (100 * NS + edge, 105 * NS + edge)
    gate_pts = [(0, vdd), (100 * NS, vdd), (100 * NS + edge, 0), (T_END, 0)]
    tc = 100 * NS + edge * (vdd - 0.5) / vdd
    i_pts = [(0, i_off), (tc + 1 * NS, i_off), (tc + 2 * NS, 0), (T_END, 0)]
    v_pts = [(0, 0), (v_rise[0], 0), (v_rise[1], v_top), (T_END, v_top)]
    t = grid(*corner_times(gate_pts, v_pts), *[p[0] for p in i_pts[1:3]], step=step)
    return one_switch(t, pw(t, v_pts), pw(t, i_pts), gate=pw(t, gate_pts), corner=corner), tc, v_pts


def stranded(i_off, t_off_ns, dv, vdd):
    return 0.5 * (i_off * t_off_ns * NS / (vdd / 2)) * dv ** 2


# The gates of q_case and vsb_case swing vdd in 10 ns, straight through the turn-off:
# t_g = 10 ns, below the 20 ns (or 50 ns) ramp of their plots, so t_off = 10 ns.
T_OFF_NS = 10.0


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("factor", JUST)
def test_q_limit(tmp_path, corner, factor):
    vdd = corner_vdd(corner)
    es = energy_limit("stranded_energy_aj", corner) * factor
    i_off = es / stranded(1.0, T_OFF_NS, 0.9, vdd)
    plot, tc, _ = q_case(i_off, corner)
    rep = audit_one(tmp_path, plot, corner=corner)
    e = rep.largest("Q")
    assert rep.plots[0].counts["Q"] == 1 and e.kind == "squelch"
    assert e.t_s == pytest.approx(tc, rel=1e-12)          # interpolated, not a grid point
    assert not np.any(np.isclose(plot["time"], tc, rtol=0, atol=1e-15))
    assert e.detail["i_off_na"] == pytest.approx(i_off * 1e9, rel=1e-9)
    assert e.detail["t_g_ns"] == pytest.approx(T_OFF_NS, rel=1e-9)
    assert e.detail["t_off_ns"] == pytest.approx(T_OFF_NS, rel=1e-9) and e.detail["fet"] == "m1"
    assert e.value == pytest.approx(es * 1e18, rel=1e-9)
    assert [x.rule for x in rep.events] == (["Q"] if factor > 1 else [])


@pytest.mark.parametrize("edge_ns", [19.6, 20.4])
def test_q_t_off_is_the_gate_edge_when_faster_than_the_ramp(tmp_path, edge_ns):
    """t_off = min(T, t_g): a gate edge of 19.6 ns (t_g 19.6 ns, just below T = 20 ns)
    strands 0.98 of what T would; one of 20.4 ns (t_g 20.4 ns, just above) strands the
    full figure with T. The current is set so that T gives just past the limit."""
    vdd = corner_vdd("tt")
    es_T = energy_limit("stranded_energy_aj") * JUST[0]
    i_off = es_T / stranded(1.0, 20.0, 0.9, vdd)
    plot, tc, _ = q_case(i_off, edge=edge_ns * NS)
    rep = audit_one(tmp_path, plot)
    e = rep.largest("Q")
    t_off = min(20.0, edge_ns)
    assert e.t_s == pytest.approx(tc, rel=1e-12)
    assert e.detail["t_g_ns"] == pytest.approx(edge_ns, rel=1e-9)
    assert e.detail["t_off_ns"] == pytest.approx(t_off, rel=1e-9)
    assert e.value == pytest.approx(stranded(i_off, t_off, 0.9, vdd) * 1e18, rel=1e-9)
    assert [x.rule for x in rep.events] == (["Q"] if edge_ns > 20 else [])


# The gate of gate_case falls at 0.18 V/ns (vdd in 10 ns) except where it holds; the
# nfet turns off where it passes 0.5 V (vth 0.5 V, source at 0). The band around that
# is 0.41 V .. 0.59 V; at 0.18 V/ns each half takes 0.5 ns.
RATE = 1.8 / (10 * NS)


def gate_case(gate_pts, tc, i_off=50e-9):
    """One nfet with the given gate (crossing 0.5 V at tc) carrying i_off until 1 ns after
    tc; V rises from 0 to 0.9 V over tc + 3 ns .. tc + 8 ns."""
    i_pts = [(0, i_off), (tc + 1 * NS, i_off), (tc + 2 * NS, 0), (T_END, 0)]
    v_pts = [(0, 0), (tc + 3 * NS, 0), (tc + 8 * NS, 0.9), (T_END, 0.9)]
    t = grid(*corner_times(gate_pts, i_pts, v_pts))
    return one_switch(t, pw(t, v_pts), pw(t, i_pts), gate=pw(t, gate_pts))


def _after_hold(hold):
    """Down to 0.45 V (inside the band) at 107.5 ns, held for `hold`, then down to 0:
    0.41 V is reached hold + 0.5 ns after the turn-off."""
    t1 = 107.5 * NS
    return [(0, 1.8), (100 * NS, 1.8), (t1, 0.45), (t1 + hold, 0.45), (t1 + hold + 0.45 / RATE, 0),
            (T_END, 0)], 100 * NS + 1.3 / RATE


def _before_hold():
    """Down to 0.54 V (inside the band) at 80 ns, held to 105 ns, then down to 0: 0.59 V
    was last met 25.5 ns before the turn-off, 0.41 V is reached 0.5 ns after it."""
    t0 = 80 * NS - 1.26 / RATE
    return [(0, 1.8), (t0, 1.8), (80 * NS, 0.54), (105 * NS, 0.54), (105 * NS + 0.54 / RATE, 0),
            (T_END, 0)], 105 * NS + 0.04 / RATE


@pytest.mark.parametrize("case,t_g_ns", [
    # one side beyond T: twice the other side's 0.5 ns, times 10
    (lambda: _after_hold(25 * NS), 10.0),
    (_before_hold, 10.0),
    # 0.41 V reached 19.9 ns after (within T = 20 ns): both sides count, 10 * (0.5 + 19.9);
    # 20.1 ns after (beyond T): one side
    (lambda: _after_hold(19.4 * NS), 204.0),
    (lambda: _after_hold(19.6 * NS), 10.0),
    # 0.09 V takes 25 ns on either side (vdd over 500 ns): neither side, t_g = T
    (lambda: ([(0, 1.8), (500 * NS, 0), (T_END, 0)], 1.3 / 1.8 * 500 * NS), 20.0),
])
def test_q_t_g_sides(tmp_path, case, t_g_ns):
    """t_g from the gate's time through the 10 % of vdd around its value at the turn-off:
    both sides when within T of it, twice the one side that is, T when neither is."""
    gate_pts, tc = case()
    i_off = 50e-9
    rep = audit_one(tmp_path, gate_case(gate_pts, tc, i_off))
    e = rep.largest("Q")
    assert rep.plots[0].counts["Q"] == 1 and e.t_s == pytest.approx(tc, rel=1e-12)
    assert e.detail["t_g_ns"] == pytest.approx(t_g_ns, rel=1e-9)
    t_off = min(20.0, t_g_ns)
    assert e.detail["t_off_ns"] == pytest.approx(t_off, rel=1e-9)
    assert e.value == pytest.approx(stranded(i_off, t_off, 0.9, corner_vdd("tt")) * 1e18, rel=1e-9)


def test_q_dv_over_the_plots_ramp(tmp_path):
    """dV is V's growth over the next ramp time T of the plot (here 50 ns), V still rising after."""
    vdd = corner_vdd("tt")
    i_off = 30e-9
    plot, tc, v_pts = q_case(i_off, v_rise=(104 * NS, 204 * NS), v_top=1.8, step=0.7 * NS)
    rep = audit_one(tmp_path, plot, ramp=50.0)
    dv = np.interp(tc + 50 * NS, *zip(*v_pts)) - np.interp(tc, *zip(*v_pts))
    e = rep.largest("Q")
    assert e.detail["dv"] == pytest.approx(dv, rel=1e-9)
    assert e.detail["t_off_ns"] == pytest.approx(T_OFF_NS, rel=1e-9)   # t_g, not T = 50 ns
    assert e.value == pytest.approx(stranded(i_off, T_OFF_NS, dv, vdd) * 1e18, rel=1e-9)


@pytest.mark.parametrize("edge_ns", [20.0, 5.0])
def test_q_two_fet_switch_turns_off_with_its_last_fet(tmp_path, edge_ns):
    """A transmission gate: the nfet turns off at 100 ns, the pfet (channel = the higher
    node) only at 200 ns: one turn-off, at the pfet's crossing, and t_g is the pfet's
    gate's (its edge; the nfet's gate, flat then, would give T)."""
    t = grid(190 * NS + edge_ns * NS)
    vdd = corner_vdd("tt")
    va = np.full_like(t, 1.2)                 # channel 1.2 V (a) and 1.0 V (b)
    vb = np.full_like(t, 1.0)
    gn = pw(t, [(0, vdd), (90 * NS, vdd), (110 * NS, 0), (T_END, 0)])   # nfet off at 1.0+0.5
    gp = pw(t, [(0, 0), (190 * NS, 0), (190 * NS + edge_ns * NS, vdd), (T_END, vdd)])  # off at 1.2-0.5
    plot = {"time": t, "v(a)": va, "v(b)": vb, "v(p)": gn, "v(p_b)": gp,
            "i(@m.mn[id])": np.full_like(t, 50e-9), "i(@m.mp[id])": np.full_like(t, 50e-9)}
    sw = [{"name": "tg", "a": "v(a)", "b": "v(b)",
           "fets": [fet("mn", "n", "v(p)"), fet("mp", "p", "v(p_b)")]}]
    rep = audit_one(tmp_path, plot, switches=sw)
    assert rep.plots[0].counts["Q"] == 1
    e = rep.largest("Q")
    assert e.t_s == pytest.approx(190 * NS + edge_ns * NS * (0.7 / vdd), rel=1e-12)
    assert e.detail["i_off_na"] == pytest.approx(100.0)
    assert e.detail["fet"] == "mp" and e.detail["t_g_ns"] == pytest.approx(edge_ns, rel=1e-9)


# rule Q with a threshold that depends on Vsb: V0 + K * Vsb from the table
V0, K = 0.5, 0.25
BODY_EFFECT = {"n": table(V0, K), "p": table(V0, K)}
VS, VBODY = {"n": 0.625, "p": 1.25}, {"n": 0.125, "p": 1.75}    # Vsb 0.5 V, exactly


def vsb_case(typ, i_off, vth_at, corner="tt"):
    """One FET of type typ with its source (the lower channel node for an nfet, the higher
    for a pfet) held at VS and its body a vector at VBODY: Vsb = 0.5 V. Its gate turns it
    off over 100..110 ns while its current falls linearly from i0 to 0; after, the drain
    moves 0.9 V away over 110..115 ns. i0 is set so that the current at the crossing of
    Vg - Vs - vth_at (pfet: Vs - Vg - vth_at) is i_off. Returns the plot, the switch and
    that crossing."""
    vdd = corner_vdd(corner)
    vs = VS[typ]
    if typ == "n":     # gate vdd -> 0, off where Vg = Vs + vth
        gate_pts = [(0, vdd), (100 * NS, vdd), (110 * NS, 0), (T_END, 0)]
        tc = 100 * NS + 10 * NS * (vdd - vs - vth_at) / vdd
        drain = [(0, vs), (110 * NS, vs), (115 * NS, vs + 0.9), (T_END, vs + 0.9)]
    else:              # gate 0 -> vdd, off where Vg = Vs - vth
        gate_pts = [(0, 0), (100 * NS, 0), (110 * NS, vdd), (T_END, vdd)]
        tc = 100 * NS + 10 * NS * (vs - vth_at) / vdd
        drain = [(0, vs), (110 * NS, vs), (115 * NS, vs - 0.9), (T_END, vs - 0.9)]
    i0 = i_off * 10 * NS / (110 * NS - tc)
    i_pts = [(0, i0), (100 * NS, i0), (110 * NS, 0), (T_END, 0)]
    t = grid(*corner_times(gate_pts, drain, i_pts))
    plot = {"time": t, "v(s)": np.full_like(t, vs), "v(d)": pw(t, drain), "v(g)": pw(t, gate_pts),
            "v(body)": np.full_like(t, VBODY[typ]), "i(@m.m1[id])": pw(t, i_pts)}
    sw = [{"name": "sw", "a": "v(d)", "b": "v(s)", "fets": [fet("m1", typ, "v(g)", "v(body)")]}]
    return plot, sw, tc


@pytest.mark.parametrize("typ", ["n", "p"])
@pytest.mark.parametrize("factor", JUST)
def test_q_threshold_from_the_table_at_vsb(tmp_path, typ, factor):
    """|Vth| is the table's at the FET's Vsb (0.5 V: 0.625 V), read with the body vector.
    Just past 180 aJ is reported, just inside is not; the same waveforms read with the
    threshold at Vsb = 0 (0.5 V) turn off later, at a smaller current, and the case just
    past the limit would pass."""
    vdd = corner_vdd("tt")
    es = energy_limit("stranded_energy_aj") * factor
    i_off = es / stranded(1.0, T_OFF_NS, 0.9, vdd)
    plot, sw, tc = vsb_case(typ, i_off, V0 + K * 0.5)
    rep = audit_one(tmp_path, plot, switches=sw, vth_table=BODY_EFFECT)
    e = rep.largest("Q")
    assert rep.plots[0].counts["Q"] == 1
    assert e.t_s == pytest.approx(tc, rel=1e-12)
    assert e.detail["i_off_na"] == pytest.approx(i_off * 1e9, rel=1e-9)
    assert e.value == pytest.approx(es * 1e18, rel=1e-9)
    assert [x.rule for x in rep.events] == (["Q"] if factor > 1 else [])
    # the threshold at Vsb = 0 everywhere: the verdict of the case just past changes
    flat = {t: table(V0) for t in "np"}
    rep0 = audit_one(tmp_path, plot, switches=sw, vth_table=flat, name="flat")
    e0 = rep0.largest("Q")
    _, _, tc0 = vsb_case(typ, i_off, V0)
    assert e0.t_s == pytest.approx(tc0, rel=1e-12) and tc0 > tc
    assert e0.value < 0.95 * e.value and not rep0.events


@pytest.mark.parametrize("lo,hi,ok", [(0.5, 2.0, True), (0.5005, 2.0, False),
                                      (-0.25, 0.5, True), (-0.25, 0.4995, False)])
def test_q_table_must_cover_the_vsb_met(tmp_path, lo, hi, ok):
    """A table that stops just short of the Vsb met (0.5 V), below or above, is refused:
    never extrapolated. One that reaches it exactly is read."""
    plot, sw, tc = vsb_case("n", 10e-9, V0 + K * 0.5)
    tab = {"n": table(V0, K, lo=lo, hi=hi)}
    if ok:
        rep = audit_one(tmp_path, plot, switches=sw, vth_table=tab)
        assert rep.largest("Q").t_s == pytest.approx(tc, rel=1e-12)
    else:
        with pytest.raises(LasplitError, match="m1 meets Vsb = 0.5 V .* outside its threshold table"):
            audit_one(tmp_path, plot, switches=sw, vth_table=tab)


def test_q_table_of_each_type_is_needed(tmp_path, capsys):
    """A sidecar without a table, or without the table of a type its FETs have, is refused."""
    plot, sw, _ = vsb_case("p", 10e-9, V0 + K * 0.5)
    path = write_case(tmp_path, "no_p", [plot], sw, vth_table={"n": table()})
    one_line_error(capsys, cli.main(["rules", str(path)]), "corrupt sidecar", "no_p.json",
                   "vth_table: 'p' missing")
    path = write_case(tmp_path, "none", [plot], sw, vth_table=None)
    side = json.loads(path.with_suffix(".json").read_text())
    side.pop("vth_table")
    path.with_suffix(".json").write_text(json.dumps(side))
    one_line_error(capsys, cli.main(["rules", str(path)]), "corrupt sidecar", "none.json",
                   "'vth_table' missing")


# ---------------------------------------------------------------- rule H

TICK = 20 * NS
CLK = [(0, 0.9), (40 * NS, 0.9), (60 * NS, 1.8), (120 * NS, 1.8), (140 * NS, 0.9), (T_END, 0.9)]
TOP = (60 * NS, 120 * NS)                       # the flat top: 3 ticks
W0, W1 = 72 * NS, 108 * NS                      # its middle 60 %
HV = 0.9                                        # V across the switch on the flat top


def h_case(i_pts, extra_switch=None, clock_pts=CLK, vx=HV):
    """A power-clock v(phi) with one switch (phi to x) carrying i_pts; x held at vx (by
    default the neutral level: HV across the switch on either flat top, 0 at rest)."""
    t = grid(*corner_times(i_pts, clock_pts), step=0.5 * NS)
    vclk = pw(t, clock_pts)
    plot = {"time": t, "v(phi)": vclk, "v(x)": np.full_like(t, vx), "v(g)": np.full_like(t, 0.0),
            "i(@m.m1[id])": pw(t, i_pts)}
    sws = [{"name": "up", "a": "v(phi)", "b": "v(x)", "fets": [fet("m1", "p", "v(g)")]}]
    if extra_switch:
        name, a, i2 = extra_switch
        plot[f"i(@m.{name}[id])"] = pw(t, i2)
        sws.append({"name": name, "a": a, "b": "v(x)", "fets": [fet(name, "p", "v(g)")]})
    return plot, sws


def held(level, spikes=()):
    """A constant current with 1 uA triangles (start, end) on top."""
    pts = [(0, level)]
    for a, b in spikes:
        pts += [(a, level), ((a + b) / 2, 1e-6), (b, level)]
    return pts + [(T_END, level)]


OUTER = [(61 * NS, 71 * NS), (109 * NS, 119 * NS)]   # inside the flat top, outside its middle


@pytest.mark.parametrize("factor", (1.01, 0.99))
def test_h_limit(tmp_path, factor, capsys):
    """10.1 nW (a current held across HV) over the middle 60 % is a fight, 9.9 nW is
    not, whatever flows in the outer 20 % at each end. The CLI and its JSON report say
    power in nW."""
    power = R["hold_power_nw"] * 1e-9 * factor
    plot, sws = h_case(held(power / HV, OUTER))
    path = write_case(tmp_path, "h", [plot], sws, ["v(phi)"])
    rep = rules.audit(path)
    e = rep.largest("H")
    assert rep.plots[0].counts["H"] == 1 and e.unit == "nW"
    assert e.t_s == pytest.approx(W0) and e.detail["t_end_ns"] == pytest.approx(W1 * 1e9)
    assert e.value == pytest.approx(power * 1e9, rel=1e-9)
    assert rep.limits["hold_power_nw"] == R["hold_power_nw"]
    assert len(reported(rep, "H")) == (1 if factor > 1 else 0)
    # (the current across HV through the clock's ramps is an S squelch too, as in a real fight)
    out_json = tmp_path / "h_report.json"
    cli.main(["rules", str(path), "--json", str(out_json)])
    lines = [ln for ln in capsys.readouterr().out.splitlines() if ln.startswith("H ")]
    got = json.loads(out_json.read_text())
    assert got["units"]["H"] == "nW" and got["limits"]["hold_power_nw"] == R["hold_power_nw"]
    assert got["plots"][0]["largest"]["H"]["unit"] == "nW"
    if factor > 1:
        (line,) = lines
        assert line.startswith("H fight   v(phi)[up]  ramp 20 ns") and "power 10.1 nW (limit 10)" in line
    else:
        assert lines == []


@pytest.mark.parametrize("inside", [True, False])
def test_h_middle_window(tmp_path, inside):
    """A 1 ns spike (0.5 fC across HV) just inside the middle 60 % makes a fight; just
    outside, not."""
    spike = (W0 + 0.2 * NS, W0 + 1.2 * NS) if inside else (W0 - 1.2 * NS, W0 - 0.2 * NS)
    plot, sws = h_case(held(1e-9, [spike]))
    rep = audit_one(tmp_path, plot, switches=sws, clocks=["v(phi)"])
    want = HV * (1e-9 + ((1e-6 - 1e-9) * 0.5 * NS / (W1 - W0) if inside else 0))
    assert rep.largest("H").value == pytest.approx(want * 1e9, rel=1e-9)
    assert len(reported(rep, "H")) == (1 if inside else 0)


def test_h_sums_the_clocks_switches(tmp_path):
    """Two switches on the clock, 5.05 nW each: 10.1 nW, a fight; a switch off the clock
    dissipating 0.9 uW does not count."""
    each = 5.05e-9 / HV
    plot, sws = h_case(held(each), ("up2", "v(phi)", held(each)))
    rep = audit_one(tmp_path, plot, switches=sws, clocks=["v(phi)"])
    assert rep.largest("H").value == pytest.approx(10.1, rel=1e-9)
    assert len(reported(rep, "H")) == 1
    plot, sws = h_case(held(each), ("other", "v(y)", held(1e-6)))
    plot["v(y)"] = np.zeros_like(plot["time"])
    rep = audit_one(tmp_path, plot, switches=sws, clocks=["v(phi)"], name="other")
    assert rep.largest("H").value == pytest.approx(5.05, rel=1e-9)
    assert not reported(rep, "H")


def test_h_flat_tops_at_zero_not_at_rest(tmp_path):
    """A clock split to 0 has a flat top there (x at 1.8 V: 20 nA dissipate 36 nW); the
    1 uA across 0.9 V at the neutral rest is no fight, the rest being no flat top."""
    low = [(0, 0.9), (40 * NS, 0.9), (60 * NS, 0.0), (120 * NS, 0.0), (140 * NS, 0.9), (T_END, 0.9)]
    rest = [(0, 20e-9), (140 * NS, 20e-9), (141 * NS, 1e-6), (T_END, 1e-6)]
    plot, sws = h_case(rest, clock_pts=low, vx=1.8)
    rep = audit_one(tmp_path, plot, switches=sws, clocks=["v(phi)"])
    (e,) = reported(rep, "H")
    assert e.detail["level"] == "0" and e.t_s == pytest.approx(W0)
    assert e.value == pytest.approx(36.0, rel=1e-9)
    assert rep.plots[0].counts["H"] == 1


@pytest.mark.parametrize("r_on", [0.0, 10e3])
def test_h_displacement_current_is_no_fight(tmp_path, r_on):
    """100 nA through a conducting switch (x follows the clock, V = I * r_on: 0 or 1 mV)
    throughout the flat top, ten times what a mean current of 10 nA would allow:
    0 or 0.1 nW, no fight (and no event of rule S)."""
    i = 100e-9
    plot, sws = h_case(held(i))
    plot["v(x)"] = plot["v(phi)"] + i * r_on
    rep = audit_one(tmp_path, plot, switches=sws, clocks=["v(phi)"])
    assert rep.largest("H").value == pytest.approx(i * i * r_on * 1e9, rel=1e-9, abs=1e-12)
    assert rep.events == [] and rep.plots[0].counts["H"] == 1


def test_h_clocks_without_flat_top_are_refused(tmp_path):
    """Power-clocks that never sit at 0 or vdd (here the only one stops 10 mV short of
    vdd) give rule H nothing to look at: refused, not passed. One clock at rest beside a
    working one is audited (a planted fault may keep a clock at rest)."""
    short = [(t, v if v < 1.0 else 1.79) for t, v in CLK]
    plot, sws = h_case(held(1e-6), clock_pts=short)
    with pytest.raises(LasplitError, match="no power-clock \\(v\\(phi\\)\\) has a flat top"):
        audit_one(tmp_path, plot, switches=sws, clocks=["v(phi)"])
    plot, sws = h_case(held(20e-9), ("up2", "v(rest)", held(0.0)))
    plot["v(rest)"] = np.full_like(plot["time"], 0.9)
    rep = audit_one(tmp_path, plot, switches=sws, clocks=["v(phi)", "v(rest)"], name="rest")
    assert rep.plots[0].counts["H"] == 1 and len(reported(rep, "H")) == 1
    assert rep.largest("H").value == pytest.approx(20e-9 * HV * 1e9, rel=1e-9)


# ---------------------------------------------------------------- validity, files, CLI

def spark_plot(energy=1e-15):
    return s_case("spark", energy)


def test_validity(tmp_path, capsys):
    """Only plots with ramps from 5 to 200 ns are audited; the others are listed."""
    lo, hi = rules.valid_ramps_ns()
    assert (lo, hi) == (5.0, 200.0)
    assert max(R["audit_ramps_ns"]) == hi
    ramps = (2.0, lo, hi, 201.0)
    path = write_case(tmp_path, "valid", [spark_plot()] * 4, SW, ramps=ramps)
    rep = rules.audit(path)
    assert [p.audited for p in rep.plots] == [False, True, True, False]
    assert rep.not_audited == [2.0, 201.0]
    assert sorted(e.ramp_ns for e in rep.events) == [lo, hi]
    assert cli.main(["rules", str(path)]) == 1
    out = capsys.readouterr().out
    assert "ramp 2 ns: not audited" in out and "ramp 201 ns: not audited" in out


def one_line_error(capsys, code, *words):
    assert code == 2
    err = [ln for ln in capsys.readouterr().err.splitlines() if ln.strip()]
    assert len(err) == 1 and err[0].startswith("lasplit: error:"), err
    for w in words:
        assert w in err[0], err[0]


@pytest.fixture
def clean(tmp_path):
    return write_case(tmp_path, "clean", [s_case("spark", energy_limit("event_energy_aj") * 0.996)], SW)


def test_cli_clean_and_faulty(tmp_path, clean, capsys):
    out_json = tmp_path / "clean_report.json"
    assert cli.main(["rules", str(clean), "--json", str(out_json)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and "0 event(s) reported" in out[0]
    rep = json.loads(out_json.read_text())
    assert rep["events"] == [] and rep["plots"][0]["largest"]["S"]["reported"] is False
    faulty = write_case(tmp_path, "faulty", [s_case("squelch", energy_limit("event_energy_aj") * 1.004)], SW)
    assert cli.main(["rules", str(faulty), "--json", str(tmp_path / "f.json")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("S squelch sw  ramp 20 ns") and "1 event(s) reported" in out[-1]
    assert json.loads((tmp_path / "f.json").read_text())["events"][0]["kind"] == "squelch"


def test_cli_missing_raw(tmp_path, capsys):
    one_line_error(capsys, cli.main(["rules", str(tmp_path / "none.raw")]), "not found", "none.raw")


def test_cli_truncated_raw(clean, capsys):
    data = clean.read_bytes()
    clean.write_bytes(data[: len(data) - 100])
    one_line_error(capsys, cli.main(["rules", str(clean)]), "corrupt waveform file", "truncated",
                   clean.name)


def test_cli_missing_sidecar(clean, capsys):
    clean.with_suffix(".json").unlink()
    one_line_error(capsys, cli.main(["rules", str(clean)]), "sidecar not found", "clean.json")


def _json_edit(fn):
    def damage(text):
        d = json.loads(text)
        fn(d)
        return json.dumps(d)
    return damage


@pytest.mark.parametrize("damage,words", [
    (lambda s: s[: len(s) // 2], ("not JSON",)),
    (_json_edit(lambda d: d.pop("switches")), ("'switches' missing",)),
    (_json_edit(lambda d: d["switches"][0]["fets"][0].update(type="x")), ("neither n nor p",)),
    (_json_edit(lambda d: d.update(vdd=corner_vdd("ss"))), ("not corner tt",)),
    (_json_edit(lambda d: d["plots"][0].update(tick_s=d["plots"][0]["tick_s"] / 10)), ("disagree",)),
    (_json_edit(lambda d: d["plots"][0].update(cycles="6")), ("'cycles' has the wrong type",)),
    (_json_edit(lambda d: d.update(power_clocks=["v(g)"])), ("power-clock v(g)", "no switch")),
    (_json_edit(lambda d: d["switches"][0]["fets"][0].pop("body")), ("'body' missing",)),
    (_json_edit(lambda d: d["vth_table"].update(n=[])), ("vth_table: 'n' has the wrong type",)),
    (_json_edit(lambda d: d["vth_table"]["n"]["vsb"].reverse()), ("vsb must ascend",)),
    (_json_edit(lambda d: d["vth_table"]["n"]["vth"].pop()), ("as many of each",)),
    (_json_edit(lambda d: d["vth_table"]["n"]["vth"].__setitem__(0, -0.5)), ("positive",)),
    (_json_edit(lambda d: d["vth_table"]["n"].update(vsb=[0.0], vth=[0.5])), ("two or more",)),
])
def test_cli_corrupt_sidecar(clean, capsys, damage, words):
    side = clean.with_suffix(".json")
    side.write_text(damage(side.read_text()))
    one_line_error(capsys, cli.main(["rules", str(clean)]), "corrupt sidecar", "clean.json", *words)


def test_cli_sidecar_does_not_match_raw(clean, capsys):
    side = clean.with_suffix(".json")
    good = side.read_text()
    side.write_text(good.replace("v(g)", "v(gate)"))
    one_line_error(capsys, cli.main(["rules", str(clean)]), "lacks vectors", "v(gate)")
    d = json.loads(good)
    d["plots"] *= 2
    side.write_text(json.dumps(d))
    one_line_error(capsys, cli.main(["rules", str(clean)]), "1 plot(s)", "describes 2")


def test_cli_nothing_audited(tmp_path, capsys):
    path = write_case(tmp_path, "fast", [spark_plot()], SW, ramps=(2.0,))
    one_line_error(capsys, cli.main(["rules", str(path)]), "nothing audited", "fast.raw")


# ---------------------------------------------------------------- gate 4: the bench, per cell

NETLIST = "extracted"
CORNERS = spec()["signoff"]["sim_corners"]          # tt and ss
WEAK = (0.35, 0.65)                                 # weak fights: an input held at these of vdd


def faults(cell: str) -> dict[str, tuple]:
    """name -> (patch, items) of the good cell and each planted fault. The good cell runs
    the cell's data, three periods (patch and items None: the bench's default; the audit
    run of tests/device_study.py). Each fault is a deliberate test bug, a patch under
    tests/patches/stimulus (its first lines say what it plants, in every cycle), applied
    to a copy of the stimulus bench.write_stimulus writes for its items: a lead item and
    one period, the first len(data) + 1 items of its three periods (the data's, or the
    weak fight's sensitized items: the pin alternates, the others make Y depend on it)."""
    mod = get(cell)
    n = len(sequence.data(mod)) + 1
    lead = sequence.items(mod)[:n]
    out = {"good": (None, None)}
    for name in ("restore_skipped", "static_fight", "early_handback"):
        out[name] = (f"stimulus/{cell}_{name}.patch", lead)
    for pin in mod.inputs:
        for frac in WEAK:
            name = f"weak_fight_{pin}_{frac * 100:.0f}"
            out[name] = (f"stimulus/{cell}_{name}.patch", sc.sensitized_items(cell, pin)[:n])
    return out


def stimulus_with(root, cell: str, name: str, patch: str, items) -> Path:
    """The fault's stimulus: the patch applied to a copy of what the bench writes for `items`."""
    folder = root / "stimulus"
    clean = bench.write_stimulus(cell, folder / f"{cell}_{name}_clean.stim", bits=items)
    return patches.apply(patches.path(patch), clean, folder / f"{cell}_{name}.stim")


@pytest.fixture(scope="session")
def audit_root(tmp_path_factory):
    simcache.configure(tmp_path_factory)
    return tmp_path_factory.mktemp("rules_bench")


@functools.cache
def _audits(root, cell: str, corner: str) -> dict:
    """The bench at the spec's audit ramps, extracted, at `corner`, the good cell and each
    planted fault (faults(): its patched stimulus), audited: {name: Report}. Three runs at
    a time, each in its own run folder, each ngspice session made once per test run
    (simcases.simulate): the good cell's is the audit run of tests/device_study.py too."""
    from concurrent.futures import ThreadPoolExecutor
    cases = faults(cell)
    stims = {name: stimulus_with(root, cell, name, patch, items)
             for name, (patch, items) in cases.items() if patch}

    def one(name):
        stem = f"rules_{cell}_{corner}_{name}"
        sc.simulate(cell, corner, R["audit_ramps_ns"], root / "waves", netlist=NETLIST,
                    build_dir=root / "build", stimulus=stims.get(name), name=stem)
        return rules.audit(root / "waves" / f"{stem}.raw")

    with ThreadPoolExecutor(3) as pool:
        return dict(zip(cases, pool.map(one, cases)))


@pytest.fixture
def bench_audits(audit_root, cell, corner):
    return _audits(audit_root, cell, corner)


# Each cell and corner is an xdist group of its own (the runs of a cell at a corner are
# made by the first of its tests; the cell's mark and the module's join it).
EACH_CORNER = pytest.mark.parametrize("corner", [
    pytest.param(c, id=c, marks=pytest.mark.xdist_group(f"rules_{c}")) for c in CORNERS])


def _switch_of(rep_side, inst, node):
    """Name of the switch of instance inst (xf/xr) that has node as a channel node."""
    return [s["name"] for s in rep_side["switches"]
            if node in (s["a"], s["b"]) and all(f["name"].startswith(inst + ".") for f in s["fets"])]


def _side(rep):
    return json.loads(rules.sidecar_path(rep.raw).read_text())


def test_faults_are_named_by_role():
    """Every SCRL gate gets every fault: the weak fights name each input, none a cell. The good
    cell runs three periods of the data; each fault the first len(data) + 1 items of its
    three periods, an energy basis the bench takes."""
    from lasplit.sim.bench import window_problem
    for cell in sc.GATES:
        mod = get(cell)
        names = set(faults(cell))
        assert names == {"good", "restore_skipped", "static_fight", "early_handback"} | {
            f"weak_fight_{p}_{f}" for p in mod.inputs for f in ("35", "65")}
        n = len(sequence.data(mod)) + 1
        assert faults(cell)["good"] == (None, None) and len(sequence.items(mod)) == 3 * (n - 1)
        for name, (patch, items) in faults(cell).items():
            if name != "good":
                three = sc.sensitized_items(cell, name.split("_")[2]) if name.startswith("weak") \
                    else sequence.items(mod)
                assert items == three[:n] and window_problem(mod, items) is None, name
                assert patches.header(patches.path(patch))      # a deliberate test bug, said so
        for pin in mod.inputs:
            items = faults(cell)[f"weak_fight_{pin}_35"][1]
            ys = [mod.function()(it) for it in items]
            k = mod.inputs.index(pin)
            # the pin alternates and Y follows it: the others sensitize it
            assert [it[k] for it in items] == [1 - y for y in ys] or \
                [it[k] for it in items] == ys
            assert len({tuple(x for j, x in enumerate(it) if j != k) for it in items}) == 1


@sc.each_cell("rules")
@EACH_CORNER
def test_bench_good_cell_has_no_event(bench_audits, cell, corner):
    """No event; rule H's largest mean power and each rule's largest figure per ramp are
    printed."""
    rep = bench_audits["good"]
    assert rep.cell == cell
    assert [p.ramp_ns for p in rep.plots] == R["audit_ramps_ns"] and not rep.not_audited
    assert rep.events == [], "\n".join(e.line() for e in rep.events)
    for p in rep.plots:
        assert p.counts["Q"] > 0 and p.counts["H"] > 0    # the rules did look
        h = p.largest["H"]
        assert h.unit == "nW"
        figures = "  ".join(f"{r} {p.largest[r].value:.4g} {p.largest[r].unit} ({p.largest[r].switch})"
                            for r in rules.RULES if p.largest.get(r))
        print(f"rules good {cell} {corner} {p.ramp_ns:>4g} ns: largest {figures}")


@sc.each_cell("rules")
@EACH_CORNER
def test_bench_q_from_the_table(bench_audits, cell, corner):
    """Every run's sidecar carries its corner's threshold table of the cells' two FET kinds
    (no per-FET [vth] vector); rule Q's largest figure per case and ramp is printed. The
    cell's gates are driven by power-clock ramps and SCRL nodes: t_g >= T, so t_off = T."""
    assert list(bench_audits) == list(faults(cell))
    for name, rep in bench_audits.items():
        side = _side(rep)
        assert side["cell"] == cell and set(side["vth_table"]) == {"n", "p"}
        assert all("vth" not in f for s in side["switches"] for f in s["fets"])
        if name.startswith("weak_fight"):       # an input held off the rails is not an SCRL node
            continue
        for ramp in R["audit_ramps_ns"]:
            e = rep.largest("Q", ramp)
            qs = [x for x in rep.events if x.rule == "Q" and x.ramp_ns == ramp]
            for x in [e] + qs:
                assert x.detail["t_off_ns"] == pytest.approx(ramp, rel=1e-9), x.line()
            print(f"rule Q {cell} {corner} {name:<16} {ramp:>4g} ns: largest {e.value:.4g} aJ "
                  f"({e.switch}, i_off {e.detail['i_off_na']:.4g} nA, dV {e.detail['dv']:.4g} V, "
                  f"t_g {e.detail['t_g_ns']:.4g} ns), {len(qs)} reported")


@sc.each_cell("rules")
@EACH_CORNER
@pytest.mark.parametrize("fault,gate", [("restore_skipped", "xr"), ("early_handback", "xf")])
def test_bench_fault_sparks_on_the_pass_gate(bench_audits, cell, corner, fault, gate):
    """Restore skipped: R's pass gate turns on across a voltage; early hand-back: F's."""
    rep = bench_audits[fault]
    pass_gate = _switch_of(_side(rep), gate, "v(y)")
    assert len(pass_gate) == 1, pass_gate
    for ramp in R["audit_ramps_ns"]:
        assert any(e.rule == "S" and e.kind == "spark" and e.switch in pass_gate and e.ramp_ns == ramp
                   for e in rep.events), rules.summary(rep)


def _fights(rep, ramp):
    """F's power-clock -> its largest reported fight at this ramp."""
    fought = {}
    for clock in ("v(phi)", "v(phi_b)"):
        fights = [e for e in rep.events
                  if e.rule == "H" and e.switch.startswith(clock + "[") and e.ramp_ns == ramp]
        if fights:
            fought[clock] = max(fights, key=lambda x: x.value)
    return fought


@sc.each_cell("rules")
@EACH_CORNER
def test_bench_static_fight(bench_audits, cell, corner):
    """The inputs at neutral drive F's pull-up and pull-down both on: a fight (rule H) read
    on both of F's clocks at every audit ramp. The largest powers are printed."""
    rep = bench_audits["static_fight"]
    for ramp in R["audit_ramps_ns"]:
        fought = _fights(rep, ramp)
        assert len(fought) == 2, rules.summary(rep)
        for clock, e in fought.items():
            print(f"rule H static_fight {cell} {corner} {ramp:>4g} ns {clock}: largest "
                  f"{e.value:.4g} nW ({e.switch})")


def f_clock_power(rep, ramp) -> float:
    """The largest rule H candidate (nW) on F's clocks at a ramp, reported or not."""
    side, plots = rules.load(rep.raw)
    k = [p["ramp_ns"] for p in side["plots"]].index(ramp)
    plot, meta = plots[k], side["plots"][k]
    t = plot["time"]
    period = float(meta["tick_s"]) * int(meta["ticks_per_cycle"])
    sws = rules.switches(plot, side, ramp)
    lim = rules.limits(rep.vdd)
    return max(e.value for clock in ("v(phi)", "v(phi_b)")
               for e in rules.rule_h(t, clock, plot[clock], sws, lim, ramp, rep.vdd,
                                     lambda x: int(x // period)))


def fight_problems(what: str, fought: dict, caught: bool, f_power: dict, unmet: str,
                   rel: float = 0.05) -> list[str]:
    """A weak fight is read by rule H on one of F's clocks at every audit ramp; where it is
    not, the run must still report the fault, and UNMET.md hold a row naming it (`what`)
    with the largest power on F's clocks at each ramp (within rel)."""
    missed = [r for r in R["audit_ramps_ns"] if not fought[r]]
    rows = [ln for ln in unmet.splitlines() if ln.startswith("|") and what in ln]
    if not missed:
        return [f"{what} is read on F's clocks, but UNMET.md still holds {rows[0]}"] if rows else []
    out = [] if caught else [f"{what}: no event reported at all"]
    if not rows:
        return out + [f"{what}: no fight on F's clocks at {missed} ns and no UNMET.md row '{what}'"]
    shown = dict((float(r), float(v)) for v, r in
                 __import__("re").findall(r"([\d.]+) nW at (\d+) ns", rows[0]))
    for r in missed:
        if r not in shown or abs(shown[r] - f_power[r]) > rel * f_power[r]:
            out.append(f"{what}: UNMET.md says {shown.get(r)} nW at {r:g} ns, measured "
                       f"{f_power[r]:.3g} nW")
    return out


@sc.cell_pins("rules")
@EACH_CORNER
@pytest.mark.parametrize("frac", [f"{f * 100:.0f}" for f in WEAK])
def test_bench_weak_fights(bench_audits, cell, pin, corner, frac):
    """An input held at 35 % or 65 % of vdd (the others making Y depend on it) fights
    mostly across one of F's networks: a fight (rule H) read on at least one of F's
    clocks at every audit ramp, or, where rule H cannot see it there (the NAND's series
    nfet YB-S carries the fight and touches no power-clock), the fault reported all the
    same and a row of UNMET.md with the power on F's clocks. The largest powers are printed."""
    from conftest import REPO
    rep = bench_audits[f"weak_fight_{pin}_{frac}"]
    fought = {ramp: _fights(rep, ramp) for ramp in R["audit_ramps_ns"]}
    for ramp, by_clock in fought.items():
        for clock, e in by_clock.items():
            print(f"rule H weak_fight {cell} {pin} {frac} % {corner} {ramp:>4g} ns {clock}: "
                  f"largest {e.value:.4g} nW ({e.switch})")
    what = f"{cell} weak fight {pin} {frac} % at {corner}"
    power = {r: f_clock_power(rep, r) for r in R["audit_ramps_ns"] if not fought[r]}
    if power:
        print(f"| {what} read by rule H on F's clocks | a fight above {R['hold_power_nw']:g} nW on "
              f"PHI or PHI_B at {', '.join(f'{r:g}' for r in R['audit_ramps_ns'])} ns | "
              + ", ".join(f"{v:.3g} nW at {r:g} ns" for r, v in power.items())
              + "; caught: " + rules.summary(rep) + " |")
    assert fight_problems(what, fought, bool(rep.events), power,
                          (REPO / "UNMET.md").read_text()) == []


@pytest.mark.parametrize("fought,caught,row,ok", [
    ({20.0: {"v(phi)": 1}, 200.0: {"v(phi)": 1}}, True, None, True),     # read on F: no row
    ({20.0: {"v(phi)": 1}, 200.0: {"v(phi)": 1}}, True, "| x | 3 nW at 20 ns |", False),
    ({20.0: {}, 200.0: {"v(phi)": 1}}, True, None, False),                 # missed, no row
    ({20.0: {}, 200.0: {"v(phi)": 1}}, True, "| x | 3 nW at 20 ns |", True),
    ({20.0: {}, 200.0: {"v(phi)": 1}}, True, "| x | 3.2 nW at 20 ns |", False),   # just past 5 %
    ({20.0: {}, 200.0: {"v(phi)": 1}}, True, "| x | 3.1 nW at 20 ns |", True),    # just inside
    ({20.0: {}, 200.0: {"v(phi)": 1}}, False, "| x | 3 nW at 20 ns |", False),    # not caught at all
])
def test_fight_gate(fought, caught, row, ok):
    assert R["audit_ramps_ns"] == [20, 200]
    assert (fight_problems("x", fought, caught, {20.0: 3.0}, row or "") == []) is ok
