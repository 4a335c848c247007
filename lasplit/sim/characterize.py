"""Liberty characterization of SCRL cells: independent ngspice sessions in one pool.

The bench is the cycle of lasplit.sim.sequence (taken from there, never written
here): the cell F (rails PHI/PHI_B, pass gate on while P is high) and its reverse
gate R (a second copy: rails PSI/PSI_B, pass gate P_B/P, input A) on one output Y
with the load C. Every source is a PWL from sequence.levels through pwl.points;
each tick is one linear ramp time T. F's ten ports sit behind 0 V sources
(ammeters), so F's own pin charges and F's own static power are read apart from R's.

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
  PHI -> Y, rising_edge, non_unate: Y rises (from vdd/2 to vdd) when A = 0 and
  falls (to 0) when A = 1, at PHI's split (PHI rising from vdd/2 to vdd).
  cell_rise/cell_fall, rise_transition/fall_transition and the energies are read
  from one run of CYCLES alternating items (0, 1, 0, 1, ...: the spec's energy
  basis) on a late 0 item (Y rises) and the late 1 item after it (Y falls). The
  pair's items repeat exactly (items 2 and 4 agree within 1e-4). Alternating data
  is also the slowest history: at T = 2 ns a 0 item after a 1 rises 10 % later
  (tt; 33 % at ss) than after a 0, a 1 after a 0 falls later than after a 1; from
  T = 20 ns on the history changes the delay by less than 1e-4.
  internal_power of Y related to PHI: rise_power and fall_power both hold the
  energy per data item (the spec's basis): the integral of -v*i of every source
  (A, PHI, PHI_B, PSI, PSI_B, P, P_B, VPWR, VGND, VPB, VNB) over the late pair of
  items (a 0, where Y rises, and the 1 after it), F and R together, divided by two.
  Only a whole number of items starts and ends in the same state: a single item's
  window also holds energy it leaves on the nodes that float at rest, which the
  next item takes back (tt, 20 ns, 10 fF: 0.90 fJ for the 0, -0.11 fJ for the 1),
  so one item alone is no figure. For an adiabatic cell this energy includes what
  the load costs: nothing is charged from a static supply, the power-clocks deliver
  the load's charge and take it back.

Constraint of A against PHI (setup_rising; index_1 A's ramp, index_2 PHI's ramp,
each in ramps_ns; load REF_LOAD_FF): rise_constraint for A rising to vdd,
fall_constraint for A falling to 0. Setup is the latest arrival of A's midpoint
before PHI's midpoint for which the PHI -> Y delay grows by no more than
SETUP_PUSHOUT (10 %) over its value with A early (A's ramp ending where PHI's
begins, as in the cycle): the conventional push-out criterion. Each point starts
from rest (every node at its operating point with all sources at vdd/2, P on)
and takes exactly 2 + setup_steps(T_A, T_PHI) transients: A early (the reference), A
starting where PHI ends (must exceed the limit), then a bisection of a count fixed by
the two ramps, down to a bracket of at most T_A / SETUP_BRACKET (at least SETUP_STEPS
halvings), and a linear interpolation of the delay in the last bracket: the delay
bends over A's own ramp, so a bracket wide against T_A (a 2 ns A against a 200 ns
PHI) would interpolate across the bend. A negative setup
would mean A may arrive after PHI's midpoint. maxstep is the slower ramp of the pair
/ 200.

Pin capacitance (pF): the charge the pin's source delivers into F's pin during
that pin's own ramp in the cycle (A's arrival, PHI/PHI_B's split and merge, P/P_B's
hand-off and return), divided by the ramp's voltage step, at the ramp REF_RAMP_NS
with no load on Y beyond R. rise_capacitance is the rising ramp's, fall the
falling ramp's, each the larger over the two data values (a 0 and a 1 item);
capacitance is the larger of the two. PHI's charge with A = 0 includes F's own
YB and Y nodes, which the power-clock moves, and the coupling to PHI_B (moving the
other way); the load on Y is left out (it is the arc's, in the energy tables).

Leakage (nW): the static power into F through its ten ports (sum of v*i, an
operating point) with the rails split (PHI = vdd, PHI_B = 0), A = 0 or 1, and the
pass gate on (P = vdd, P_B = 0: F holds Y) or off (P = 0, P_B = vdd: R holds Y
at vdd/2 from its rails at rest), bodies and VPWR at vdd, VNB and VGND at 0.
One leakage_power per state; cell_leakage_power is the largest (worst) state.

Runs: the figures of a cell at a corner come from the independent ngspice sessions
of `pieces`, each in a run folder of its own (tempfile.mkdtemp under
build_dir/liberty/CORNER/CELL/, with its own copy of the netlist), so the pieces of
every cell and corner run as one pool (lasplit.sim.pool) and concurrent runs on one
build folder never collide. Every run is checked by ngspice.run (aborts, failed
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
STEPS_PER_RAMP = 200          # maxstep = T/200 (shared/notes/scrl-physics.md)
CYCLES = 6                    # alternating items 0,1,0,1,0,1
RISE_ITEM, FALL_ITEM = 4, 5   # late items read: a 0 (Y rises) and the 1 after it
SETUP_PUSHOUT = 0.10          # setup: PHI -> Y delay at most 10 % over A early
SETUP_STEPS = 8               # bisection steps per setup point, at least (a count, never a time)
SETUP_BRACKET = 32            # ... and until the bracket is at most T_A / SETUP_BRACKET
SETUP_SETTLE_NS = 5.0         # after A's latest arrival, for Y to cross its midpoint
SLEW_DERATE = 0.6             # 20-80 % of a linear ramp is 0.6 T

# Bench nodes (lower case) of the sequence's sources and of F's ports.
SRC = {"A": "a", "PHI": "phi", "PHI_B": "phib", "PSI": "psi", "PSI_B": "psib",
       "P": "p", "P_B": "pb"}
RAILS = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpb", "VNB": "vnb"}
R_MAP = {"A": "A", "PHI": "PSI", "PHI_B": "PSI_B", "P": "P_B", "P_B": "P"}
PIN_CAP_PINS = ("A", "P", "P_B", "PHI", "PHI_B")
# The pieces of a cell at a corner, longest first: every run of the cycle (tables and
# pin caps), the setup points of A rising, those of A falling and the leakage. A piece
# is one ngspice session, and loading the models costs about what a few runs do.
PIECES = ("cycle", "setup_r", "setup_f")


@dataclass
class CellData:
    """What the Liberty writer needs of one cell at one corner (ns, pF, pJ, nW)."""
    cell: str
    ramps_ns: list[float]
    loads_pf: list[float]
    tables: dict[str, list[list[float]]] = field(default_factory=dict)   # cell_rise, ...
    setup: dict[str, list[list[float]]] = field(default_factory=dict)    # rise/fall_constraint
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


def netlist(cell: str, build_dir: Path) -> tuple[str, str]:
    """The cell's SPICE text and its kind: the extracted layout (with parasitics),
    extracted once per build folder (lasplit.signoff.extract holds its lock)."""
    from lasplit.signoff.extract import netlist as extract_netlist
    return Path(extract_netlist(cell, "extracted", build_dir)).read_text(), "extracted"


# Deck pieces ---------------------------------------------------------------------

def _v(x: float) -> str:
    return f"{x:.9g}"


def _roles(cell: str) -> dict[str, str]:
    mod = get(cell)
    by_role = {}
    for port, role in mod.ROLES.items():
        by_role.setdefault(role, []).append(port)
    if len(by_role.get("input", [])) != 1 or mod.FUNCTION.replace(" ", "") not in ("!A", "!(A)"):
        raise LasplitError(f"{cell}: the characterizer handles single-input inverting cells "
                           f"(FUNCTION !A); this one has inputs {by_role.get('input')} "
                           f"and FUNCTION {mod.FUNCTION}")
    return mod.ROLES


def _circuit(cell: str, net: Path, vdd: float) -> str:
    """F behind ammeters, R beside it, the load CL, every source at rest."""
    mod = get(cell)
    n = vdd / 2
    rest = {"A": n, "PHI": n, "PHI_B": n, "PSI": n, "PSI_B": n, "P": vdd, "P_B": 0.0}
    rails = {"VPWR": vdd, "VGND": 0.0, "VPB": vdd, "VNB": 0.0}
    lines = [f".include {net}"]
    for s, node in SRC.items():
        top = f"{node}_pwl" if s == "A" else node
        lines.append(f"V{node} {top} 0 PWL(0 {_v(rest[s])} 1 {_v(rest[s])})")
    # A's setup ramp: a B source in series with A's PWL (0 V unless a setup run sets
    # adv). It places no breakpoint: PWL corners at arbitrary times have aborted
    # ngspice ("Timestep too small" at the corner) where this ramp runs clean.
    lines += ["BSETUP a a_pwl V = v(adv) * min(max((time - v(atsh)) / v(ata), 0), 1)",
              "VADV adv 0 0", "VATSH atsh 0 0", "VATA ata 0 1"]
    for r, node in RAILS.items():
        lines.append(f"V{node} {node} 0 {_v(rails[r])}")
    net_of = {**SRC, **RAILS, "Y": "y"}
    fpins = []
    for port in mod.PORTS:
        node = net_of[port]
        lines.append(f"VI{port.lower()} {node} f_{port.lower()} 0")
        fpins.append(f"f_{port.lower()}")
    rpins = [net_of[R_MAP.get(p, p)] for p in mod.PORTS]
    lines.append(f"XF {' '.join(fpins)} {cell}")
    lines.append(f"XR {' '.join(rpins)} {cell}")
    lines.append(f"CL y 0 {_v(REF_LOAD_FF * 1e-15)}")
    return "\n".join(lines) + "\n"


def _alter(source: str, pts: list[tuple[float, float]]) -> str:
    flat = " ".join(f"{_v(t)} {_v(v)}" for t, v in pts)
    return f"alter @v{SRC[source]}[pwl] = [ {flat} ]"


def _const(source: str, value: float) -> str:
    return _alter(source, [(0.0, value), (1.0, value)])


def _power_expr() -> str:
    terms = [f"v({n})*i(v{n})" for n in list(SRC.values()) + list(RAILS.values())]
    return "-(" + " + ".join(terms) + ")"


def _cycle_block(tag: str, t_s: float, load_f: float, vdd: float, pin_caps: bool) -> list[str]:
    """One alternating-data transient: delays, slews, energies (and pin charges)."""
    bits = [k % 2 for k in range(CYCLES)]
    lv = sequence.levels(bits, vdd)
    cyc = sequence.TICKS * t_s
    out = [f"* --- cycle run {tag}: T {t_s * 1e9:g} ns, load {load_f * 1e15:g} fF",
           f"alter CL = {_v(max(load_f, 0.0))}"]
    out += [_alter(s, pwl.points(lv[s], t_s)) for s in SRC]
    out.append(f"tran {_v(t_s / STEPS_PER_RAMP)} {_v(CYCLES * cyc)} 0 {_v(t_s / STEPS_PER_RAMP)}")
    hi, lo, mid_r, mid_f = 0.9 * vdd, 0.1 * vdd, 0.75 * vdd, 0.25 * vdd
    split0 = sequence.SPLIT["PHI"][0] - 1          # the tick in which PHI splits
    out.append(f"let ptot = {_power_expr()}")
    for item, edge in ((RISE_ITEM, "r"), (FALL_ITEM, "f")):
        t0 = item * cyc
        td = t0 + split0 * t_s                     # PHI starts its split here
        if edge == "r":
            out.append(f"meas tran d{edge}_{tag} trig v(phi) val={_v(mid_r)} rise=1 td={_v(td)} "
                       f"targ v(y) val={_v(mid_r)} rise=1 td={_v(td)}")
            out.append(f"meas tran s{edge}_{tag} trig v(y) val={_v(0.6 * vdd)} rise=1 td={_v(td)} "
                       f"targ v(y) val={_v(hi)} rise=1 td={_v(td)}")
        else:
            out.append(f"meas tran d{edge}_{tag} trig v(phi) val={_v(mid_r)} rise=1 td={_v(td)} "
                       f"targ v(y) val={_v(mid_f)} fall=1 td={_v(td)}")
            out.append(f"meas tran s{edge}_{tag} trig v(y) val={_v(0.4 * vdd)} fall=1 td={_v(td)} "
                       f"targ v(y) val={_v(lo)} fall=1 td={_v(td)}")
        out.append(f"meas tran e{edge}_{tag} integ ptot from={_v(t0)} to={_v(t0 + cyc)}")
        if pin_caps:
            for pin, tick in _pin_ramps():
                a, b = t0 + tick * t_s, t0 + (tick + 1) * t_s
                out.append(f"meas tran q_{pin.lower()}_{tick}_{edge} integ i(vi{pin.lower()}) "
                           f"from={_v(a)} to={_v(b)}")
    out.append("destroy all")
    return out


def _pin_ramps() -> list[tuple[str, int]]:
    """(pin, tick) of each pin's own ramps within an item (from the sequence)."""
    a_tick = sequence.INPUT_VALID[0] - 1
    split, merge = sequence.SPLIT["PHI"][0] - 1, sequence.SPLIT["PHI"][1]
    p_fall, p_rise = sequence.PASS_LOW[0] - 1, sequence.PASS_LOW[1]
    return [("A", a_tick), ("PHI", split), ("PHI", merge), ("PHI_B", split), ("PHI_B", merge),
            ("P", p_fall), ("P", p_rise), ("P_B", p_fall), ("P_B", p_rise)]


