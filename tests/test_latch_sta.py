"""OpenSTA on a path SCRL stage -> latch -> SCRL stage, at every corner of the committed
Liberty, against the Liberty's tables and an independent ngspice simulation of the path.

The netlist (tests/cases/latch_path.v): u1 (scrl_inv_1) drives the latch ul (scrl_tgl_1)
on AF, u2 (scrl_inv_1) reads its held node Y and drives the port y (load LOAD_PF); each
stage has its reverse gate on its output (u1r, u2r), as the gates were characterized. The
SDC (sdc_text) is written as the block's is (lasplit.signoff.block): a clock on every
power-clock and control port, each edge at the middle of its ramp, every ramp one tick
(TICK, the library's index point VERILOG_POINT), a cycle of TICKS ticks; CLOCKS holds the
ticks of each clock's rising and falling ramps, stage k's rails splitting 2 ticks after
stage k-1's as in the block's scheme: F opens in tick 0 (before u1's Y leaves vdd/2), u1
splits in tick 1, F closes and u2 splits in tick 3. The port a is launched by the virtual
PHI0, ar and rin by PHI3, which captures y; the reverse gates' splits (PSI) launch nothing
(set_false_path from them, the block's reasoning).

OpenSTA times u1 -> AF as a level-sensitive latch (the data arrives while F is open: time
borrowed), the latch -> u2 path through AF -> Y from the borrowed time, AF's setup against
F's closing edge, and u2's setup against PHI2. Per edge of AF (rise: a = 0) the figures
read from its reports (sta_figures) are compared
  - with the Liberty's tables, looked up (OpenSTA's interpolation, extrapolated below the
    first load index) at the slews and pin capacitances OpenSTA reports or takes: within
    STA_TOL, and the float32 resolution of the arrival times a delay was read off;
  - with an independent ngspice simulation of the five cells on one deck (path_deck: its
    own stimulus, written from CLOCKS as B-source ramps, not the characterizer's decks):
    u1's delay (PHI1's midpoint to AF's), AF -> Y's (AF's midpoint to Y's), u2's (PHI2's
    to y's); the latch's setup (the latest F closing, bisected, with Y at full swing one
    tick after F closed, u2's split parked after that read: its midpoint less AF's); u2's
    setup (the earliest PHI2 split, bisected, for which u2's PHI -> Y delay is at most
    SETUP_PUSHOUT over its delay at the SDC's split: that split less Y's midpoint).
    Within the spec's resim_rel or resim_abs_ps (the larger), or a row of UNMET.md that
    holds the figure with its measured values (unmet_problems; a figure met leaves it).
    The arrivals and the borrowed time (u1's delay plus the spacing of PHI1 and F) are
    printed and held through the delays; so is the held Y one tick after u2's split, where
    u2's input kicks the floating node. P2 is high from the start of every simulation (no
    Liberty arc reads it) so that PHI2 can be moved early.
Netlists: the gates' extracted, the latch's the kind its Liberty group says it was
characterized on.

A Liberty that is missing or lacks the latch, an OpenSTA report without one of its lines,
and figures just past the tolerance on either side fail.
"""
from __future__ import annotations

import math
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

from lasplit.cells import get
from lasplit.netlist import read_subckt
from lasplit.sim import ngspice
from lasplit.spec import corner, spec
from lasplit.views import liberty as lv

pytestmark = pytest.mark.xdist_group("latch_sta")

REPO = Path(__file__).resolve().parent.parent
LIB = REPO / "lib"
NETLIST = REPO / "tests" / "cases" / "latch_path.v"
CORNERS = spec()["signoff"]["liberty_corners"]
TOLS = spec()["tolerances"]
RESIM = (TOLS["resim_rel"], TOLS["resim_abs_ps"] * 1e-3)       # 5 %, 2 ps (in ns)
STA_TOL = (1e-5, 2e-6)          # OpenSTA against the table: float32, 6 decimals (ns)
FLOAT32_ULPS = 4                # ... and a delay read off two float32 arrival times
TICK = lv.VERILOG_POINT[0]      # ns: every ramp, the Liberty's index point
LOAD_PF = lv.VERILOG_POINT[1] * 1e-3
TICKS = 12
PERIOD = TICKS * TICK
INV, LATCH = "scrl_inv_1", "scrl_tgl_1"
SETUP_PUSHOUT = 0.10            # u2's setup: its PHI -> Y delay 10 % over the early input's
BISECT_NS = 0.01                # the simulated setups' last bracket
# clock -> (port, or None for a virtual clock; tick of its rising ramp; of its falling ramp)
CLOCKS = {"F": ("f", 0, 3), "F_B": ("f_b", 3, 0), "PHI1": ("phi1", 1, 6),
          "PHI1_B": ("phi1_b", 6, 1), "PSI1": ("psi1", 2, 7), "PSI1_B": ("psi1_b", 7, 2),
          "P1": ("p1", 11, 5), "P1_B": ("p1_b", 5, 11), "PHI2": ("phi2", 3, 8),
          "PHI2_B": ("phi2_b", 8, 3), "PSI2": ("psi2", 4, 9), "PSI2_B": ("psi2_b", 9, 4),
          "P2": ("p2", 1, 7), "P2_B": ("p2_b", 7, 1), "R": ("r", 7, 10), "R_B": ("r_b", 10, 7),
          "PHI0": (None, 11, 4), "PHI3": (None, 5, 10)}
