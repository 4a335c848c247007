"""The routed demonstration block scrl_pipe2: constraints, flow, and its sign-off gates;
and the gate on the lasplit nets of any routed ORFS result (check_lasplit).

scrl_pipe2 (block/scrl_pipe2.v) is a two-stage SCRL pipeline with its reverse gates:
an scrl_nand2_1 at the entry, scrl_inv_1 elsewhere, and the bidirectional latch
scrl_tgl_1 holding its output (L3: AF = OUT, Y = HOLD). It is placed and routed by
OpenROAD-flow-scripts (sky130hd) with the LEF, Liberty and GDS of every lasplit cell
the netlist instantiates (cells()) beside the kit cells. It is not the spec's [block]
(scrl_ring6, the 6-stage ring): it only uses that section's timing figures.

block/config.mk includes lib/lasplit.mk, the fragment a user's ORFS design includes:
the views, dont_use, and the hooks that keep every net reaching a lasplit signal pin
free (block/dont_touch.tcl: dont_touch; block/cts_nets.tcl: no clock tree on them).
What config.mk adds is the block's own: netlist, die, pins, antenna repair.

Constraints (block/scrl_pipe2.sdc, block/corners.tcl) are generated here from the
spec and the 6-phase tick scheme (SCHEME: block/README.md explains it, with the tables
page_with_tables() writes there) and committed; the
tests parse the committed files and compare every value with the spec. The flow
itself reads block/flow.sdc, which defines no clock (every net of the block is a
lasplit net: the flow has no timing work to do). scrl_pipe2.sdc is the sign-off SDC,
read by OpenSTA.

The cells are those the netlist instantiates (cells()): the flow reads each one's
LEF and GDS (the fragment takes lists), STA its Liberty, LVS its hand schematic.

Gates on the routed result, each returning parsed figures:
  check_lasplit  any routed design: every power-clock, pass-gate and latch-gate net
                 joins one port to lasplit control pins only (a latch gate's of one
                 role), nothing added to an SCRL node, against the design before the
                 flow when given (`--check ODB`)
  netlist_check  the block: check_lasplit against the netlist as written, every net
                 as written, every port on the left edge of the die
  drc            Magic drc(full) and the kit's KLayout deck on the sign-off GDS
  lvs            Magic extraction of the sign-off GDS against write_verilog -include_pwr_gnd
  sta            OpenSTA with the Liberty, the SDC and a SPEF of the corner's RC rules,
                 every net annotated; setup and hold (a reverse gate's split launches
                 no data: the SDC sets no hold path from its clocks), the latch as a
                 level-sensitive latch (time borrowed, its margin at the closing edge)
and on the netlist and the SDC before the flow:
  node_holds     each SCRL node back to vdd/2 only after everything reading it has
                 finished (the hold the reverse gate's merge gives, where the Liberty
                 has no arc; a latch reads its AF until its forward gate has closed,
                 and holds its Y until its reverse gate's turn), and each latch gate
                 turning with no voltage across it, closing while its input holds still
The sign-off GDS is 6_final.gds with its IO pins drawn (pins_to_drawing): every
check reads that one file. The flow (run_orfs) and the sign-off report their steps
on stderr as they go (lasplit.progress).

`python3 -m lasplit.signoff.block` runs everything and exits non-zero on any miss;
`python3 -m lasplit.signoff.block --check ODB` runs check_lasplit on a routed odb.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.spec import corner, corner_names, spec
from lasplit.util import run_tool, write_atomic

NAME = "scrl_pipe2"
BLOCK_DIR = tech.REPO / "block"
NETLIST = BLOCK_DIR / f"{NAME}.v"
SDC = BLOCK_DIR / f"{NAME}.sdc"
CORNERS_TCL = BLOCK_DIR / "corners.tcl"
CONFIG = BLOCK_DIR / "config.mk"
FRAGMENT = tech.REPO / "lib" / "lasplit.mk"   # what a design's config.mk includes (the block's too)
# the flow variables the fragment sets: views, dont_use, hooks (a design that sets them
# after the include takes them away)
FRAGMENT_SETS = ("ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS", "DONT_USE_CELLS",
                 "POST_SYNTH_TCL", "PRE_CTS_TCL")
WORK = tech.REPO / "build" / "block"
LIB_DIR = tech.REPO / "lib"        # default LEF (lasplit build --lib) and Liberty (lasplit lib --out)
BUILD_DIR = tech.REPO / "build"    # default GDS: BUILD_DIR/CELL/CELL.gds (lasplit build --out)
PLATFORM = "sky130hd"
FLOW_CORES = 2                     # the machine is shared: at most 2 processes
FLOW_CORNER = "tt"                 # the platform's kit Liberty is tt_025C_1v80: the flow reads lasplit_tt
RCX_DIR = "libs.tech/openlane"     # OpenRCX rules of each RC corner, under PDK_ROOT/sky130A

# ---------------------------------------------------------------------------
# The 6-phase tick scheme (block/README.md: its tables, its rules, the SDC's clocks).
# Stage k's base tick is d*(k-1), with d = ticks_per_cycle / stages (2). Per signal
# kind: (tick of its rising ramp, tick of its falling ramp) after the base. PHIk
# splits at the base and merges 5 ticks later (flat 4); PSIk, the rails of the
# reverse gate that restores n(k-1), one tick after PHIk; Pk (F_k's pass gate on
# while high) falls at base+4 (n_k handed to its reverse gate) and rises at base+10.
# Fk and Rk are the gates of the bidirectional latch L_k that holds n(k-1) (its AF)
# on its node Y (LATCH_EVENTS): Fk (forward gate on while high) rises at base+9, the
# tick before n(k-1) takes its level (base-2), and falls at the base; Rk (reverse
# gate on while high) rises at base+3 and falls at base+9, with Fk's rise: two ticks
# after AR's return (base+7), which the Liberty's setup of AR against R's closing
# edge needs at the block's ramps (more than one ramp: block/README.md), and before
# n(k-1) leaves vdd/2 again.
# The _B signal of each is its complement (rises where the true one falls).
SCHEME = {"PHI": (0, 5), "PSI": (1, 6), "P": (10, 4), "F": (9, 0), "R": (3, 9)}
GATE_KINDS = ("PHI", "PSI", "P")   # the SCRL gates' signals; "F" and "R" are the latch's

# The block's port clocks (power-clocks, pass-gate and latch controls, by kind and
# stage) and the virtual clocks of its neighbour stages that launch IN, IN2, RIN and
# RHOLD and capture OUT. Data ports: port -> (direction, clock). HOLD, the latch's
# held node, is read by a stage on PSI3's phase (LATCH_NEIGHBOURS): its output delay
# is on the port clock PSI3 itself.
PORT_CLOCKS = {"PHI1": ("PHI", 1), "PHI2": ("PHI", 2), "PSI2": ("PSI", 2),
               "PSI3": ("PSI", 3), "P1": ("P", 1), "P2": ("P", 2), "F3": ("F", 3), "R3": ("R", 3)}
VIRTUAL_CLOCKS = {"PHI0": ("PHI", 0), "PHI3": ("PHI", 3), "PHI4": ("PHI", 4)}
DATA_PORTS = {"IN": ("input", "PHI0"), "IN2": ("input", "PHI0"), "RIN": ("input", "PHI3"),
              "RHOLD": ("input", "PHI4"), "OUT": ("output", "PHI3"), "HOLD": ("output", "PSI3")}
# Input ports whose return to vdd/2 is timed too, at their clock's fall (set_input_delay
# -clock_fall -add_delay): the latch's reverse data, whose setup and hold against R's
# closing edge in the Liberty are of that return (lasplit.views.liberty_latch). Every
# data input ramps like a rail: its transition is the ramp (set_input_transition).
RETURN_PORTS = ("RHOLD",)


def _b():
    return spec()["block"]


def period_ns() -> float:
    b = _b()
    return b["ticks_per_cycle"] * b["ramp_ns"]


def _d() -> int:
    """Ticks between the splits of one stage and the next: ticks_per_cycle / stages."""
    b = _b()
    return b["ticks_per_cycle"] // b["stages"]


def ramp_ticks(kind: str, stage: int, inverted: bool = False) -> tuple[int, int]:
    """(tick of the rising ramp, tick of the falling ramp) of a scheme signal within the
    cycle, 0 to ticks_per_cycle - 1; its complement (inverted) swaps them. Stage 0 is the
    last stage of the ring (the stage before stage 1)."""
    ticks = _b()["ticks_per_cycle"]
    rise, fall = ((_d() * (stage - 1) + t) % ticks for t in SCHEME[kind])
    return (fall, rise) if inverted else (rise, fall)


def waveform(kind: str, stage: int, inverted: bool = False) -> tuple[float, float]:
    """(rise, fall) in ns of a scheme signal: edges at the middle of their ramps."""
    b = _b()
    ticks, ramp = b["ticks_per_cycle"], b["ramp_ns"]
    rise, fall = ramp_ticks(kind, stage, inverted)
    r = (rise + 0.5) * ramp
    f = (fall + 0.5) * ramp
    if f <= r:
        f += ticks * ramp
    return r, f


def _clock_signals() -> list[tuple[str, str | None, str, int, bool]]:
    """Every clock of the SDC as (name, port or None if virtual, kind, stage, inverted)."""
    out = []
    for port, (kind, stage) in PORT_CLOCKS.items():
        out += [(port, port, kind, stage, False), (port + "_B", port + "_B", kind, stage, True)]
    out += [(name, None, kind, stage, False) for name, (kind, stage) in VIRTUAL_CLOCKS.items()]
    return out


def clocks() -> dict[str, dict]:
    """Every clock of the SDC: name -> {port (None if virtual), wave (rise, fall) in ns}."""
    return {name: {"port": port, "wave": waveform(kind, stage, inv)}
            for name, port, kind, stage, inv in _clock_signals()}


# ---------------------------------------------------------------------------
# The scheme written out: block/README.md shows these tables between markers
# (`--write` rewrites them there; a test holds the page equal to them).

TICK_MARKS = {"PHI": ("S", "."), "PSI": ("S", "."), "P": ("H", "L"),   # between the ramps: high, low
              "F": ("H", "L"), "R": ("H", "L")}


def tick_row(kind: str, stage: int) -> list[str]:
    """A scheme signal tick by tick: / its rising ramp, \\ its falling ramp, and its
    level between them (TICK_MARKS: S split or . neutral for rails, H or L for P)."""
    ticks = _b()["ticks_per_cycle"]
    up, down = ramp_ticks(kind, stage)
    high, low = TICK_MARKS[kind]
    return ["/" if t == up else "\\" if t == down else
            high if (t - up) % ticks < (down - up) % ticks else low for t in range(ticks)]


def scheme_table() -> str:
    """Every rail pair and pass-gate control of a ring of [block] stages, tick by tick."""
    b = _b()
    rows = [("tick", [str(t) for t in range(b["ticks_per_cycle"])])]
    rows += [(f"{kind}{k}", tick_row(kind, k)) for k in range(1, b["stages"] + 1) for kind in ("PHI", "PSI")]
    rows += [(f"P{k}", tick_row("P", k)) for k in range(1, b["stages"] + 1)]
    rows += [(f"{kind}{k}", tick_row(kind, k)) for kind, k in latch_gates()]
    lines = [f"{name:<6s}" + "".join(f"{c:>3s}" for c in cells) for name, cells in rows]
    lines += ["", "/ ramp up (a split, or P, F, R rising)   \\ ramp down   S split   . neutral (vdd/2)",
              "H, L  P high (F_k's pass gate on), low; F, R high (the latch's forward, reverse gate on), low"]
    return "\n".join(lines) + "\n"


def latch_gates() -> list[tuple[str, int]]:
    """The latch gates of the block (PORT_CLOCKS of kind F and R) as (kind, stage)."""
    return [(kind, k) for kind, k in PORT_CLOCKS.values() if kind in ("F", "R")]


# What happens to node n_k in a cycle: F_k (rails PHIk) drives it, R_k = F_(k+1)^-1
# (rails PSI(k+1), pass gate on while Pk is low) restores it; F_(k+1) and R_(k-1)
# (rails PSIk) read it. Each: (key, kind, 0 its rising ramp or 1 its falling ramp,
# stages after k, cycles after this one, words).
NODE_EVENTS = [
    ("F split", "PHI", 0, 0, 0, "F_k splits (PHIk): n_k takes its level"),
    ("R- split", "PSI", 0, 0, 0, "R_(k-1) splits (PSIk): reads n_k"),
    ("F+ split", "PHI", 0, 1, 0, "F_(k+1) splits (PHI(k+1)): reads n_k"),
    ("R split", "PSI", 0, 1, 0, "R_k splits (PSI(k+1)): drives the level n_k holds"),
    ("hand-off", "P", 1, 0, 0, "hand-off: Pk falls, n_k passes from F_k to R_k"),
    ("F merge", "PHI", 1, 0, 0, "F_k merges (PHIk)"),
    ("R- merge", "PSI", 1, 0, 0, "R_(k-1) merges (PSIk): done reading n_k"),
    ("F+ merge", "PHI", 1, 1, 0, "F_(k+1) merges (PHI(k+1)): done reading n_k"),
    ("R merge", "PSI", 1, 1, 0, "R_k merges (PSI(k+1)): n_k back to vdd/2"),
    ("P back", "P", 0, 0, 0, "Pk rises: F_k's pass gate on, R_k's off"),
    ("next split", "PHI", 0, 0, 1, "F_k splits on the next item"),
]
# Each pair (a, b): event a in an earlier tick than event b.
EVENT_ORDER = [("F split", "F+ split"), ("F split", "R- split"), ("F+ split", "R split"),
               ("R split", "hand-off"), ("hand-off", "F merge"), ("F merge", "P back"),
               ("R- merge", "R merge"), ("F+ merge", "R merge"), ("R merge", "P back"),
               ("P back", "next split")]


# The bidirectional latch L_k (gates Fk, Rk; block/scrl_pipe2.v's L3) in a cycle: its
# forward data AF is node n_(k-1), its held node Y is read by a stage on PSIk's phase
# and restored through its reverse data AR by a stage on PHI(k+1)'s phase (the block's
# HOLD and RHOLD ports, DATA_PORTS). Each: (key, kind, 0 its rising ramp or 1 its
# falling ramp, stages after k-1, words); its tick is taken after F_(k-1)'s split (AF
# valid, tick 0), within the cycle: "F on" is Fk's rise for the next item (tick 1 to 12),
# "next AF" the next item's split (tick 12), every other event in ticks 0 to 11.
LATCH_EVENTS = [
    ("AF valid", "PHI", 0, 0, "F_(k-1) splits (PHI(k-1)): AF = n_(k-1) takes its level, Y with it through Fk"),
    ("F off", "F", 1, 1, "Fk falls: the forward gate closes on AF's level, Y held"),
    ("Y read", "PSI", 0, 1, "the stage reading Y splits (PSIk's phase)"),
    ("AR valid", "PHI", 0, 2, "AR takes Y's level (the stage restoring Y, PHI(k+1)'s phase)"),
    ("R on", "R", 0, 1, "Rk rises: the reverse gate opens, AR and Y at one level"),
    ("AF back", "PSI", 1, 1, "R_(k-1) merges (PSIk): AF back to vdd/2, Y held"),
    ("Y done", "PSI", 1, 1, "the stage reading Y merges"),
    ("AR back", "PHI", 1, 2, "AR back to vdd/2, Y with it through Rk"),
    ("R off", "R", 1, 1, "Rk falls: the reverse gate closes, Y at vdd/2"),
    ("F on", "F", 0, 1, "Fk rises for the next item: AF and Y at vdd/2"),
    ("next AF", "PHI", 0, 0, "F_(k-1) splits on the next item: AF leaves vdd/2"),
]
# The latch's own events (the cycle lasplit.sim.latch characterizes); in SCHEME each in a
# tick of its own but "R off" and "F on" (SHARED_TICK).
LATCH_OWN = ("F on", "AF valid", "F off", "AF back", "AR valid", "R on", "AR back", "R off")
SHARED_TICK = ("R off", "F on")
# The latch's neighbours in the block, (kind, stages after k): the stage reading Y and
# the one restoring it (DATA_PORTS: the clocks of HOLD and RHOLD).
LATCH_NEIGHBOURS = {"reader": ("PSI", 0), "restorer": ("PHI", 1)}
# Each pair (a, b): event a in an earlier tick than event b. A gate turns with no voltage
# across it and closes while its input holds still; the two gates are never both open
# while AF, AR or Y moves.
LATCH_ORDER = [("AF valid", "F off"), ("F off", "AF back"),             # F closes on AF's level
               ("F off", "R on"),                                        # Y held between
               ("AF valid", "Y read"), ("Y done", "AR back"),            # Y read while valid
               ("Y read", "AR valid"), ("AR valid", "R on"),            # R opens on Y's level
               ("R on", "AR back"), ("AR back", "R off"),                # R closes once AR is back
               ("R off", "next AF"),                                     # ... and before AF leaves
               ("AR back", "F on"), ("AF back", "F on"),                # F opens on vdd/2 ...
               ("F on", "next AF")]                                      # ... before AF leaves it


def latch_events(scheme: dict | None = None) -> list[tuple[int, str, str]]:
    """LATCH_EVENTS as (tick after F_(k-1)'s split, key, words), by tick; `scheme`
    overrides SCHEME."""
    sch, d, ticks = scheme or SCHEME, _d(), _b()["ticks_per_cycle"]
    raw = {key: sch[kind][edge] + d * stage for key, kind, edge, stage, _ in LATCH_EVENTS}
    out = []
    for key, _, _, _, words in LATCH_EVENTS:
        t = (raw[key] - raw["AF valid"]) % ticks
        if key == "F on":
            t = t or ticks                                # Fk's rise for the next item: 1 to 12
        elif key == "next AF":
            t = ticks
        out.append((t, key, words))
    return sorted(out, key=lambda e: e[0])


def node_events(scheme: dict | None = None) -> list[tuple[int, str, str]]:
    """NODE_EVENTS as (tick after F_k's split, key, words), by tick; `scheme` overrides
    SCHEME."""
    sch, d, ticks = scheme or SCHEME, _d(), _b()["ticks_per_cycle"]
    return sorted(((sch[kind][edge] + d * stage + ticks * cycle, key, words)
                   for key, kind, edge, stage, cycle, words in NODE_EVENTS), key=lambda e: e[0])


def scheme_problems(scheme: dict | None = None) -> list[str]:
    """The rules a scheme (SCHEME unless given) must follow (block/README.md): every rail
    pair the same trapezoid, each node's events in order (EVENT_ORDER), the ring closing
    ([block] stages, d ticks apart, a whole cycle). Empty if it does."""
    sch, b = scheme or SCHEME, _b()
    out = []
    if sch["PHI"][1] - sch["PHI"][0] != sch["PSI"][1] - sch["PSI"][0]:
        out.append(f"PHI {sch['PHI']} and PSI {sch['PSI']} are not the same trapezoid")
    if _d() * b["stages"] != b["ticks_per_cycle"]:
        out.append(f"a ring of {b['stages']} stages {_d()} ticks apart does not close in "
                   f"{b['ticks_per_cycle']} ticks")
    when = {key: (t, words) for t, key, words in node_events(sch)}
    for a, z in EVENT_ORDER:
        if not when[a][0] < when[z][0]:
            out.append(f"{when[a][1]} (tick {when[a][0]}) must come before {when[z][1]} "
                       f"(tick {when[z][0]})")
    if "F" in sch or "R" in sch:
        when = {key: (t, words) for t, key, words in latch_events(sch)}
        for a, z in LATCH_ORDER:
            if not when[a][0] < when[z][0]:
                out.append(f"latch: {when[a][1]} (tick {when[a][0]}) must come before "
                           f"{when[z][1]} (tick {when[z][0]})")
    return out


def events_table() -> str:
    """node_events() as a Markdown table."""
    return "\n".join(["| tick | event |", "|---|---|"] +
                     [f"| {t} | {w} |" for t, _, w in node_events()]) + "\n"


def latch_table() -> str:
    """latch_events() as a Markdown table, with the tick of the block's cycle of each
    latch of the block (PORT_CLOCKS of kind F: L_k of stage k, AF = n_(k-1))."""
    ticks = _b()["ticks_per_cycle"]
    stages = sorted({k for kind, k in latch_gates() if kind == "F"})
    head = "| tick | " + " | ".join(f"block tick (L{k})" for k in stages) + " | event |"
    lines = [head, "|---|" + "---|" * len(stages) + "---|"]
    for t, key, w in latch_events():
        own = "" if key in LATCH_OWN else " (not the latch's)"
        block_ticks = " | ".join(str((t + _d() * (k - 2)) % ticks) for k in stages)
        lines.append(f"| {t} | {block_ticks} | {w}{own} |")
    return "\n".join(lines) + "\n"


def clock_table() -> str:
    """Every clock of the SDC against the scheme: the ring signal it is, the ticks of its
    ramps, its -waveform, and the pins of the netlist it drives (a virtual clock: the
    data ports it launches or captures)."""
    n = _b()["stages"]
    data: dict[str, dict[str, list[str]]] = {}
    for port, (direction, clk) in DATA_PORTS.items():
        data.setdefault(clk, {}).setdefault("launches" if direction == "input" else "captures", []).append(port)
    nets = source_connections()
    lines = ["| SDC clock | ring signal | ramp up in tick | ramp down in tick | -waveform (ns) | drives |",
             "|---|---|---|---|---|---|"]
    for name, port, kind, stage, inv in _clock_signals():
        up, down = ramp_ticks(kind, stage, inv)
        r, f = waveform(kind, stage, inv)
        ring = (f"{kind}{(stage - 1) % n + 1}" if kind in GATE_KINDS else f"{kind}{stage}") + ("_B" if inv else "")
        timed = "; ".join(f"{w} {', '.join(ps)}" for w, ps in data.get(name, {}).items())
        drives = (", ".join(f"{i}/{pin}" for i, _, pin in sorted(nets.get(port, ())))
                  + (f"; {timed}" if timed else "") if port else "virtual: " + timed)
        lines.append(f"| {name} | {ring} | {up} | {down} | {{{_num(r)} {_num(f)}}} | {drives} |")
    return "\n".join(lines) + "\n"


SCHEME_PAGE = BLOCK_DIR / "README.md"
PAGE_TABLES = {"scheme_table": lambda: "```text\n" + scheme_table() + "```\n",
               "events_table": events_table, "latch_table": latch_table, "clock_table": clock_table}


def _marker(name: str) -> re.Pattern:
    return re.compile(rf"(<!-- {name}: [^\n]*-->\n)(.*?)(<!-- end {name} -->)", re.S)


def page_with_tables(text: str) -> str:
    """block/README.md with each generated table (PAGE_TABLES) rewritten between its
    markers; a marker missing is refused."""
    for name, make in PAGE_TABLES.items():
        m = _marker(name)
        if len(m.findall(text)) != 1:
            raise LasplitError(f"{SCHEME_PAGE}: wants one '<!-- {name}: ... -->' ... "
                               f"'<!-- end {name} -->' pair")
        text = m.sub(lambda x: x.group(1) + make() + x.group(3), text)
    return text


def _num(x: float) -> str:
    return f"{x:g}"


def sdc_text() -> str:
    """The block's SDC, from [block] and [block.sdc] of the spec and the tick scheme."""
    b, s = _b(), spec()["block"]["sdc"]
    if s["clock_transition"] != "ramp_ns" or s["period"] != "ticks_per_cycle * ramp_ns":
        raise LasplitError("spec [block.sdc]: clock_transition/period formulas changed; "
                           "update lasplit.signoff.block")
    bad = scheme_problems()
    if bad:
        raise LasplitError("the tick scheme breaks its rules: " + "; ".join(bad))
    per = period_ns()
    lines = [
        f"# {NAME}: sign-off and flow constraints. Generated by lasplit.signoff.block from",
        "# lasplit/data/lasplit.toml [block] and [block.sdc] and the 6-phase tick scheme",
        "# (block/README.md); do not edit: run `python3 -m lasplit.signoff.block --write`.",
        f"# One tick = one ramp = {_num(b['ramp_ns'])} ns; {b['ticks_per_cycle']} ticks a cycle.",
        "# Clock edges sit at the middle of their ramps (the Liberty's delay points).",
        "# PHIk/PSIk rise = split, fall = merge; PHIk_B/PSIk_B the complement; Pk high = pass on.",
        "# Fk/Rk high = the latch's forward/reverse gate on; Fk_B/Rk_B the complement.",
        "# PHI0, PHI3 and PHI4 are virtual: the neighbour stages that launch IN, IN2, RIN and",
        "# RHOLD and read OUT; HOLD, the latch's held node, is read on PSI3's phase.",
    ]
    ports = []
    for name, c in clocks().items():
        r, f = c["wave"]
        target = f" [get_ports {{{c['port']}}}]" if c["port"] else ""
        lines.append(f"create_clock -name {name} -period {_num(per)} "
                     f"-waveform {{{_num(r)} {_num(f)}}}{target}")
        if c["port"]:
            ports.append(name)
    lines.append(f"set_clock_transition {_num(b['ramp_ns'])} [get_clocks {{{' '.join(ports)}}}]")
    lines.append(f"set_timing_derate -early {_num(s['derate_early'])}")
    lines.append(f"set_timing_derate -late {_num(s['derate_late'])}")
    lines.append(f"set_max_transition {_num(s['max_transition_ns'])} [current_design]")
    lines.append(f"set_max_fanout {_num(s['max_fanout'])} [current_design]")
    for port, (direction, clk) in DATA_PORTS.items():
        if direction == "input":
            lines.append(f"set_input_delay {_num(s['input_delay_ns'])} -clock {clk} [get_ports {{{port}}}]")
            if port in RETURN_PORTS:
                lines.append(f"set_input_delay {_num(s['input_delay_ns'])} -clock {clk} -clock_fall "
                             f"-add_delay [get_ports {{{port}}}]")
        else:
            lines.append(f"set_output_delay {_num(s['output_delay_ns'])} -clock {clk} [get_ports {{{port}}}]")
            lines.append(f"set_load {_num(s['output_load_pf'])} [get_ports {{{port}}}]")
    inputs = " ".join(p for p, (direction, _) in DATA_PORTS.items() if direction == "input")
    lines.append(f"set_input_transition {_num(b['ramp_ns'])} [get_ports {{{inputs}}}]")
    lines += ["# A reverse gate's split (PSIk rise) launches no new data: its pass gate is still",
              "# off, and after the hand-off it drives its node to the level the forward gate",
              "# left. Its node returns to vdd/2 at its merge, where the Liberty has no arc:",
              "# lasplit.signoff.block.node_holds() checks that return against every reader.",
              f"set_false_path -hold -from [get_clocks {{{' '.join(reverse_clocks())}}}]"]
    return "\n".join(lines) + "\n"


def reverse_clocks() -> list[str]:
    """The clocks on the reverse gates' PHI pins (PSIk): the only launches of their arcs."""
    return [p for p, (kind, _) in PORT_CLOCKS.items() if kind == "PSI"]


def rc_rules(corner_name: str) -> str:
    """The OpenRCX rules file (name) paired with a corner: [corners].rc -> [rc]."""
    return spec()["rc"][corner(corner_name)["rc"]]


def corners_text() -> str:
    """block/corners.tcl: corner -> RC corner, OpenRCX rules and kit Liberty."""
    lines = ["# Corners of the block's sign-off. Generated by lasplit.signoff.block from",
             "# lasplit/data/lasplit.toml [corners] and [rc]; do not edit.",
             f"# Rules files lie under $PDK_ROOT/sky130A/{RCX_DIR}.",
             "set lasplit_corners {"]
    for name in corner_names():
        c = corner(name)
        lines.append(f"  {name} {{rc {c['rc']} rules {rc_rules(name)} kit_liberty {c['kit_liberty']}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_constraints() -> list[Path]:
    """The SDC, corners.tcl and the scheme's tables in block/README.md, regenerated."""
    return [write_atomic(SDC, sdc_text()), write_atomic(CORNERS_TCL, corners_text()),
            write_atomic(SCHEME_PAGE, page_with_tables(SCHEME_PAGE.read_text()))]


# ---------------------------------------------------------------------------
# Parsing the committed constraints back and holding them to the spec.

_CLOCK = re.compile(r"^create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)\s+-waveform\s+\{(\S+)\s+(\S+)\}"
                    r"(?:\s+\[get_ports\s+\{?([^}\]]+?)\}?\])?\s*$")
_PORTS = r"\[(?:get_ports|get_clocks)\s+\{?([^}\]]+?)\}?\]"


def parse_sdc(text: str) -> dict:
    """The values of an SDC written in the form sdc_text() writes; unknown lines are kept."""
    out: dict = {"clocks": {}, "clock_transition": {}, "derate": {}, "max_transition": None,
                 "max_fanout": None, "load": {}, "input_delay": {}, "output_delay": {},
                 "input_delay_fall": {}, "input_transition": {}, "false_hold_from": [], "other": []}
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        m = _CLOCK.match(line)
        if m:
            out["clocks"][m.group(1)] = {"period": float(m.group(2)),
                                         "wave": (float(m.group(3)), float(m.group(4))),
                                         "port": m.group(5).strip() if m.group(5) else None}
            continue
        if m := re.match(rf"^set_clock_transition\s+(\S+)\s+{_PORTS}$", line):
            for clk in m.group(2).split():
                out["clock_transition"][clk] = float(m.group(1))
            continue
        if m := re.match(r"^set_timing_derate\s+-(early|late)\s+(\S+)$", line):
            out["derate"][m.group(1)] = float(m.group(2))
            continue
        if m := re.match(r"^set_max_(transition|fanout)\s+(\S+)\s+\[current_design\]$", line):
            out["max_" + m.group(1)] = float(m.group(2))
            continue
        if m := re.match(rf"^set_load\s+(\S+)\s+{_PORTS}$", line):
            for p in m.group(2).split():
                out["load"][p] = float(m.group(1))
            continue
        if m := re.match(rf"^set_false_path\s+-hold\s+-from\s+{_PORTS}$", line):
            out["false_hold_from"] += m.group(1).split()
            continue
        if m := re.match(rf"^set_input_transition\s+(\S+)\s+{_PORTS}$", line):
            for p in m.group(2).split():
                out["input_transition"][p] = float(m.group(1))
            continue
        if m := re.match(rf"^set_input_delay\s+(\S+)\s+-clock\s+(\S+)\s+-clock_fall\s+-add_delay\s+{_PORTS}$",
                         line):
            for p in m.group(3).split():
                out["input_delay_fall"][p] = (float(m.group(1)), m.group(2))
            continue
        if m := re.match(rf"^set_(input|output)_delay\s+(\S+)\s+-clock\s+(\S+)\s+{_PORTS}$", line):
            for p in m.group(4).split():
                out[m.group(1) + "_delay"][p] = (float(m.group(2)), m.group(3))
            continue
        out["other"].append(line)
    return out


def netlist_ports(path: Path = NETLIST) -> dict[str, str]:
    """Port -> direction of the block's structural Verilog."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    ports = {}
    for m in re.finditer(r"\b(input|output|inout)\s+([^;]+);", text):
        for p in m.group(2).split(","):
            ports[p.strip()] = m.group(1)
    return ports


def _eq(a, b) -> bool:
    return a is not None and abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(b)))


def check_sdc(text: str, netlist: Path = NETLIST) -> list[str]:
    """Problems of an SDC against the spec and the scheme; [] when it holds."""
    b, s = _b(), spec()["block"]["sdc"]
    got = parse_sdc(text)
    bad: list[str] = []
    if got["other"]:
        bad += [f"unexpected SDC line: {x}" for x in got["other"]]
    ports = netlist_ports(netlist)
    data = set(DATA_PORTS)
    if set(ports) - data != {c for c, v in clocks().items() if v["port"]}:
        bad.append("netlist control ports differ from the scheme's port clocks")
    want = clocks()
    if set(got["clocks"]) != set(want):
        bad.append(f"clocks {sorted(got['clocks'])} != {sorted(want)}")
    for name, c in want.items():
        g = got["clocks"].get(name)
        if not g:
            continue
        if not _eq(g["period"], period_ns()):
            bad.append(f"clock {name}: period {g['period']} != ticks_per_cycle*ramp_ns = {period_ns()}")
        if not (_eq(g["wave"][0], c["wave"][0]) and _eq(g["wave"][1], c["wave"][1])):
            bad.append(f"clock {name}: waveform {g['wave']} != scheme {c['wave']}")
        if g["port"] != c["port"]:
            bad.append(f"clock {name}: on port {g['port']}, scheme says {c['port']}")
        if c["port"] and not _eq(got["clock_transition"].get(name), b["ramp_ns"]):
            bad.append(f"clock {name}: transition {got['clock_transition'].get(name)} != ramp_ns {b['ramp_ns']}")
    for kind in ("early", "late"):
        if not _eq(got["derate"].get(kind), s[f"derate_{kind}"]):
            bad.append(f"derate -{kind} {got['derate'].get(kind)} != {s[f'derate_{kind}']}")
    if not _eq(got["max_transition"], s["max_transition_ns"]):
        bad.append(f"max_transition {got['max_transition']} != {s['max_transition_ns']}")
    if not _eq(got["max_fanout"], s["max_fanout"]):
        bad.append(f"max_fanout {got['max_fanout']} != {s['max_fanout']}")
    if sorted(got["false_hold_from"]) != sorted(reverse_clocks()):
        bad.append(f"hold false paths from {sorted(got['false_hold_from'])} != the reverse gates' "
                   f"clocks {sorted(reverse_clocks())}")
    for port, direction in ports.items():
        if port not in data:
            continue
        if direction == "output":
            if not _eq(got["load"].get(port), s["output_load_pf"]):
                bad.append(f"load on {port}: {got['load'].get(port)} != {s['output_load_pf']}")
        key, val = ("input_delay", s["input_delay_ns"]) if direction == "input" \
            else ("output_delay", s["output_delay_ns"])
        d = got[key].get(port)
        if d is None or not _eq(d[0], val):
            bad.append(f"{key} on {port}: {d and d[0]} != {val}")
        elif d[1] != DATA_PORTS[port][1]:
            bad.append(f"{key} on {port}: clock {d[1]} != {DATA_PORTS[port][1]}")
        if direction == "input" and not _eq(got["input_transition"].get(port), b["ramp_ns"]):
            bad.append(f"input transition on {port}: {got['input_transition'].get(port)} != "
                       f"ramp_ns {b['ramp_ns']}")
    for port in sorted(set(got["input_transition"]) - {p for p, d in ports.items() if d == "input" and p in data}):
        bad.append(f"input transition on {port}: no data input port")
    falls = {p: (s["input_delay_ns"], DATA_PORTS[p][1]) for p in RETURN_PORTS}
    for port in sorted(set(falls) | set(got["input_delay_fall"])):
        g, w = got["input_delay_fall"].get(port), falls.get(port)
        if g is None or w is None or not _eq(g[0], w[0]) or g[1] != w[1]:
            bad.append(f"input_delay -clock_fall on {port}: {g} != {w} (its return timed: "
                       f"{', '.join(RETURN_PORTS)})")
    return bad


def parse_corners(text: str) -> dict[str, dict]:
    """corner -> {rc, rules, kit_liberty} of a corners.tcl."""
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s+\{([^}]*)\}\s*$", text, re.M):
        words = m.group(2).split()
        out[m.group(1)] = dict(zip(words[0::2], words[1::2]))
    return out


def check_corners(text: str) -> list[str]:
    """Problems of a corners.tcl against [corners] and [rc]; [] when it holds."""
    got, bad = parse_corners(text), []
    if set(got) != set(corner_names()):
        bad.append(f"corners {sorted(got)} != spec {sorted(corner_names())}")
    for name in corner_names():
        g, c = got.get(name, {}), corner(name)
        for key, want in (("rc", c["rc"]), ("rules", rc_rules(name)), ("kit_liberty", c["kit_liberty"])):
            if g.get(key) != want:
                bad.append(f"corner {name}: {key} {g.get(key)} != spec {want}")
    return bad


def check_config(text: str, netlist: Path = NETLIST) -> list[str]:
    """Problems of a config.mk against the netlist; [] when it holds: its default cell
    list (LASPLIT_CELLS, set before the include) is cells(), and the lasplit views,
    hooks and dont_use list come from lib/lasplit.mk (FRAGMENT), which it includes and
    does not override."""
    bad = []
    m = re.search(r"^export LASPLIT_CELLS \?= *(.*)$", text, re.M)
    got = m.group(1).split() if m else None
    if got != cells(netlist):
        bad.append(f"config.mk: LASPLIT_CELLS {got} != the netlist's lasplit cells {cells(netlist)}")
    inc = re.search(r"^include \$\(BLOCK_DIR\)/\.\./lib/lasplit\.mk\s*$", text, re.M)
    if not inc:
        bad.append("config.mk does not include $(BLOCK_DIR)/../lib/lasplit.mk")
    elif m and m.start() > inc.start():
        bad.append("config.mk sets LASPLIT_CELLS after including lib/lasplit.mk")
    for var in FRAGMENT_SETS:
        if re.search(rf"^\s*(?:export\s+)?{var}\s*[:?+]?=", text, re.M):
            bad.append(f"config.mk sets {var}: lib/lasplit.mk's to set")
    return bad


def corner_rules_path(corner_name: str, corners_tcl: Path = CORNERS_TCL) -> Path:
    """The kit file of a corner's OpenRCX rules, as the committed corners.tcl names it."""
    got = parse_corners(Path(corners_tcl).read_text())
    if corner_name not in got:
        raise LasplitError(f"corner '{corner_name}' missing from {corners_tcl}")
    return tech.kit_file(f"{RCX_DIR}/{got[corner_name]['rules']}")


# ---------------------------------------------------------------------------
# The flow.

def results_dir(work: Path = WORK) -> Path:
    return Path(work) / "results" / PLATFORM / NAME / "base"


def instances(netlist: Path = NETLIST) -> dict[str, str]:
    """Instance -> master of the structural netlist, as written."""
    return dict(sorted({(i, m) for pins in source_connections(netlist).values() for (i, m, _) in pins}))


def masters(netlist: Path = NETLIST) -> dict[str, int]:
    """Instances per master of the structural netlist, as written."""
    out: dict[str, int] = {}
    for master in instances(netlist).values():
        out[master] = out.get(master, 0) + 1
    return out


def instances_of_family(family: str, netlist: Path = NETLIST) -> list[str]:
    """The instances of the netlist whose master is a lasplit cell of `family`."""
    from lasplit.cells import get, names
    return sorted(i for i, m in instances(netlist).items() if m in names() and get(m).family == family)


def cells(netlist: Path = NETLIST) -> list[str]:
    """The lasplit cells the netlist instantiates, in registry order: the cells whose
    LEF, GDS, Liberty and schematic the block needs. Any other master must be a kit
    cell (the platform brings its views); a name that is neither is refused."""
    from lasplit.cells import names
    known = names()
    used = masters(netlist)
    other = sorted(m for m in used if m not in known and not m.startswith(f"{tech.REF_LIB}__"))
    if other:
        raise LasplitError(f"block: {Path(netlist).name} instantiates {', '.join(other)}: neither a "
                           f"lasplit cell ({', '.join(known)}) nor a {tech.REF_LIB} cell")
    out = [c for c in known if c in used]
    if not out:
        raise LasplitError(f"block: {Path(netlist).name} instantiates no lasplit cell")
    return out


def _lef_macros(path: Path) -> set[str]:
    return set(re.findall(r"^\s*MACRO\s+(\S+)", path.read_text(errors="replace"), re.M))


def _gds_tops(path: Path) -> set[str]:
    import gdstk
    raw = gdstk.read_rawcells(str(path))
    used = {d.name for c in raw.values() for d in c.dependencies(False)}
    return set(raw) - used


def _liberty_cells(path: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", path.read_text(errors="replace"), re.M))


def liberty_file(corner_name: str, liberty: Path | None = None) -> Path:
    """lasplit's Liberty of a corner in the folder `liberty` (default LIB_DIR)."""
    from lasplit.views.liberty import library_name
    return Path(liberty or LIB_DIR) / f"{library_name(corner_name)}.lib"


def views(lefs: list[Path] | None = None, gds: list[Path] | None = None,
          liberty: Path | None = None, corners: list[str] | tuple = (FLOW_CORNER,),
          netlist: Path = NETLIST, layout: bool = True) -> dict:
    """The views of every lasplit cell the netlist instantiates (cells()).

    lefs, gds: lists of files, each known by the cells it defines (LEF MACRO, GDS top
    cell); by default LIB_DIR/CELL.lef and BUILD_DIR/CELL/CELL.gds of each cell.
    liberty: the folder of lasplit_CORNER.lib (default LIB_DIR); the file of each of
    `corners` must hold every cell. Returns {cells, lef: {cell: path}, gds: {cell: path},
    liberty: {corner: path}}. Refused, with the command that makes what is missing: a
    missing file, a cell without a view or with two, a file that defines no cell of the
    netlist, a path with white space (make cannot hold it in a list). layout=False
    checks the Liberty only (the gates of a routed result read no LEF or GDS).
    """
    names = cells(netlist)
    build = {c: f"lasplit build {c} --out build --lib lib" for c in names}
    given = {"lef": lefs, "gds": gds}
    default = {"lef": lambda c: LIB_DIR / f"{c}.lef", "gds": lambda c: BUILD_DIR / c / f"{c}.gds"}
    defines = {"lef": _lef_macros, "gds": _gds_tops}
    out: dict = {"cells": names, "lef": {}, "gds": {}}
    for kind in ("lef", "gds") if layout else ():
        files = [Path(f) for f in given[kind]] if given[kind] else [default[kind](c) for c in names]
        found: dict[str, list[Path]] = {c: [] for c in names}
        for f in files:
            if not f.is_file():
                cell = next((c for c in names if f.stem == c), None)
                how = build[cell] if cell else "lasplit build CELL"
                raise LasplitError(f"block: {kind} view missing: {f} (make it with `{how}`)")
            mine = sorted(defines[kind](f) & set(names))
            if not mine:
                raise LasplitError(f"block: {kind} {f} defines no cell of {Path(netlist).name} "
                                   f"({', '.join(names)})")
            for c in mine:
                found[c].append(f.resolve())
        for c, fs in found.items():
            if len(fs) != 1:
                raise LasplitError(f"block: {len(fs)} {kind} views of {c}"
                                   + (f": {', '.join(map(str, fs))}" if fs else f" (make it with `{build[c]}`)"))
        out[kind] = {c: fs[0] for c, fs in found.items()}
    folder = Path(liberty or LIB_DIR)
    if not folder.is_dir():
        raise LasplitError(f"block: the Liberty folder {folder} is not a folder "
                           "(give the folder of lasplit_CORNER.lib)")
    out["liberty"] = {}
    for c in dict.fromkeys(corners):
        path = liberty_file(c, folder)
        how = f"lasplit lib --corner {c} --out {folder}"
        if not path.is_file():
            raise LasplitError(f"block: lib view missing: {path} (make it with `{how}`)")
        missing = [n for n in names if n not in _liberty_cells(path)]
        if missing:
            raise LasplitError(f"block: {path} has no cell {', '.join(missing)} (make it with `{how}`)")
        out["liberty"][c] = path.resolve()
    for path in [*out["lef"].values(), *out["gds"].values(), *out["liberty"].values()]:
        if re.search(r"\s", str(path)):
            raise LasplitError(f"block: make cannot hold a path with white space in a list: {path}")
    return out


# The flow's stages by the number its scripts carry (flow.sh 3_4_place_resized ...,
# logs/.../1_2_yosys.log): make's targets of the same names.
STAGES = {1: "synth", 2: "floorplan", 3: "place", 4: "cts", 5: "route", 6: "finish"}


def flow_stage(line: str) -> int | None:
    """The stage number of an ORFS log line that starts a step (flow.sh 4_1_cts cts,
    synth.sh ... 1_2_yosys.log), else None."""
    m = re.search(r"/scripts/flow\.sh\s+([1-6])_\w+", line) or \
        re.search(r"/scripts/synth\.sh\s+\S+\s+\S*/([1-6])_\w+\.log", line)
    return int(m.group(1)) if m else None


def run_orfs(config: Path, work: Path, variables: dict[str, str] | None = None,
             target: str = "finish", what: str = "flow") -> dict:
    """OpenROAD-flow-scripts on a design config up to `target` (a stage of STAGES), in a
    clean `work`, on FLOW_CORES cores, one make run (with SYNTH_NETLIST_FILES each target
    of its own would redo the whole flow). Progress on stderr: one step a stage, read
    from the log as the flow starts the next.

    Returns {seconds, work, results, log, stages: {stage: seconds}}. A failed make is a
    LasplitError naming the tools' error lines.
    """
    from lasplit.progress import Progress
    if target not in STAGES.values():
        raise LasplitError(f"flow target '{target}': one of {', '.join(STAGES.values())}")
    last = next(k for k, v in STAGES.items() if v == target)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    args = [tech.tool("make"), "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={Path(config).resolve()}",
            f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}",
            *(f"{k}={v}" for k, v in (variables or {}).items()), target]
    env = {**os.environ, "OMP_NUM_THREADS": "1", "TMPDIR": "/tmp"}
    stages: dict[str, float] = {}
    with Progress(what, total=last, unit="stage") as prog, open(log, "w") as out:
        t0 = time.monotonic()
        mark, current = t0, 1
        proc = subprocess.Popen(args, cwd=work, stdout=out, stderr=subprocess.STDOUT, text=True, env=env)
        with open(log) as follow:
            while True:
                done = proc.poll() is not None
                for line in follow.readlines():
                    k = flow_stage(line)
                    while k is not None and k > current:
                        now = time.monotonic()
                        stages[STAGES[current]] = now - mark
                        prog.step(STAGES[current])
                        mark, current = now, current + 1
                if done:
                    break
                time.sleep(0.5)
        seconds = time.monotonic() - t0
        text = log.read_text()
        if proc.returncode != 0:
            why = flow_errors(text) or text.strip().splitlines()[-5:]
            raise LasplitError(f"{what} failed in {STAGES[current]} (exit {proc.returncode}; {log}): "
                               f"{' | '.join(why)}")
        stages[STAGES[current]] = time.monotonic() - mark
        prog.step(STAGES[current])
    res = Path(work) / "results" / PLATFORM
    return {"seconds": seconds, "work": work, "results": res, "log": log, "stages": stages}


def run_flow(work: Path = WORK, v: dict | None = None) -> dict:
    """OpenROAD-flow-scripts from the structural netlist to 6_final.gds, in a clean `work`,
    with the views `v` (views(); default views()): every cell's LEF and GDS, the Liberty
    of FLOW_CORNER, set on the make line over lib/lasplit.mk's defaults.

    Returns {seconds, results, gds, odb, log, views, stages}. A failed make is a
    LasplitError naming the tools' error lines.
    """
    v = v or views()
    r = run_orfs(CONFIG, work, {
        "LASPLIT_CELLS": " ".join(v["cells"]),
        "LASPLIT_LEFS": " ".join(str(v["lef"][c]) for c in v["cells"]),
        "LASPLIT_GDS": " ".join(str(v["gds"][c]) for c in v["cells"]),
        "LASPLIT_LIB": str(v["liberty"][FLOW_CORNER])}, target="finish", what=f"block {NAME} flow")
    res = results_dir(work)
    gds_out, odb = res / "6_final.gds", res / "6_final.odb"
    if not gds_out.is_file() or not odb.is_file():
        raise LasplitError(f"block flow wrote no {gds_out.name} or {odb.name} ({r['log']})")
    return {**r, "results": res, "gds": gds_out, "odb": odb, "views": v}


def flow_errors(log: str) -> list[str]:
    """The tools' own error lines of a flow log ([ERROR TOOL-NNNN] ...), each once, in order
    (a cell pin the router cannot reach: [ERROR DRT-0073] No access point for F1/A)."""
    return list(dict.fromkeys(re.findall(r"^\[ERROR [A-Z]+-\d+\].*$", log, re.M)))


def _openroad(script: str, workdir: Path, log: str, env: dict) -> str:
    proc = run_tool(["openroad", "-no_init", "-exit", str(BLOCK_DIR / script)], cwd=workdir,
                    log=Path(workdir) / log, env={k: str(v) for k, v in env.items()})
    if "LASPLIT-DONE" not in proc.stdout or proc.returncode != 0:
        err = re.search(r"(LASPLIT-ERROR.*|\[ERROR.*|Error:.*)", proc.stdout)
        raise LasplitError(f"block: openroad {script} failed: {err.group(0) if err else proc.returncode}")
    return proc.stdout


def export_routed(odb: Path, workdir: Path) -> dict[str, Path]:
    """routed.txt (instances, nets, pins), routed_pwr.v and routed.v of the final odb."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    _openroad("routed.tcl", workdir, "routed.log", {"LASPLIT_ODB": Path(odb).resolve(),
                                                    "LASPLIT_OUT": workdir})
    return {"dump": workdir / "routed.txt", "pwr_v": workdir / "routed_pwr.v",
            "v": workdir / "routed.v"}


# ---------------------------------------------------------------------------
# Gate: the routed netlist is the netlist as written; power-clock nets untouched.

def parse_routed(text: str) -> dict:
    """routed.txt -> {die, insts: name -> (master, physical), nets: name -> {...},
    pins: port -> [(layer, xmin, ymin, xmax, ymax)], antenna (None: not routed)}."""
    out: dict = {"die": None, "insts": {}, "nets": {}, "pins": {}, "antenna": None}
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "DIE":
            out["die"] = tuple(float(x) for x in w[1:5])
        elif w[0] == "INST":
            out["insts"][w[1]] = (w[2], w[3] == "1")
        elif w[0] == "NET":
            out["nets"][w[1]] = {"type": w[2], "dont_touch": w[3] == "1", "routed": w[4] == "1",
                                 "pins": set(), "ports": set()}
        elif w[0] == "IT":
            out["nets"][w[1]]["pins"].add((w[2], w[3], w[4]))
        elif w[0] == "BT":
            out["nets"][w[1]]["ports"].add(w[2])
        elif w[0] == "BP":
            out["pins"].setdefault(w[1], []).append((w[2], *(float(x) for x in w[3:7])))
        elif w[0] == "ANTENNA":
            out["antenna"] = None if w[1] == "none" else int(w[1])
    return out


def source_connections(path: Path = NETLIST) -> dict[str, set]:
    """net -> {(instance, master, pin)} of the structural netlist as written."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    nets: dict[str, set] = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(([^;]*)\)\s*;", text, re.M):
        master, inst, body = m.groups()
        if master in ("module", "input", "output", "inout", "wire"):
            continue
        for pm in re.finditer(r"\.(\w+)\s*\(\s*(\w+)\s*\)", body):
            nets.setdefault(pm.group(2), set()).add((inst, master, pm.group(1)))
    return nets


def node_holds(netlist: Path = NETLIST, sdc: Path = SDC) -> dict:
    """Each SCRL node's return to vdd/2 against the hold of everything reading it, and
    the turns of every latch's gates against the nodes they join: the checks the SDC
    leaves to this function (set_false_path -hold from the reverse gates' clocks), from
    the clock waveforms of the SDC (its create_clock and set_output_delay lines, as
    parse_sdc reads them; the committed one is sdc_text(), the scheme's clocks()) and the
    netlist as written. A missing SDC, a gate's power-clock or a latch's gate that is no
    clock of it, or an output port read by no clock of it, is a LasplitError naming it.

    A ramp lasts one [block] ramp_ns; a clock edge is its middle (half a ramp in).

    Holds (rows). A node is launched by the driver whose launch comes last at or before
    the reader takes it, and stays at its level until the last return of its drivers
    after that launch: it starts back to vdd/2 half a ramp before that edge. An SCRL gate
    (rails rail_hi) launches at its split and returns at its merge; the reverse gate's
    merge is the node's return where the node has one. A latch (scrl_latch) launches its
    held node Y at its forward gate's opening and holds it until its reverse gate's turn:
    Y returns with its reverse data AR, the first return of AR's drivers after the
    reverse gate opens; AR from a block input port is driven by the stage restoring Y,
    from the rise to the fall of the port's set_input_delay clock. Readers: an SCRL gate
    needs its inputs until its rails have merged, half a ramp after its merge edge (the
    SCRL cycle returns an input only after the gates reading it have merged,
    lasplit/sim/sequence.py); it takes the value at its split. A latch needs its forward
    data AF until its forward gate has closed, half a ramp after the closing edge; it
    takes the value there at its closing. A block output port is read by the stage on its
    set_output_delay clock, from that clock's rise to its fall, like a gate. Other inputs
    from block ports are the neighbour stages' and STA's (the Liberty's hold); a latch's
    AF from a port is refused (when it leaves and returns is not known here).

    Turns (turns), of each latch L with forward gate F (open at F's rise, closed at its
    fall), reverse gate R, data AF and AR, held node Y: a gate turns with no voltage
    across it and closes while its input holds still, each ramp whole: F fully open
    before AF leaves vdd/2, after AF and Y are back; AF at its level before F starts to
    close (STA times the same with the Liberty's setup); F closed before R opens; AR at
    Y's level before R opens, and R fully open before AR starts back; AR back before R
    starts to close; R closed before AF leaves again (F may open while R closes: AF, AR
    and Y all at vdd/2) and before AR leaves again. (F closed before AF starts back is
    L/AF's hold row.)

    Returns {ok, problems, rows: [(net, reader, need_ns, returns_ns, slack_ns)],
    turns: [(latch, turn, slack_ns)]}; a reader is INST/PIN or "port PORT (CLOCK)".
    """
    from lasplit.cells import get, names
    if not Path(sdc).is_file():
        raise LasplitError(f"SDC not found: {sdc}; run `python3 -m lasplit.signoff.block --write`")
    parsed = parse_sdc(Path(sdc).read_text())
    waves = {name: c["wave"] for name, c in parsed["clocks"].items()}
    per, half = period_ns(), _b()["ramp_ns"] / 2

    def first_after(t: float, t0: float) -> float:      # t + k * per, the first > t0
        return t + (math.floor((t0 - t) / per) + 1) * per

    def latest_at(t: float, t0: float) -> float:        # t + k * per, the last <= t0
        return t - math.ceil((t - t0) / per - 1e-12) * per

    nets = source_connections(netlist)
    gates: dict[str, dict[str, str]] = {}                # instance -> pin -> net
    for net, pins in nets.items():
        for inst, master, pin in pins:
            if master in names():
                gates.setdefault(inst, {"master": master})[pin] = net
    ports = netlist_ports(netlist)
    bad: list[str] = []
    rows, turns = [], []

    def is_latch(inst: str) -> bool:
        return "fwd_gate" in get(gates[inst]["master"]).roles.values()

    def clock_of(inst: str, role: str) -> tuple[float, float]:
        g = gates[inst]
        pin = get(g["master"]).port(role)
        clk = g.get(pin)
        if clk not in waves:
            raise LasplitError(f"{inst}: its {pin} pin is on {clk}, no clock of {sdc}")
        return waves[clk]

    def drivers(net: str) -> list[str]:
        return sorted(i for i, _, p in nets.get(net, ()) if i in gates and p == get(gates[i]["master"]).output)

    def item(net: str, ref: float, restorer: bool = False) -> tuple[float, float] | None:
        """(launch, return) edges of the value a reader takes from `net` at `ref`; for a
        net without a lasplit driver, None, or with `restorer` (a latch's AR from a block
        input port: the stage restoring the latch's node drives it, from its split to its
        merge) the rise and fall of the port's set_input_delay clock."""
        ds = drivers(net)
        if not ds:
            clk = parsed["input_delay"].get(net, (None, None))[1]
            if not restorer:
                return None
            if net not in ports or clk not in waves:
                raise LasplitError(f"{net}: a latch's reverse data with no lasplit driver and no "
                                   f"input clock in {sdc}")
            rise, fall = waves[clk]
            launch = latest_at(rise, ref)
            return launch, first_after(fall, launch)
        launches = {d: latch_launch(d, ref) if is_latch(d) else latest_at(clock_of(d, "rail_hi")[0], ref)
                    for d in ds}
        launch = max(launches.values())
        end = max(latch_return(d, launch) if is_latch(d) else first_after(clock_of(d, "rail_hi")[1], launch)
                  for d in ds)
        return launch, end

    def latch_launch(inst: str, ref: float) -> float:
        return latest_at(clock_of(inst, "fwd_gate")[0], ref)

    def latch_return(inst: str, launch: float) -> float:
        """Y of a latch launched at `launch` (its F opening): back with AR in R's turn."""
        r_open = first_after(clock_of(inst, "rev_gate")[0], launch)
        ar = gates[inst][get(gates[inst]["master"]).port("rev_data")]
        return item(ar, r_open, restorer=True)[1]

    def hold(net: str, reader: str, start: float, stop: float, ref: float) -> None:
        got = item(net, ref)
        if got is None:
            return                                        # a block port: STA's
        need = first_after(stop, start) + half
        back = got[1] - half
        rows.append((net, reader, need, back, back - need))
        if back < need - 1e-9:
            bad.append(f"node {net} starts back to vdd/2 at {back:g} ns, before {reader} has "
                       f"finished reading it at {need:g} ns (drivers {', '.join(drivers(net)) or 'a port'})")

    def latch_turns(inst: str) -> None:
        g, mod = gates[inst], get(gates[inst]["master"])
        f, r = g[mod.port("fwd_gate")], g[mod.port("rev_gate")]
        af, ar, y = g[mod.port("fwd_data")], g[mod.port("rev_data")], g[mod.port("output")]
        fo, fc = clock_of(inst, "fwd_gate")
        ro, rc = clock_of(inst, "rev_gate")
        t_o = fo
        t_c = first_after(fc, t_o)
        t_ro = first_after(ro, t_o)
        t_rc = first_after(rc, t_ro)
        if item(af, t_c) is None:
            raise LasplitError(f"{inst}: its forward data {af} has no lasplit driver: when it "
                               "leaves and returns to vdd/2 is not known here")
        (af_go, af_back), (ar_go, ar_back) = item(af, t_c), item(ar, t_ro, restorer=True)
        for turn, slack in (
                (f"{f} fully open before {af} leaves vdd/2", (af_go - half) - (t_o + half)),
                (f"{af} back at vdd/2 before {f} opens", (t_o - half) - (af_back - per + half)),
                (f"{y} back at vdd/2 (with {ar}) before {f} opens", (t_o - half) - (ar_back - per + half)),
                (f"{af} at its level before {f} closes", (t_c - half) - (af_go + half)),
                (f"{f} closed before {r} opens", (t_ro - half) - (t_c + half)),
                (f"{ar} at {y}'s level before {r} opens", (t_ro - half) - (ar_go + half)),
                (f"{r} fully open before {ar} starts back", (ar_back - half) - (t_ro + half)),
                (f"{ar} back at vdd/2 before {r} closes", (t_rc - half) - (ar_back + half)),
                (f"{r} closed before {af} leaves vdd/2 again", (af_go + per - half) - (t_rc + half)),
                (f"{r} closed before {ar} leaves vdd/2 again", (ar_go + per - half) - (t_rc + half))):
            turns.append((inst, turn, slack))
            if slack < -1e-9:
                bad.append(f"latch {inst} ({g['master']}): {turn}: {-slack:g} ns short")

    for inst, g in sorted(gates.items()):
        mod = get(g["master"])
        if is_latch(inst):
            opened, closed = clock_of(inst, "fwd_gate")
            hold(g[mod.port("fwd_data")], f"{inst}/{mod.port('fwd_data')}", opened, closed,
                 first_after(closed, opened))
            latch_turns(inst)
            continue
        split, merge = clock_of(inst, "rail_hi")
        for pin in mod.inputs:
            hold(g.get(pin), f"{inst}/{pin}", split, merge, split)
    for port, direction in sorted(ports.items()):
        if direction != "output" or not drivers(port):
            continue
        clk = parsed["output_delay"].get(port, (None, None))[1]
        if clk not in waves:
            raise LasplitError(f"output port {port}: read by no clock of {sdc} (set_output_delay)")
        rise, fall = waves[clk]
        hold(port, f"port {port} ({clk})", rise, fall, rise)

    return {"ok": not bad, "problems": bad, "rows": rows, "turns": turns}


def source_reference(netlist: Path = NETLIST) -> dict:
    """A structural netlist as the routed dump would hold it before any flow step:
    {insts: name -> (master, False), nets: name -> {pins, ports}} (a port's net bears its name)."""
    src = source_connections(netlist)
    ports = netlist_ports(netlist)
    nets = {n: {"pins": set(pins), "ports": {n} if n in ports else set()} for n, pins in src.items()}
    for p in ports:
        nets.setdefault(p, {"pins": set(), "ports": {p}})
    insts = {i: (m, False) for pins in src.values() for (i, m, _) in pins}
    return {"insts": insts, "nets": nets}


def _signal_pins(master: str) -> dict[str, str] | None:
    """pin -> role of every signal pin of a lasplit master; None for any other master."""
    from lasplit.cells import get, names
    from lasplit.roles import SUPPLY_ROLES
    if master not in names():
        return None
    return {p: r for p, r in get(master).roles.items() if r not in SUPPLY_ROLES}


LATCH_GATE_ROLES = ("fwd_gate", "fwd_gate_b", "rev_gate", "rev_gate_b")


def lasplit_nets(dump: dict) -> dict[str, str]:
    """Every net of a dump that reaches a signal pin of a lasplit cell: 'control' when
    it reaches a control pin (lasplit.roles.CONTROL_ROLES: PHI, PHI_B, P, P_B, a latch's
    F, F_B, R, R_B), else 'node'."""
    from lasplit.roles import CONTROL_ROLES
    out: dict[str, str] = {}
    for name, d in dump["nets"].items():
        roles = [(_signal_pins(m) or {}).get(p) for _, m, p in d["pins"]]
        if any(r in CONTROL_ROLES for r in roles):
            out[name] = "control"
        elif any(roles):
            out[name] = "node"
    return out


def check_lasplit(dump: dict, reference: dict | None = None) -> dict:
    """The gate on the lasplit cells of any routed result (a dump of block/routed.tcl,
    parse_routed): nothing between a port and the lasplit pins of a power-clock or
    pass-gate net, nothing added to an SCRL node.

    - a control net (it reaches a PHI, PHI_B, P or P_B pin, or a latch's F, F_B, R or
      R_B) joins one port to lasplit control pins only: a buffer, clock tree, diode or
      any other cell on it fails; a latch gate's net holds latch gate pins of that one
      role only (no rail, pass gate or other control on it);
    - a node net (A, B, Y) holds lasplit pins, ports and, with a reference, only the
      other pins the reference gives it (without one, none);
    - every lasplit net is dont_touch (lib/lasplit.mk's hook) and, in a routed design,
      routed; every signal pin of a lasplit cell is connected;
    - with `reference` (the design before the flow: a dump of 1_synth.odb, or
      source_reference() of a structural netlist): the same lasplit instances, masters
      and pin-to-net connections (no resizing, cloning or rewiring), the same ports on
      each lasplit net.
    Kit-only nets are not looked at: buffers, trees and diodes there are the flow's.
    Returns {ok, problems, nets: net -> kind, controls: net -> sorted pins}.
    """
    from lasplit.roles import CONTROL_ROLES
    bad: list[str] = []
    kinds = lasplit_nets(dump)
    routed = dump.get("antenna") is not None       # a stage before routing: no wires asked
    ours = {i: m for i, (m, _) in dump["insts"].items() if _signal_pins(m) is not None}
    seen: dict[tuple[str, str], str] = {}
    for name, d in dump["nets"].items():
        for i, m, p in d["pins"]:
            if i in ours and p in _signal_pins(m):
                seen[(i, p)] = name
    for i, m in sorted(ours.items()):
        for p in sorted(set(_signal_pins(m)) - {q for (j, q) in seen if j == i}):
            bad.append(f"{i} ({m}): pin {p} is not connected")
    ref_nets = reference["nets"] if reference else {}
    for name, kind in sorted(kinds.items()):
        d = dump["nets"][name]
        if not d["dont_touch"]:
            bad.append(f"net {name} reaches lasplit pins and is not dont_touch (lib/lasplit.mk's "
                       "POST_SYNTH_TCL not run?)")
        if routed and not d["routed"] and len(d["pins"]) + len(d["ports"]) > 1:
            bad.append(f"net {name} has no routing")
        others = sorted((i, m, p) for i, m, p in d["pins"]
                        if (_signal_pins(m) or {}).get(p) is None)
        if kind == "control":
            if len(d["ports"]) != 1:
                bad.append(f"power-clock/pass net {name}: {len(d['ports'])} ports "
                           f"{sorted(d['ports'])}, one wanted (its source)")
            data = sorted((i, m, p) for i, m, p in d["pins"]
                          if (_signal_pins(m) or {}).get(p) not in (None, *CONTROL_ROLES))
            if others or data:
                bad.append(f"power-clock/pass net {name}: {others + data} between its port "
                           "and the lasplit control pins")
            roles = {(_signal_pins(m) or {}).get(p) for _, m, p in d["pins"]} - {None}
            if roles & set(LATCH_GATE_ROLES) and len(roles) > 1:
                bad.append(f"latch-gate net {name}: pins of roles {', '.join(sorted(roles))}: a "
                           "latch's gate control has a net of its own, shared with no rail, pass "
                           "gate or other latch control")
        else:
            allowed = ref_nets.get(name, {}).get("pins", set())
            extra = [x for x in others if x not in allowed]
            if extra:
                bad.append(f"SCRL node {name}: {extra} on it" + (", not in the design" if reference else ""))
        if reference is not None and d["ports"] != ref_nets.get(name, {}).get("ports", set()):
            bad.append(f"net {name}: ports {sorted(d['ports'])} != the design's "
                       f"{sorted(ref_nets.get(name, {}).get('ports', set()))}")
    if reference is not None:
        want = {i: m for i, (m, _) in reference["insts"].items() if _signal_pins(m) is not None}
        gone = {i: m for i, (m, _) in reference["insts"].items() if i not in dump["insts"]}
        changed = {i: (m, dump["insts"][i][0]) for i, m in want.items()
                   if i in dump["insts"] and dump["insts"][i][0] != m}
        added = sorted(set(ours) - set(want))
        if changed:
            bad.append(f"lasplit instances changed master: {changed}")
        if {i: m for i, m in gone.items() if i in want}:
            bad.append(f"lasplit instances gone: {sorted(i for i in gone if i in want)}")
        if added:
            bad.append(f"lasplit instances not in the design: {added}")
        for name, d in sorted(ref_nets.items()):
            for i, m, p in sorted(d["pins"]):
                if i in want and p in (_signal_pins(m) or {}) and i in ours and \
                        seen.get((i, p)) not in (None, name):
                    bad.append(f"{i}/{p} on net {seen[(i, p)]}, the design has it on {name}")
    controls = {n: sorted(dump["nets"][n]["pins"]) for n, k in sorted(kinds.items()) if k == "control"}
    return {"ok": not bad, "problems": bad, "nets": kinds, "controls": controls}


def netlist_check(dump: dict, netlist: Path = NETLIST) -> dict:
    """Every signal net of the routed block as written, with nothing added.

    check_lasplit() against the structural netlist (power-clock and pass-gate nets from
    their port to lasplit pins only, SCRL nodes as written), and the block's own: the
    only instances beside the netlist's are physical-only (taps, fills); every signal
    net is the netlist's, dont_touch and routed; no net breaks the antenna rules (no
    diode was allowed to fix one); every port has its pins on the left edge of the die
    (io.tcl: short nets, no diode).
    """
    ref = source_reference(netlist)
    ports = netlist_ports(netlist)
    gate = check_lasplit(dump, ref)
    bad: list[str] = list(gate["problems"])
    logical = {n: m for n, (m, phys) in dump["insts"].items() if not phys}
    want_insts = {i: m for i, (m, _) in ref["insts"].items()}
    if logical != want_insts:
        extra = sorted(set(logical.items()) - set(want_insts.items()))
        missing = sorted(set(want_insts.items()) - set(logical.items()))
        bad.append(f"instances differ from the netlist: extra {extra}, missing {missing}")
    signal = {n: d for n, d in dump["nets"].items() if d["type"] not in ("POWER", "GROUND")}
    if set(signal) != set(ref["nets"]):
        bad.append(f"signal nets {sorted(signal)} != netlist nets {sorted(ref['nets'])}")
    controls = [c["port"] for c in clocks().values() if c["port"]]
    for name, d in sorted(signal.items()):
        want = ref["nets"].get(name, {"pins": set(), "ports": set()})
        if d["pins"] != want["pins"]:
            bad.append(f"net {name}: pins {sorted(d['pins'])} != netlist {sorted(want['pins'])}")
        if d["ports"] != want["ports"]:
            bad.append(f"net {name}: ports {sorted(d['ports'])} != {sorted(want['ports'])}")
        if not d["dont_touch"]:
            bad.append(f"net {name} is not dont_touch")
        if not d["routed"]:
            bad.append(f"net {name} has no routing")
    if dump.get("antenna") != 0:
        bad.append(f"antenna rules: {dump.get('antenna')} nets in violation (check_antennas)")
    left = dump["die"][0] if dump.get("die") else None
    for port in ports:
        shapes = dump.get("pins", {}).get(port, [])
        if not shapes:
            bad.append(f"port {port} has no pin shape")
        elif left is None or any(not _eq(x0, left) for _, x0, *_ in shapes):
            bad.append(f"port {port} not on the left edge of the die: {shapes}")
    masters: dict[str, int] = {}
    for m, _ in dump["insts"].values():
        masters[m] = masters.get(m, 0) + 1
    return {"ok": not bad, "problems": list(dict.fromkeys(bad)), "die": dump["die"], "masters": masters,
            "antenna": dump.get("antenna"),
            "cells": len(dump["insts"]), "logical": len(logical),
            "controls": {c: sorted(signal.get(c, {}).get("pins", ())) for c in controls},
            "lasplit": gate}


def check_routed(odb: Path, workdir: Path, reference: Path | None = None) -> dict:
    """check_lasplit() of any routed ORFS result (an .odb), against `reference` (the
    design before the flow, e.g. RESULTS/1_synth.odb) when given. Adds the odb paths."""
    for f in (odb, reference):
        if f is not None and not Path(f).is_file():
            raise LasplitError(f"no such odb: {f} (a routed ORFS result, e.g. "
                               "results/sky130hd/DESIGN/base/6_final.odb)")
    workdir = Path(workdir).resolve()
    dump = parse_routed(export_routed(odb, workdir / "routed")["dump"].read_text())
    ref = parse_routed(export_routed(reference, workdir / "reference")["dump"].read_text()) \
        if reference is not None else None
    if not lasplit_nets(ref or dump):
        raise LasplitError(f"{reference or odb} holds no lasplit cell ({', '.join(_lasplit_names())})")
    return {**check_lasplit(dump, ref), "odb": Path(odb), "reference": reference, "dump": dump}


def _lasplit_names() -> list[str]:
    from lasplit.cells import names
    return names()


def check_report(r: dict) -> str:
    """check_routed()'s result, one line each."""
    kinds = r["nets"]
    head = (f"{r['odb']}: {sum(k == 'control' for k in kinds.values())} power-clock/pass nets, "
            f"{sum(k == 'node' for k in kinds.values())} SCRL nodes"
            + (f", against {r['reference']}" if r.get("reference") else ", no reference"))
    if r["ok"]:
        return head + "\nlasplit nets: PASS (each power-clock/pass net from its port to lasplit pins only)"
    return "\n".join([head, *(f"  {p}" for p in r["problems"]), "lasplit nets: FAIL"])


# ---------------------------------------------------------------------------
# Gate: DRC of the merged final GDS, Magic drc(full) and the kit's KLayout deck.

def pins_to_drawing(gds: Path, out: Path) -> Path:
    """A copy of `gds` whose top cell has every pin shape (xx/16) also drawn on xx/20.

    The flow writes its IO pins as pin shapes only; the KLayout deck checks
    drawing layers, and would see a sliver of the wire instead of the pin. Only
    the top cell (the flow's own shapes) is touched: lasplit's cells must draw
    their pins themselves.
    """
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise LasplitError(f"block: {gds} has {len(tops)} top cells, expected 1")
    top = tops[0]
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == 16:
            dst = ly.layer(info.layer, 20)
            for shape in top.shapes(li).each():
                if not shape.is_text():
                    top.shapes(dst).insert(shape)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".tmp.{out.name}")
    ly.write(str(tmp))
    os.replace(tmp, out)
    return out


def drc_magic(gds: Path, workdir: Path):
    """Magic drc(full) on the sign-off GDS (pins drawn)."""
    from lasplit.signoff import drc as cell_drc
    return cell_drc.magic_drc(gds, NAME, Path(workdir).resolve() / "magic")


def drc_klayout(gds: Path, workdir: Path):
    """The kit's KLayout deck on the sign-off GDS (pins drawn)."""
    from lasplit.signoff import drc as cell_drc
    return cell_drc.klayout_drc(gds, Path(workdir).resolve() / "klayout", top=NAME)


def drc(gds: Path, workdir: Path) -> dict:
    """Magic drc(full) and the KLayout deck on the sign-off GDS (pins drawn)."""
    return {"magic": drc_magic(gds, workdir), "klayout": drc_klayout(gds, workdir)}


# ---------------------------------------------------------------------------
# Gate: LVS of the final GDS (Magic extraction) against the routed Verilog.

def leaf_spice(netlist: Path = NETLIST) -> list[Path]:
    """Leaf SPICE of every cell the block holds: the kit's SPICE (not CDL), then the
    hand schematic of each lasplit cell the netlist instantiates (cells())."""
    from lasplit.cells import schematic
    return [tech.ref_file("spice", "spice"), *(schematic(c) for c in cells(netlist))]


def lvs(gds: Path, pwr_verilog: Path, workdir: Path, netlist: Path = NETLIST):
    """netgen LVS of the final GDS against write_verilog -include_pwr_gnd (an LvsResult)."""
    from lasplit.signoff import extract
    from lasplit.signoff import lvs as netgen
    workdir = Path(workdir).resolve()
    layout = extract.lvs_netlist(Path(gds).resolve(), NAME, workdir)
    return netgen.lvs(layout, NAME, pwr_verilog, NAME, workdir, leaves=leaf_spice(netlist))


# ---------------------------------------------------------------------------
# Gate: OpenSTA with the Liberty, the block's SDC and the corner's SPEF.

def write_spef(odb: Path, corner_name: str, out: Path) -> tuple[Path, Path]:
    """SPEF of the routed block with the corner's OpenRCX rules (corners.tcl).

    Returns (spef, rules): rules is the file OpenRCX says it read (RCX-0435),
    refused unless it is the one corners.tcl pairs with the corner.
    """
    want = corner_rules_path(corner_name)   # refuses a corner or rules file that is missing
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)
    log = _openroad("spef.tcl", out.parent, f"spef_{corner_name}.log",
                    {"LASPLIT_ODB": Path(odb).resolve(), "LASPLIT_CORNER": corner_name,
                     "LASPLIT_SPEF": out, "PDK_ROOT": tech.pdk_root()})
    read = re.findall(r"\[INFO RCX-0435\] Reading extraction model file (\S+)", log)
    if [Path(r).resolve() for r in read] != [want.resolve()]:
        raise LasplitError(f"block: OpenRCX read rules {read} for corner {corner_name}, "
                           f"corners.tcl names {want}")
    if not out.is_file() or "*D_NET" not in out.read_text():
        raise LasplitError(f"block: no parasitics written for corner {corner_name} ({out})")
    return out, Path(read[0])


