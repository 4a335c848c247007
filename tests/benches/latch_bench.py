"""An independent bench for the latch's Liberty (tests/test_latch_liberty.py).

It shares nothing with lasplit.sim.latch_characterize but the latch's netlist, its
description (ports by role: lasplit.cells), the ticks of the latch's cycle
(lasplit.sim.latch.RAMPS, written here as levels of its own), the spec's figures and the
checked ngspice runner (ngspice.header: the models and the spec's gmin; ngspice.run
refuses aborts and failed measures): its own deck text (sources straight on the pins, their
own currents read; each data pin a B source: a PWL plus two ramps on DC parameters of its
own), its own timelines (a point's gate closes at 2 (T_d + T_g), not where the
characterizer closes it) and its own search (a bisection in Python, every point of a corner
advanced one halving per ngspice session).

What each figure is (the Liberty's definitions: lasplit.sim.latch_characterize), measured
here from scratch:
  cycles(): the latch's cycle, a lead item (0), then 1 and 0, every tick the ramp T; per
      item read the data pin's departure (75 % / 25 % of vdd) to Y's (75 % / 25 %), Y's
      60-90 % / 40-10 % time over 0.6, and the energy of the two items from every source,
      per item; `exchanged`: the forward and reverse roles swapped (AR -> Y); at load 0
      the charge into each pin over each of its ramps (pin capacitances).
  edges(): from rest, a data pin to its level in tick 1, its gate opening in tick 3 (part of
      the definition: Y floats for that one tick, and drifts more in a longer wait): the
      gate's vdd/2 to Y's midpoint, Y's slew.
  held(): Y on a source. The disable: Y at a rail, AR a quarter of vdd inside it, R closing
      in tick 2 (the characterizer's in tick 1): R's midpoint to the reverse gate's current at 1 % of its value at R's
      ramp start. The leakage: operating points, both gates off, AF and AR at vdd/2, Y at
      0, vdd, vdd/2: the power into the latch (every source's own v*i).
  constraints(): setups and holds of AF against F's closing edge and AR against R's, the
      Liberty's criteria (Y at full swing one data ramp after the gate has closed; AR's: Y
      in the neutral band), load REF_LOAD_FF.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import latch, ngspice
from lasplit.spec import corner as corner_table
from lasplit.spec import spec

REF_LOAD_FF = float(spec()["waveform"]["reference_load_ff"])
LEVELS = spec()["levels"]
STEPS = 200                      # maxstep: the slower ramp / STEPS
OFF_FRACTION = 0.01              # disable: the reverse gate's current at 1 % of its on value
AR_INSIDE = 0.25                 # disable: AR this part of vdd inside Y's rail
BRACKET_REL, BRACKET_ABS_NS = 0.001, 0.001     # a search stops at this bracket (the larger)
MAX_HALVINGS = 40                # a bound (a count)
ITEMS = [0, 1, 0]                # the cycle: a lead item (the period's last), then 1, 0


def _n(x: float) -> str:
    return f"{x:.12g}"


def roles(cell: str) -> dict[str, str]:
    """AF, AR, F, F_B, R, R_B by the latch's roles."""
    mod = get(cell)
    return {k: mod.port(r) for k, r in (("AF", "fwd_data"), ("AR", "rev_data"), ("F", "fwd_gate"),
                                        ("F_B", "fwd_gate_b"), ("R", "rev_gate"),
                                        ("R_B", "rev_gate_b"))}


def node(pin: str) -> str:
    return "n_" + pin.lower()