def _ramp_step(pin: str, tick: int, bit: int, vdd: float) -> float:
    """The voltage step of `pin` in `tick` of an item with data `bit`."""
    lv = sequence.levels([bit], vdd)[pin]
    return lv[tick + 1] - lv[tick]


def setup_steps(ta: float, tp: float) -> int:
    """Bisection steps of a setup point: the span (T_A + T_PHI) halved to T_A / SETUP_BRACKET."""
    return max(SETUP_STEPS, math.ceil(math.log2((ta + tp) * SETUP_BRACKET / ta)))


def _setup_block(tag: str, ta: float, tp: float, a_rises: bool, vdd: float) -> list[str]:
    """Bisection (fixed count) of A's latest arrival against PHI, in .control."""
    n = vdd / 2
    tmin = min(ta, tp)
    tp0 = ta + tmin                      # PHI starts splitting; A early ends here
    tpm = tp0 + tp / 2
    s_hi, s_lo = (ta + tp) / 2, -(ta + tp) / 2
    settle = SETUP_SETTLE_NS * 1e-9
    tend = tp0 + tp + ta + settle        # latest end of any run of the point
    # The slower ramp of the pair sets the cap: the window is hundreds of its ramp times
    # long, and the truncation-error control still shortens the step on the faster ramp.
    step = max(ta, tp) / STEPS_PER_RAMP
    y_meas = (f"targ v(y) val={_v(0.25 * vdd)} fall=1" if a_rises
              else f"targ v(y) val={_v(0.75 * vdd)} rise=1")
    trig = f"trig v(phi) val={_v(0.75 * vdd)} rise=1"
    out = [f"* --- setup {tag}: A {'rises' if a_rises else 'falls'}, T_A {ta * 1e9:g} ns, "
           f"T_PHI {tp * 1e9:g} ns",
           "setplot const",
           f"alter CL = {_v(REF_LOAD_FF * 1e-15)}",
           _const("A", n), _const("PSI", n), _const("PSI_B", n), _const("P", vdd), _const("P_B", 0.0),
           _alter("PHI", [(0, n), (tp0, n), (tp0 + tp, vdd), (tend + 1e-9, vdd)]),
           _alter("PHI_B", [(0, n), (tp0, n), (tp0 + tp, 0.0), (tend + 1e-9, 0.0)]),
           f"alter VATA = {_v(ta)}",
           f"alter VADV = {_v((vdd if a_rises else 0.0) - n)}"]

    def sim(s_expr: str, result: str) -> list[str]:
        # A's ramp starts at ash; the run stops SETUP_SETTLE_NS after PHI's
        # midpoint or A's end, the later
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
            "alter VADV = 0"]
    return out