NUMBER = r"-?\d+\.?\d*(?:[eE][-+]?\d+)?"


def edge(tick: int) -> float:
    return (tick + 0.5) * TICK


def waveform(rise: int, fall: int) -> tuple[float, float]:
    r, f = edge(rise), edge(fall)
    return r, f + PERIOD if f <= r else f


def sdc_text() -> str:
    lines = []
    for name, (port, rise, fall) in CLOCKS.items():
        r, f = waveform(rise, fall)
        target = f" [get_ports {port}]" if port else ""
        lines.append(f"create_clock -name {name} -period {PERIOD:g} -waveform {{{r:g} {f:g}}}{target}")
    ported = " ".join(n for n, (p, _, _) in CLOCKS.items() if p)
    lines += [f"set_clock_transition {TICK:g} [get_clocks {{{ported}}}]",
              "set_input_delay 0 -clock PHI0 [get_ports a]",
              "set_input_delay 0 -clock PHI3 [get_ports ar]",
              "set_input_delay 0 -clock PHI3 [get_ports rin]",
              f"set_input_transition {TICK:g} [get_ports {{a ar rin}}]",
              "set_output_delay 0 -clock PHI3 [get_ports y]",
              f"set_load {LOAD_PF:g} [get_ports y]",
              "# A reverse gate's split launches no new data: its pass gate is still off, and",
              "# after the hand-off it drives its node to the level the forward gate left.",
              "set_false_path -from [get_clocks {PSI1 PSI2}]"]
    return "\n".join(lines) + "\n"


# OpenSTA ---------------------------------------------------------------------------------

def sta_script(lib: Path, sdc: Path) -> str:
    out = [f"read_liberty {{{lib}}}", f"read_verilog {{{NETLIST}}}", "link_design latch_path",
           f"read_sdc {{{sdc}}}"]
    fmt = "-format full -digits 6 -fields {slew cap}"
    for e, o in (("rise", "fall"), ("fall", "rise")):
        out += [f'puts "LASPLIT-AF {e}"',
                f"report_checks -path_delay max -through [get_pins u1/Y] -{e}_to [get_pins ul/AF] {fmt}",
                f'puts "LASPLIT-Y {e}"',
                f"report_checks -path_delay max -through [get_pins ul/AF] -{e}_through "
                f"[get_pins ul/Y] -to [get_pins u2/A] {fmt}",
                f'puts "LASPLIT-OUT {e}"',
                f"report_checks -path_delay max -through [get_pins u2/Y] -{o}_to [get_ports y] {fmt}"]
    return "\n".join(out + ['puts "LASPLIT-END"', 'puts "LASPLIT-DONE"']) + "\n"


