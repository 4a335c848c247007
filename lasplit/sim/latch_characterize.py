"""Liberty characterization of the SCRL bidirectional latch (family scrl_latch), with the
driver's contract (lasplit.sim.characterize.characterize runs every family's pieces in
one pool): piece_names, pieces, committed_points, read.

The bench is the latch alone (lasplit.sim.latch.bench_cells) behind 0 V sources on every
port (ammeters), its sources AF, AR, F, F_B, R, R_B and the load CL on Y. Every run
starts with `reset` and sets every source itself; the solver settings, gmin, maxstep
(the slower ramp / STEPS_PER_RAMP), the ramp and load indices (characterize.RAMPS_NS,
LOADS_FF, REF_LOAD_FF, REF_RAMP_NS) and the bisection (characterize.bisection, window,
setup_steps) are the gates' (lasplit.sim.characterize).

Times. AF, AR and Y are SCRL levels (vdd/2 at rest): their delay points are the
midpoints of their own swing, vdd*3/4 rising and vdd/4 falling, their slews 20-80 % of
the swing derated by 0.6 (the library's thresholds). F, F_B, R and R_B swing rail to
rail: their delay point is the midpoint of their own swing, vdd/2, and a linear ramp of
T has the transition T (20-80 % of its swing in 0.6 T, derated by 0.6): every index is
a ramp time, and a clock of these pins is placed in an SDC at the middle of its ramp
with the ramp as its transition (as the block's SDC places its P clocks).

Tables (index_1 the related pin's ramp, index_2 the load on Y, unless said):
  AF -> Y (combinational, positive_unate) while F is on: the cycle of lasplit.sim.latch
    (one lead item, then the period 1, 0; every tick the ramp T), AF's departure in
    tick RAMPS["AF"][0] to Y's own midpoint: cell_rise and rise_transition on the 1,
    cell_fall and fall_transition on the 0.
  AR -> Y (combinational, positive_unate) while R is on: the same cycle with the forward
    and reverse gates' roles exchanged (R on, AR to its level, R off, ...), AR's
    departure. In the latch's own cycle AR moves while R is on only to return Y to
    vdd/2, which the thresholds cannot time (a return never reaches vdd*3/4 or vdd/4).
  F -> Y (rising_edge, non_unate) and R -> Y (three_state_enable, positive_unate): from
    rest, Y at vdd/2 (the other gate on with its data pin at vdd/2, closing in tick 0), the
    data pin ramps to its level (tick 1) while its gate is off, then the gate opens (tick
    3): from the gate's midpoint to Y's. Not the
    cycle's order (there a gate opens with no voltage across it, and Y follows its data
    pin): a gate opening on a data pin already at its level is what a timer's path from
    the opening edge means.
  R -> Y (three_state_disable): Y held at a rail by an ideal source (0: cell_rise, the
    0 -> Z; vdd: cell_fall), AR a quarter of vdd inside that rail, R on, then R closes:
    from R's midpoint to the time the current through the reverse gate falls to
    DISABLE_FRACTION of its value with R fully on (the gate released). Y held by a
    source, the figure does not depend on the load: each column holds the same value.
    Transitions: 0 (the kit's for a disable), over the library's index.
  internal_power of Y related to F: rise_power and fall_power both hold the energy per
    data item of the cycle run (index_1 the ramp T of every tick), every source (AF,
    AR, F, F_B, R, R_B, VPWR, VGND, VPB, VNB) over the period read, divided by its items
    (the gates' energy basis; the load's charge comes from AF and goes back to AR).

Constraints (index_1 the data pin's ramp, index_2 the gate's ramp; load REF_LOAD_FF),
against the gate's closing (falling) edge: setup_falling and hold_falling. Each point
starts with the gate on and its data pin settled (an operating point), the gate closing
over one ramp from tg0 = g + 2 T_d + T_g (g = min(T_d, T_g)), Y read at tr = tg0 + T_g +
T_d, where every source has stopped. x is the time from the data ramp's midpoint to the
gate's (before it for a setup, after it for a hold), searched over [-(T_d + T_g)/2,
(T_d + T_g)/2] (a data ramp starting where the gate ends, to one ending where it starts
closing), a setup's early end SETUP_LEAD_RAMPS gate ramps earlier still (a data ramp
ending where the gate starts closing can leave Y short of its level at the fastest ramps): a
bisection (characterize.bisection) between the end that fails (lo) and the one that
passes (hi), and a linear interpolation of Y's margin in the last bracket:
  AF setup (rise_constraint: AF rising to vdd, fall_constraint: to 0): AF departs from
    vdd/2 with its midpoint x before F's; Y must hold AF's level at full swing
    (spec levels.full_swing_min). lo: AF starts where F ends; hi: AF ends where F
    starts.
  AF hold (rise_constraint: AF back from 0, fall_constraint: back from vdd): AF at its
    level, then back to vdd/2 with its midpoint x after F's; Y must keep the level.
  AR setup (rise_constraint: AR back from 0 to vdd/2, fall_constraint: back from vdd): R
    on with AR and Y at the level, AR returns to vdd/2 with its midpoint x before R's;
    Y must be left in the neutral band (levels.neutral_band): the datum R closes on.
  AR hold (rise_constraint: AR departing to vdd, fall_constraint: to 0): AR and Y at
    vdd/2, AR departs with its midpoint x after R's; Y must stay in the neutral band.
A setup's late end (lo) must fail and its early end (hi) pass, a hold's late end (hi)
pass, else the point's premises are broken (LasplitError). A hold whose early end
passes has its floor, the early end. With a committed value (the regeneration check)
the ends of characterize.window about it are run first, and their interpolation is the
figure where the crossing lies between them, else the full search (as the gates').

Pin capacitance (pF): the charge the pin's source delivers into the latch during each
of the pin's own ramps in the cycle run at REF_RAMP_NS with no load on Y, over the
ramp's voltage step; rise_capacitance the largest over its rising ramps, fall over the
falling ones, capacitance the larger. AF's rising ramp with F on charges Y's own node
through the gate (AR's return with R on likewise): what a driver of AF sees of the
latch, the load on Y left out (it is the arcs').

Leakage (nW): the static power into the latch through its ports (sum of v*i, an
operating point), both gates off (F = 0, F_B = vdd, R = 0, R_B = vdd), AF and AR at
vdd/2, Y held by an ideal source at 0, vdd or vdd/2. The Liberty states Y at 0 and 1
by `when`; the neutral state has no Boolean name, and cell_leakage_power is the largest
of the three.

Pieces: "points" (every setup and hold point), "cycle" (the cycle runs, forward and
with the gates exchanged, and the pin capacitances), "edges" (F -> Y and R -> Y from
rest), "held" (Y on an ideal source: leakage and the disable), each a session of its
own in a run folder of its own (characterize.run_piece).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import characterize as ch
from lasplit.sim import latch, ngspice, pwl
from lasplit.spec import corner as corner_table
from lasplit.spec import spec

LEVELS = spec()["levels"]
FULL_MARGIN = 1.0 - float(LEVELS["full_swing_min"])       # of vdd: full swing, as levels.matches
NEUTRAL_BAND = float(LEVELS["neutral_band"])                # of vdd: neutral, as levels.matches
SETUP_LEAD_RAMPS = 1          # a setup's early end: the data ramp ends this many gate ramps
                              # before the gate starts closing
DISABLE_FRACTION = 0.01       # the reverse gate released: its current at 1 % of its value when on
DISABLE_OFFSET = 0.25         # AR this part of vdd inside Y's rail during the disable runs
ROLES = ("fwd_data", "rev_data", "fwd_gate", "fwd_gate_b", "rev_gate", "rev_gate_b")
RAILS = ch.RAILS
SUPPLY_RAIL = ch.SUPPLY_RAIL


def _v(x: float) -> str:
    return f"{x:.9g}"


def nodes(mod) -> dict[str, str]:
    """Bench node of each of the cycle's sources: lower case, no underscore."""
    return {s: s.lower().replace("_", "") for s in latch.sources(mod)}


