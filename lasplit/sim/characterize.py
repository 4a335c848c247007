"""Liberty characterization of SCRL cells: independent ngspice sessions in one pool.

The bench is the cycle of lasplit.sim.sequence (taken from there, never written
here): the cell F (rails PHI/PHI_B, pass gate on while P is high) and its reverse
gate R (sequence.wiring: an scrl_inv_1 on PSI/PSI_B, pass gate P_B/P, fed the
complement of Y) on one output Y with the load C. Every source is a PWL from
sequence.levels through pwl.points; each tick is one linear ramp time T. F's ports
sit behind 0 V sources (ammeters), so F's own pin charges and F's own static power
are read apart from R's. Arcs, states and stimuli come from the cell's function
(lasplit.cells.logic), over any number of inputs.

Thresholds (written into the library; they make the tables the spec's figures):
  Delay is from the midpoint of the related pin's own transition to the midpoint
  of the output's own transition. Every signal of the cell moves between the
  neutral vdd/2 and a rail, so a rising midpoint is at vdd*3/4 and a falling one
  at vdd/4: input/output_threshold_pct_rise 75, _fall 25.
  Slew is 20 % to 80 % of a signal's own swing: vdd*0.6 to vdd*0.9 rising, vdd*0.4
  to vdd*0.1 falling: slew_lower/upper_threshold_pct_rise 60/90, _fall 10/40.
  A linear ramp of time T covers 20-80 % of its swing in 0.6 T, so with
  slew_derate_from_library 0.6 a power-clock ramp of T ns has the transition T:
  the index of every table is the ramp time (spec waveform.ramps_ns), and the
  transition tables hold (20-80 % time of Y) / 0.6.

Tables (index_1 the PHI ramp time T, index_2 the load on Y, spec waveform.load_ff):
  PHI -> Y, rising_edge, non_unate, one arc per input state (`when` the state): Y
  rises (from vdd/2 to vdd) where the function is 1 and falls (to 0) where it is 0,
  at PHI's split (PHI rising from vdd/2 to vdd): cell_rise and rise_transition, or
  cell_fall and fall_transition. They are read from one run of sequence.PERIODS periods of the
  cell's data (sequence.data: every state, the output alternating item by item, the
  spec's energy basis), on the items of the last period; a state that occurs more
  than once there takes the largest figure (the slowest history). An inverter's data
  is 0, 1, 0, 1, 0, 1: its arcs are read on items 4 (A = 0, Y rises) and 5. The
  items of a period repeat exactly (the inverter's items 2 and 4 agree within 1e-4).
  Alternating output is also the slowest history: at T = 2 ns a 0 item after a 1
  rises 10 % later (tt; 33 % at ss) than after a 0; from T = 20 ns on the history
  changes the delay by less than 1e-4.
  internal_power of Y related to PHI: rise_power and fall_power both hold the
  energy per data item (the spec's basis): the integral of -v*i of every source
  (the inputs, AR, PHI, PHI_B, PSI, PSI_B, P, P_B, VPWR, VGND, VPB, VNB) over the
  last period, F and R together, divided by its items. Only a whole period starts
  and ends in the same state: a single item's window also holds energy it leaves on
  the nodes that float at rest, which the next item takes back (inverter, tt, 20 ns,
  10 fF: 0.90 fJ for the 0, -0.11 fJ for the 1), so one item alone is no figure.
  For an adiabatic cell this energy includes what the load costs: nothing is charged
  from a static supply, the power-clocks deliver the load's charge and take it back.

Constraint of each input against PHI (setup_rising; index_1 the input's ramp, index_2
PHI's ramp, each in ramps_ns; load REF_LOAD_FF), with the other inputs held at the
first state (in counting order) that makes Y depend on it (a NAND's A with B = 1):
rise_constraint for the input rising to vdd, fall_constraint for it falling to 0.
Setup is the latest arrival of the input's midpoint before PHI's midpoint for which
the PHI -> Y delay grows by no more than SETUP_PUSHOUT (10 %) over its value with the
input early (its ramp ending where PHI's begins, as in the cycle): the conventional
push-out criterion. Each point starts from rest (every node at its operating point
with all sources at vdd/2, P on) and takes exactly 2 + setup_steps(T_in, T_PHI)
transients: the input early (the reference), the input starting where PHI ends (must
exceed the limit), then a bisection of a count fixed by the two ramps, down to a
bracket of at most T_in / SETUP_BRACKET (at least SETUP_STEPS halvings), and a linear
interpolation of the delay in the last bracket: the delay bends over the input's own
ramp, so a bracket wide against T_in (a 2 ns input against a 200 ns PHI) would
interpolate across the bend. A negative setup would mean the input may arrive after
PHI's midpoint. maxstep is the slower ramp of the pair / 200.

Hold of each input against PHI (hold_rising, the same `when`, indices and load as its
setup; template scrl_hold). The input must stay at its rail until F has handed Y over:
in the cycle R takes Y over by one swing of P (F's pass gate is off at its end,
sequence.PASS_LOW[0]), and what R takes is what F left on Y. Hold is the earliest
return of the input to vdd/2 (its trailing ramp of T_in, from its rail back to
neutral) for which Y, read at the end of P's swing, still holds its level by the spec's
[levels] margin (a full-swing value as levels.matches reads it: within
(1 - full_swing_min) * vdd of its rail), stated as the time from PHI's split midpoint
to the midpoint of that trailing ramp. The convention: an input that rose to vdd falls
back, so its hold is the fall_constraint; an input that fell to 0 rises back: the
rise_constraint (the direction of the constrained edge, as for a flop's data; OpenSTA
holds a rising input to the rise_constraint). Each run is the cycle's first ticks with
T_PHI the tick of every clock: from rest, the input's leading ramp over [g, g + T_in]
(g = min(T_in, T_PHI)), PHI/PHI_B split over one tick from tp0 = g + 2 T_in, P falls
and P_B rises over the tick HOLD_TICKS_TO_PASS ticks after tp0 (the cycle's gap from
PHI's split to the hand-off), and Y is read at its end, HOLD_READ_TICKS ticks after
tp0. R is parked (rails at rest, its pass gate held off by sources of its own, not
P/P_B), so after the swing Y keeps what F handed over, on the load alone. The search
spans the trailing ramp starting at the read (it cannot act: the late end, which must
hold) to it ending where PHI's split begins (the early end, -(T_in + T_PHI)/2: the
input back at neutral for the whole split). Where the early end holds (a neutral input
still drives Y to its level through F: the inputs back from vdd at tt and ff, Y stays
near 0) the point has no hold within the cycle and takes the early end, the floor.
Otherwise a bisection of hold_steps(T_in, T_PHI) halvings (at least SETUP_STEPS, down
to T_in / SETUP_BRACKET) and a linear interpolation of Y's margin in the last bracket.
Two things the figure leaves out: F's static current while its input is at vdd/2 with
the rails split (the split network's static path: the cycle keeps inputs valid until
both gates have merged, and the energy audit counts it), and a clock scheme whose
hand-off comes later after PHI's split than the sequence's (its hold is longer by the
extra ticks).

Pin capacitance (pF): the charge the pin's source delivers into F's pin during
that pin's own ramp in the cycle (an input's arrival, PHI/PHI_B's split and merge,
P/P_B's hand-off and return), divided by the ramp's voltage step, at the ramp
REF_RAMP_NS with no load on Y beyond R. rise_capacitance is the rising ramp's, fall
the falling ramp's, each the largest over the items of the last period; capacitance
is the larger of the two. PHI's charge with Y rising includes F's own YB and Y
nodes, which the power-clock moves, and the coupling to PHI_B (moving the other
way); the load on Y is left out (it is the arc's, in the energy tables).

Leakage (nW): the static power into F through its ports (sum of v*i, an operating
point) with the rails split (PHI = vdd, PHI_B = 0), every input state, and the pass
gate on (P = vdd, P_B = 0: F holds Y) or off (P = 0, P_B = vdd: R holds Y at vdd/2
from its rails at rest), bodies and VPWR at vdd, VNB and VGND at 0. One
leakage_power per state; cell_leakage_power is the largest (worst) state.

Runs: the figures of a cell at a corner come from the independent ngspice sessions
of `pieces` (the cycle runs, the holds of each input and edge, then its setups; the
leakage shares the last setup), each in a run folder of its own (tempfile.mkdtemp under
build_dir/liberty/CORNER/CELL/, with its own copies of the netlists), so the pieces
of every cell and corner run as one pool (lasplit.sim.pool) and concurrent runs on
one build folder never collide. Every run is checked by ngspice.run (aborts, failed
measures).
"""
from __future__ import annotations