def run_sta(lib: Path, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / "latch_path.sdc"
    sdc.write_text(sdc_text())
    script = work / "latch_path.tcl"
    script.write_text(sta_script(lib, sdc))
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                          text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert proc.returncode == 0 and "LASPLIT-DONE" in proc.stdout, proc.stdout[-3000:]
    problems = [x for x in proc.stdout.splitlines() if re.match(r"^(Warning|Error)", x)]
    assert not problems, problems
    return proc.stdout


def _need(pattern: str, text: str, what: str) -> re.Match:
    m = re.search(pattern, text, re.M)
    assert m, f"OpenSTA report: no {what} in\n{text[-2000:]}"
    return m


def _pins(body: str) -> dict[str, dict[str, float]]:
    """Pin rows of a report: pin -> cap (when shown), slew, delay, time."""
    out = {}
    for m in re.finditer(rf"^\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\^v]\s+"
                         r"(\S+) \((\w+|in|out)\)$", body, re.M):
        cap, slew, delay, time = m.groups()[:4]
        out[m.group(5)] = {"cap": float(cap) if cap else math.nan, "slew": float(slew),
                           "delay": float(delay), "time": float(time)}
    return out


def sta_figures(log: str) -> dict[str, dict[str, float]]:
    """Per edge of AF ("rise", "fall"): OpenSTA's figures (ns, pF) from the reports of
    sta_script; an AssertionError where a report lacks one of them."""
    out = {}
    for e in ("rise", "fall"):
        chunks = {}
        for part in ("AF", "Y", "OUT"):
            m = re.search(rf"^LASPLIT-{part} {e}\n(.*?)(?=^LASPLIT-)", log, re.M | re.S)
            assert m, f"OpenSTA log: no LASPLIT-{part} {e} report"
            chunks[part] = m.group(1)
        af, yy, oo = chunks["AF"], chunks["Y"], chunks["OUT"]
        pa, py, po = _pins(af), _pins(yy), _pins(oo)
        for pins, names, what in ((pa, ("u1/PHI", "u1/Y", "ul/AF"), "AF"),
                                  (py, ("ul/AF", "ul/Y", "u2/A"), "Y"), (po, ("u2/PHI", "u2/Y"), "OUT")):
            for n in names:
                assert n in pins, f"OpenSTA {what} {e} report: no row of {n}\n{chunks[what][-1500:]}"
        f = {"u1_delay": pa["u1/Y"]["delay"], "u1_slew": pa["u1/Y"]["slew"], "n1_cap": pa["u1/Y"]["cap"],
             "af_arrival": float(_need(rf"({NUMBER})\s+data arrival time", af, "AF arrival").group(1)),
             "f_open": float(_need(rf"^\s*{NUMBER}\s+({NUMBER})\s+{NUMBER}\s+clock F \(rise edge\)",
                                   af, "F's opening edge").group(1)),
             "borrowed": float(_need(rf"actual time borrow\s+({NUMBER})", af, "time borrowed").group(1)),
             "latch_setup": -float(_need(rf"library setup time\s+({NUMBER})$", af,
                                         "the latch's setup").group(1)),
             "max_borrow": float(_need(rf"max time borrow\s+({NUMBER})", af, "max time borrow").group(1)),
             "latch_delay": py["ul/Y"]["delay"], "y_slew": py["ul/Y"]["slew"], "n2_cap": py["ul/Y"]["cap"],
             "y_arrival": float(_need(rf"({NUMBER})\s+data arrival time", yy, "Y arrival").group(1)),
             "u2_setup": -float(_need(rf"({NUMBER})\s+{NUMBER}\s+library setup time", yy,
                                      "u2's setup").group(1)),
             "u2_slack": float(_need(rf"({NUMBER})\s+slack \(MET\)", yy, "u2's slack (MET)").group(1)),
             "u2_delay": po["u2/Y"]["delay"], "out_slew": po["u2/Y"]["slew"],
             "out_arrival": float(_need(rf"({NUMBER})\s+data arrival time", oo, "y arrival").group(1))}
        out[e] = f
    return out


def lookup(table: lv.Group, x1: float, x2: float) -> float:
    """A table's value at (x1, x2) as OpenSTA interpolates it: bilinear between the index
    points around it, extrapolated linearly from the end segment outside the index (a load
    below the first load index: AF's and u2's A pin capacitances)."""
    i1, i2, m = table.floats("index_1"), table.floats("index_2"), table.matrix()

    def seg(idx: list[float], x: float) -> tuple[int, float]:
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if x <= idx[n + 1]),
                                          len(idx) - 2)))
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])

    a, fa = seg(i1, x1)
    b, fb = seg(i2, x2)
    top = m[a][b] * (1 - fb) + m[a][b + 1] * fb
    bot = m[a + 1][b] * (1 - fb) + m[a + 1][b + 1] * fb
    return top * (1 - fa) + bot * fa


def table_figures(lib: lv.Group, sta: dict) -> dict[str, dict[str, float]]:
    """What the tables say at the slews and loads OpenSTA reports, per edge of AF."""
    out = {}
    latch_y = lib.one("cell", LATCH).one("pin", "Y")

    def latch_arc(related: str, kind: str) -> float:
        (t,) = [t for t in latch_y.find("timing") if t.attrs["related_pin"] == [related]
                and t.attrs["timing_type"] == ["combinational"]]
        return t.one(kind)

    for e, s in sta.items():
        u1_kind, u2_kind = ("rise", "fall") if e == "rise" else ("fall", "rise")
        u1_when = "!A" if e == "rise" else "A"          # u1's Y rises where its A is 0
        u2_when = "A" if e == "rise" else "!A"           # u2 reads Y at AF's level
        phi1, f_open = CLOCKS["PHI1"][1], CLOCKS["F"][1]
        n1_cap = float(lib.one("cell", LATCH).one("pin", "AF").attr(f"{e}_capacitance"))
        n2_cap = float(lib.one("cell", INV).one("pin", "A").attr(f"{e}_capacitance"))
        out[e] = {
            "u1_delay": lookup(lv.arc(lib, INV, f"cell_{u1_kind}", u1_when), TICK, n1_cap),
            "u1_slew": lookup(lv.arc(lib, INV, f"{u1_kind}_transition", u1_when), TICK, n1_cap),
            "n1_cap": n1_cap,
            "latch_setup": lookup(lv.constraint(lib, LATCH, "AF", f"{e}_constraint", "setup_falling"),
                                  s["u1_slew"], TICK),
            "borrowed": edge(phi1) + s["u1_delay"] - edge(f_open),
            # on a path that starts at the latch (time given to the startpoint) OpenSTA
            # (3.1.0) takes the AF -> Y delay at AF's slew but Y's slew at the enable's, F's
            # transition TICK (the next stage's setup is looked up at that slew)
            "latch_delay": lookup(latch_arc("AF", f"cell_{e}"), s["u1_slew"], n2_cap),
            "y_slew": lookup(latch_arc("AF", f"{e}_transition"), TICK, n2_cap),
            "n2_cap": n2_cap,
            "u2_setup": lookup(lv.constraint(lib, INV, "A", f"{e}_constraint"), s["y_slew"], TICK),
            "u2_delay": lookup(lv.arc(lib, INV, f"cell_{u2_kind}", u2_when), TICK, LOAD_PF)}
    return out