def pins(mod) -> dict[str, str]:
    """The latch's signal pins by role: fwd_data (AF), rev_data (AR), fwd_gate (F), ..."""
    return {r: mod.port(r) for r in ROLES}


def pairs(mod) -> dict[str, tuple[str, str]]:
    """Each data pin -> (its gate, the gate's complement): AF -> (F, F_B), AR -> (R, R_B)."""
    p = pins(mod)
    return {p["fwd_data"]: (p["fwd_gate"], p["fwd_gate_b"]),
            p["rev_data"]: (p["rev_gate"], p["rev_gate_b"])}


@dataclass
class LatchData:
    """What the latch's Liberty group needs at one corner (ns, pF, pJ, nW); the fields the
    library writer and the characterize driver read of every cell's data (cell, corner,
    ramps_ns, loads_pf, netlist_kind, widened, seconds, cpu_seconds, runs) as
    characterize.CellData's."""
    cell: str
    ramps_ns: list[float]
    loads_pf: list[float]
    arcs: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)
    # arc name ("AF", "AR", "F", "R_enable", "R_disable") -> table kind -> table
    power: list[list[float]] = field(default_factory=list)                 # pJ per item
    setup: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)
    hold: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)
    pin_cap: dict[str, dict[str, float]] = field(default_factory=dict)
    leakage: dict[str, float] = field(default_factory=dict)                # "0", "1", "N" -> nW
    netlist_kind: str = ""
    corner: str = ""
    widened: list[str] = field(default_factory=list)
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    runs: int = 0


def _indent(lines: list[str], by: str = "  ") -> list[str]:
    return [by + x for x in lines]


def _get(meas: dict[str, float], name: str) -> float:
    if name not in meas:
        raise LasplitError(f"latch characterization: measure '{name}' missing from the ngspice log")
    return meas[name]


# The circuit ---------------------------------------------------------------------------