import math
import shutil
import tempfile
from concurrent.futures import Executor
from dataclasses import dataclass, field
from pathlib import Path

from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.sim import ngspice, pwl, sequence
from lasplit.spec import corner as corner_table
from lasplit.spec import spec
from lasplit.util import write_atomic

WAVE = spec()["waveform"]
RAMPS_NS: list[float] = [float(r) for r in WAVE["ramps_ns"]]
LOADS_FF: list[float] = [float(c) for c in WAVE["load_ff"]]
REF_LOAD_FF = float(WAVE["reference_load_ff"])
REF_RAMP_NS = float(spec()["signoff"]["model_check_ramps_ns"][0])  # pin caps, Verilog model
STEPS_PER_RAMP = 200          # maxstep = T/200 (README, Conventions: the solver settings)
SETUP_PUSHOUT = 0.10          # setup: PHI -> Y delay at most 10 % over the input early
SETUP_STEPS = 8               # bisection steps per setup point, at least (a count, never a time)
SETUP_BRACKET = 32            # ... and until the bracket is at most T_in / SETUP_BRACKET
SETUP_SETTLE_NS = 5.0         # after the input's latest arrival, for Y to cross its midpoint
# hold: ticks from PHI's split start to the start of P's hand-off swing, and to its end
# (the read), from the cycle (the split in tick SPLIT[0] - 1, the swing in PASS_LOW[0] - 1)
HOLD_TICKS_TO_PASS = (sequence.PASS_LOW[0] - 1) - (sequence.SPLIT["PHI"][0] - 1)
HOLD_READ_TICKS = HOLD_TICKS_TO_PASS + 1
HOLD_MARGIN = 1.0 - float(spec()["levels"]["full_swing_min"])   # of vdd, as levels.matches
SLEW_DERATE = 0.6             # 20-80 % of a linear ramp is 0.6 T
TIME_KINDS = {1: ("cell_rise", "rise_transition"), 0: ("cell_fall", "fall_transition")}

RAILS = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
SUPPLY_RAIL = {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}
CONTROL_ROLES = ("pass", "pass_b", "rail_hi", "rail_lo")