def kit_liberty(corner_name: str) -> Path:
    """The kit's Liberty of a corner, from PDK_ROOT (not the flow platform's copy)."""
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/lib/{corner(corner_name)['kit_liberty']}.lib")


def run_sta(netlist: Path, libs: list[Path], workdir: Path, spef: Path | None = None,
            sdc: Path = SDC, tag: str = "tt") -> str:
    """OpenSTA (block/sta.tcl) on the routed netlist; returns its whole output."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    env = {"LASPLIT_LIBS": " ".join(str(Path(p).resolve()) for p in libs),
           "LASPLIT_NETLIST": str(Path(netlist).resolve()), "LASPLIT_SDC": str(Path(sdc).resolve()),
           "LASPLIT_SPEF": str(Path(spef).resolve()) if spef else ""}
    proc = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(BLOCK_DIR / "sta.tcl")],
                    cwd=workdir, log=workdir / f"sta_{tag}.log", env=env)
    if proc.returncode != 0:
        raise LasplitError(f"block: OpenSTA failed (exit {proc.returncode}; {workdir / f'sta_{tag}.log'})")
    return proc.stdout


def parse_sta(text: str) -> dict:
    """The figures of an sta.tcl run, and the problems that fail the gate.

    The run must have read a SPEF that annotates every driver.
    """
    sections: dict[str, list[str]] = {}
    cur = "head"
    for line in text.splitlines():
        m = re.match(r"^LASPLIT-SECTION (\S+)", line)
        if m:
            cur = m.group(1)
            continue
        sections.setdefault(cur, []).append(line)
    bad: list[str] = []
    if "LASPLIT-DONE" not in text:
        bad.append("OpenSTA did not reach the end of the script")
    warnings = [l.strip() for l in text.splitlines() if re.match(r"^\s*(Warning|Error)\b", l)]
    for w in warnings:
        bad.append(f"OpenSTA: {w}")
    cells = {}
    for l in sections.get("cells", []):
        w = l.split()
        if len(w) == 4 and w[0] == "CELL":
            cells[w[1]] = (w[2], w[3])
    if not cells:
        bad.append("no instance in the netlist OpenSTA read")
    for inst, (ref, lc) in sorted(cells.items()):
        if lc == "-":
            bad.append(f"instance {inst} ({ref}) has no liberty_cell (black box)")
    ann = "\n".join(sections.get("annotation", []))
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.", ann, re.M)
    if sorted(k for _, k in counts) != ["partially unannotated", "unannotated"]:
        bad.append("no parasitic annotation report (no SPEF read?)")
    for n, kind in counts:
        if int(n):
            bad.append(f"SPEF: {n} {kind} drivers")
    setup = [l.strip() for l in sections.get("check_setup", []) if l.strip()]
    if setup:
        bad.append("check_setup: " + "; ".join(setup))
    rc = "\n".join(sections.get("report_checks", []))
    paths = re.findall(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", rc, re.M)
    types = re.findall(r"^Path Type:\s*(\w+)", rc, re.M)
    if "max" not in types or "min" not in types:
        bad.append(f"report_checks reported path types {sorted(set(types))}, want max and min")
    for line in rc.splitlines():
        m = re.match(r"^\s*([-\d.\s]+?)\s+[\^v]\s+(\S+)", line)
        nums = m.group(1).split() if m else []
        if len(nums) >= 2 and float(nums[-2]) < 0:
            bad.append(f"negative delay {nums[-2]} ns at {m.group(2)} (thresholds of two libraries mixed?)")
    if any(s == "VIOLATED" for _, s in paths):
        bad.append(f"{sum(s == 'VIOLATED' for _, s in paths)} violated paths")
    viol = [l.strip() for l in sections.get("report_check_types", []) if l.strip()]
    if viol:
        bad.append("limit violations: " + "; ".join(viol[:6]))
    summary = {}
    for l in sections.get("summary", []):
        m = re.match(r"^(WORST|TNS) (max|min) (\S+)", l)
        if m:
            summary[f"{m.group(1).lower()}_{m.group(2)}"] = float(m.group(3))
    for key in ("worst_max", "worst_min", "tns_max", "tns_min"):
        if key not in summary:
            bad.append(f"no {key} in the summary")
    starts = set(re.findall(r"^Startpoint: (\S+)", rc, re.M))
    checks = sta_paths(rc)
    for c in checks:
        if "borrow" in c and c["borrow"] > c["max_borrow"] + 1e-9:
            bad.append(f"latch {c['end']}: {c['borrow']:g} ns borrowed, {c['max_borrow']:g} ns allowed")
    return {"ok": not bad, "problems": bad, "cells": cells, "paths": len(paths), "startpoints": starts,
            "checks": checks,
            "violated": sum(s == "VIOLATED" for _, s in paths), **summary}


def sta_paths(report: str) -> list[dict]:
    """The paths of report_checks' text, each {start, start_kind, end, end_kind, type (max,
    min), slack}; a path into a level-sensitive latch that borrows time adds borrow and
    max_borrow (ns: its Time Borrowing Information) and margin (max_borrow - borrow: the
    setup slack against the latch's closing edge)."""
    out = []
    for part in re.split(r"^(?=Startpoint: )", report, flags=re.M)[1:]:
        m = re.match(r"Startpoint: (\S+) \((.*?)\)\nEndpoint: (\S+) \((.*?)\)\n", part)
        kind = re.search(r"^Path Type:\s*(\w+)", part, re.M)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)", part, re.M)
        if not (m and kind and slack):
            continue
        row = {"start": m.group(1), "start_kind": m.group(2), "end": m.group(3), "end_kind": m.group(4),
               "type": kind.group(1), "slack": float(slack.group(1))}
        most = re.search(r"^max time borrow\s+(-?[\d.]+)", part, re.M)
        took = re.search(r"^actual time borrow\s+(-?[\d.]+)", part, re.M)
        if most and took:
            row.update(borrow=float(took.group(1)), max_borrow=float(most.group(1)),
                       margin=float(most.group(1)) - float(took.group(1)))
        out.append(row)
    return out