def agrees(got: float, want: float, tol: tuple[float, float], scale: float = 0.0) -> bool:
    """got within tol (relative, absolute: the larger) of want; `scale` (ns) the magnitude of
    the arrival times OpenSTA subtracted to report got, whose float32 arithmetic over a few
    steps is good to FLOAT32_ULPS units in the last place of that magnitude."""
    rel, ab = tol
    ulp = 2.0 ** (math.frexp(abs(scale))[1] - 24) if scale else 0.0
    return abs(got - want) <= max(rel * abs(want), ab, FLOAT32_ULPS * ulp)   # False on NaN


# The independent simulation ---------------------------------------------------------------

OFFSET = -TICK             # simulation time = SDC time + OFFSET: it starts with F open (its
                           # ramp in tick 0) on u1's Y at rest, so no node floats in the
                           # operating point; a is at its level from the start (tick -1)
END_TICK = 6               # SDC tick at whose start the base run ends


def levels(port: str, vdd: float) -> tuple[float, float]:
    """(low, high) of a clock port as the SDC's clock: a rail pair's PHI splits from vdd/2 to
    vdd (high = split), its _B from vdd/2 to 0 (high = at rest); P, F, R and their _B
    swing between 0 and vdd."""
    n = vdd / 2
    if port.startswith("phi"):
        return (0.0, n) if port.endswith("_b") else (n, vdd)
    return 0.0, vdd


def clock_points(port: str, rise: int, fall: int, vdd: float, t_end: float,
                 moved: dict | None = None) -> list[tuple[float, float]]:
    """(t, v) of a clock port from simulation time 0 to t_end (ns): high between the end of
    its rising ramp and the start of its falling one, each ramp one tick; `moved` gives a
    ramp's midpoint (SDC ns) in place of the scheme's: {"rise": t} or {"fall": t}."""
    lo, hi = levels(port, vdd)
    mids = []
    for k in range(-3, math.ceil(t_end / TICK) + 2):
        tick = k % TICKS
        if tick == rise:
            mids.append((edge(k), hi))
        if tick == fall:
            mids.append((edge(k), lo))
    for which, t in (moved or {}).items():
        target = hi if which == "rise" else lo
        near = min((m for m in mids if m[1] == target), key=lambda m: abs(m[0] - t))
        mids[mids.index(near)] = (t, target)
    mids.sort()
    first = mids[0]
    start = lo if first[1] == hi else hi
    pts = [(0.0, start)]
    for t, v in mids:
        a, b = t - TICK / 2 + OFFSET, t + TICK / 2 + OFFSET
        if b <= 0:
            pts = [(0.0, v)]
            continue
        if a < 0:
            raise AssertionError(f"{port}: a ramp across the start of the simulation")
        if a > pts[-1][0]:
            pts.append((a, pts[-1][1]))
        pts.append((b, v))
    pts.append((max(t_end, pts[-1][0] + TICK), pts[-1][1]))
    return pts


def _ramps(pts) -> str:
    """A B source's expression of the points' ramps (no breakpoint at their corners: PWL
    corners at arbitrary times have aborted ngspice with "Timestep too small")."""
    terms = [f"{pts[0][1]:.9g}"]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if v1 != v0:
            terms.append(f"({v1 - v0:.9g}) * min(max((time - {t0 * 1e-9:.12g}) / "
                         f"{(t1 - t0) * 1e-9:.12g}, 0), 1)")
    return " + ".join(terms)