def nodes(cell) -> dict[str, str]:
    """Bench node of each of the cycle's sources: lower case, no underscore."""
    return {s: s.lower().replace("_", "") for s in sequence.sources(cell)}


@dataclass
class CellData:
    """What the Liberty writer needs of one cell at one corner (ns, pF, pJ, nW)."""
    cell: str
    ramps_ns: list[float]
    loads_pf: list[float]
    arcs: dict[tuple, dict[str, list[list[float]]]] = field(default_factory=dict)  # state -> kind -> table
    power: list[list[float]] = field(default_factory=list)                # pJ per item
    setup: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)  # pin -> kind -> table
    setup_when: dict[str, tuple] = field(default_factory=dict)            # pin -> sensitizing state
    hold: dict[str, dict[str, list[list[float]]]] = field(default_factory=dict)   # as setup (same when)
    pin_cap: dict[str, dict[str, float]] = field(default_factory=dict)   # pin -> rise/fall/cap
    leakage: dict[str, float] = field(default_factory=dict)              # when -> nW
    netlist_kind: str = ""
    corner: str = ""
    seconds: float = 0.0          # wall: first piece's start to last piece's end
    cpu_seconds: float = 0.0      # of the pieces' ngspice processes
    runs: int = 0                 # ngspice sessions


def canonical(text: str) -> str:
    """The netlist with its elements in one order: sorted by type and connections,
    renumbered, comments dropped. Magic writes the same elements in a different
    order on every extraction, and the order moves ngspice's round-off (1e-5 of a
    delay, 1e-4 of a small energy); sorted, a regeneration repeats to the digit.
    """
    lines: list[str] = []
    for raw_line in text.splitlines():
        line = raw_line.split("$", 1)[0].rstrip() if " $" in raw_line else raw_line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out, body = [], []
    for line in lines:
        if line.lower().startswith(".subckt"):
            out.append(line)
            body = []
        elif line.lower().startswith(".ends"):
            body.sort(key=lambda x: (x[0].upper(), x.split(None, 1)[1] if " " in x else ""))
            count: dict[str, int] = {}
            for x in body:
                kind = x[0].upper()
                count[kind] = count.get(kind, -1) + 1
                rest = x.split(None, 1)[1] if " " in x else ""
                out.append(f"{kind}{count[kind]} {rest}")
            out.append(line)
            body = []
        elif out and not out[-1].lower().startswith(".ends"):
            body.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def netlists(cell: str, build_dir: Path) -> tuple[dict[str, str], str]:
    """{cell: SPICE text} of F's cell and R's (sequence.wiring), and their kind: the
    extracted layout (with parasitics), extracted once per build folder
    (lasplit.signoff.extract holds its lock)."""
    from lasplit.signoff.extract import netlist as extract_netlist
    names = dict.fromkeys(name for name, _ in sequence.wiring(get(cell)).values())
    return ({n: Path(extract_netlist(n, "extracted", build_dir)).read_text() for n in names},
            "extracted")


# Deck pieces ---------------------------------------------------------------------

def _v(x: float) -> str:
    return f"{x:.9g}"


def _last_period(mod) -> tuple[list[tuple], int]:
    """The items of a cycle run and the index of the first item of its last period."""
    period = sequence.data(mod)
    return sequence.items(mod), (sequence.PERIODS - 1) * len(period)


def sensitizing(mod, pin: str) -> dict[str, int]:
    """The other inputs' values in the first state (counting order) where Y depends on pin."""
    f = mod.function()
    k = mod.inputs.index(pin)
    for s in f.states():
        flipped = s[:k] + (1 - s[k],) + s[k + 1:]
        if s[k] == 0 and f(s) != f(flipped):
            return {p: b for p, b in zip(mod.inputs, s) if p != pin}
    raise LasplitError(f"{mod.name}: Y does not depend on {pin}")