def sta(odb: Path, netlist: Path, workdir: Path, corner_name: str = "tt",
        lib: Path | None = None) -> dict:
    """SPEF with the corner's RC rules, then OpenSTA with kit + lasplit Liberty and the SDC.

    `lib`: lasplit's Liberty of the corner (default liberty_file(corner_name))."""
    workdir = Path(workdir).resolve()
    lib = Path(lib or liberty_file(corner_name))
    if not lib.is_file():
        raise LasplitError(f"block: Liberty missing: {lib} (make it with `lasplit lib --corner {corner_name}`)")
    spef, rules = write_spef(odb, corner_name, workdir / f"{NAME}.{corner_name}.spef")
    # lasplit's Liberty first: OpenSTA measures the ports with the first library's
    # thresholds, and the block's ports carry SCRL levels (kit first: -1.4 ns wires)
    text = run_sta(netlist, [lib, kit_liberty(corner_name)], workdir, spef, tag=corner_name)
    out = parse_sta(text)
    out.update({"corner": corner_name, "rules": rules.name, "spef": spef, "liberty": lib})
    return out


# ---------------------------------------------------------------------------
# Everything, as `python3 -m lasplit.signoff.block` runs it.

def sta_corners() -> list[str]:
    """The corners of the block's STA: every corner lasplit writes a Liberty for."""
    return list(spec()["signoff"]["liberty_corners"])