LEAK_STATES = [(a, on) for a in (0, 1) for on in (True, False)]


def leak_when(a: int, on: bool) -> str:
    """Liberty `when` of a leakage state (rails split)."""
    pa = "A" if a else "!A"
    pg = "P&!P_B" if on else "!P&P_B"
    return f"{pa}&{pg}&PHI&!PHI_B"


def _leak_block(cell: str, vdd: float) -> list[str]:
    mod = get(cell)
    n = vdd / 2
    # each state from the parsed circuit (reset drops the alters and any solution left by
    # an earlier analysis): where nodes float at pW (ff) the operating point found
    # depends on where Newton starts, and a state's figure must not depend on history
    out = ["* --- leakage: operating points, rails split"]
    net_of = {**SRC, **RAILS, "Y": "y"}
    p_f = " + ".join(f"v({net_of[p]})*i(vi{p.lower()})" for p in mod.PORTS)
    for a, on in LEAK_STATES:
        vals = {"A": vdd * a, "PHI": vdd, "PHI_B": 0.0, "PSI": n, "PSI_B": n,
                "P": vdd if on else 0.0, "P_B": 0.0 if on else vdd}
        out += ["reset"] + [_const(s, v) for s, v in vals.items()]
        out += ["op", f"let lk_{a}_{int(on)} = {p_f}", f"print lk_{a}_{int(on)}", "destroy all"]
    return out