def path_deck(c: str, nets: dict[str, Path], bit: int, t_end: float,
              moved: dict | None = None) -> str:
    """The three cells on one deck: every port of latch_path.v on a source (a at its level
    and ar at vdd/2 throughout, P2 high from the start), y loaded by LOAD_PF, supplies at the corner's vdd; a transient
    to t_end (SDC ns) saving every node."""
    vdd = corner(c)["vdd_v"]
    n = vdd / 2
    t_sim = t_end + OFFSET
    lines = [ngspice.header(c)] + [f".include {p}" for p in dict.fromkeys(nets.values())]
    lines += [f"Vvdd vdd 0 {vdd}", "Vvss vss 0 0"]
    a_level = vdd if bit else 0.0
    lines.append(f"Va a 0 {a_level}")
    lines.append(f"Var ar 0 {n}")
    lines.append(f"Vrin rin 0 {vdd - a_level}")          # !y: u2's input, the latch's level
    for name, (port, rise, fall) in CLOCKS.items():
        if port is None:
            continue
        if port in ("p2", "p2_b"):
            pts = [(0.0, vdd if port == "p2" else 0.0)]
        else:
            pts = clock_points(port, rise, fall, vdd, t_sim, (moved or {}).get(name))
        lines.append(f"B{port} {port} 0 V = {_ramps(pts)}")
    conns = {"u1": {"A": "a", "P": "p1", "P_B": "p1_b", "PHI": "phi1", "PHI_B": "phi1_b", "Y": "n1"},
             "u1r": {"A": "a", "P": "p1_b", "P_B": "p1", "PHI": "psi1", "PHI_B": "psi1_b", "Y": "n1"},
             "ul": {"AF": "n1", "AR": "ar", "F": "f", "F_B": "f_b", "R": "r", "R_B": "r_b", "Y": "n2"},
             "u2": {"A": "n2", "P": "p2", "P_B": "p2_b", "PHI": "phi2", "PHI_B": "phi2_b", "Y": "y"},
             "u2r": {"A": "rin", "P": "p2_b", "P_B": "p2", "PHI": "psi2", "PHI_B": "psi2_b", "Y": "y"}}
    supply = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    for inst, cell in (("u1", INV), ("u1r", INV), ("ul", LATCH), ("u2", INV), ("u2r", INV)):
        sub = read_subckt(nets[cell], cell)
        lines.append(f"X{inst} {' '.join(conns[inst].get(p) or supply[p] for p in sub.ports)} {cell}")
    lines.append(f"Cy y 0 {LOAD_PF * 1e-12:.9g}")
    # at rest the latch's node floats (both gates off), held by leakage alone: Newton from
    # every signal node at vdd/2, with room to converge
    lines += [f".nodeset v(n1)={n:.9g} v(n2)={n:.9g} v(y)={n:.9g}", ".options itl1=10000"]
    step = TICK / 200
    lines += [".control", "set noaskquit", "set numdgt=10",
              f"tran {step * 1e-9:.9g} {t_sim * 1e-9:.9g} 0 {step * 1e-9:.9g}"]
    return "\n".join(lines)


def _cross(node: str, level: float, rises: bool, after_sdc: float) -> str:
    d = "rise" if rises else "fall"
    return f"when v({node})={level:.9g} {d}=1 td={(after_sdc + OFFSET) * 1e-9:.9g}"


def simulate(c: str, nets: dict, bit: int, t_end: float, meas: dict[str, str], work: Path,
             moved: dict | None = None) -> dict[str, float]:
    """One transient of the path (to t_end, SDC ns): each named measure (`meas tran NAME
    SPEC`) as ngspice gives it (s, V)."""
    deck = path_deck(c, nets, bit, t_end, moved)
    body = [f"meas tran {k} {v}" for k, v in meas.items()]
    deck += "\n" + "\n".join(body) + "\nquit\n.endc\n.end\n"
    folder = Path(tempfile.mkdtemp(prefix="path.", dir=work))
    m = ngspice.run(deck, folder, "path").measures
    for k in meas:
        assert k.lower() in m, f"measure {k} missing ({folder})"
    return {k: m[k.lower()] for k in meas}


def sdc_ns(t_s: float) -> float:
    """A simulated time (s) as SDC time (ns)."""
    return t_s * 1e9 - OFFSET