def signoff(work: Path = WORK, lefs: list[Path] | None = None, gds: list[Path] | None = None,
            liberty: Path | None = None, corners: list[str] | None = None, flow: bool = True) -> dict:
    """Run the flow (or reuse `work` with flow=False) and every gate; {gate: result, ok}.

    lefs, gds, liberty: the views (views(); defaults in lib/ and build/). The flow reads
    the Liberty of FLOW_CORNER; STA at each corner of `corners` (default sta_corners())
    reads that corner's file in the same folder. Every view is checked before the flow.
    """
    work = Path(work).resolve()
    corners = corners or sta_corners()
    out: dict = {"constraints": {"sdc": check_sdc(SDC.read_text()),
                                 "corners": check_corners(CORNERS_TCL.read_text()),
                                 "config": check_config(CONFIG.read_text())},
                 "holds": node_holds()}
    if flow:
        out["flow"] = run_flow(work, views(lefs, gds, liberty, [FLOW_CORNER, *corners]))
        v = out["flow"]["views"]
    else:
        res = results_dir(work)
        out["flow"] = {"seconds": None, "work": work, "results": res,
                       "gds": res / "6_final.gds", "odb": res / "6_final.odb"}
        for key in ("gds", "odb"):
            if not out["flow"][key].is_file():
                raise LasplitError(f"block: no routed result {out['flow'][key]}: run the flow first")
        v = views(liberty=liberty, corners=corners, layout=False)
    from lasplit.progress import Progress
    sign = work / "signoff"
    with Progress(f"block {NAME} sign-off", total=4 + len(corners), unit="check") as prog:
        exp = export_routed(out["flow"]["odb"], sign)
        out["netlist"] = netlist_check(parse_routed(exp["dump"].read_text()))
        prog.step("routed netlist")
        out["gds"] = pins_to_drawing(out["flow"]["gds"], sign / f"{NAME}.gds")
        out["drc"] = {}
        for tool_name, gate in (("magic", drc_magic), ("klayout", drc_klayout)):
            out["drc"][tool_name] = gate(out["gds"], sign / "drc")
            prog.step(f"DRC {tool_name}")
        out["lvs"] = lvs(out["gds"], exp["pwr_v"], sign / "lvs")
        prog.step("LVS")
        out["sta"] = {}
        for c in corners:
            out["sta"][c] = sta(out["flow"]["odb"], exp["v"], sign / "sta", c, v["liberty"][c])
            prog.step(f"STA {c}")
    out["ok"] = (not any(out["constraints"].values()) and out["holds"]["ok"]
                 and out["netlist"]["ok"] and all(r.clean for r in out["drc"].values())
                 and bool(out["lvs"]) and all(s["ok"] for s in out["sta"].values()))
    return out