def deck(corner_name: str, cell: str, net: str, body: list[str]) -> str:
    """A session of `body` (.control lines) on the bench of `cell`, netlist file `net`."""
    vdd = corner_table(corner_name)["vdd_v"]
    body = ["set noaskquit", "set numdgt=10", *body, "quit"]
    return (ngspice.header(corner_name) + _circuit(cell, net, vdd)
            + ".control\n" + "\n".join(body) + "\n.endc\n.end\n")


@dataclass(frozen=True)
class Piece:
    """One ngspice session of a cell at a corner; its deck includes the netlist by file
    name, written beside it, so the text is the same wherever it runs."""
    corner: str
    cell: str
    name: str
    deck: str
    net_name: str         # the file the deck includes
    netlist: str          # its text (canonical)
    folder: str           # run folders go under it


def pieces(corner_name: str, cell: str, kind: str, net_text: str, build_dir: Path) -> list[Piece]:
    """The corner's figures of `cell` as PIECES, independent sessions in a fixed order.

    Every run sets the sources it uses and starts from its own operating point, so
    no piece depends on another; the cut depends on the spec only (never on the
    pool), so a figure is always computed by the same deck. The leakage operating
    points (each from the parsed circuit) share the session of A falling's setups.
    """
    _roles(cell)
    vdd = corner_table(corner_name)["vdd_v"]
    net = f"{cell}.{kind}.spice"
    folder = str(Path(build_dir) / "liberty" / corner_name / cell)
    cycle = [x for i, t in enumerate(RAMPS_NS) for j, c in enumerate(LOADS_FF)
             for x in _cycle_block(f"{i}_{j}", t * 1e-9, c * 1e-15, vdd, pin_caps=False)]
    cycle += _cycle_block("pc", REF_RAMP_NS * 1e-9, 0.0, vdd, pin_caps=True)
    setup = {e: [x for i, ta in enumerate(RAMPS_NS) for j, tp in enumerate(RAMPS_NS)
                 for x in _setup_block(f"{e}_{i}_{j}", ta * 1e-9, tp * 1e-9, e == "r", vdd)]
             for e in ("r", "f")}
    body = {"cycle": cycle, "setup_r": setup["r"], "setup_f": setup["f"] + _leak_block(cell, vdd)}
    return [Piece(corner_name, cell, name, deck(corner_name, cell, net, body[name]), net, net_text,
                  folder) for name in PIECES]