class Session:
    """One ngspice session on the latch; each run added from `reset`."""

    def __init__(self, c: str, net: Path, cell: str, work: Path, held: bool = False):
        self.c, self.net, self.cell, self.work, self.held = c, Path(net), cell, Path(work), held
        self.vdd = corner_table(c)["vdd_v"]
        self.r = roles(cell)
        self.lines: list[str] = []

    def circuit(self) -> str:
        mod = get(self.cell)
        r, n, vdd = self.r, self.vdd / 2, self.vdd
        out = [ngspice.header(self.c).rstrip(), f".include {self.net}",
               f"vvdd vdd 0 {_n(vdd)}", "vvss vss 0 0"]
        for key in ("F", "F_B", "R", "R_B"):
            v = vdd if key.endswith("_B") else 0.0
            out.append(f"v{r[key].lower()} {node(r[key])} 0 PWL(0 {_n(v)} 1 {_n(v)})")
        for key in ("AF", "AR"):
            k = r[key].lower()
            out += [f"vw{k} w_{k} 0 PWL(0 {_n(n)} 1 {_n(n)})",
                    f"b{k} {node(r[key])} 0 V = v(w_{k}) + v(d1_{k}) * min(max((time - v(t1_{k})) / "
                    f"v(td_{k}), 0), 1) + v(d2_{k}) * min(max((time - v(t2_{k})) / v(td_{k}), 0), 1)",
                    f"vd1{k} d1_{k} 0 0", f"vd2{k} d2_{k} 0 0", f"vt1{k} t1_{k} 0 1",
                    f"vt2{k} t2_{k} 0 1", f"vtd{k} td_{k} 0 1"]
        supply = {"power": "vdd", "nwell": "vdd", "ground": "vss", "pwell": "vss"}
        conns = ["y" if mod.roles[p] == "output" else supply.get(mod.roles[p]) or node(p)
                 for p in mod.ports]
        out.append(f"xlatch {' '.join(conns)} {self.cell}")
        if self.held:
            out.append(f"vy y 0 {_n(n)}")
        else:
            out += [f"cy y 0 {_n(REF_LOAD_FF * 1e-15)}", f".nodeset v(y)={_n(n)}"]
        return "\n".join(out + [".options itl1=10000"]) + "\n"

    def run(self, name: str) -> dict[str, float]:
        deck = (self.circuit() + ".control\nset noaskquit\nset numdgt=10\n" + "\n".join(self.lines)
                + "\nquit\n.endc\n.end\n")
        self.work.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{name}.", dir=self.work))
        return ngspice.run(deck, folder, name).measures

    def source(self, key: str) -> str:
        """The source whose current is the pin's (for a data pin, its B source)."""
        pin = self.r[key].lower()
        return f"b{pin}" if key in ("AF", "AR") else f"v{pin}"

    # stimulus --------------------------------------------------------------------------
    def reset(self, load_f: float | None = None) -> None:
        """From the parsed circuit: every source at rest (data at vdd/2, gates off)."""
        self.lines.append("reset")
        if load_f is not None and not self.held:
            self.lines.append(f"alter cy = {_n(load_f)}")

    def pwl(self, key: str, pts: list[tuple[float, float]]) -> None:
        src = ("vw" if key in ("AF", "AR") else "v") + self.r[key].lower()
        flat = " ".join(f"{_n(t)} {_n(v)}" for t, v in pts)
        self.lines.append(f"alter @{src}[pwl] = [ {flat} ]")

    def levels(self, key: str, levels: list[float], tick: float) -> None:
        """A PWL through `levels` at the tick boundaries, one ramp a tick."""
        self.pwl(key, [(k * tick, v) for k, v in enumerate(levels)] + [(len(levels) * tick + 1, levels[-1])])

    def const(self, key: str, v: float) -> None:
        self.pwl(key, [(0.0, v), (1.0, v)])

    def ramps(self, key: str, td: float, d1: float = 0.0, t1: float = 1.0, d2: float = 0.0,
              t2: float = 1.0) -> None:
        """The data pin's two ramps of td on top of its PWL: by d1 from t1, by d2 from t2."""
        k = self.r[key].lower()
        self.lines += [f"alter vd1{k} = {_n(d1)}", f"alter vd2{k} = {_n(d2)}", f"alter vt1{k} = {_n(t1)}",
                       f"alter vt2{k} = {_n(t2)}", f"alter vtd{k} = {_n(td)}"]

    def tran(self, step: float, stop: float) -> None:
        self.lines.append(f"tran {_n(step)} {_n(stop)} 0 {_n(step)}")


