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

Tables (index_1 the PHI ramp time T, index_2 the load on Y, LOADS_FF: spec
waveform.load_ff and the project's one point below it, LOAD_BELOW_SPEC_FF):
  PHI -> Y, rising_edge, non_unate, one arc per input state (`when` the state): Y
  rises (from vdd/2 to vdd) where the function is 1 and falls (to 0) where it is 0,
  at PHI's split (PHI rising from vdd/2 to vdd): cell_rise and rise_transition, or
  cell_fall and fall_transition. They are read from one cycle run of the cell's data
  (sequence.data: every state, the output alternating item by item, the spec's energy
  basis; sequence.lead_and_period: the period's last item as a lead, then the period),
  on the items of the period; a state that occurs more than once there takes the
  largest figure (the slowest history). An inverter's run is 1, 0, 1: its arcs are
  read on items 1 (A = 0, Y rises) and 2. Alternating output is also the slowest
  history: at T = 2 ns a 0 item after a 1 rises later than after a 0.
  internal_power of Y related to PHI: rise_power and fall_power both hold the
  energy per data item (the spec's basis): the integral of -v*i of every source
  (the inputs, AR, PHI, PHI_B, PSI, PSI_B, P, P_B, VPWR, VGND, VPB, VNB) over the
  period read, F and R together, divided by its items. Only a whole period starts and
  ends in the same state (the lead, the period's last item, leaves the nodes as the
  period leaves them): a single item's window also holds energy it leaves on the
  nodes that float at rest, which the next item takes back, so one item alone is no
  figure.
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
with all sources at vdd/2, P on) and takes 2 transients and a bisection: the input
early (the reference), the input starting where PHI ends (must exceed the limit), then
halvings (bisection) of at least setup_steps(T_in, T_PHI) (a bracket of at most
T_in / SETUP_BRACKET, at least SETUP_STEPS) and until the bracket is at most
BRACKET_TOL of the regeneration tolerance (spec liberty_regen_rel of the figure, or
liberty_regen_abs_ps where larger), and a linear interpolation of the delay in the
last bracket. The delay can bend sharply inside a bracket (a knee against the offset,
at a 20 ns input against a 200 ns PHI): the figure and the crossing both lie in the
last bracket, so the figure is within BRACKET_TOL of the tolerance whatever the curve
does there. A negative setup would mean the input may arrive after PHI's midpoint.
maxstep is the slower ramp of the pair / 200.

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
Otherwise a bisection (bisection: at least hold_steps(T_in, T_PHI) halvings, down to
T_in / SETUP_BRACKET, and until the bracket is at most BRACKET_TOL of the regeneration
tolerance) and a linear interpolation of Y's margin in the last bracket.
Two things the figure leaves out: F's static current while its input is at vdd/2 with
the rails split (the split network's static path: the cycle keeps inputs valid until
both gates have merged, and the energy audit counts it), and a clock scheme whose
hand-off comes later after PHI's split than the sequence's (its hold is longer by the
extra ticks).

Pin capacitance (pF): the charge the pin's source delivers into F's pin during
that pin's own ramp in the cycle (an input's arrival, PHI/PHI_B's split and merge,
P/P_B's hand-off and return), divided by the ramp's voltage step, at the ramp
REF_RAMP_NS with no load on Y beyond R. rise_capacitance is the rising ramp's, fall
the falling ramp's, each the largest over the items of the period read; capacitance
is the larger of the two. PHI's charge with Y rising includes F's own YB and Y
nodes, which the power-clock moves, and the coupling to PHI_B (moving the other
way); the load on Y is left out (it is the arc's, in the energy tables).

Leakage (nW): the static power into F through its ports (sum of v*i, an operating
point) with the rails split (PHI = vdd, PHI_B = 0), every input state, and the pass
gate on (P = vdd, P_B = 0: F holds Y) or off (P = 0, P_B = vdd: R holds Y at vdd/2
from its rails at rest; R's pass gate on), bodies and VPWR at vdd, VNB and VGND at 0.
One leakage_power per state; cell_leakage_power is the largest (worst) state.

Runs: the figures of a cell at a corner come from the two independent ngspice sessions
of `pieces`: "points" (every setup and hold point, then the leakage states, on the
parked circuit) and "cycle" (the cycle runs), each in a run folder of its own
(tempfile.mkdtemp under build_dir/liberty/CORNER/CELL/, with its own copies of the
netlists), so the pieces of every cell and corner run as one pool (lasplit.sim.pool) and
concurrent runs on one build folder never collide. Each point, cycle run and leakage
state starts with `reset` (the parsed circuit, the sources set again), so no figure
depends on what ran before it in its session. Every run is checked by ngspice.run
(aborts, failed measures; an operating point by the fallback is refused but in the
cycle runs, whose lead item is not read).

The regeneration check (characterize's `check`, the committed library): every setup
and hold point is simulated at the two ends of a window about its committed value
(window: the regeneration tolerance either side) and, where the crossing lies between
them, takes their interpolation; elsewhere the full search. A hold committed at its
floor is checked by the early end of the span: it must hold. Every other figure is
characterized in full. `lasplit lib` always runs the full search.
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
# The Liberty load index (index_2 of every delay, transition and energy table, every cell):
# the spec's waveform.load_ff and one point below its first, LOAD_BELOW_SPEC_FF, added by
# the project (the spec file is not changed). Why: an SCRL node's load is what it drives,
# at least one lasplit input, plus its wire; the spec's index starts above that least
# load, so the figures of a short node would be extrapolated. The point lies at or below
# the least capacitance (capacitance, rise_ or fall_capacitance) of any lasplit input at
# any corner, so a node of one reader and no wire lies within the index (the committed
# library: tests/test_liberty_attrs.py), and below the least routed SCRL node load of the
# block, scrl_pipe2: its pins plus its wire in the SPEF of each corner (the routed run:
# tests/test_block.py).
LOAD_BELOW_SPEC_FF = 0.5


def load_index(spec_loads_ff: list, below_ff: float) -> list[float]:
    """The Liberty load index in fF: `below_ff` and then the spec's points, ascending.
    LasplitError where the spec's points are not finite, positive and strictly ascending,
    or `below_ff` is not a finite positive figure below the spec's first point."""
    try:
        pts = [float(c) for c in spec_loads_ff]
        below = float(below_ff)
    except (TypeError, ValueError):
        raise LasplitError(f"load index: {spec_loads_ff!r} and {below_ff!r} are not loads "
                           "in fF") from None
    if not pts or not all(math.isfinite(c) and c > 0 for c in pts + [below]):
        raise LasplitError(f"load index: {spec_loads_ff!r} and {below_ff!r}: not positive "
                           "loads in fF")
    if any(b <= a for a, b in zip(pts, pts[1:])):
        raise LasplitError(f"load index: the spec's load_ff {pts} is not strictly ascending")
    if not below < pts[0]:
        raise LasplitError(f"load index: {below:g} fF is not below the spec's first load "
                           f"{pts[0]:g} fF")
    return [below] + pts


def loads_outside(loads_ff: dict[str, float], index_ff: list[float] | None = None) -> list[str]:
    """What lies outside the load index (default LOADS_FF; bounds included): one line per
    load below its first point or above its last, or not a number; a line where there is
    no load at all (nothing read is no pass)."""
    index_ff = LOADS_FF if index_ff is None else index_ff
    lo, hi = index_ff[0], index_ff[-1]
    if not loads_ff:
        return ["no load read"]
    out = []
    for name, c in loads_ff.items():
        if not (isinstance(c, (int, float)) and math.isfinite(c)):
            out.append(f"{name}: load {c!r} is not a number")
        elif c < lo:
            out.append(f"{name}: {c:.4g} fF below the load index's first point {lo:g} fF")
        elif c > hi:
            out.append(f"{name}: {c:.4g} fF above the load index's last point {hi:g} fF")
    return out


LOADS_FF: list[float] = load_index(WAVE["load_ff"], LOAD_BELOW_SPEC_FF)
REF_LOAD_FF = float(WAVE["reference_load_ff"])
REF_RAMP_NS = float(spec()["signoff"]["model_check_ramps_ns"][0])  # pin caps, Verilog model
STEPS_PER_RAMP = 200          # maxstep = T/200 (README, Conventions: the solver settings)
SETUP_PUSHOUT = 0.10          # setup: PHI -> Y delay at most 10 % over the input early
SETUP_STEPS = 8               # bisection steps per setup point, at least (a count, never a time)
SETUP_BRACKET = 32            # ... and until the bracket is at most T_in / SETUP_BRACKET
BRACKET_TOL = 0.25            # ... and at most this part of the regeneration tolerance
MAX_HALVINGS = 40             # a bound on the count (the bracket is far below a fs by then)
SETUP_SETTLE_NS = 5.0         # after the input's latest arrival, for Y to cross its midpoint
# the regeneration check's window about a committed setup or hold (spec tolerances)
REGEN_REL = float(spec()["tolerances"]["liberty_regen_rel"])
REGEN_ABS_S = float(spec()["tolerances"]["liberty_regen_abs_ps"]) * 1e-12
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
    widened: list[str] = field(default_factory=list)  # checked points outside their window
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
    """{cell: SPICE text} of every cell on the bench of `cell` (its family's cycle:
    bench_cells; an SCRL gate's are F's and R's), and their kind: the extracted layout
    (with parasitics), extracted once per build folder (lasplit.signoff.extract holds its
    lock)."""
    from lasplit.signoff.extract import netlist as extract_netlist
    mod = get(cell)
    names = mod.module("cycle").bench_cells(mod)
    return ({n: Path(extract_netlist(n, "extracted", build_dir)).read_text() for n in names},
            "extracted")


# Deck pieces ---------------------------------------------------------------------

def _v(x: float) -> str:
    return f"{x:.9g}"


def sensitizing(mod, pin: str) -> dict[str, int]:
    """The other inputs' values in the first state (counting order) where Y depends on pin."""
    f = mod.function()
    k = mod.inputs.index(pin)
    for s in f.states():
        flipped = s[:k] + (1 - s[k],) + s[k + 1:]
        if s[k] == 0 and f(s) != f(flipped):
            return {p: b for p, b in zip(mod.inputs, s) if p != pin}
    raise LasplitError(f"{mod.name}: Y does not depend on {pin}")


def _circuit(cell: str, files: dict[str, str], vdd: float, parked: bool = False) -> str:
    """F behind ammeters, R beside it, the load CL, every source at rest. Each input
    has a B source in series with its PWL for the setup ramps (0 V unless a setup run
    sets its advance): it places no breakpoint, where PWL corners at arbitrary times
    have aborted ngspice ("Timestep too small" at the corner).

    parked: the bench of the points session (setups, holds, leakage): each input's B
    source also takes the input back by the same step from the time v(atback) on (its
    trailing ramp, same ramp time; VATBACK at 1 s leaves it out), and R's pass gate sits
    on sources of its own, VRPASS and VRPASSB, that hold it off unless a run alters them
    (R parked, so P and P_B swing F's pass gate alone). With P at vdd and P_B at 0 (every
    setup run) R's pass gate is off either way. Without it the text is the cycle's."""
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
    back = " - min(max((time - v(atback)) / v(ata), 0), 1)" if parked else ""
    for pin in mod.inputs:
        node = src[pin]
        lines += [f"BSETUP{node} {node} {node}_pwl V = v(adv{node}) * "
                  + (f"(min(max((time - v(atsh)) / v(ata), 0), 1){back})" if parked else
                     "min(max((time - v(atsh)) / v(ata), 0), 1)"), f"VADV{node} adv{node} 0 0"]
    lines += ["VATSH atsh 0 0", "VATA ata 0 1"] + (["VATBACK atback 0 1"] if parked else [])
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
    own = {rmod.port("pass"): "rpass", rmod.port("pass_b"): "rpassb"} if parked else {}
    lines.append(f"XF {' '.join(fpins)} {fname}")
    lines.append(f"XR {' '.join(own.get(p) or net(rnets[p]) for p in rmod.ports)} {rname}")
    if parked:                     # R's pass gate off: its nfet's gate at 0, its pfet's at vdd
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
    """One cycle run (sequence.lead_and_period: a lead item, then one period of data) from
    the parsed circuit: delays, slews, energy (and pin charges) of the items of the period."""
    items, first = sequence.lead_and_period(mod)
    lv = sequence.levels(mod, items, vdd)
    src = nodes(mod)
    f = mod.function()
    cyc = sequence.TICKS * t_s
    out = [f"* --- cycle run {tag}: T {t_s * 1e9:g} ns, load {load_f * 1e15:g} fF", "reset",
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


def bisection(lo: str, hi: str, mid: str, sim_mid: list[str], fails: str, flo: str,
               fhi: str, fm: str, n_min: int, count: str,
               bracket_tol: float = BRACKET_TOL) -> list[str]:
    """A bisection in .control of the bracket lo..hi (lo fails, hi passes: `fails` on the
    trial's result fm), at least n_min halvings and until the bracket is at most
    bracket_tol of the regeneration tolerance at its end nearer 0 (window's: the larger
    of REGEN_REL of it and REGEN_ABS_S; the abs part alone where the bracket holds 0), at
    most MAX_HALVINGS; `count` ends as the number of halvings made. Each halving keeps
    the trial's result with its end. The figure interpolated in the last bracket lies in
    it, as the crossing does, so it is within bracket_tol of the tolerance of the
    crossing whatever the curve does inside (a knee)."""
    near = f"(abs({lo}) + abs({hi}) - abs(abs({lo}) - abs({hi}))) / 2"
    return [f"let {count} = 0",
            f"repeat {MAX_HALVINGS}",
            f"  let bnear = {near}",
            f"  if {lo} * {hi} <= 0", "    let bnear = 0", "  end",
            f"  let bcrit = {_v(bracket_tol * REGEN_REL)} * bnear",
            f"  if bcrit < {_v(bracket_tol * REGEN_ABS_S)}",
            f"    let bcrit = {_v(bracket_tol * REGEN_ABS_S)}", "  end",
            "  let bgo = 0",
            f"  if {count} < {n_min}", "    let bgo = 1", "  end",
            f"  if {hi} - {lo} > bcrit", "    let bgo = 1", "  end",
            "  if bgo > 0.5",
            f"    let {count} = {count} + 1",
            f"    let {mid} = ({lo} + {hi}) / 2"] + _indent(sim_mid, "    ") + [
            f"    if {fails}", f"      let {lo} = {mid}", f"      let {flo} = {fm}", "    else",
            f"      let {hi} = {mid}", f"      let {fhi} = {fm}", "    end",
            "  end",
            "end"]


def setup_steps(ta: float, tp: float) -> int:
    """Bisection steps of a setup point: the span (T_in + T_PHI) halved to T_in / SETUP_BRACKET."""
    return max(SETUP_STEPS, math.ceil(math.log2((ta + tp) * SETUP_BRACKET / ta)))


def window(committed: float, lo: float, hi: float) -> tuple[float, float]:
    """The check's window about a committed setup or hold (s): committed -/+ the spec's
    regeneration tolerance (liberty_regen_rel of it, or liberty_regen_abs_ps where that is
    larger), inside the span lo..hi of the full search."""
    d = max(REGEN_REL * abs(committed), REGEN_ABS_S)
    return max(committed - d, lo), min(committed + d, hi)


def _indent(lines: list[str], by: str = "  ") -> list[str]:
    return [by + x for x in lines]


def _setup_block(mod, pin: str, tag: str, ta: float, tp: float, rises: bool, vdd: float,
                 committed: float | None = None, bracket_tol: float = BRACKET_TOL) -> list[str]:
    """A setup point in .control: the reference (the input early), then the full search
    (the input arriving at PHI's end, a bisection of at least setup_steps(T_in, T_PHI)
    halvings to bracket_tol, a linear interpolation in the last bracket; sn_TAG the
    halvings); with `committed` (s) the check first: the
    input at both ends of window(committed) and, where the crossing lies between them,
    their interpolation (sw_TAG 1), else the full search (sw_TAG 0). The point starts
    with `reset` (from the parsed circuit, every source set here), so it does not depend
    on what ran before it in the session."""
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
    head = [f"alter CL = {_v(REF_LOAD_FF * 1e-15)}"]
    head += [_const(src[p], n if p == pin else vdd * others[p]) for p in mod.inputs]
    head += [_const(src[s], n) for s in src if s not in mod.inputs and s not in sequence.CLOCKS]
    head += [_const(src["PSI"], n), _const(src["PSI_B"], n), _const(src["P"], vdd),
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

    out = [f"* --- setup {tag}: {pin} {'rises' if rises else 'falls'} ({others}), "
           f"T_in {ta * 1e9:g} ns, T_PHI {tp * 1e9:g} ns"
           + ("" if committed is None else f", check of {committed * 1e9:.10g} ns"),
           "reset", *head, "setplot const", f"let lo = {_v(s_lo)}", f"let hi = {_v(s_hi)}"]
    out += sim("hi", "dhi")
    out += ["setplot const",
            f"let lim = {_v(1 + SETUP_PUSHOUT)} * dhi",
            f"let sref_{tag} = dhi", f"let slim_{tag} = lim",
            f"print sref_{tag}", f"print slim_{tag}"]
    search = sim("lo", "dlo")
    search += ["setplot const", f"let slate_{tag} = dlo", f"print slate_{tag}"]
    search += bisection("lo", "hi", "mid", sim("mid", "dm"), "dm > lim", "dlo", "dhi", "dm",
                         setup_steps(ta, tp), "halvings", bracket_tol)
    search += [f"let su_{tag} = lo + (lim - dlo) * (hi - lo) / (dhi - dlo)",
               f"let sn_{tag} = halvings", f"print sn_{tag}"]
    if committed is None:
        return out + search + [f"print su_{tag}"]
    wlo, whi = window(committed, s_lo, s_hi)
    out += [f"let wlo = {_v(wlo)}", f"let whi = {_v(whi)}"]
    out += sim("wlo", "dwl") + sim("whi", "dwh")
    out += ["let inw = 0", "if dwl > lim", "  if dwh <= lim", "    let inw = 1",
            f"    let su_{tag} = wlo + (lim - dwl) * (whi - wlo) / (dwh - dwl)",
            "  end", "end", "if inw < 0.5"]
    out += _indent(search)
    return out + ["end", f"let sw_{tag} = inw", f"print sw_{tag}", f"print su_{tag}"]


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


def _hold_block(mod, pin: str, tag: str, ta: float, tp: float, rose: bool, vdd: float,
                committed: float | None = None, bracket_tol: float = BRACKET_TOL) -> list[str]:
    """A hold point of `pin` (back from vdd where rose, else from 0) against PHI, in
    .control on the parked circuit (_circuit(parked=True)): the late end of the span (the
    reference, must hold), then the full search: the early end, and where it fails a
    bisection of at least hold_steps(T_in, T_PHI) returns to bracket_tol (hn_TAG the
    halvings). Y's margin m is its distance inside the
    level at the read (>= 0 holds). With `committed` (s) the check first: the early end of
    window(committed) must fail and its late end hold (their interpolation, hw_TAG 1), or
    where the window reaches the floor, the early end of the span holds (the floor, hw_TAG
    1); else the full search (hw_TAG 0). The point starts with `reset`, as a setup's."""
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
    head = [f"alter CL = {_v(REF_LOAD_FF * 1e-15)}"]
    head += [_const(src[p], n if p == pin else vdd * others[p]) for p in mod.inputs]
    head += [_const(src[s], n) for s in src if s not in mod.inputs and s not in sequence.CLOCKS]
    end = tstop + 1e-9
    head += [_const(src["PSI"], n), _const(src["PSI_B"], n),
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

    out = [f"* --- hold {tag}: {pin} back from {'vdd' if rose else '0'} ({others}), Y "
           f"{'1' if y_high else '0'}, T_in {ta * 1e9:g} ns, T_PHI {tp * 1e9:g} ns"
           + ("" if committed is None else f", check of {committed * 1e9:.10g} ns"),
           "reset", *head, "setplot const", f"let hlo = {_v(t['lo'])}", f"let hhi = {_v(t['hi'])}"]
    out += sim("hhi", "mhi")
    out += ["setplot const", f"let href_{tag} = mhi", f"print href_{tag}"]
    search = sim("hlo", "mlo")
    search += ["setplot const", f"let hearly_{tag} = mlo", f"print hearly_{tag}",
               "let halvings = 0", "if mlo < 0"]
    search += _indent(bisection("hlo", "hhi", "hmid", sim("hmid", "mm"), "mm < 0", "mlo", "mhi",
                                 "mm", hold_steps(ta, tp), "halvings", bracket_tol))
    search += [f"  let ho_{tag} = hlo + (0 - mlo) * (hhi - hlo) / (mhi - mlo)",
               "else",
               f"  let ho_{tag} = hlo",
               "end",
               f"let hn_{tag} = halvings", f"print hn_{tag}"]
    if committed is None:
        return out + search + [f"print ho_{tag}"]
    wlo, whi = window(committed, t["lo"], t["hi"])
    out += [f"let wlo = {_v(wlo)}", f"let whi = {_v(whi)}"]
    out += sim("wlo", "mwl")
    out += ["let inw = 0", "if mwl < 0"]
    out += _indent(sim("whi", "mwh"))
    out += ["  if mwh >= 0", "    let inw = 1",
            f"    let ho_{tag} = wlo + (0 - mwl) * (whi - wlo) / (mwh - mwl)", "  end"]
    if wlo == t["lo"]:                 # the window reaches the floor: the early end holds
        out += ["else", "  let inw = 1", f"  let ho_{tag} = wlo"]
    out += ["end", "if inw < 0.5"]
    out += _indent(search)
    return out + ["end", f"let hw_{tag} = inw", f"print hw_{tag}", f"print ho_{tag}"]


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
    # depends on where Newton starts, and a state's figure must not depend on history.
    # On the parked circuit R's pass gate takes P_B's and P's levels from its own sources.
    out = ["* --- leakage: operating points, rails split"]
    p_f = " + ".join(f"v(f_{p.lower()})*i(vi{p.lower()})" for p in mod.ports)
    for state, on in leak_states(mod):
        vals = {s: n for s in src}
        vals.update({p: vdd * b for p, b in zip(mod.inputs, state)})
        vals.update({"PHI": vdd, "PHI_B": 0.0, "P": vdd if on else 0.0, "P_B": 0.0 if on else vdd})
        tag = _leak_tag(state, on)
        out += ["reset"] + [_const(src[s], v) for s, v in vals.items()]
        out += [f"alter VRPASS = {_v(vals['P_B'])}", f"alter VRPASSB = {_v(vals['P'])}"]
        out += ["op", f"let {tag} = {p_f}", f"print {tag}", "destroy all"]
    return out


@dataclass(frozen=True)
class Point:
    """A setup or hold point of an input: kind "setup" (setup_rising) or "hold"
    (hold_rising), edge "r" (its rise_constraint) or "f" (fall_constraint), i and j the
    indices of T_in and T_PHI in RAMPS_NS. A hold's edge is the edge the input returns
    by (hold "r": back from 0)."""
    kind: str
    pin: str
    edge: str
    i: int
    j: int

    @property
    def tag(self) -> str:
        return f"{self.pin.lower()}_{self.edge}_{self.i}_{self.j}"

    @property
    def table(self) -> tuple[str, str]:
        """(timing_type, table) of the point in the Liberty."""
        return (f"{self.kind}_rising", "rise_constraint" if self.edge == "r" else "fall_constraint")

    def __str__(self) -> str:
        return (f"{self.kind} of {self.pin} {self.table[1]} at T_in {RAMPS_NS[self.i]:g} ns, "
                f"T_PHI {RAMPS_NS[self.j]:g} ns")


def constraint_points(cell: str) -> list[Point]:
    """Every setup and hold point of a cell, in the session's order: the setups of each
    input rising and falling, then the holds."""
    ins = get(cell).inputs
    n = range(len(RAMPS_NS))
    return [Point(k, pin, e, i, j) for k in ("setup", "hold") for pin in ins for e in ("r", "f")
            for i in n for j in n]


@dataclass(frozen=True)
class Case:
    """A point to run on its own (run_points): with its committed value to check (s), or
    None (the full search), and the search's last bracket as a part of the tolerance."""
    point: Point
    committed: float | None = None
    bracket_tol: float = BRACKET_TOL


def _point_block(mod, p: Point, vdd: float, committed: float | None = None,
                 tag: str | None = None, bracket_tol: float = BRACKET_TOL) -> list[str]:
    ta, tp = RAMPS_NS[p.i] * 1e-9, RAMPS_NS[p.j] * 1e-9
    if p.kind == "setup":
        return _setup_block(mod, p.pin, tag or p.tag, ta, tp, p.edge == "r", vdd, committed,
                            bracket_tol)
    # hold "r": the input back from 0 (rising), "f": back from vdd
    return _hold_block(mod, p.pin, tag or p.tag, ta, tp, p.edge == "f", vdd, committed,
                       bracket_tol)


def committed_points(lib, cell: str) -> dict[Point, float]:
    """The setups and holds of `cell` in a parsed Liberty (lasplit.views.liberty.parse), by
    point, in s: committed_values over its constraint_points."""
    return committed_values(lib, cell, constraint_points(cell), ("T_in", "T_PHI"))


def committed_values(lib, cell: str, points: list, axes: tuple[str, str]) -> dict:
    """The committed value (s) of each setup or hold point (.pin, .table = (timing_type,
    rise/fall_constraint), .i, .j into RAMPS_NS) of `cell` in a parsed Liberty; `axes`
    name the two ramps in messages. LasplitError where the cell, a pin's timing group or
    table is missing, its indices are not RAMPS_NS, or a value is not a finite number: a
    check that cannot read its committed value cannot pass."""
    from lasplit.views import liberty as lv
    out: dict = {}
    for p in points:
        timing_type, kind = p.table
        where = f"committed Liberty, {cell} pin {p.pin} {timing_type} {kind}"
        try:
            table = lv.constraint(lib, cell, p.pin, kind, timing_type)
            idx = (table.floats("index_1"), table.floats("index_2"))
            rows = table.matrix()
        except (LasplitError, KeyError, IndexError, ValueError, AttributeError) as exc:
            raise LasplitError(f"{where}: cannot be read ({exc})") from None
        for x in idx:
            if len(x) != len(RAMPS_NS) or any(abs(a - b) > 1e-9 * b for a, b in zip(x, RAMPS_NS)):
                raise LasplitError(f"{where}: index {x}, not the ramps {RAMPS_NS}")
        if len(rows) != len(RAMPS_NS) or any(len(r) != len(RAMPS_NS) for r in rows):
            raise LasplitError(f"{where}: values are not {len(RAMPS_NS)} x {len(RAMPS_NS)}")
        v = rows[p.i][p.j]
        if not isinstance(v, float) or not math.isfinite(v):
            raise LasplitError(f"{where}: value {v!r} at {axes[0]} {RAMPS_NS[p.i]:g} ns, "
                               f"{axes[1]} {RAMPS_NS[p.j]:g} ns is not a number")
        out[p] = v * 1e-9
    return out


def deck(corner_name: str, cell: str, files: dict[str, str], body: list[str],
         parked: bool = False) -> str:
    """A session of `body` (.control lines) on the bench of `cell`, netlist files `files`
    (R parked where `parked`: the points session)."""
    vdd = corner_table(corner_name)["vdd_v"]
    body = ["set noaskquit", "set numdgt=10", *body, "quit"]
    return (ngspice.header(corner_name) + _circuit(cell, files, vdd, parked)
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
    """The two sessions of a cell at a corner, longest first: "points" (on the parked
    circuit: the setups of each input rising and falling, its holds back rising and
    falling, the leakage states) and "cycle" (the cycle runs: tables, energy, pin caps)."""
    get(cell)
    return ["points", "cycle"]


def pieces(corner_name: str, cell: str, kind: str, texts: dict[str, str], build_dir: Path,
           committed: dict[Point, float] | None = None) -> list[Piece]:
    """The corner's figures of `cell` as piece_names, independent sessions in a fixed order.

    Every point (setup point, hold point, cycle run, leakage state) starts with `reset`:
    from the parsed circuit, every source set by the point itself, so no figure depends
    on what ran before it in its session (ngspice starts an operating point from the
    last solution, and where nodes float the one it finds depends on that start). No
    piece depends on another; the cut depends on the cell and the spec only (never on
    the pool), so a figure is always computed by the same deck. With `committed` (s, by
    point: committed_points) every setup and hold point is the check of its committed
    value (_setup_block, _hold_block), the other figures as without.
    """
    mod = get(cell)
    vdd = corner_table(corner_name)["vdd_v"]
    files = {n: f"{n}.{kind}.spice" for n in texts}
    folder = str(Path(build_dir) / "liberty" / corner_name / cell)
    body = {"cycle": [x for i, t in enumerate(RAMPS_NS) for j, c in enumerate(LOADS_FF)
                      for x in _cycle_block(mod, f"{i}_{j}", t * 1e-9, c * 1e-15, vdd, False)]
            + _cycle_block(mod, "pc", REF_RAMP_NS * 1e-9, 0.0, vdd, pin_caps=True)}
    body["points"] = [x for p in constraint_points(cell)
                      for x in _point_block(mod, p, vdd, None if committed is None else committed[p])]
    body["points"] += _leak_block(mod, vdd)
    nets = tuple((files[n], texts[n]) for n in texts)
    return [Piece(corner_name, cell, name,
                  deck(corner_name, cell, files, body[name], parked=name == "points"),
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


def run_points(corner_name: str, cell: str, build_dir: Path,
               cases: list[Case]) -> list[tuple[float, bool]]:
    """Setup and hold points of `cell` at a corner in one session of their own (the points
    session's circuit and blocks, a run folder under build_dir/liberty/CORNER/CELL): for
    each case in order its figure (s) and whether its crossing lay inside the check's
    window (False without a committed value), as characterize reads them."""
    mod = get(cell)
    vdd = corner_table(corner_name)["vdd_v"]
    build_dir = Path(build_dir).resolve()
    texts, kind = netlists(cell, build_dir)
    texts = {n: canonical(t) for n, t in texts.items()}
    files = {n: f"{n}.{kind}.spice" for n in texts}
    tags = [f"{c.point.tag}_{k}" for k, c in enumerate(cases)]
    body = [x for c, tag in zip(cases, tags)
            for x in _point_block(mod, c.point, vdd, c.committed, tag, c.bracket_tol)]
    piece = Piece(corner_name, cell, "points", deck(corner_name, cell, files, body, parked=True),
                  tuple((files[n], texts[n]) for n in texts),
                  str(build_dir / "liberty" / corner_name / cell))
    m = run_piece(piece)
    return [_point_value(m, c.point, tag, c.committed is not None) for c, tag in zip(cases, tags)]


def _get(meas: dict[str, float], name: str) -> float:
    if name not in meas:
        raise LasplitError(f"characterization: measure '{name}' missing from the ngspice log")
    return meas[name]


def _point_value(m: dict[str, float], p: Point, tag: str, checked: bool) -> tuple[float, bool]:
    """A setup or hold point's figure (s) from its measures, and (where `checked`) whether
    its crossing lay inside the check's window; LasplitError where a run shows the
    search's premises broken (the reference delay not positive, the input at PHI's end
    not past the limit, Y failing with the input held past the read)."""
    if p.kind == "setup":
        if not _get(m, f"sref_{tag}") > 0:
            raise LasplitError(f"setup {tag}: the PHI -> Y delay with {p.pin} early is "
                               f"{_get(m, f'sref_{tag}'):.3g} s, not positive")
        inside = checked and _get(m, f"sw_{tag}") > 0.5
        if not inside and not _get(m, f"slate_{tag}") > _get(m, f"slim_{tag}"):
            raise LasplitError(f"setup {tag}: {p.pin} arriving at PHI's end does not "
                               "push the delay past the limit; the bracket is wrong")
        return _get(m, f"su_{tag}"), inside
    if not _get(m, f"href_{tag}") >= 0:
        raise LasplitError(f"hold {tag}: with {p.pin} held past the read Y misses its level by "
                           f"{-_get(m, f'href_{tag}'):.3g} V: the cell fails without any hold")
    return _get(m, f"ho_{tag}"), checked and _get(m, f"hw_{tag}") > 0.5


def read(corner_name: str, cell: str, kind: str, m: dict[str, float],
         checked: bool = False) -> CellData:
    """Every figure of `cell` at the corner from the merged measures of its pieces (the
    setups and holds of a check where `checked`: CellData.widened names the points whose
    crossing lay outside the window)."""
    mod = get(cell)
    f = mod.function()
    vdd = corner_table(corner_name)["vdd_v"]
    nr, nl = len(RAMPS_NS), len(LOADS_FF)
    items, first = sequence.lead_and_period(mod)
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
                  for i in range(nr)]                 # pJ per item over the period read
    for pin in mod.inputs:
        data.setup_when[pin] = tuple(sorted(sensitizing(mod, pin).items()))
        data.setup[pin] = {"rise_constraint": [[0.0] * nr for _ in range(nr)],
                           "fall_constraint": [[0.0] * nr for _ in range(nr)]}
        data.hold[pin] = {"rise_constraint": [[0.0] * nr for _ in range(nr)],
                          "fall_constraint": [[0.0] * nr for _ in range(nr)]}
    for p in constraint_points(cell):
        value, inside = _point_value(m, p, p.tag, checked)
        (data.setup if p.kind == "setup" else data.hold)[p.pin][p.table[1]][p.i][p.j] = value * ns
        if checked and not inside:
            data.widened.append(str(p))
    data.pin_cap = pin_capacitances(mod.inputs + [mod.port(r) for r in CONTROL_ROLES], pin_ramps(mod),
                                    last, lambda pin, tick, it: _ramp_step(mod, pin, tick, it, vdd), m)
    for state, on in leak_states(mod):
        data.leakage[leak_when(mod, state, on)] = _get(m, _leak_tag(state, on)) * 1e9
    return data


def pin_capacitances(pins: list[str], ramps: list[tuple[str, int]], items: list, step,
                     m: dict[str, float]) -> dict[str, dict[str, float]]:
    """Each pin's capacitance (pF) from the charge it took on each of its ramps over the
    items read: ramps the (pin, tick) of every ramp of the cycle, step(pin, tick, item)
    the ramp's voltage step (0: no ramp in that item), the charge measure
    q_PIN_TICK_J; the largest rising and falling figures, and their larger."""
    out = {}
    for pin in pins:
        caps = {"rise": 0.0, "fall": 0.0}
        for p, tick in ramps:
            if p != pin:
                continue
            for j, it in enumerate(items):
                dv = step(pin, tick, it)
                if dv == 0:
                    continue
                c = _get(m, f"q_{pin.lower()}_{tick}_{j}") / dv * 1e12
                key = "rise" if dv > 0 else "fall"
                caps[key] = max(caps[key], c)
        caps["capacitance"] = max(caps["rise"], caps["fall"])
        out[pin] = caps
    return out


def characterize(corners: list[str], cells: list[str], build_dir: Path,
                 executor: Executor, check: dict | None = None) -> list[CellData]:
    """Every cell at every corner (corner-major order) from one pool of pieces on
    `executor`, each cell's pieces and reading those of its family's characterize module
    (lasplit.cells.family: piece_names, pieces, committed_points, read; this module is
    the SCRL gates'). The netlists are extracted first, here; each cell's figures are read
    from its pieces' measures merged in the pieces' order, so the result does not
    depend on the executor, its workers or the order the pieces finish in.

    check: {corner: parsed committed Liberty} (lasplit.views.liberty.parse): the
    regeneration check. Every setup and hold point is simulated at the two ends of the
    window about its committed value (committed_points; LasplitError where one cannot be
    read); where the crossing lies inside, the point's figure is the interpolation
    between them (so lasplit.views.liberty.compare finds it within tolerance of the
    committed value), else the full search's (CellData.widened names it, and compare
    reports the fresh figure). Every other figure is the full characterization's."""
    from lasplit.sim import pool
    if not cells:
        raise LasplitError("no cells to characterize")
    build_dir = Path(build_dir).resolve()
    fam = {c: get(c).module("characterize") for c in cells}      # each cell's family's procedure
    committed = {}
    for corner in corners:
        for c in cells:
            if check is not None:
                if corner not in check:
                    raise LasplitError(f"check: no committed Liberty of corner {corner}")
                committed[(corner, c)] = fam[c].committed_points(check[corner], c)
    nets = {}
    for c in cells:
        texts, kind = netlists(c, build_dir)
        nets[c] = ({n: canonical(t) for n, t in texts.items()}, kind)
    jobs = {(corner, c): fam[c].pieces(corner, c, nets[c][1], nets[c][0], build_dir,
                                       committed.get((corner, c)))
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
        data = fam[c].read(corner, c, nets[c][1], m, check is not None)
        data.seconds = max(r.end for r in results) - min(r.start for r in results)
        data.cpu_seconds = sum(r.cpu_s for r in results)
        data.runs = len(results)
        out.append(data)
    return out