def _circuit(cell: str, files: dict[str, str], vdd: float, hold: bool = False) -> str:
    """F behind ammeters, R beside it, the load CL, every source at rest. Each input
    has a B source in series with its PWL for the setup ramps (0 V unless a setup run
    sets its advance): it places no breakpoint, where PWL corners at arbitrary times
    have aborted ngspice ("Timestep too small" at the corner).

    hold: the bench of the hold pieces: each input's B source also takes the input
    back by the same step from the time v(atback) on (its trailing ramp, same ramp
    time), and R's pass gate sits on sources of its own that hold it off (R parked, so
    P and P_B swing F's pass gate alone). Without it the text is the other pieces'."""
    mod = get(cell)
    n = vdd / 2
    src = nodes(mod)
    rest = {s: n for s in src}
    rest.update({"P": vdd, "P_B": 0.0})
    rails = {"VPWR": vdd, "VGND": 0.0, "VPB": vdd, "VNB": 0.0}
    lines = [f".include {f}" for f in files.values()]
    for s, node in src.items():
        top = f"{node}_pwl" if s in mod.inputs else node
        lines.append(f"V{node} {top} 0 PWL(0 {_v(rest[s])} 1 {_v(rest[s])})")
    back = " - min(max((time - v(atback)) / v(ata), 0), 1)" if hold else ""
    for pin in mod.inputs:
        node = src[pin]
        lines += [f"BSETUP{node} {node} {node}_pwl V = v(adv{node}) * "
                  + (f"(min(max((time - v(atsh)) / v(ata), 0), 1){back})" if hold else
                     "min(max((time - v(atsh)) / v(ata), 0), 1)"), f"VADV{node} adv{node} 0 0"]
    lines += ["VATSH atsh 0 0", "VATA ata 0 1"] + (["VATBACK atback 0 1"] if hold else [])
    for r, node in RAILS.items():
        lines.append(f"V{node} {node} 0 {_v(rails[r])}")
    wiring = sequence.wiring(mod)

    def net(n_: str) -> str:
        return "y" if n_ == "Y" else RAILS[SUPPLY_RAIL[n_]] if n_ in SUPPLY_RAIL else src[n_]

    fname, fnets = wiring["F"]
    fpins = []
    for port in mod.ports:
        lines.append(f"VI{port.lower()} {net(fnets[port])} f_{port.lower()} 0")
        fpins.append(f"f_{port.lower()}")
    rname, rnets = wiring["R"]
    rmod = get(rname)
    parked = {rmod.port("pass"): "rpass", rmod.port("pass_b"): "rpassb"} if hold else {}
    lines.append(f"XF {' '.join(fpins)} {fname}")
    lines.append(f"XR {' '.join(parked.get(p) or net(rnets[p]) for p in rmod.ports)} {rname}")
    if hold:                       # R's pass gate off: its nfet's gate at 0, its pfet's at vdd
        lines += ["VRPASS rpass 0 0", f"VRPASSB rpassb 0 {_v(vdd)}"]
    lines.append(f"CL y 0 {_v(REF_LOAD_FF * 1e-15)}")
    # At rest Y and the inner nodes are held only by subthreshold leakage (every device at
    # Vgs 0): from a cold start the operating point fails gmin and source stepping within
    # ngspice's 100 iterations, and its fallback (a pseudo-transient) leaves Y tens of mV
    # off (tt, inverter: 0.849 V for 0.900 V), which moved 2 ns setups by 5 % (tt) to 18 %
    # (ff). Newton from Y at neutral with up to 10000 iterations converges (a census of every
    # piece of both cells at tt, ss, ff: no fallback left but the first operating point of
    # a session of cycle runs, whose first two periods are not read).
    lines += [f".nodeset v(y)={_v(n)}", ".options itl1=10000"]
    return "\n".join(lines) + "\n"


def _alter(node: str, pts: list[tuple[float, float]]) -> str:
    flat = " ".join(f"{_v(t)} {_v(v)}" for t, v in pts)
    return f"alter @v{node}[pwl] = [ {flat} ]"


def _const(node: str, value: float) -> str:
    return _alter(node, [(0.0, value), (1.0, value)])


def _power_expr(mod) -> str:
    terms = [f"v({n})*i(v{n})" for n in list(nodes(mod).values()) + list(RAILS.values())]
    return "-(" + " + ".join(terms) + ")"


def _cycle_block(mod, tag: str, t_s: float, load_f: float, vdd: float, pin_caps: bool) -> list[str]:
    """One run of sequence.PERIODS periods of data: delays, slews, energy (and pin charges) of
    the items of the last period."""
    items, first = _last_period(mod)
    lv = sequence.levels(mod, items, vdd)
    src = nodes(mod)
    f = mod.function()
    cyc = sequence.TICKS * t_s
    out = [f"* --- cycle run {tag}: T {t_s * 1e9:g} ns, load {load_f * 1e15:g} fF",
           f"alter CL = {_v(max(load_f, 0.0))}"]
    out += [_alter(src[s], pwl.points(lv[s], t_s)) for s in src]
    out.append(f"tran {_v(t_s / STEPS_PER_RAMP)} {_v(len(items) * cyc)} 0 {_v(t_s / STEPS_PER_RAMP)}")
    hi, lo, mid_r, mid_f = 0.9 * vdd, 0.1 * vdd, 0.75 * vdd, 0.25 * vdd
    split0 = sequence.SPLIT["PHI"][0] - 1          # the tick in which PHI splits
    out.append(f"let ptot = {_power_expr(mod)}")
    for k in range(first, len(items)):
        t0 = k * cyc
        td = t0 + split0 * t_s                     # PHI starts its split here
        j = k - first
        if f(items[k]):
            out.append(f"meas tran d{j}_{tag} trig v(phi) val={_v(mid_r)} rise=1 td={_v(td)} "
                       f"targ v(y) val={_v(mid_r)} rise=1 td={_v(td)}")
            out.append(f"meas tran s{j}_{tag} trig v(y) val={_v(0.6 * vdd)} rise=1 td={_v(td)} "
                       f"targ v(y) val={_v(hi)} rise=1 td={_v(td)}")
        else:
            out.append(f"meas tran d{j}_{tag} trig v(phi) val={_v(mid_r)} rise=1 td={_v(td)} "
                       f"targ v(y) val={_v(mid_f)} fall=1 td={_v(td)}")
            out.append(f"meas tran s{j}_{tag} trig v(y) val={_v(0.4 * vdd)} fall=1 td={_v(td)} "
                       f"targ v(y) val={_v(lo)} fall=1 td={_v(td)}")
        if pin_caps:
            for pin, tick in pin_ramps(mod):
                a, b = t0 + tick * t_s, t0 + (tick + 1) * t_s
                out.append(f"meas tran q_{pin.lower()}_{tick}_{j} integ i(vi{pin.lower()}) "
                           f"from={_v(a)} to={_v(b)}")
    out.append(f"meas tran e_{tag} integ ptot from={_v(first * cyc)} to={_v(len(items) * cyc)}")
    out.append("destroy all")
    return out