def _delay_and_slew(name: str, trig: str, trig_v: float, trig_dir: str, rises: bool, vdd: float,
                    after: float) -> list[str]:
    d = "rise" if rises else "fall"
    mid, a, b = (0.75, 0.6, 0.9) if rises else (0.25, 0.4, 0.1)
    return [f"meas tran d_{name} trig v({trig}) val={_n(trig_v)} {trig_dir}=1 td={_n(after)} "
            f"targ v(y) val={_n(mid * vdd)} {d}=1 td={_n(after)}",
            f"meas tran s_{name} trig v(y) val={_n(a * vdd)} {d}=1 td={_n(after)} "
            f"targ v(y) val={_n(b * vdd)} {d}=1 td={_n(after)}"]


# The cycle -----------------------------------------------------------------------------------

def cycle_levels(cell: str, vdd: float, exchanged: bool = False) -> dict[str, list[float]]:
    """Each source's level (by AF, AR, F, F_B, R, R_B) at every tick boundary of ITEMS, from
    latch.RAMPS; `exchanged`: AF and AR, F and R trade their ticks."""
    n = vdd / 2
    swap = {"AF": "AR", "AR": "AF", "F": "R", "R": "F"} if exchanged else {}
    out: dict[str, list[float]] = {k: [] for k in ("AF", "AR", "F", "F_B", "R", "R_B")}
    for bit in ITEMS:
        for key in ("AF", "AR", "F", "R"):
            a, b = latch.RAMPS[swap.get(key, key)]
            on = [a < k <= b for k in range(latch.TICKS)]
            if key in ("F", "R"):
                out[key] += [vdd if x else 0.0 for x in on]
                out[key + "_B"] += [0.0 if x else vdd for x in on]
            else:
                out[key] += [(vdd if bit else 0.0) if x else n for x in on]
    return {k: v + [v[0]] for k, v in out.items()}


def cycles(c: str, net: Path, cell: str, work: Path, points: list[tuple[float, float]],
           cap_ramp: float) -> dict:
    """The cycle runs of one corner in one session: per (ramp ns, load fF) of `points`,
    forward and exchanged, {"AF"/"AR": {kind: value}} (ns) and "energy" (pJ per item); at
    (cap_ramp, 0) also "charge": {(key, tick, item): C}."""
    s = Session(c, net, cell, work)
    vdd = s.vdd
    tags = {}
    for i, (ramp, load) in enumerate(points + [(cap_ramp, 0.0)]):
        t = ramp * 1e-9
        for ex in (False, True):
            if load == 0.0 and ex:
                continue
            tag = f"{'x' if ex else 'f'}{i}"
            tags[(ramp, load, ex)] = tag
            s.reset(load * 1e-15)
            lev = cycle_levels(cell, vdd, ex)
            for key, levels in lev.items():
                s.levels(key, levels, t)
            s.tran(t / STEPS, len(ITEMS) * latch.TICKS * t)
            data = s.r["AR" if ex else "AF"]
            for j, bit in enumerate(ITEMS[1:], start=1):
                after = (j * latch.TICKS + latch.RAMPS["AF"][0]) * t     # AR's, exchanged
                s.lines += _delay_and_slew(f"{tag}_{j}", node(data), (0.75 if bit else 0.25) * vdd,
                                           "rise" if bit else "fall", bool(bit), vdd, after)
            if not ex:
                keys = ("AF", "AR", "F", "F_B", "R", "R_B")
                terms = [f"v({node(s.r[k])})*i({s.source(k)})" for k in keys] + ["v(vdd)*i(vvdd)"]
                s.lines += [f"let p_{tag} = -({' + '.join(terms)})",
                            f"meas tran e_{tag} integ p_{tag} from={_n(latch.TICKS * t)} "
                            f"to={_n(len(ITEMS) * latch.TICKS * t)}"]
            if load == 0.0:
                for key in ("AF", "AR", "F", "F_B", "R", "R_B"):
                    for tick in latch.RAMPS[key.rstrip("_B")]:
                        for j in (1, 2):
                            a = (j * latch.TICKS + tick) * t
                            s.lines.append(f"meas tran q_{key.lower()}_{tick}_{j} integ "
                                           f"i({s.source(key)}) from={_n(a)} to={_n(a + t)}")
            s.lines.append("destroy all")
    m = s.run("cycles")
    out: dict = {}
    for (ramp, load, ex), tag in tags.items():
        one = out.setdefault((ramp, load), {})
        arc = {}
        for j, bit in enumerate(ITEMS[1:], start=1):
            e = "rise" if bit else "fall"
            arc[f"cell_{e}"] = m[f"d_{tag}_{j}"] * 1e9
            arc[f"{e}_transition"] = m[f"s_{tag}_{j}"] * 1e9 / 0.6
        one["AR" if ex else "AF"] = arc
        if not ex:
            one["energy"] = m[f"e_{tag}"] / 2 * 1e12
        if load == 0.0:
            one["charge"] = {(k, tick, j): -m[f"q_{k.lower()}_{tick}_{j}"]     # into the pin
                             for k in ("AF", "AR", "F", "F_B", "R", "R_B")
                             for tick in latch.RAMPS[k.rstrip("_B")] for j in (1, 2)}
    return out