def _circuit(cell: str, files: dict[str, str], vdd: float, held: bool = False) -> str:
    """The latch behind ammeters (VI<port>), every source at rest (data at vdd/2, gates
    off), the load CL on Y. Each data pin has a B source in series with its PWL that
    adds v(adv<node>) times a ramp of v(ata) starting at v(atsh) and takes it back from
    v(atback) (no breakpoints at the searched times: PWL corners at arbitrary times
    have aborted ngspice). held: Y on an ideal source VY (no load) instead of CL."""
    mod = get(cell)
    n = vdd / 2
    src = nodes(mod)
    p = pins(mod)
    rest = {p["fwd_data"]: n, p["rev_data"]: n, p["fwd_gate"]: 0.0, p["fwd_gate_b"]: vdd,
            p["rev_gate"]: 0.0, p["rev_gate_b"]: vdd}
    data = (p["fwd_data"], p["rev_data"])
    lines = [f".include {f}" for f in files.values()]
    for s, node in src.items():
        top = f"{node}_pwl" if s in data else node
        lines.append(f"V{node} {top} 0 PWL(0 {_v(rest[s])} 1 {_v(rest[s])})")
    for s in data:
        node = src[s]
        lines += [f"B{node} {node} {node}_pwl V = v(adv{node}) * "
                  "(min(max((time - v(atsh)) / v(ata), 0), 1) "
                  "- min(max((time - v(atback)) / v(ata), 0), 1))",
                  f"VADV{node} adv{node} 0 0"]
    lines += ["VATSH atsh 0 1", "VATA ata 0 1", "VATBACK atback 0 1"]
    rails = {"VPWR": vdd, "VGND": 0.0, "VPB": vdd, "VNB": 0.0}
    for r, node in RAILS.items():
        lines.append(f"V{node} {node} 0 {_v(rails[r])}")

    def net(port: str) -> str:
        role = mod.roles[port]
        if role == "output":
            return "y"
        if role in SUPPLY_RAIL:
            return RAILS[SUPPLY_RAIL[role]]
        return src[port]

    fpins = []
    for port in mod.ports:
        lines.append(f"VI{port.lower()} {net(port)} f_{port.lower()} 0")
        fpins.append(f"f_{port.lower()}")
    lines.append(f"XL {' '.join(fpins)} {cell}")
    if held:
        lines.append(f"VY y 0 PWL(0 {_v(n)} 1 {_v(n)})")
    else:
        lines.append(f"CL y 0 {_v(ch.REF_LOAD_FF * 1e-15)}")
        lines.append(f".nodeset v(y)={_v(n)}")
    lines.append(".options itl1=10000")
    return "\n".join(lines) + "\n"


def deck(corner_name: str, cell: str, files: dict[str, str], body: list[str],
         held: bool = False) -> str:
    """A session of `body` (.control lines) on the latch's bench (`held`: Y on a source)."""
    vdd = corner_table(corner_name)["vdd_v"]
    body = ["set noaskquit", "set numdgt=10", *body, "quit"]
    return (ngspice.header(corner_name) + _circuit(cell, files, vdd, held)
            + ".control\n" + "\n".join(body) + "\n.endc\n.end\n")


def _alter(node: str, pts: list[tuple[float, float]]) -> str:
    flat = " ".join(f"{_v(t)} {_v(v)}" for t, v in pts)
    return f"alter @v{node}[pwl] = [ {flat} ]"


def _const(node: str, value: float) -> str:
    return _alter(node, [(0.0, value), (1.0, value)])


def _rest(mod, vdd: float, but: tuple[str, ...] = ()) -> list[str]:
    """Every source at rest (data at vdd/2, gates off) but those named, the B sources idle."""
    src, p = nodes(mod), pins(mod)
    rest = {p["fwd_data"]: vdd / 2, p["rev_data"]: vdd / 2, p["fwd_gate"]: 0.0,
            p["fwd_gate_b"]: vdd, p["rev_gate"]: 0.0, p["rev_gate_b"]: vdd}
    out = [_const(src[s], v) for s, v in rest.items() if s not in but]
    out += [f"alter VADV{src[s]} = 0" for s in (p["fwd_data"], p["rev_data"])]
    return out + ["alter VATSH = 1", "alter VATA = 1", "alter VATBACK = 1"]


def _power_expr(mod) -> str:
    terms = [f"v({n})*i(v{n})" for n in list(nodes(mod).values()) + list(RAILS.values())]
    return "-(" + " + ".join(terms) + ")"


def _exchanged(mod, lv: dict[str, list[float]]) -> dict[str, list[float]]:
    """The cycle's levels with the forward and reverse gates' roles exchanged."""
    p = pins(mod)
    swap = {p["fwd_data"]: p["rev_data"], p["rev_data"]: p["fwd_data"],
            p["fwd_gate"]: p["rev_gate"], p["rev_gate"]: p["fwd_gate"],
            p["fwd_gate_b"]: p["rev_gate_b"], p["rev_gate_b"]: p["fwd_gate_b"]}
    return {swap[s]: v for s, v in lv.items()}


def _edge_meas(name: str, trig: str, trig_v: float, trig_dir: str, rises: bool, vdd: float,
               td: float) -> list[str]:
    """A delay (trig node's crossing to Y's own midpoint) and Y's 20-80 % slew after td."""
    if rises:
        y_mid, y_a, y_b, d = 0.75 * vdd, 0.6 * vdd, 0.9 * vdd, "rise"
    else:
        y_mid, y_a, y_b, d = 0.25 * vdd, 0.4 * vdd, 0.1 * vdd, "fall"
    return [f"meas tran d{name} trig v({trig}) val={_v(trig_v)} {trig_dir}=1 td={_v(td)} "
            f"targ v(y) val={_v(y_mid)} {d}=1 td={_v(td)}",
            f"meas tran s{name} trig v(y) val={_v(y_a)} {d}=1 td={_v(td)} "
            f"targ v(y) val={_v(y_b)} {d}=1 td={_v(td)}"]


