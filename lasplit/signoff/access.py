"""Pin access: can OpenROAD's detailed router reach every signal pin of a cell?

The block's route stopped on `[ERROR DRT-0073] No access point for F1/A`: a li1 input
boxed in by the cell's own met1, with no room for an mcon and its met1 pad. This gate
runs the same step the flow runs before global route, OpenROAD's `pin_access` (drt),
on the cell alone: the kit's tech LEF (its vias L1M1_PR*, its met1 spacing) and the
cell's LEF, the tech LEF's routing tracks, signal layers met1-met5 as the sky130hd
platform sets them.

The cell is placed in a tiny floorplan of hd rows as a block can place it: in each of
the four orientations a row allows (R0, MX, MY, R180) and at each of the 17 offsets a
460 nm site can take against the 340 nm met1 tracks (sites step by 120 nm modulo 340),
one instance each, a few sites apart, 68 in all. The router sorts them into unique
instances itself (the installed OpenROAD by orientation: 4) and analyses each; the
offsets cost nothing and hold if it ever keys them on tracks. The router needs more
than a pad: measured here, an mcon with the met1 of L1M1_PR at m1.2 from all met1 on
both sides across the met1 direction, and a free run along it for a wire stub (about
0.33 um past the pad's m1.2 window). Pin access skips a pin on no net, and stops at the
first pin it cannot reach (exiting 0 or 1 as the script goes), so there is one OpenROAD
run per signal pin (roles input and output), with only that pin of every instance on a
net of its own: every pin that cannot be reached is named, with the instance
(orientation and offset) where the router gave up. A pin passes when the run ends and
every instance holds a preferred access point on it; the output is parsed, the exit
code is not trusted.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.layout import grid
from lasplit.roles import SIGNAL_ROLES
from lasplit.util import run_tool, write_atomic

ORIENTS = ("R0", "MX", "MY", "R180")     # MX and R180 sit in the flipped rows
PHASES = 17                              # sites (460) against met1 tracks (340): 340 / gcd = 17
GAP_SITES = 2                            # empty sites between two instances
ROUTING_LAYERS = "met1-met5"             # the platform's MIN_ROUTING_LAYER-MAX_ROUTING_LAYER
END = "LASPLIT PIN ACCESS END"

_NO_AP = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) ")
_AP = re.compile(r"^ACCESS (\S+) (\S+) (\d+)((?: -?\d+ -?\d+ \S+)*)\s*$", re.M)


def tech_lef() -> Path:
    """The kit's tech LEF (nominal corner) of the hd library."""
    return tech.kit_file(f"libs.ref/{tech.REF_LIB}/techlef/{tech.REF_LIB}__nom.tlef")


def via_pad(name: str = "L1M1_PR") -> tuple[int, int]:
    """(half width, half height) in nm of the met1 of a via of the tech LEF: L1M1_PR, the
    router's default li1-met1 via, holds its mcon in the smallest met1 pad (0.29 x 0.23;
    the other L1M1 vias are that pad turned, or larger)."""
    m = re.search(rf"^VIA {re.escape(name)}\b.*?^END {re.escape(name)}\b", tech_lef().read_text(), re.S | re.M)
    if not m:
        raise LasplitError(f"{tech_lef()}: no VIA {name}")
    rect = re.search(r"LAYER met1 ;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", m.group(0))
    if not rect:
        raise LasplitError(f"{tech_lef()}: VIA {name} has no met1 RECT")
    x0, y0, x1, y1 = (round(float(v) * 1000) for v in rect.groups())
    return (x1 - x0) // 2, (y1 - y0) // 2


def signal_pins(cell) -> list[str]:
    """The pins the router must reach: the ports of role input or output, in port order."""
    return [p for p in cell.ports if cell.roles[p] in SIGNAL_ROLES]


@dataclass
class PinResult:
    pin: str
    ok: bool
    detail: str                  # the access points found, or where the router gave up
    points: dict = field(default_factory=dict)     # instance -> [(x, y, layer)] in nm


@dataclass
class Result:
    cell: str
    pins: list

    @property
    def ok(self) -> bool:
        return bool(self.pins) and all(p.ok for p in self.pins)

    def failed(self) -> list[str]:
        return [p.pin for p in self.pins if not p.ok]

    def summary(self) -> str:
        return "; ".join(f"{p.pin} {p.detail}" for p in self.pins)


ORIGIN = (10 * grid.SITE, 2 * grid.ROW)    # lower-left of the core: on every track set


def _step(sites: int) -> int:
    """Sites from one instance to the next: GAP_SITES apart, and not a multiple of 17 so
    that 17 steps take the 17 offsets against the met1 tracks."""
    step = sites + GAP_SITES
    return step + 1 if step % PHASES == 0 else step


def placements(sites: int) -> list[tuple[str, str, int, int]]:
    """(instance, orientation, x, y) in nm of the cell in each orientation and met1 offset:
    one row per orientation, instances _step(sites) sites apart."""
    step = _step(sites)
    x0, y0 = ORIGIN
    out = []
    for r, orient in enumerate(ORIENTS):
        for k in range(PHASES):
            out.append((f"u_{orient}_{k}", orient, x0 + grid.site_x(k * step), y0 + r * grid.ROW))
    return out


def _floorplan(sites: int) -> tuple[tuple, tuple]:
    """(die, core) boxes in um holding placements(sites)."""
    x0, y0 = ORIGIN
    x1 = x0 + grid.site_x(PHASES * _step(sites))
    y1 = y0 + len(ORIENTS) * grid.ROW
    um = lambda v: f"{v / 1000:.3f}"
    return ((0, 0, um(x1 + x0), um(y1 + y0)), (um(x0), um(y0), um(x1), um(y1)))