def pin_caps(cell: str, vdd: float, charge: dict) -> dict[str, dict[str, float]]:
    """pF by pin: rise (the largest over its rising ramps), fall, capacitance (the larger)."""
    out = {}
    for key in ("AF", "AR", "F", "F_B", "R", "R_B"):
        caps = {"rise": 0.0, "fall": 0.0}
        for (k, tick, j), q in charge.items():
            if k != key:
                continue
            lev = cycle_levels(cell, vdd)[key]
            b = j * latch.TICKS + tick
            dv = lev[b + 1] - lev[b]
            if dv:
                which = "rise" if dv > 0 else "fall"
                caps[which] = worst(caps[which], q / dv * 1e12)
        caps["capacitance"] = worst(caps["rise"], caps["fall"])
        out[roles(cell)[key]] = caps
    return out


def worst(*xs: float) -> float:
    """The largest (the worst capacitance, the worst leakage state)."""
    return max(xs)


# The edges from rest, the held node --------------------------------------------------------

def edges(c: str, net: Path, cell: str, work: Path, points: list[tuple[float, float]]) -> dict:
    """{(ramp, load): {"F": {kind: ns}, "R": {kind: ns}}}: the gate opening on its data pin at
    its level, Y at rest."""
    s = Session(c, net, cell, work)
    vdd, n = s.vdd, s.vdd / 2
    tags = {}
    for i, (ramp, load) in enumerate(points):
        t = ramp * 1e-9
        for gate, data in (("F", "AF"), ("R", "AR")):
            for bit in (1, 0):
                tag = f"{gate.lower()}{bit}_{i}"
                tags[(ramp, load, gate, bit)] = tag
                lvl = vdd if bit else 0.0
                s.reset(load * 1e-15)
                s.pwl(data, [(0, n), (t, n), (2 * t, lvl), (7 * t, lvl)])
                s.pwl(gate, [(0, 0.0), (3 * t, 0.0), (4 * t, vdd), (7 * t, vdd)])
                s.pwl(gate + "_B", [(0, vdd), (3 * t, vdd), (4 * t, 0.0), (7 * t, 0.0)])
                s.tran(t / STEPS, 6 * t)
                s.lines += _delay_and_slew(tag, node(s.r[gate]), n, "rise", bool(bit), vdd, 3 * t)
                s.lines.append("destroy all")
    m = s.run("edges")
    out: dict = {}
    for (ramp, load, gate, bit), tag in tags.items():
        e = "rise" if bit else "fall"
        arc = out.setdefault((ramp, load), {}).setdefault(gate, {})
        arc[f"cell_{e}"] = m[f"d_{tag}"] * 1e9
        arc[f"{e}_transition"] = m[f"s_{tag}"] * 1e9 / 0.6
    return out