# The cycle runs ------------------------------------------------------------------------

def pin_ramps(mod) -> list[tuple[str, int]]:
    """(pin, tick) of each of a pin's own ramps in one item of the cycle."""
    p = pins(mod)
    by = {p["fwd_data"]: "AF", p["rev_data"]: "AR", p["fwd_gate"]: "F", p["fwd_gate_b"]: "F",
          p["rev_gate"]: "R", p["rev_gate_b"]: "R"}
    return [(pin, t) for pin, key in by.items() for t in latch.RAMPS[key]]


def _ramp_step(mod, pin: str, tick: int, item: tuple, vdd: float) -> float:
    """The voltage step on `pin` in `tick` of an item of the cycle."""
    lv = latch.levels(mod, [item], vdd)[pin]
    return lv[tick + 1] - lv[tick]


def _cycle_block(mod, tag: str, t_s: float, load_f: float, vdd: float,
                 exchanged: bool = False, pin_caps: bool = False) -> list[str]:
    """One cycle run (latch.lead_and_period) from the parsed circuit: the data pin's
    departure -> Y delay and Y's slew of each item read (the forward data AF, or AR with
    the gates exchanged), the energy over the period (forward), the pin charges."""
    items, first = latch.lead_and_period(mod)
    lv = latch.levels(mod, items, vdd)
    if exchanged:
        lv = _exchanged(mod, lv)
    src, p = nodes(mod), pins(mod)
    data = p["rev_data"] if exchanged else p["fwd_data"]
    cyc = latch.TICKS * t_s
    out = [f"* --- cycle run {tag}: T {t_s * 1e9:g} ns, load {load_f * 1e15:g} fF"
           + (", the gates exchanged" if exchanged else ""), "reset",
           f"alter CL = {_v(max(load_f, 0.0))}"]
    out += [_alter(src[s], pwl.points(lv[s], t_s)) for s in src]
    out.append(f"tran {_v(t_s / ch.STEPS_PER_RAMP)} {_v(len(items) * cyc)} 0 "
               f"{_v(t_s / ch.STEPS_PER_RAMP)}")
    depart = latch.RAMPS["AF"][0]             # the data pin's departure tick (AR's, exchanged)
    for k in range(first, len(items)):
        j = k - first
        rises = items[k][0] == 1
        td = k * cyc + depart * t_s
        out += _edge_meas(f"{j}_{tag}", src[data], (0.75 if rises else 0.25) * vdd,
                          "rise" if rises else "fall", rises, vdd, td)
        if pin_caps:
            for pin, tick in pin_ramps(mod):
                a = k * cyc + tick * t_s
                out.append(f"meas tran q_{pin.lower()}_{tick}_{j} integ i(vi{pin.lower()}) "
                           f"from={_v(a)} to={_v(a + t_s)}")
    if not exchanged:
        out.append(f"let ptot = {_power_expr(mod)}")
        out.append(f"meas tran e_{tag} integ ptot from={_v(first * cyc)} to={_v(len(items) * cyc)}")
    out.append("destroy all")
    return out


# The edges from rest and the held node -------------------------------------------------

def _edge_block(mod, tag: str, data: str, t_s: float, load_f: float, vdd: float,
                rises: bool) -> list[str]:
    """From rest: Y at vdd/2, held there by the other gate on its data pin at vdd/2 and
    released in tick 0 (a floating node's own operating point is where its junction leakage
    settles it, far from vdd/2 at ss); `data` ramps to its level in tick 1 while its gate is
    off, the gate opens in tick 3; the gate's midpoint -> Y's midpoint, Y's slew."""
    src = nodes(mod)
    gate, gate_b = pairs(mod)[data]
    other, other_b = next(g for d, g in pairs(mod).items() if d != data)
    lvl = vdd if rises else 0.0
    n = vdd / 2
    end = 6 * t_s
    out = [f"* --- edge {tag}: {gate} opens on {data} at {'vdd' if rises else '0'}, "
           f"T {t_s * 1e9:g} ns, load {load_f * 1e15:g} fF", "reset",
           f"alter CL = {_v(max(load_f, 0.0))}"]
    out += _rest(mod, vdd, (data, gate, gate_b, other, other_b))
    out += [_alter(src[other], [(0, vdd), (t_s, 0.0), (end, 0.0)]),
            _alter(src[other_b], [(0, 0.0), (t_s, vdd), (end, vdd)]),
            _alter(src[data], [(0, n), (t_s, n), (2 * t_s, lvl), (end, lvl)]),
            _alter(src[gate], [(0, 0.0), (3 * t_s, 0.0), (4 * t_s, vdd), (end, vdd)]),
            _alter(src[gate_b], [(0, vdd), (3 * t_s, vdd), (4 * t_s, 0.0), (end, 0.0)]),
            f"tran {_v(t_s / ch.STEPS_PER_RAMP)} {_v(end)} 0 {_v(t_s / ch.STEPS_PER_RAMP)}"]
    out += _edge_meas(tag, src[gate], n, "rise", rises, vdd, 3 * t_s)
    return out + ["destroy all"]