def run_piece(p: Piece) -> dict[str, float]:
    """The measures of piece `p`, run in a new folder under p.folder (removed when the
    run succeeds; a failed run keeps it, and ngspice.run's error names it)."""
    parent = Path(p.folder)
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{p.name}.", dir=parent))
    write_atomic(folder / p.net_name, p.netlist)
    m = ngspice.run(p.deck, folder, p.name).measures
    shutil.rmtree(folder, ignore_errors=True)
    return m


def _get(meas: dict[str, float], name: str) -> float:
    if name not in meas:
        raise LasplitError(f"characterization: measure '{name}' missing from the ngspice log")
    return meas[name]


def _read(corner_name: str, cell: str, kind: str, m: dict[str, float]) -> CellData:
    """Every figure of `cell` at the corner from the merged measures of its pieces."""
    vdd = corner_table(corner_name)["vdd_v"]
    nr, nl = len(RAMPS_NS), len(LOADS_FF)
    data = CellData(cell, RAMPS_NS, [c * 1e-3 for c in LOADS_FF], netlist_kind=kind,
                    corner=corner_name)
    ns = 1e9
    for key, name, scale in (("cell_rise", "dr", ns), ("cell_fall", "df", ns),
                             ("rise_transition", "sr", ns / SLEW_DERATE),
                             ("fall_transition", "sf", ns / SLEW_DERATE)):
        data.tables[key] = [[_get(m, f"{name}_{i}_{j}") * scale for j in range(nl)]
                            for i in range(nr)]
    per_item = [[(_get(m, f"er_{i}_{j}") + _get(m, f"ef_{i}_{j}")) / 2 * 1e12 for j in range(nl)]
                for i in range(nr)]                 # pJ: the pair of items over two
    data.tables["rise_power"] = data.tables["fall_power"] = per_item
    for key, e in (("rise_constraint", "r"), ("fall_constraint", "f")):
        rows = []
        for i in range(nr):
            row = []
            for j in range(nr):
                tag = f"{e}_{i}_{j}"
                if not _get(m, f"sref_{tag}") > 0:
                    raise LasplitError(f"setup {tag}: the PHI -> Y delay with A early is "
                                       f"{_get(m, f'sref_{tag}'):.3g} s, not positive")
                if not _get(m, f"slate_{tag}") > _get(m, f"slim_{tag}"):
                    raise LasplitError(f"setup {tag}: A arriving at PHI's end does not push "
                                       "the delay past the limit; the bracket is wrong")
                row.append(_get(m, f"su_{tag}") * ns)
            rows.append(row)
        data.setup[key] = rows
    for pin in PIN_CAP_PINS:
        caps = {"rise": 0.0, "fall": 0.0}
        for p, tick in _pin_ramps():
            if p != pin:
                continue
            for item, e in ((RISE_ITEM, "r"), (FALL_ITEM, "f")):
                dv = _ramp_step(pin, tick, item % 2, vdd)
                if dv == 0:
                    continue
                c = _get(m, f"q_{pin.lower()}_{tick}_{e}") / dv * 1e12
                key = "rise" if dv > 0 else "fall"
                caps[key] = max(caps[key], c)
        caps["capacitance"] = max(caps["rise"], caps["fall"])
        data.pin_cap[pin] = caps
    for a, on in LEAK_STATES:
        data.leakage[leak_when(a, on)] = _get(m, f"lk_{a}_{int(on)}") * 1e9
    return data