def report(r: dict) -> str:
    """The figures of a signoff() result, one line each."""
    n, f = r["netlist"], r["flow"]
    die = n["die"]
    lines = [f"block {NAME}: die {die[2] - die[0]:g} x {die[3] - die[1]:g} um, {n['cells']} cells "
             f"({n['logical']} logical: " + ", ".join(f"{m} {c}" for m, c in sorted(n["masters"].items())) + ")"]
    if f.get("seconds") is not None:
        lines.append(f"flow: {f['seconds']:.0f} s ({f['results']})")
        v = f["views"]
        lines.append("views: " + "; ".join(f"{c} {v['lef'][c]}, {v['gds'][c]}" for c in v["cells"])
                     + f"; Liberty {v['liberty'][FLOW_CORNER].parent}")
    lines.append(f"sign-off GDS: {r['gds']} (6_final.gds, IO pins drawn)")
    cons = [p for v in r["constraints"].values() for p in v]
    lines.append("constraints: " + ("SDC and corner/RC pairs equal the spec, config.mk names the "
                                    "netlist's cells" if not cons else "; ".join(cons)))
    h = r["holds"]
    lines.append("node holds: " + (f"every SCRL node stays until its readers merge, least slack "
                                   f"{min(x[-1] for x in h['rows']):g} ns ({len(h['rows'])} readers)"
                                   + (f"; latch turns whole, least slack {min(x[-1] for x in h['turns']):g} ns "
                                      f"({len(h['turns'])} turns)" if h["turns"] else "")
                                   if h["ok"] else "; ".join(h["problems"])))
    lines += [f"  hold {net} <- {who}: needed to {need:g} ns, starts back at {back:g} ns, slack {s:g} ns"
              for net, who, need, back, s in h["rows"]]
    lines += [f"  turn {inst}: {what}: slack {s:g} ns" for inst, what, s in h["turns"]]
    lines.append("netlist: " + ("every net as written, power-clock/pass/latch-gate nets port -> cell pins only, "
                                "every port on the left edge, "
                                f"{n['antenna']} antenna violations"
                                if n["ok"] else "; ".join(n["problems"])))
    for tool, d in r["drc"].items():
        rules = sorted(d.rules()) if d.items else []
        lines.append(f"drc {tool}: {d.count} errors" + (f" ({', '.join(rules[:6])})" if rules else ""))
    lv = r["lvs"]
    lines.append("lvs: " + ("unique match" if lv else "FAIL: " + "; ".join(lv.reasons[:4])) + f" ({lv.report})")
    from lasplit.cells import get
    latches = set(instances_of_family("scrl_latch"))    # and the ports on a latch's pins but AF
    latches |= {net for net, pins in source_connections().items() if net in netlist_ports()
                and any(i in latches and get(m).roles[pin] != "fwd_data" for i, m, pin in pins)}
    for s in r["sta"].values():
        lines.append(f"sta {s['corner']} ({s['rules']}): {len(s['cells'])} instances with Liberty, "
                     f"{s['paths']} paths, worst setup slack {s.get('worst_max')} ns, "
                     f"worst hold slack {s.get('worst_min')} ns, tns {s.get('tns_max')} ns"
                     + ("" if s["ok"] else "; FAIL: " + "; ".join(s["problems"][:4])))
        for c in s.get("checks", []):
            if {c["start"], c["end"]} & latches:
                lines.append(f"  {c['type']:3s} {c['start']} -> {c['end']} ({c['end_kind']}): slack {c['slack']:g} ns"
                             + (f", {c['borrow']:g} ns borrowed of {c['max_borrow']:g} (margin "
                                f"{c['margin']:.3f} ns at the closing edge)" if "borrow" in c else ""))
    lines.append("block: " + ("PASS" if r["ok"] else "FAIL"))
    return "\n".join(lines)