def sim_figures(c: str, nets: dict, work: Path) -> dict[str, dict[str, float]]:
    """Per edge of AF: the simulated delays, arrivals and setups (ns) of the path."""
    vdd = corner(c)["vdd_v"]
    hi, lo = 0.75 * vdd, 0.25 * vdd
    out = {}
    for e in ("rise", "fall"):
        bit = 0 if e == "rise" else 1                  # u1 inverts: a = 0 makes AF rise
        rises = e == "rise"
        mid = hi if rises else lo
        phi1, f_open = edge(CLOCKS["PHI1"][1]), edge(CLOCKS["F"][1])
        phi2, f_close = edge(CLOCKS["PHI2"][1]), edge(CLOCKS["F"][2])
        t_end = END_TICK * TICK
        base = {k: sdc_ns(v) for k, v in simulate(c, nets, bit, t_end, {
            "t_n1": _cross("n1", mid, rises, phi1 - TICK / 2),
            "t_n2": _cross("n2", mid, rises, phi1 - TICK / 2),
            "t_y": _cross("y", lo if rises else hi, not rises, phi2 - TICK / 2)}, work).items()}
        t_held = (CLOCKS["PHI2"][1] + 2) * TICK       # the end of the tick after u2's split
        held = simulate(c, nets, bit, t_end, {"v": f"find v(n2) at={(t_held + OFFSET) * 1e-9:.9g}"},
                        work)["v"]
        f = {"af_arrival": base["t_n1"], "y_arrival": base["t_n2"], "out_arrival": base["t_y"],
             "u1_delay": base["t_n1"] - phi1, "latch_delay": base["t_n2"] - base["t_n1"],
             "u2_delay": base["t_y"] - phi2, "borrowed": base["t_n1"] - f_open, "y_held_v": held}

        def latch_margin(m_close: float) -> float:
            """Y's distance inside full swing one tick after F closes at m_close (SDC ns)."""
            read = m_close + TICK / 2 + TICK
            park = read + 2 * TICK             # u2 splits after the read: no kick on Y
            r = simulate(c, nets, bit, read + TICK / 4,
                         {"yr": f"find v(n2) at={(read + OFFSET) * 1e-9:.9g}"}, work,
                         {"F": {"fall": m_close}, "F_B": {"rise": m_close},
                          "PHI2": {"rise": park}, "PHI2_B": {"fall": park}})
            y = r["yr"]
            return (y - 0.95 * vdd) if rises else (0.05 * vdd - y)

        # F's closing: early (fails) just after F has opened, late (passes) at the SDC's edge
        t_close = bisect(latch_margin, f_open + TICK, f_close + TICK)
        f["latch_setup"] = t_close - base["t_n1"]

        def u2_delay(m_split: float) -> float:
            r = simulate(c, nets, bit, m_split + 2 * TICK,
                         {"t_y": _cross("y", lo if rises else hi, not rises, m_split - TICK / 2)},
                         work, {"PHI2": {"rise": m_split}, "PHI2_B": {"fall": m_split}})
            return sdc_ns(r["t_y"]) - m_split

        ref = f["u2_delay"]
        limit = (1 + SETUP_PUSHOUT) * ref
        # PHI2's split: early (fails) a tick before Y's arrival or at the simulation's start,
        # late (passes) at the SDC's
        t_split = bisect(lambda m: limit - u2_delay(m), max(base["t_n2"] - TICK, TICK / 2 - OFFSET),
                         phi2)
        f["u2_setup"] = t_split - base["t_n2"]
        out[e] = f
    return out


def bisect(margin, lo: float, hi: float) -> float:
    """The crossing of margin (< 0 fails at lo, >= 0 passes at hi) to BISECT_NS, linear in
    the last bracket."""
    mlo, mhi = margin(lo), margin(hi)
    assert mlo < 0 <= mhi, f"the bracket {lo:g}..{hi:g} ns does not hold the crossing ({mlo}, {mhi})"
    while hi - lo > BISECT_NS:
        mid = (lo + hi) / 2
        mm = margin(mid)
        if mm < 0:
            lo, mlo = mid, mm
        else:
            hi, mhi = mid, mm
    return lo + (0 - mlo) * (hi - lo) / (mhi - mlo)


# Tests -------------------------------------------------------------------------------------

def latch_kind(text: str) -> str:
    """The netlist kind the latch's Liberty group says it was characterized on."""
    a = text.index(f'cell ("{LATCH}")')
    m = re.search(r"characterized on its (\w+)\s+netlist", text[a:a + 400])
    assert m, f"{LATCH}'s Liberty group names no netlist"
    return m.group(1)


@pytest.fixture(scope="module")
def nets(tmp_path_factory) -> dict:
    """corner -> {cell: netlist}: the gates extracted, the latch of its Liberty's kind."""
    from lasplit.signoff.extract import netlist
    build = tmp_path_factory.mktemp("latch_path_build")
    out = {}
    for c in CORNERS:
        text = (LIB / f"lasplit_{c}.lib").read_text()
        out[c] = {INV: Path(netlist(INV, "extracted", build)),
                  LATCH: Path(netlist(LATCH, latch_kind(text), build))}
    return out