def held(c: str, net: Path, cell: str, work: Path, ramps: list[float]) -> dict:
    """{"disable": {ramp: {"cell_rise": ns (0 -> Z), "cell_fall": ns (1 -> Z)}},
    "leakage": {"0"|"1"|"N": nW}}."""
    s = Session(c, net, cell, work, held=True)
    vdd, n = s.vdd, s.vdd / 2
    for y, v in (("0", 0.0), ("1", vdd), ("N", n)):
        s.reset()
        s.lines.append(f"alter vy = {_n(v)}")
        s.lines.append("op")
        keys = ("AF", "AR", "F", "F_B", "R", "R_B")
        terms = [f"v({node(s.r[k])})*i({s.source(k)})" for k in keys] + ["v(vdd)*i(vvdd)", "v(y)*i(vy)"]
        s.lines += [f"let lk_{y.lower()} = -({' + '.join(terms)})", f"print lk_{y.lower()}", "destroy all"]
    for i, ramp in enumerate(ramps):
        t = ramp * 1e-9
        for high in (0, 1):
            tag = f"{high}_{i}"
            y = vdd if high else 0.0
            a = y - AR_INSIDE * vdd if high else y + AR_INSIDE * vdd
            s.reset()
            s.lines.append(f"alter vy = {_n(y)}")
            s.const("AR", a)
            s.pwl("R", [(0, vdd), (2 * t, vdd), (3 * t, 0.0), (5 * t, 0.0)])
            s.pwl("R_B", [(0, 0.0), (2 * t, 0.0), (3 * t, vdd), (5 * t, vdd)])
            s.tran(t / STEPS, 4 * t)
            s.lines += [f"let ir_{tag} = abs(i({s.source('AR')}))",
                        f"meas tran on_{tag} find ir_{tag} at={_n(2 * t)}",
                        f"let lim_{tag} = {_n(OFF_FRACTION)} * on_{tag}",
                        f'set limv = "$&lim_{tag}"',
                        f"meas tran z_{tag} when ir_{tag}=$limv fall=1 td={_n(2 * t)}",
                        "destroy all"]
    m = s.run("held")
    out = {"leakage": {y: m[f"lk_{y.lower()}"] * 1e9 for y in ("0", "1", "N")}, "disable": {}}
    for i, ramp in enumerate(ramps):
        t = ramp * 1e-9
        out["disable"][ramp] = {"cell_rise": (m[f"z_0_{i}"] - 2.5 * t) * 1e9,
                                "cell_fall": (m[f"z_1_{i}"] - 2.5 * t) * 1e9}
    return out


# Setup and hold ------------------------------------------------------------------------------

def times(td: float, tg: float) -> dict[str, float]:
    """The bench's timeline (s): the gate closes from tg0 = 2 (T_d + T_g), over T_g; Y read one
    data ramp after it has closed."""
    tg0 = 2 * (td + tg)
    return {"tg0": tg0, "tgm": tg0 + tg / 2, "tge": tg0 + tg, "tr": tg0 + tg + td,
            "arrive": min(td, tg) / 2}


def span(kind: str, td: float, tg: float) -> tuple[float, float]:
    """(fails, passes) ends of x (s): a setup's data ramp from starting where the gate ends to
    ending one gate ramp before it starts closing; a hold's return from ending where the gate
    starts closing to starting where it ends."""
    lo = -(td + tg) / 2
    return lo, (td + tg) / 2 + (tg if kind == "setup" else 0.0)