def _disable_block(mod, tag: str, t_s: float, vdd: float, high: bool) -> list[str]:
    """On the held circuit: Y at its rail (high: vdd) on VY, AR DISABLE_OFFSET of vdd inside
    it, R on, then R closes in tick 1: from R's midpoint to the time the reverse gate's
    current falls to DISABLE_FRACTION of its value at the start of R's ramp."""
    src, p = nodes(mod), pins(mod)
    ar, r, rb = p["rev_data"], p["rev_gate"], p["rev_gate_b"]
    y = vdd if high else 0.0
    a = y - DISABLE_OFFSET * vdd if high else y + DISABLE_OFFSET * vdd
    end = 3 * t_s
    out = [f"* --- disable {tag}: Y held at {'vdd' if high else '0'}, R closes, "
           f"T {t_s * 1e9:g} ns", "reset"]
    out += _rest(mod, vdd, (ar, r, rb))
    out += [_const(src[ar], a), _const("y", y),
            _alter(src[r], [(0, vdd), (t_s, vdd), (2 * t_s, 0.0), (end, 0.0)]),
            _alter(src[rb], [(0, 0.0), (t_s, 0.0), (2 * t_s, vdd), (end, vdd)]),
            f"tran {_v(t_s / ch.STEPS_PER_RAMP)} {_v(end)} 0 {_v(t_s / ch.STEPS_PER_RAMP)}",
            f"let iar = abs(i(vi{ar.lower()}))",
            f"meas tran on_{tag} find iar at={_v(t_s)}",
            f"let ioff = {_v(DISABLE_FRACTION)} * on_{tag}",
            'set ioffv = "$&ioff"',
            f"meas tran z_{tag} when iar=$ioffv fall=1 td={_v(t_s)}",
            f"let x_{tag} = z_{tag} - {_v(1.5 * t_s)}",
            f"print x_{tag}", "destroy all"]
    return out


LEAK_STATES = ("0", "1", "N")


def leak_when(mod, y: str) -> str | None:
    """The Liberty `when` of a held state (both gates off; Y at '0' or '1'), None for 'N'
    (a neutral node has no Boolean name)."""
    if y == "N":
        return None
    p = pins(mod)
    gates = f"!{p['fwd_gate']}&{p['fwd_gate_b']}&!{p['rev_gate']}&{p['rev_gate_b']}"
    return f"{gates}&{'' if y == '1' else '!'}{mod.output}"


def _leak_block(mod, vdd: float) -> list[str]:
    """Static power into the latch, both gates off, data at vdd/2, Y on VY at each state."""
    out = ["* --- leakage: operating points, both gates off, Y held"]
    p_f = " + ".join(f"v(f_{q.lower()})*i(vi{q.lower()})" for q in mod.ports)
    for y in LEAK_STATES:
        v = {"0": 0.0, "1": vdd, "N": vdd / 2}[y]
        out += ["reset", *_rest(mod, vdd), _const("y", v), "op",
                f"let lk_{y.lower()} = {p_f}", f"print lk_{y.lower()}", "destroy all"]
    return out


# Setup and hold ------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """A setup or hold point of a data pin against its gate's closing (falling) edge:
    kind "setup" (setup_falling) or "hold" (hold_falling), edge "r" (rise_constraint) or
    "f" (fall_constraint), i and j the indices of T_data and T_gate in RAMPS_NS. The
    edge is the data pin's own transition in the point (module docstring)."""
    kind: str
    pin: str
    edge: str
    i: int
    j: int

    @property
    def tag(self) -> str:
        return f"{self.kind[0]}{self.pin.lower()}_{self.edge}_{self.i}_{self.j}"

    @property
    def table(self) -> tuple[str, str]:
        """(timing_type, table) of the point in the Liberty."""
        return (f"{self.kind}_falling", "rise_constraint" if self.edge == "r" else "fall_constraint")

    def __str__(self) -> str:
        return (f"{self.kind} of {self.pin} {self.table[1]} at T_data "
                f"{ch.RAMPS_NS[self.i]:g} ns, T_gate {ch.RAMPS_NS[self.j]:g} ns")


def constraint_points(cell: str) -> list[Point]:
    """Every setup and hold point of the latch: AF's then AR's, setups then holds."""
    mod = get(cell)
    n = range(len(ch.RAMPS_NS))
    return [Point(k, pin, e, i, j) for pin in pairs(mod) for k in ("setup", "hold")
            for e in ("r", "f") for i in n for j in n]