@pytest.fixture(scope="module")
def figures(nets, tmp_path_factory) -> dict:
    """corner -> (OpenSTA's, the tables', the simulation's figures)."""
    out = {}
    for c in CORNERS:
        work = tmp_path_factory.mktemp(f"latch_path_{c}")
        lib = LIB / f"lasplit_{c}.lib"
        sta = sta_figures(run_sta(lib, work))
        out[c] = (sta, table_figures(lv.read(lib), sta), sim_figures(c, nets[c], work))
    return out


TABLE_KEYS = ("u1_delay", "u1_slew", "n1_cap", "latch_setup", "borrowed", "latch_delay", "y_slew",
              "n2_cap", "u2_setup", "u2_delay")
SIM_KEYS = ("u1_delay", "latch_delay", "u2_delay", "latch_setup", "u2_setup")


# the arrival whose float32 time each of OpenSTA's delays was read against
SCALE = {"u1_delay": "af_arrival", "borrowed": "af_arrival", "latch_delay": "y_arrival",
         "u2_delay": "out_arrival"}


def rows(sta: dict, table: dict, sim: dict) -> list[tuple[str, str, float, float, bool]]:
    """(edge, what, OpenSTA, the other, agrees) for the table and the simulation."""
    out = []
    for e in ("rise", "fall"):
        for k in TABLE_KEYS:
            scale = sta[e][SCALE[k]] if k in SCALE else 0.0
            out.append((e, f"{k} (table)", sta[e][k], table[e][k],
                        agrees(sta[e][k], table[e][k], STA_TOL, scale)))
        for k in SIM_KEYS:
            out.append((e, f"{k} (ngspice)", sta[e][k], sim[e][k], agrees(sta[e][k], sim[e][k], RESIM)))
    return out


# OpenSTA against ngspice: met, or a row of UNMET.md ------------------------------------------

UNMET_LABEL = "OpenSTA against ngspice on the latch path"
UNMET_ENTRY = re.compile(rf"(\w+) (rise|fall) (\w+): OpenSTA ({NUMBER}) ns, ngspice ({NUMBER}) ns")


def unmet_rows(text: str) -> list[list[str]]:
    """The rows of UNMET.md's table (below its header and separator), as cells."""
    table = [ln for ln in text.splitlines() if ln.startswith("|")]
    return [[x.strip() for x in ln.strip("|").split("|")] for ln in table[2:]]


def unmet_problems(c: str, sim_rows: list[tuple[str, str, float, float, bool]], text: str) -> list[str]:
    """Each simulated figure of corner c within the tolerance, or named in UNMET.md's row
    UNMET_LABEL as "C EDGE FIGURE: OpenSTA x ns, ngspice y ns" with both values within 1 %
    of what was measured; a figure met has no entry there (it leaves when met)."""
    rows = [r for r in unmet_rows(text) if r and r[0].startswith(UNMET_LABEL)]
    entries = {}
    for r in rows:
        for cc, e, k, x, y in UNMET_ENTRY.findall(r[2] if len(r) > 2 else ""):
            entries[(cc, e, k)] = (float(x), float(y))
    out = []
    for e, what, s, o, ok in sim_rows:
        key = (c, e, what.split()[0])
        if ok and key in entries:
            out.append(f"{' '.join(key)} is met (OpenSTA {s:.4g} ns, ngspice {o:.4g} ns) but UNMET.md "
                       "still names it")
        elif not ok:
            got = entries.get(key)
            if got is None or not (agrees(got[0], s, (0.01, 0.0)) and agrees(got[1], o, (0.01, 0.0))):
                out.append(f"{' '.join(key)}: OpenSTA {s:.4g} ns, ngspice {o:.4g} ns, outside "
                           f"{RESIM[0]:g} or {RESIM[1] * 1e3:g} ps, and UNMET.md's row '{UNMET_LABEL}' "
                           f"does not hold it (it holds {got})")
    return out


@pytest.mark.parametrize("c", CORNERS)
def test_sta_path_against_tables_and_simulation(c, figures):
    """OpenSTA's figures equal the tables; against the simulation each is within the spec's
    resim tolerance, or a row of UNMET.md holds it with its measured values."""
    sta, table, sim = figures[c]
    print(f"\nOpenSTA on u1 -> latch AF -> u2, {c} (tick {TICK:g} ns; tolerance: tables "
          f"{STA_TOL}, ngspice {RESIM[0]:g} or {RESIM[1] * 1e3:g} ps):")
    for e in ("rise", "fall"):
        for k in ("af_arrival", "borrowed", "max_borrow", "y_arrival", "u2_slack", "out_arrival"):
            extra = f"  ngspice {sim[e][k]:.6f}" if k in sim[e] else ""
            print(f"  AF {e:4s} {k:24s} OpenSTA {sta[e][k]:12.6f}{extra}")
    bad, sims = [], []
    for e, what, s, o, ok in rows(sta, table, sim):
        print(f"  {'ok  ' if ok else 'MISS'} AF {e:4s} {what:24s} OpenSTA {s:12.6f}  {o:12.6f}"
              f"  ({100 * (s - o) / o if o else math.inf:+.2f} %)")
        if what.endswith("(table)") and not ok:
            bad.append(f"{e} {what}: OpenSTA {s:.6g}, table {o:.6g}")
        if what.endswith("(ngspice)"):
            sims.append((e, what, s, o, ok))
    print(f"  the latch's held Y one tick after u2's split: rise {sim['rise']['y_held_v']:.4f} V, "
          f"fall {sim['fall']['y_held_v']:.4f} V")
    bad += unmet_problems(c, sims, (REPO / "UNMET.md").read_text())
    assert bad == []