def _point_lines(s: Session, tag: str, p: tuple, x: float) -> None:
    """One trial of point p = (kind, key, edge, T_d ns, T_g ns) at x (s)."""
    kind, key, edge, td_ns, tg_ns = p
    td, tg = td_ns * 1e-9, tg_ns * 1e-9
    vdd, n = s.vdd, s.vdd / 2
    gate = "F" if key == "AF" else "R"
    t = times(td, tg)
    rail = vdd if edge == "r" else 0.0
    back_from = 0.0 if edge == "r" else vdd
    s.reset(REF_LOAD_FF * 1e-15)
    end = t["tr"] + td
    s.pwl(gate, [(0, vdd), (t["tg0"], vdd), (t["tge"], 0.0), (end, 0.0)])
    s.pwl(gate + "_B", [(0, 0.0), (t["tg0"], 0.0), (t["tge"], vdd), (end, vdd)])
    if key == "AF" and kind == "setup":       # departs, its midpoint x before the gate's
        s.ramps(key, td, rail - n, t["tgm"] - x - td / 2)
    elif key == "AF":                         # arrives early at back_from, returns x after
        s.ramps(key, td, back_from - n, t["arrive"], n - back_from, t["tgm"] + x - td / 2)
    elif kind == "setup":                     # AR at the rail, back x before the gate's
        s.const(key, back_from)
        s.ramps(key, td, n - back_from, t["tgm"] - x - td / 2)
    else:                                     # AR departs x after the gate's midpoint
        s.ramps(key, td, rail - n, t["tgm"] + x - td / 2)
    step = max(td, tg) / STEPS
    s.tran(step, t["tr"] + step)
    s.lines += [f"meas tran y_{tag} find v(y) at={_n(t['tr'])}", "destroy all"]


def margin(p: tuple, y: float, vdd: float) -> float:
    """Y's distance inside what the point needs (>= 0 passes)."""
    kind, key, edge = p[:3]
    if key == "AR":
        return LEVELS["neutral_band"] * vdd - abs(y - vdd / 2)
    full = (1 - LEVELS["full_swing_min"]) * vdd
    high = (edge == "r") if kind == "setup" else (edge == "f")   # a hold's back from vdd: Y high
    return y - (vdd - full) if high else full - y


def constraints(c: str, net: Path, cell: str, work: Path, points: list[tuple]) -> dict[tuple, float]:
    """Each point (kind "setup"/"hold", "AF"/"AR", edge "r"/"f", T_d ns, T_g ns) -> ns: the
    crossing of Y's margin between the span's ends, a bisection of every point at once (one
    session a halving), linear in the last bracket. A hold whose failing end passes has its
    floor there; a setup's, or a passing end that fails, is refused (LasplitError)."""
    vdd = corner_table(c)["vdd_v"]
    state = {}
    s = Session(c, net, cell, work)
    for k, p in enumerate(points):
        lo, hi = span(p[0], p[3] * 1e-9, p[4] * 1e-9)
        state[p] = [lo, hi, None, None]
        _point_lines(s, f"lo{k}", p, lo)
        _point_lines(s, f"hi{k}", p, hi)
    m = s.run("ends")
    live = []
    out: dict[tuple, float] = {}
    for k, p in enumerate(points):
        mlo, mhi = (margin(p, m[f"y_{e}{k}"], vdd) for e in ("lo", "hi"))
        if mhi < 0:
            raise LasplitError(f"{c} {p}: Y misses by {-mhi:.3g} V at the end that must pass")
        if mlo >= 0:
            if p[0] == "setup":
                raise LasplitError(f"{c} {p}: the setup's late end passes")
            out[p] = state[p][0] * 1e9
            continue
        state[p][2:] = [mlo, mhi]
        live.append(p)
    for _ in range(MAX_HALVINGS):
        live = [p for p in live if state[p][1] - state[p][0] >
                max(BRACKET_REL * abs(state[p][0] + state[p][1]) / 2, BRACKET_ABS_NS * 1e-9)]
        if not live:
            break
        s = Session(c, net, cell, work)
        for k, p in enumerate(live):
            _point_lines(s, f"m{k}", p, (state[p][0] + state[p][1]) / 2)
        m = s.run("halving")
        for k, p in enumerate(live):
            mid = (state[p][0] + state[p][1]) / 2
            mm = margin(p, m[f"y_m{k}"], vdd)
            if mm < 0:
                state[p][0], state[p][2] = mid, mm
            else:
                state[p][1], state[p][3] = mid, mm
    for p, (lo, hi, mlo, mhi) in state.items():
        if p not in out:
            out[p] = (lo + (0 - mlo) * (hi - lo) / (mhi - mlo)) * 1e9
    return out