def pin_ramps(mod) -> list[tuple[str, int]]:
    """(F's port, tick) of each pin's own ramps within an item (from the sequence): an
    input's arrival, the power-clocks' split and merge, the pass gate's hand-off and return."""
    a_tick = sequence.INPUT_VALID[0] - 1
    split, merge = sequence.SPLIT["PHI"][0] - 1, sequence.SPLIT["PHI"][1]
    p_fall, p_rise = sequence.PASS_LOW[0] - 1, sequence.PASS_LOW[1]
    ticks = {"rail_hi": (split, merge), "rail_lo": (split, merge),
             "pass": (p_fall, p_rise), "pass_b": (p_fall, p_rise)}
    return [(p, a_tick) for p in mod.inputs] + [
        (mod.port(role), t) for role in ("rail_hi", "rail_lo", "pass", "pass_b") for t in ticks[role]]


def _ramp_step(mod, port: str, tick: int, item: tuple, vdd: float) -> float:
    """The voltage step on F's `port` in `tick` of an item."""
    lv = sequence.levels(mod, [item], vdd)[sequence.wiring(mod)["F"][1][port]]
    return lv[tick + 1] - lv[tick]


def setup_steps(ta: float, tp: float) -> int:
    """Bisection steps of a setup point: the span (T_in + T_PHI) halved to T_in / SETUP_BRACKET."""
    return max(SETUP_STEPS, math.ceil(math.log2((ta + tp) * SETUP_BRACKET / ta)))


def _setup_block(mod, pin: str, tag: str, ta: float, tp: float, rises: bool, vdd: float) -> list[str]:
    """Bisection (fixed count) of the input's latest arrival against PHI, in .control."""
    n = vdd / 2
    src = nodes(mod)
    node = src[pin]
    tp0 = ta + min(ta, tp)               # PHI starts splitting; the input early ends here
    tpm = tp0 + tp / 2
    s_hi, s_lo = (ta + tp) / 2, -(ta + tp) / 2
    settle = SETUP_SETTLE_NS * 1e-9
    tend = tp0 + tp + ta + settle        # latest end of any run of the point
    # The slower ramp of the pair sets the cap: the window is hundreds of its ramp times
    # long, and the truncation-error control still shortens the step on the faster ramp.
    step = max(ta, tp) / STEPS_PER_RAMP
    others = sensitizing(mod, pin)
    y_rises = mod.function()({**others, pin: 1 if rises else 0}) == 1
    y_meas = (f"targ v(y) val={_v(0.75 * vdd)} rise=1" if y_rises
              else f"targ v(y) val={_v(0.25 * vdd)} fall=1")
    trig = f"trig v(phi) val={_v(0.75 * vdd)} rise=1"
    out = [f"* --- setup {tag}: {pin} {'rises' if rises else 'falls'} ({others}), "
           f"T_in {ta * 1e9:g} ns, T_PHI {tp * 1e9:g} ns",
           "setplot const",
           f"alter CL = {_v(REF_LOAD_FF * 1e-15)}"]
    out += [_const(src[p], n if p == pin else vdd * others[p]) for p in mod.inputs]
    out += [_const(src[s], n) for s in src if s not in mod.inputs and s not in sequence.CLOCKS]
    out += [_const(src["PSI"], n), _const(src["PSI_B"], n), _const(src["P"], vdd),
            _const(src["P_B"], 0.0),
            _alter(src["PHI"], [(0, n), (tp0, n), (tp0 + tp, vdd), (tend + 1e-9, vdd)]),
            _alter(src["PHI_B"], [(0, n), (tp0, n), (tp0 + tp, 0.0), (tend + 1e-9, 0.0)]),
            f"alter VATA = {_v(ta)}",
            f"alter VADV{node} = {_v((vdd if rises else 0.0) - n)}"]

    def sim(s_expr: str, result: str) -> list[str]:
        # the input's ramp starts at ash; the run stops SETUP_SETTLE_NS after PHI's
        # midpoint or the input's end, the later
        return ["setplot const",
                f"let ash = {_v(tpm - ta / 2)} - ({s_expr})",
                "alter VATSH = ash",
                f"let tstop = {_v(settle)} + (ash + {_v(ta)} + {_v(tpm)} "
                f"+ abs(ash + {_v(ta)} - {_v(tpm)})) / 2",
                f"tran {_v(step)} $&tstop 0 {_v(step)}",
                f"meas tran dd {trig} {y_meas}",
                'set ddv = "$&dd"',
                "destroy all",
                "setplot const",
                f"let {result} = $ddv"]

    out += [f"let lo = {_v(s_lo)}", f"let hi = {_v(s_hi)}"]
    out += sim("hi", "dhi")
    out += sim("lo", "dlo")
    out += ["setplot const",
            f"let lim = {_v(1 + SETUP_PUSHOUT)} * dhi",
            f"let sref_{tag} = dhi", f"let slate_{tag} = dlo", f"let slim_{tag} = lim",
            f"print sref_{tag}", f"print slate_{tag}", f"print slim_{tag}",
            f"repeat {setup_steps(ta, tp)}",
            "let mid = (lo + hi) / 2"]
    out += ["  " + x for x in sim("mid", "dm")]
    out += ["  if dm > lim", "    let lo = mid", "    let dlo = dm", "  else",
            "    let hi = mid", "    let dhi = dm", "  end", "end",
            f"let su_{tag} = lo + (lim - dlo) * (hi - lo) / (dhi - dlo)",
            f"print su_{tag}",
            f"alter VADV{node} = 0"]
    return out