HEAD = "| figure | target | measured | where |\n|---|---|---|---|\n"
ROW = (f"| {UNMET_LABEL}: x | y | tt rise u1_delay: OpenSTA 0.1267 ns, ngspice 0.1570 ns; "
       "tt fall u1_delay: OpenSTA 0.02608 ns, ngspice 0.03273 ns | z |\n")


@pytest.mark.parametrize("sim_rows,text,ok", [
    ([("rise", "u1_delay (ngspice)", 0.1, 0.1049, True)], HEAD, True),          # met
    ([("rise", "u1_delay (ngspice)", 0.1267, 0.1570, False)], HEAD, False),     # missed, no row
    ([("rise", "u1_delay (ngspice)", 0.1267, 0.1570, False)], HEAD + ROW, True),  # missed, its row
    ([("rise", "u1_delay (ngspice)", 0.1267, 0.1600, False)], HEAD + ROW, False),  # a stale value
    ([("rise", "u1_delay (ngspice)", 0.1267, 0.1330, True)], HEAD + ROW, False),   # met: row leaves
    ([("rise", "latch_setup (ngspice)", 7.41, 6.0, False)], HEAD + ROW, False),    # another figure
])
def test_unmet_gate(sim_rows, text, ok):
    assert (unmet_problems("tt", sim_rows, text) == []) is ok


@pytest.mark.parametrize("tol", [RESIM, STA_TOL], ids=["ngspice", "table"])
def test_tolerance_edges(tol):
    """Just inside passes, just past fails on each side; NaN fails."""
    rel, ab = tol
    for want in (10.0, ab / rel / 10):               # the relative part wins, the absolute one
        d = max(rel * want, ab)
        assert agrees(want + 0.99 * d, want, tol) and agrees(want - 0.99 * d, want, tol)
        assert not agrees(want + 1.01 * d, want, tol) and not agrees(want - 1.01 * d, want, tol)
    assert not agrees(math.nan, 1.0, tol) and not agrees(1.0, math.nan, tol)


@pytest.mark.parametrize("damage", ["no such report line", "a report missing", "borrow missing"])
def test_garbled_report_fails(damage, tmp_path):
    """An OpenSTA log with a report or a line of it missing is refused, never read as 0."""
    log = run_sta(LIB / "lasplit_tt.lib", tmp_path)
    assert sta_figures(log)
    if damage == "no such report line":
        bad = log.replace("data arrival time", "data arrival")
    elif damage == "a report missing":
        bad = re.sub(r"LASPLIT-Y fall\n.*?(?=LASPLIT-OUT fall)", "", log, flags=re.S)
    else:
        bad = log.replace("actual time borrow", "actual borrow")
    assert bad != log
    with pytest.raises(AssertionError):
        sta_figures(bad)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_sta(tmp_path / "lasplit_nowhere.lib", tmp_path)


def test_liberty_without_the_latch_fails(tmp_path):
    """The committed library with the latch's group cut out: OpenSTA makes ul a black box
    (a warning it exits 0 on), and the run is refused."""
    text = (LIB / "lasplit_tt.lib").read_text()
    a = text.index(f'    cell ("{LATCH}")')
    cut = text[:a] + "}\n"
    lv.parse(cut)
    (tmp_path / "cut.lib").write_text(cut)
    with pytest.raises(AssertionError, match="black box|Warning|no row|LASPLIT"):
        run_sta(tmp_path / "cut.lib", tmp_path)


def test_sdc_edges_at_mid_ramp():
    """The SDC's waveforms: each edge at the middle of its ramp's tick, a falling edge before
    the rising one taken a period later (as lasplit.signoff.block writes them)."""
    text = sdc_text()
    assert "-waveform {30 130} [get_ports phi1]" in text and edge(1) == 30 and edge(6) == 130
    assert "-waveform {230 350} [get_ports p1]" in text            # falls a period later
    assert "-waveform {10 70} [get_ports f]" in text