def point_times(td: float, tg: float, kind: str) -> dict[str, float]:
    """The times of a setup or hold run (s): the lead g, the gate's closing start tg0,
    midpoint tgm and end tge, the read tr; the span lo..hi of x, the time from the data
    ramp's midpoint to the gate's (before it for a setup, after it for a hold). lo =
    -(T_d + T_g)/2: a setup's data ramp starts where the gate ends, a hold's ends where
    the gate starts closing. hi = (T_d + T_g)/2: a hold's starts where the gate ends; a
    setup's hi is SETUP_LEAD_RAMPS gate ramps earlier still."""
    g = min(td, tg)
    tg0 = g + 2 * td + SETUP_LEAD_RAMPS * tg
    lead = SETUP_LEAD_RAMPS * tg if kind == "setup" else 0.0
    return {"g": g, "tg0": tg0, "tgm": tg0 + tg / 2, "tge": tg0 + tg, "tr": tg0 + tg + td,
            "lo": -(td + tg) / 2, "hi": (td + tg) / 2 + lead}


def _point_plan(mod, p: Point, vdd: float) -> dict:
    """What a point's runs do: the data pin's starting level, the step of its one searched
    ramp (and of a fixed arrival before it), which timing source the search moves, where
    Y must end, and the sign that maps x to the searched ramp's midpoint (tgm + sign x)."""
    fwd = p.pin == pins(mod)["fwd_data"]
    n, rail = vdd / 2, (vdd if p.edge == "r" else 0.0)
    if fwd and p.kind == "setup":          # AF departs to the rail, x before F's midpoint
        return {"start": n, "step": rail - n, "moves": "VATSH", "fixed": None,
                "target": rail, "sign": -1}
    if fwd:                                # AF at the rail (arrives at g), back from it
        back_from = 0.0 if p.edge == "r" else vdd
        return {"start": n, "step": back_from - n, "moves": "VATBACK", "fixed": "VATSH",
                "target": back_from, "sign": 1}
    if p.kind == "setup":                  # AR at the rail, back to vdd/2 before R closes
        back_from = 0.0 if p.edge == "r" else vdd
        return {"start": back_from, "step": n - back_from, "moves": "VATSH", "fixed": None,
                "target": None, "sign": -1}
    return {"start": n, "step": rail - n, "moves": "VATSH", "fixed": None,   # AR departs
            "target": None, "sign": 1}


def _point_block(mod, p: Point, vdd: float, committed: float | None = None,
                 tag: str | None = None, bracket_tol: float = ch.BRACKET_TOL) -> list[str]:
    """A setup or hold point in .control (module docstring): the passing end (ref_TAG:
    Y's margin there), then the full search (end_TAG: the failing end's margin; n_TAG the
    halvings; val_TAG the figure); with `committed` (s) first the window's ends
    (win_TAG 1 where the crossing lies between them, their interpolation the figure)."""
    tag = tag or p.tag
    src = nodes(mod)
    node = src[p.pin]
    gate, gate_b = pairs(mod)[p.pin]
    td, tg = ch.RAMPS_NS[p.i] * 1e-9, ch.RAMPS_NS[p.j] * 1e-9
    t = point_times(td, tg, p.kind)
    plan = _point_plan(mod, p, vdd)
    n = vdd / 2
    step = max(td, tg) / ch.STEPS_PER_RAMP
    end = t["tr"] + step + 1e-9
    if plan["target"] is None:             # neutral: within the band of vdd/2
        margin = f"{_v(NEUTRAL_BAND * vdd)} - abs(($yrv) - {_v(n)})"
    elif plan["target"] > n:
        margin = f"($yrv) - {_v((1 - FULL_MARGIN) * vdd)}"
    else:
        margin = f"{_v(FULL_MARGIN * vdd)} - ($yrv)"
    head = [f"alter CL = {_v(ch.REF_LOAD_FF * 1e-15)}", *_rest(mod, vdd, (p.pin, gate, gate_b)),
            _const(node, plan["start"]),
            _alter(src[gate], [(0, vdd), (t["tg0"], vdd), (t["tge"], 0.0), (end, 0.0)]),
            _alter(src[gate_b], [(0, 0.0), (t["tg0"], 0.0), (t["tge"], vdd), (end, vdd)]),
            f"alter VATA = {_v(td)}", f"alter VADV{node} = {_v(plan['step'])}"]
    if plan["fixed"]:
        head.append(f"alter {plan['fixed']} = {_v(t['g'])}")

    def sim(x_expr: str, result: str) -> list[str]:
        return ["setplot const",
                f"let tsw = {_v(t['tgm'] - td / 2)} + {plan['sign']} * ({x_expr})",
                f"alter {plan['moves']} = tsw",
                f"tran {_v(step)} {_v(t['tr'] + step)} 0 {_v(step)}",
                f"meas tran yr find v(y) at={_v(t['tr'])}",
                'set yrv = "$&yr"',
                "destroy all",
                "setplot const",
                f"let {result} = {margin}"]

    # lo fails, hi passes: a setup's lo is the late arrival (x small), a hold's lo the
    # early return (x small); both are x = span's low end
    out = [f"* --- {p.kind} {tag}: {p.pin} against {gate} closing, T_data {td * 1e9:g} ns, "
           f"T_gate {tg * 1e9:g} ns" + ("" if committed is None else
                                          f", check of {committed * 1e9:.10g} ns"),
           "reset", *head, "setplot const", f"let lo = {_v(t['lo'])}", f"let hi = {_v(t['hi'])}"]
    out += sim("hi", "mhi")
    out += ["setplot const", f"let ref_{tag} = mhi", f"print ref_{tag}"]
    search = sim("lo", "mlo")
    search += ["setplot const", f"let end_{tag} = mlo", f"print end_{tag}",
               "let halvings = 0", "if mlo < 0"]
    search += _indent(ch.bisection("lo", "hi", "mid", sim("mid", "mm"), "mm < 0", "mlo", "mhi",
                                      "mm", ch.setup_steps(td, tg), "halvings", bracket_tol))
    search += [f"  let val_{tag} = lo + (0 - mlo) * (hi - lo) / (mhi - mlo)",
               "else", f"  let val_{tag} = lo", "end",
               f"let n_{tag} = halvings", f"print n_{tag}"]
    if committed is None:
        return out + search + [f"print val_{tag}"]
    wlo, whi = ch.window(committed, t["lo"], t["hi"])
    out += [f"let wlo = {_v(wlo)}", f"let whi = {_v(whi)}"]
    out += sim("wlo", "mwl")
    out += ["let inw = 0", "if mwl < 0"]
    out += _indent(sim("whi", "mwh"))
    out += ["  if mwh >= 0", "    let inw = 1",
            f"    let val_{tag} = wlo + (0 - mwl) * (whi - wlo) / (mwh - mwl)", "  end"]
    if wlo == t["lo"]:                 # the window reaches the floor: the early end passes
        out += ["else", "  let inw = 1", f"  let val_{tag} = wlo"]
    out += ["end", "if inw < 0.5"]
    out += _indent(search)
    return out + ["end", f"let win_{tag} = inw", f"print win_{tag}", f"print val_{tag}"]