def hold_steps(ta: float, tp: float) -> int:
    """Bisection steps of a hold point: its span (HOLD_READ_TICKS T_PHI + T_in) halved to
    T_in / SETUP_BRACKET, at least SETUP_STEPS."""
    return max(SETUP_STEPS, math.ceil(math.log2((HOLD_READ_TICKS * tp + ta) * SETUP_BRACKET / ta)))


def hold_times(ta: float, tp: float) -> dict[str, float]:
    """The times of a hold run (s): the input's leading ramp start g, PHI's split start
    tp0 and midpoint tpm, P's swing start tpf, the read tr; the span of the hold, lo
    (the input back at neutral where PHI starts) to hi (its trailing ramp starting at
    the read)."""
    g = min(ta, tp)
    tp0 = g + 2 * ta
    tpm, tpf = tp0 + tp / 2, tp0 + HOLD_TICKS_TO_PASS * tp
    tr = tpf + tp
    return {"g": g, "tp0": tp0, "tpm": tpm, "tpf": tpf, "tr": tr,
            "lo": -(ta + tp) / 2, "hi": tr + ta / 2 - tpm}


def _hold_block(mod, pin: str, tag: str, ta: float, tp: float, rose: bool, vdd: float) -> list[str]:
    """The hold of `pin` (back from vdd where rose, else from 0) against PHI, in .control
    on the hold circuit (_circuit(hold=True)): the two ends of the span, then (where the
    early end fails) a bisection of hold_steps(T_in, T_PHI) returns. Y's margin m is its
    distance inside the level at the read (>= 0 holds)."""
    n = vdd / 2
    src = nodes(mod)
    node = src[pin]
    t = hold_times(ta, tp)
    step = max(ta, tp) / STEPS_PER_RAMP
    tstop = t["tr"] + step
    others = sensitizing(mod, pin)
    y_high = mod.function()({**others, pin: 1 if rose else 0}) == 1
    margin = (f"($yrv) - {_v((1 - HOLD_MARGIN) * vdd)}" if y_high
              else f"{_v(HOLD_MARGIN * vdd)} - ($yrv)")
    out = [f"* --- hold {tag}: {pin} back from {'vdd' if rose else '0'} ({others}), Y "
           f"{'1' if y_high else '0'}, T_in {ta * 1e9:g} ns, T_PHI {tp * 1e9:g} ns",
           "setplot const",
           f"alter CL = {_v(REF_LOAD_FF * 1e-15)}"]
    out += [_const(src[p], n if p == pin else vdd * others[p]) for p in mod.inputs]
    out += [_const(src[s], n) for s in src if s not in mod.inputs and s not in sequence.CLOCKS]
    end = tstop + 1e-9
    out += [_const(src["PSI"], n), _const(src["PSI_B"], n),
            _alter(src["PHI"], [(0, n), (t["tp0"], n), (t["tp0"] + tp, vdd), (end, vdd)]),
            _alter(src["PHI_B"], [(0, n), (t["tp0"], n), (t["tp0"] + tp, 0.0), (end, 0.0)]),
            _alter(src["P"], [(0, vdd), (t["tpf"], vdd), (t["tr"], 0.0), (end, 0.0)]),
            _alter(src["P_B"], [(0, 0.0), (t["tpf"], 0.0), (t["tr"], vdd), (end, vdd)]),
            f"alter VATA = {_v(ta)}", f"alter VATSH = {_v(t['g'])}",
            f"alter VADV{node} = {_v((vdd if rose else 0.0) - n)}"]

    def sim(h_expr: str, result: str) -> list[str]:
        # the trailing ramp starts at atb, its midpoint h after PHI's midpoint
        return ["setplot const",
                f"let atb = {_v(t['tpm'] - ta / 2)} + ({h_expr})",
                "alter VATBACK = atb",
                f"tran {_v(step)} {_v(tstop)} 0 {_v(step)}",
                f"meas tran yr find v(y) at={_v(t['tr'])}",
                'set yrv = "$&yr"',
                "destroy all",
                "setplot const",
                f"let {result} = {margin}"]

    out += [f"let hlo = {_v(t['lo'])}", f"let hhi = {_v(t['hi'])}"]
    out += sim("hhi", "mhi")
    out += sim("hlo", "mlo")
    out += ["setplot const",
            f"let href_{tag} = mhi", f"let hearly_{tag} = mlo",
            f"print href_{tag}", f"print hearly_{tag}",
            "if mlo < 0",
            f"  repeat {hold_steps(ta, tp)}",
            "    let hmid = (hlo + hhi) / 2"]
    out += ["    " + x for x in sim("hmid", "mm")]
    out += ["    if mm < 0", "      let hlo = hmid", "      let mlo = mm", "    else",
            "      let hhi = hmid", "      let mhi = mm", "    end", "  end",
            f"  let ho_{tag} = hlo + (0 - mlo) * (hhi - hlo) / (mhi - mlo)",
            "else",
            f"  let ho_{tag} = hlo",
            "end",
            f"print ho_{tag}",
            f"alter VADV{node} = 0", "alter VATBACK = 1"]
    return out


def leak_states(mod) -> list[tuple[tuple, bool]]:
    """(input state, pass gate on) of every leakage state, in a fixed order."""
    return [(s, on) for s in mod.function().states() for on in (True, False)]