def _paths(values: list[str] | None) -> list[Path] | None:
    """Repeated options, each a file or a comma list of files, as one list (None if none)."""
    out = [Path(x.strip()) for v in values or [] for x in v.split(",") if x.strip()]
    return out or None


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python3 -m lasplit.signoff.block", description=__doc__.splitlines()[0],
                                allow_abbrev=False)
    p.add_argument("--work", type=Path, default=WORK, help="flow work folder (build/block)")
    p.add_argument("--lef", action="append", metavar="FILE[,FILE]",
                   help="LEF of the block's lasplit cells, repeated or a comma list, one a cell "
                        "(default: lib/CELL.lef of every lasplit cell scrl_pipe2.v instantiates)")
    p.add_argument("--gds", action="append", metavar="FILE[,FILE]",
                   help="GDS of those cells, likewise (default: build/CELL/CELL.gds)")
    p.add_argument("--liberty", type=Path, default=None, metavar="DIR",
                   help="folder of lasplit_CORNER.lib (`lasplit lib --out`; default: lib): the flow "
                        f"reads the {FLOW_CORNER} file, STA each corner's")
    p.add_argument("--corners", default=",".join(sta_corners()), help="STA corners (tt,ss,ff)")
    p.add_argument("--no-flow", action="store_true", help="check the routed result already in --work")
    p.add_argument("--write", action="store_true",
                   help="regenerate block/scrl_pipe2.sdc, corners.tcl and the scheme's tables in "
                        "block/README.md, then stop")
    p.add_argument("--check", type=Path, metavar="ODB",
                   help="only the gate on the lasplit nets, on any routed ORFS result (e.g. "
                        "results/sky130hd/DESIGN/base/6_final.odb of a design that includes lib/lasplit.mk)")
    p.add_argument("--reference", type=Path, metavar="ODB",
                   help="with --check: the design before the flow (default: 1_synth.odb beside ODB, "
                        "if there)")
    a = p.parse_args(argv)
    try:
        if a.write:
            for path in write_constraints():
                print(f"wrote {path}")
            return 0
        if a.reference and not a.check:
            raise LasplitError("--reference goes with --check ODB")
        if a.check:
            ref = a.reference or (a.check.parent / "1_synth.odb")
            with tempfile.TemporaryDirectory(prefix="lasplit-check-") as tmp:
                got = check_routed(a.check, Path(tmp), ref if (a.reference or ref.is_file()) else None)
            print(check_report(got))
            return 0 if got["ok"] else 1
        corners = [c.strip() for c in a.corners.split(",") if c.strip()]
        for c in corners:
            corner(c)
        r = signoff(a.work, _paths(a.lef), _paths(a.gds), a.liberty, corners, flow=not a.no_flow)
    except LasplitError as exc:
        print(f"lasplit: error: {exc}", file=sys.stderr)
        return 2
    print(report(r))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