def _point_value(m: dict[str, float], p: Point, tag: str, checked: bool) -> tuple[float, bool]:
    """A point's figure (s) and (where `checked`) whether its crossing lay inside the
    window; LasplitError where a run shows the search's premises broken."""
    if not _get(m, f"ref_{tag}") >= 0:
        raise LasplitError(f"{p.kind} {tag}: Y misses its level by {-_get(m, f'ref_{tag}'):.3g} V "
                           f"at the end of the span that must pass")
    inside = checked and _get(m, f"win_{tag}") > 0.5
    if p.kind == "setup" and not inside and not _get(m, f"end_{tag}") < 0:
        raise LasplitError(f"setup {tag}: {p.pin} arriving after its gate has closed still "
                           "leaves Y at its level; the span is wrong")
    return _get(m, f"val_{tag}"), inside


def committed_points(lib, cell: str) -> dict[Point, float]:
    """The setups and holds of the latch in a parsed Liberty (lasplit.views.liberty.parse), by
    point, in s (lasplit.sim.characterize.committed_values: LasplitError where one cannot be
    read)."""
    return ch.committed_values(lib, cell, constraint_points(cell), ("T_data", "T_gate"))


def run_points(corner_name: str, cell: str, build_dir: Path, cases: list[ch.Case],
               kind: str | None = None) -> list[tuple[float, bool]]:
    """Setup and hold points of the latch (cases of characterize.Case over this module's
    Points) in one session of their own, the points piece's circuit and blocks: for each
    case its figure (s) and whether its crossing lay inside the check's window. The
    netlist is the driver's (characterize.netlists: the extracted layout), or the kind
    named (lasplit.signoff.extract.netlist: "schematic" while the cell has no layout)."""
    from lasplit.signoff.extract import netlist
    mod = get(cell)
    vdd = corner_table(corner_name)["vdd_v"]
    build_dir = Path(build_dir).resolve()
    if kind is None:
        texts, kind = ch.netlists(cell, build_dir)
    else:
        texts = {cell: Path(netlist(cell, kind, build_dir)).read_text()}
    texts = {n: ch.canonical(t) for n, t in texts.items()}
    files = {n: f"{n}.{kind}.spice" for n in texts}
    tags = [f"{c.point.tag}_{k}" for k, c in enumerate(cases)]
    body = [x for c, tag in zip(cases, tags)
            for x in _point_block(mod, c.point, vdd, c.committed, tag, c.bracket_tol)]
    piece = ch.Piece(corner_name, cell, "points", deck(corner_name, cell, files, body),
                     tuple((files[n], texts[n]) for n in texts),
                     str(build_dir / "liberty" / corner_name / cell))
    m = ch.run_piece(piece)
    return [_point_value(m, c.point, tag, c.committed is not None) for c, tag in zip(cases, tags)]


# Pieces and reading --------------------------------------------------------------------

def piece_names(cell: str) -> list[str]:
    """The latch's sessions at a corner, longest first: "points" (setups and holds),
    "cycle" (the cycle runs forward and with the gates exchanged, pin capacitances),
    "edges" (the gates opening from rest), "held" (leakage and the disable)."""
    get(cell)
    return ["points", "cycle", "edges", "held"]