def leak_when(mod, state: tuple, on: bool) -> str:
    """Liberty `when` of a leakage state (rails split)."""
    pg = "P&!P_B" if on else "!P&P_B"
    return f"{mod.function().when(state)}&{pg}&PHI&!PHI_B"


def _leak_tag(state: tuple, on: bool) -> str:
    return f"lk_{''.join(map(str, state))}_{int(on)}"


def _leak_block(mod, vdd: float) -> list[str]:
    n = vdd / 2
    src = nodes(mod)
    # each state from the parsed circuit (reset drops the alters and any solution left by
    # an earlier analysis): where nodes float at pW (ff) the operating point found
    # depends on where Newton starts, and a state's figure must not depend on history
    out = ["* --- leakage: operating points, rails split"]
    p_f = " + ".join(f"v(f_{p.lower()})*i(vi{p.lower()})" for p in mod.ports)
    for state, on in leak_states(mod):
        vals = {s: n for s in src}
        vals.update({p: vdd * b for p, b in zip(mod.inputs, state)})
        vals.update({"PHI": vdd, "PHI_B": 0.0, "P": vdd if on else 0.0, "P_B": 0.0 if on else vdd})
        tag = _leak_tag(state, on)
        out += ["reset"] + [_const(src[s], v) for s, v in vals.items()]
        out += ["op", f"let {tag} = {p_f}", f"print {tag}", "destroy all"]
    return out


def deck(corner_name: str, cell: str, files: dict[str, str], body: list[str],
         hold: bool = False) -> str:
    """A session of `body` (.control lines) on the bench of `cell`, netlist files `files`
    (the hold circuit where `hold`)."""
    vdd = corner_table(corner_name)["vdd_v"]
    body = ["set noaskquit", "set numdgt=10", *body, "quit"]
    return (ngspice.header(corner_name) + _circuit(cell, files, vdd, hold)
            + ".control\n" + "\n".join(body) + "\n.endc\n.end\n")


@dataclass(frozen=True)
class Piece:
    """One ngspice session of a cell at a corner; its deck includes the netlists by file
    name, written beside it, so the text is the same wherever it runs."""
    corner: str
    cell: str
    name: str
    deck: str
    netlists: tuple               # (file name, text) of each netlist the deck includes
    folder: str                   # run folders go under it


def piece_names(cell: str) -> list[str]:
    """The pieces of a cell, longest first: the cycle runs (tables and pin caps), the
    holds of each input back rising and falling (hold_A_r: its rise_constraint), then
    the setups of each input rising and falling (the leakage with the last setup)."""
    ins = get(cell).inputs
    return (["cycle"] + [f"hold_{p}_{e}" for p in ins for e in ("r", "f")]
            + [f"setup_{p}_{e}" for p in ins for e in ("r", "f")])


def pieces(corner_name: str, cell: str, kind: str, texts: dict[str, str], build_dir: Path) -> list[Piece]:
    """The corner's figures of `cell` as piece_names, independent sessions in a fixed order.

    Every run sets the sources it uses and starts from its own operating point, so
    no piece depends on another; the cut depends on the cell and the spec only (never
    on the pool), so a figure is always computed by the same deck.
    """
    mod = get(cell)
    vdd = corner_table(corner_name)["vdd_v"]
    files = {n: f"{n}.{kind}.spice" for n in texts}
    folder = str(Path(build_dir) / "liberty" / corner_name / cell)
    body = {"cycle": [x for i, t in enumerate(RAMPS_NS) for j, c in enumerate(LOADS_FF)
                      for x in _cycle_block(mod, f"{i}_{j}", t * 1e-9, c * 1e-15, vdd, False)]
            + _cycle_block(mod, "pc", REF_RAMP_NS * 1e-9, 0.0, vdd, pin_caps=True)}
    for pin in mod.inputs:
        for e in ("r", "f"):
            body[f"setup_{pin}_{e}"] = [
                x for i, ta in enumerate(RAMPS_NS) for j, tp in enumerate(RAMPS_NS)
                for x in _setup_block(mod, pin, f"{pin.lower()}_{e}_{i}_{j}", ta * 1e-9, tp * 1e-9,
                                      e == "r", vdd)]
            # hold_A_r: A back from 0 (rising: the rise_constraint), hold_A_f: back from vdd
            body[f"hold_{pin}_{e}"] = [
                x for i, ta in enumerate(RAMPS_NS) for j, tp in enumerate(RAMPS_NS)
                for x in _hold_block(mod, pin, f"{pin.lower()}_{e}_{i}_{j}", ta * 1e-9, tp * 1e-9,
                                     e == "f", vdd)]
    last_setup = f"setup_{mod.inputs[-1]}_f"
    body[last_setup] = body[last_setup] + _leak_block(mod, vdd)
    nets = tuple((files[n], texts[n]) for n in texts)
    return [Piece(corner_name, cell, name,
                  deck(corner_name, cell, files, body[name], hold=name.startswith("hold_")),
                  nets, folder)
            for name in piece_names(cell)]


def run_piece(p: Piece) -> dict[str, float]:
    """The measures of piece `p`, run in a new folder under p.folder (removed when the
    run succeeds; a failed run keeps it, and ngspice.run's error names it)."""
    parent = Path(p.folder)
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{p.name}.", dir=parent))
    for name, text in p.netlists:
        write_atomic(folder / name, text)
    m = ngspice.run(p.deck, folder, p.name, op_fallback=p.name == "cycle").measures
    shutil.rmtree(folder, ignore_errors=True)
    return m