def characterize(corners: list[str], cells: list[str], build_dir: Path,
                 executor: Executor) -> list[CellData]:
    """Every cell at every corner (corner-major order) from one pool of pieces on
    `executor`. The netlists are extracted first, here; each cell's figures are read
    from its pieces' measures merged in the pieces' order, so the result does not
    depend on the executor, its workers or the order the pieces finish in."""
    from lasplit.sim import pool
    build_dir = Path(build_dir).resolve()
    nets = {c: netlist(c, build_dir) for c in cells}
    jobs = {(corner, c): pieces(corner, c, nets[c][1], canonical(nets[c][0]), build_dir)
            for corner in corners for c in cells}
    flat = [ps[k] for k in range(len(PIECES)) for ps in jobs.values()]   # longest kind first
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


def liberty(corners: list[str], cells: list[str], out_dir: Path, build_dir: Path,
            executor: Executor) -> tuple[list[Path], list[CellData]]:
    """Characterize `cells` at `corners` in one pool; write out_dir/lasplit_CORNER.lib of
    each corner, and at the Verilog corner the Verilog models (out_dir/CELL.v) whose
    delays it holds. Nothing is written unless every piece succeeded, and each file
    is written whole or not at all. Returns the paths written and the cells' data."""
    from lasplit.views.liberty import VERILOG_CORNER, library_name, write, write_verilog
    for corner in corners:
        corner_table(corner)
    if not cells:
        raise LasplitError("no cells to characterize")
    data = characterize(corners, cells, build_dir, executor)
    paths = []
    for corner in corners:
        out = Path(out_dir) / f"{library_name(corner)}.lib"
        paths.append(write_atomic(out, write(corner, [d for d in data if d.corner == corner])))
        if corner == VERILOG_CORNER:
            paths += write_verilog(out_dir)
    return paths, data