def pieces(corner_name: str, cell: str, kind: str, texts: dict[str, str], build_dir: Path,
           committed: dict[Point, float] | None = None) -> list[ch.Piece]:
    """The corner's figures of the latch as piece_names, independent sessions in a fixed
    order; every point and run starts with `reset`. With `committed` (s, by point:
    committed_points) every setup and hold point is the check of its committed value."""
    mod = get(cell)
    vdd = corner_table(corner_name)["vdd_v"]
    files = {n: f"{n}.{kind}.spice" for n in texts}
    folder = str(Path(build_dir) / "liberty" / corner_name / cell)
    ramps, loads = ch.RAMPS_NS, ch.LOADS_FF
    p = pins(mod)
    body = {"points": [x for pt in constraint_points(cell)
                       for x in _point_block(mod, pt, vdd, None if committed is None else committed[pt])]}
    body["cycle"] = [x for ex in (False, True) for i, t in enumerate(ramps) for k, c in enumerate(loads)
                     for x in _cycle_block(mod, f"{'r' if ex else 'f'}{i}_{k}", t * 1e-9, c * 1e-15,
                                           vdd, ex)]
    body["cycle"] += _cycle_block(mod, "pc", ch.REF_RAMP_NS * 1e-9, 0.0, vdd, pin_caps=True)
    body["edges"] = [x for data in (p["fwd_data"], p["rev_data"]) for i, t in enumerate(ramps)
                     for k, c in enumerate(loads) for rises in (True, False)
                     for x in _edge_block(mod, f"{data.lower()}{int(rises)}_{i}_{k}", data,
                                          t * 1e-9, c * 1e-15, vdd, rises)]
    body["held"] = _leak_block(mod, vdd) + [
        x for i, t in enumerate(ramps) for high in (False, True)
        for x in _disable_block(mod, f"{int(high)}_{i}", t * 1e-9, vdd, high)]
    nets = tuple((files[n], texts[n]) for n in texts)
    return [ch.Piece(corner_name, cell, name,
                     deck(corner_name, cell, files, body[name], held=name == "held"), nets, folder)
            for name in piece_names(cell)]


def read(corner_name: str, cell: str, kind: str, m: dict[str, float],
         checked: bool = False) -> LatchData:
    """Every figure of the latch at the corner from the merged measures of its pieces."""
    mod = get(cell)
    vdd = corner_table(corner_name)["vdd_v"]
    ramps, loads = ch.RAMPS_NS, ch.LOADS_FF
    nr, nl = len(ramps), len(loads)
    items, first = latch.lead_and_period(mod)
    last = items[first:]
    p = pins(mod)
    g = _get
    ns = 1e9
    data = LatchData(cell, list(ramps), [c * 1e-3 for c in loads], netlist_kind=kind,
                     corner=corner_name)

    def cycle_arc(prefix: str) -> dict[str, list[list[float]]]:
        out = {}
        for j, it in enumerate(last):
            delay, slew = ch.TIME_KINDS[it[0]]
            out[delay] = [[g(m, f"d{j}_{prefix}{i}_{k}") * ns for k in range(nl)] for i in range(nr)]
            out[slew] = [[g(m, f"s{j}_{prefix}{i}_{k}") * ns / ch.SLEW_DERATE for k in range(nl)]
                         for i in range(nr)]
        return out

    def edge_arc(data_pin: str) -> dict[str, list[list[float]]]:
        out = {}
        for rises in (True, False):
            delay, slew = ch.TIME_KINDS[int(rises)]
            tag = lambda i, k: f"{data_pin.lower()}{int(rises)}_{i}_{k}"   # noqa: E731
            out[delay] = [[g(m, f"d{tag(i, k)}") * ns for k in range(nl)] for i in range(nr)]
            out[slew] = [[g(m, f"s{tag(i, k)}") * ns / ch.SLEW_DERATE for k in range(nl)]
                         for i in range(nr)]
        return out

    data.arcs["AF"] = cycle_arc("f")
    data.arcs["AR"] = cycle_arc("r")
    data.arcs["F"] = edge_arc(p["fwd_data"])
    data.arcs["R_enable"] = edge_arc(p["rev_data"])
    data.arcs["R_disable"] = {
        "cell_rise": [[g(m, f"x_0_{i}") * ns] * nl for i in range(nr)],     # 0 -> Z
        "cell_fall": [[g(m, f"x_1_{i}") * ns] * nl for i in range(nr)]}     # 1 -> Z
    data.power = [[g(m, f"e_f{i}_{k}") / len(last) * 1e12 for k in range(nl)] for i in range(nr)]
    for pin in pairs(mod):
        for tables in (data.setup, data.hold):
            tables[pin] = {"rise_constraint": [[0.0] * nr for _ in range(nr)],
                           "fall_constraint": [[0.0] * nr for _ in range(nr)]}
    for pt in constraint_points(cell):
        value, inside = _point_value(m, pt, pt.tag, checked)
        (data.setup if pt.kind == "setup" else data.hold)[pt.pin][pt.table[1]][pt.i][pt.j] = value * ns
        if checked and not inside:
            data.widened.append(str(pt))
    data.pin_cap = ch.pin_capacitances(list(p.values()), pin_ramps(mod), last,
                                       lambda pin, tick, it: _ramp_step(mod, pin, tick, it, vdd), m)
    for y in LEAK_STATES:
        data.leakage[y] = g(m, f"lk_{y.lower()}") * 1e9
    return data