def _script(cell, lef: Path, pin: str, sites: int) -> tuple[str, str]:
    """(Verilog, Tcl) of one run: every instance with only `pin` on a net of its own."""
    places = placements(sites)
    verilog = ["module pa_top ();"]
    for name, _, _, _ in places:
        verilog.append(f"  wire n_{name};")
        verilog.append(f"  {cell.name} {name} (.{pin}(n_{name}));")
    verilog.append("endmodule")
    die, core = _floorplan(sites)
    tcl = [f"read_lef {tech_lef()}",
           f"read_lef {lef}",
           "read_verilog pa_top.v",
           "link_design pa_top",
           f"initialize_floorplan -die_area {{{' '.join(map(str, die))}}} "
           f"-core_area {{{' '.join(map(str, core))}}} -site {tech.SITE_NAME}",
           "make_tracks",
           "set block [ord::get_db_block]"]
    for name, orient, x, y in places:
        tcl.append(f"set i [$block findInst {name}]; $i setOrient {orient}; $i setLocation {x} {y}; "
                   "$i setPlacementStatus FIRM")
    tcl += [f"set_routing_layers -signal {ROUTING_LAYERS}",
            "pin_access",
            "foreach i [$block getInsts] {",
            f"  set it [$i findITerm {pin}]",
            "  set aps [$it getPrefAccessPoints]",
            "  set line \"ACCESS [$i getName] [[$it getMTerm] getName] [llength $aps]\"",
            "  foreach ap $aps { append line \" [join [$ap getPoint] { }] [[$ap getLayer] getName]\" }",
            "  puts $line",
            "}",
            f'puts "{END}"']
    return "\n".join(verilog) + "\n", "\n".join(tcl) + "\n"


def _parse(text: str, pin: str, places: list, size: tuple[int, int]) -> PinResult:
    m = _NO_AP.search(text)
    if m:
        inst = m.group(1)
        orient, k = inst.split("_")[1:3] if inst.count("_") >= 2 else ("?", "?")
        return PinResult(pin, False, f"no access point (OpenROAD DRT-0073 on {inst}: "
                                     f"orientation {orient}, met1 offset {k})")
    if END not in text:
        err = next((ln for ln in text.splitlines() if "ERROR" in ln or "Error" in ln), "")
        raise LasplitError(f"OpenROAD pin access on {pin} wrote no result"
                           + (f": {err.strip()}" if err else ""))
    points = {}
    orient = {name: o for name, o, _, _ in places}
    for a in _AP.finditer(text):
        if a.group(2) != pin or a.group(1) not in orient:
            continue
        tok = a.group(4).split()
        points[a.group(1)] = [_master(orient[a.group(1)], int(tok[i]), int(tok[i + 1]), size) + (tok[i + 2],)
                              for i in range(0, len(tok), 3)]
    names = [p[0] for p in places]
    missing = [n for n in names if n not in points]
    if missing:
        raise LasplitError(f"OpenROAD pin access on {pin}: no access report for {', '.join(missing[:3])}")
    bare = [n for n in names if not points[n]]
    if bare:
        return PinResult(pin, False, f"no preferred access point on {', '.join(bare[:4])}"
                                     f"{' ...' if len(bare) > 4 else ''}", points)
    where = sorted({(x, y) for pts in points.values() for x, y, _ in pts})
    at = ", ".join(f"({x / 1000:.3f}, {y / 1000:.3f})" for x, y in where)
    return PinResult(pin, True, f"reached in all {len(names)} placements (access at {at} um)", points)


def _master(orient: str, x: int, y: int, size: tuple[int, int]) -> tuple[int, int]:
    """An access point as OpenROAD reports it (in the placed instance's frame, from its
    lower-left corner) in the cell's own coordinates."""
    w, h = size
    return {"R0": (x, y), "MX": (x, h - y), "MY": (w - x, y), "R180": (w - x, h - y)}[orient]


def pin_access(lef: Path, cell: str, work: Path, pins: list[str] | None = None) -> Result:
    """OpenROAD's pin access on each signal pin of cell (or `pins`), from its LEF."""
    from lasplit.cells import get

    mod = get(cell)
    lef = Path(lef).resolve()
    if not lef.is_file():
        raise LasplitError(f"LEF missing: {lef}")
    size = _size(lef.read_text(), cell)
    sites = size[0] // grid.SITE
    work = Path(work)
    out = []
    for pin in pins or signal_pins(mod):
        d = work / pin
        d.mkdir(parents=True, exist_ok=True)
        verilog, tcl = _script(mod, lef, pin, sites)
        write_atomic(d / "pa_top.v", verilog)
        write_atomic(d / "pa.tcl", tcl)
        proc = run_tool(["openroad", "-no_init", "-no_splash", "-exit", "pa.tcl"], cwd=d, log=d / "pa.log")
        out.append(_parse(proc.stdout, pin, placements(sites), size))
    return Result(cell, out)


def _size(text: str, cell: str) -> tuple[int, int]:
    m = re.search(rf"^MACRO {re.escape(cell)}\b.*?^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.S | re.M)
    if not m:
        raise LasplitError(f"LEF: no MACRO {cell} with a SIZE")
    w, h = (round(float(v) * 1000) for v in m.groups())
    if w % grid.SITE or h != grid.ROW:
        raise LasplitError(f"LEF: {cell} is {w} x {h} nm, not whole hd sites")
    return w, h