def _get(meas: dict[str, float], name: str) -> float:
    if name not in meas:
        raise LasplitError(f"characterization: measure '{name}' missing from the ngspice log")
    return meas[name]


def _read(corner_name: str, cell: str, kind: str, m: dict[str, float]) -> CellData:
    """Every figure of `cell` at the corner from the merged measures of its pieces."""
    mod = get(cell)
    f = mod.function()
    vdd = corner_table(corner_name)["vdd_v"]
    nr, nl = len(RAMPS_NS), len(LOADS_FF)
    items, first = _last_period(mod)
    last = items[first:]
    data = CellData(cell, RAMPS_NS, [c * 1e-3 for c in LOADS_FF], netlist_kind=kind,
                    corner=corner_name)
    ns = 1e9
    for state in f.states():
        at = [j for j, it in enumerate(last) if it == state]
        delay, slew = TIME_KINDS[f(state)]
        data.arcs[state] = {
            delay: [[max(_get(m, f"d{j}_{i}_{k}") for j in at) * ns for k in range(nl)]
                    for i in range(nr)],
            slew: [[max(_get(m, f"s{j}_{i}_{k}") for j in at) * ns / SLEW_DERATE for k in range(nl)]
                   for i in range(nr)]}
    data.power = [[_get(m, f"e_{i}_{k}") / len(last) * 1e12 for k in range(nl)]
                  for i in range(nr)]                 # pJ per item over the last period
    for pin in mod.inputs:
        data.setup[pin] = {}
        data.setup_when[pin] = tuple(sorted(sensitizing(mod, pin).items()))
        for key, e in (("rise_constraint", "r"), ("fall_constraint", "f")):
            rows = []
            for i in range(nr):
                row = []
                for j in range(nr):
                    tag = f"{pin.lower()}_{e}_{i}_{j}"
                    if not _get(m, f"sref_{tag}") > 0:
                        raise LasplitError(f"setup {tag}: the PHI -> Y delay with {pin} early is "
                                           f"{_get(m, f'sref_{tag}'):.3g} s, not positive")
                    if not _get(m, f"slate_{tag}") > _get(m, f"slim_{tag}"):
                        raise LasplitError(f"setup {tag}: {pin} arriving at PHI's end does not "
                                           "push the delay past the limit; the bracket is wrong")
                    row.append(_get(m, f"su_{tag}") * ns)
                rows.append(row)
            data.setup[pin][key] = rows
        data.hold[pin] = {}
        for key, e in (("rise_constraint", "r"), ("fall_constraint", "f")):
            rows = []
            for i in range(nr):
                row = []
                for j in range(nr):
                    tag = f"{pin.lower()}_{e}_{i}_{j}"
                    if not _get(m, f"href_{tag}") >= 0:
                        raise LasplitError(
                            f"hold {tag}: with {pin} held past the read Y misses its level by "
                            f"{-_get(m, f'href_{tag}'):.3g} V: the cell fails without any hold")
                    row.append(_get(m, f"ho_{tag}") * ns)
                rows.append(row)
            data.hold[pin][key] = rows
    for pin in mod.inputs + [mod.port(r) for r in CONTROL_ROLES]:
        caps = {"rise": 0.0, "fall": 0.0}
        for p, tick in pin_ramps(mod):
            if p != pin:
                continue
            for j, it in enumerate(last):
                dv = _ramp_step(mod, pin, tick, it, vdd)
                if dv == 0:
                    continue
                c = _get(m, f"q_{pin.lower()}_{tick}_{j}") / dv * 1e12
                key = "rise" if dv > 0 else "fall"
                caps[key] = max(caps[key], c)
        caps["capacitance"] = max(caps["rise"], caps["fall"])
        data.pin_cap[pin] = caps
    for state, on in leak_states(mod):
        data.leakage[leak_when(mod, state, on)] = _get(m, _leak_tag(state, on)) * 1e9
    return data


def characterize(corners: list[str], cells: list[str], build_dir: Path,
                 executor: Executor) -> list[CellData]:
    """Every cell at every corner (corner-major order) from one pool of pieces on
    `executor`. The netlists are extracted first, here; each cell's figures are read
    from its pieces' measures merged in the pieces' order, so the result does not
    depend on the executor, its workers or the order the pieces finish in."""
    from lasplit.sim import pool
    if not cells:
        raise LasplitError("no cells to characterize")
    build_dir = Path(build_dir).resolve()
    nets = {}
    for c in cells:
        texts, kind = netlists(c, build_dir)
        nets[c] = ({n: canonical(t) for n, t in texts.items()}, kind)
    jobs = {(corner, c): pieces(corner, c, nets[c][1], nets[c][0], build_dir)
            for corner in corners for c in cells}
    longest = max(len(ps) for ps in jobs.values())
    flat = [ps[k] for k in range(longest) for ps in jobs.values() if k < len(ps)]  # longest kind first
    done = dict(zip(flat, pool.run(run_piece, flat, executor)))
    out = []
    for (corner, c), ps in jobs.items():
        results = [done[p] for p in ps]
        m: dict[str, float] = {}
        for r in results:
            m.update(r.value)
        data = _read(corner, c, nets[c][1], m)
        data.seconds = max(r.end for r in results) - min(r.start for r in results)
        data.cpu_seconds = sum(r.cpu_s for r in results)
        data.runs = len(results)
        out.append(data)
    return out
