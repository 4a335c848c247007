"""LEF abstract of a cell, generated from its GDS pin shapes, and its check.

write(gds, cell, path): MACRO with SIZE from the boundary (235/4), one PIN per
pin label (xx/5 text on an xx/16 pin shape; VNB: 64/59 text on 122/16), direction
and use from the cell's ROLES, OBS from the drawn li1/met1/met2 that is no pin.
check(lef_path, gds_path) -> problems: each LEF pin rect must lie on the pin's
layer, inside its pin shape and inside the drawn (xx/20) shape under it; the
rail and well pins must be the hd template's bands (VPWR's RECTs the top rail,
VGND's the bottom one, VPB in the nwell, VNB below it: checked against the
template, since a LEF made from a swapped GDS agrees with that GDS); every other
pin and OBS rect must lie within SIZE; every drawn li1/met1/met2 shape that is
no pin shape must lie under an OBS or pin RECT of its layer.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.layout import gdsread, grid
from lasplit.roles import ROLE
from lasplit.util import write_atomic

# LEF layer -> (label layer, pin layer, drawn layer or None)
PIN_LAYERS = grid.PIN_LAYERS
OBS_LAYERS = {n: tech.LAYERS[n] for n in ("li1", "met1", "met2")}
BOUNDARY = tech.LAYERS["boundary"]
# cell role -> (DIRECTION, USE, abutment shape), from the one role table (lasplit.roles):
# power-clocks and transmission-gate enables are CLOCK, as the kit's CLK and GATE pins
ROLE_LEF = {r: (x.direction, x.use, x.abut) for r, x in ROLE.items()}


def _region(ly, top, ld) -> kdb.Region:
    idx = ly.find_layer(*ld)
    if idx is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(idx)).merged()


def pins_from_gds(gds: Path, cell: str) -> dict:
    """name -> (lef layer, [Box in dbu]) from the pin labels and pin shapes of the top cell."""
    ly, top = gdsread.top(gds, cell)
    pins: dict = {}
    for lef_layer, (lab, pin, _) in PIN_LAYERS.items():
        idx = ly.find_layer(*lab)
        if idx is None:
            continue
        pin_reg = _region(ly, top, pin)
        for shape in top.shapes(idx).each():
            if not shape.is_text():
                continue
            name = shape.text_string
            pt = kdb.Point(shape.text.x, shape.text.y)
            hit = [p for p in pin_reg.each() if p.inside(pt) or _on_edge(p, pt)]
            if not hit:
                raise LasplitError(f"{cell}: label {name} on {lef_layer} lies on no pin shape")
            if name in pins and pins[name][0] != lef_layer:
                raise LasplitError(f"{cell}: pin {name} is on both {pins[name][0]} and {lef_layer}")
            boxes = pins.setdefault(name, (lef_layer, []))[1]
            for p in hit:
                if not p.is_box():
                    raise LasplitError(f"{cell}: pin {name} shape on {lef_layer} is not a rectangle")
                if p.bbox() not in boxes:
                    boxes.append(p.bbox())
    return pins


# conductors and the cuts that join them, for the antenna areas; "sd" = diff outside gates
CONDUCTORS = {n: tech.LAYERS[n] for n in ("poly", "li1", "met1", "met2")}
CUTS = tuple((tech.LAYERS[cut], a, b) for cut, a, b in (
    ("licon", "li1", "poly"), ("licon", "li1", "sd"), ("mcon", "li1", "met1"), ("via1", "met1", "met2")))


def antenna(ly, top, layer: str, boxes) -> tuple[float, float]:
    """(gate area, diffusion area) in um2 of the net under a pin, traced through the cuts."""
    if layer not in CONDUCTORS:
        return 0.0, 0.0
    regs = {n: _region(ly, top, ld) for n, ld in CONDUCTORS.items()}
    diff = _region(ly, top, tech.LAYERS["diff"])
    regs["sd"] = (diff - regs["poly"]).merged()
    gates = regs["poly"] & diff
    cuts = {ld: _region(ly, top, ld) for ld, _, _ in CUTS}
    start = kdb.Region()
    start.insert(boxes)
    net = {n: kdb.Region() for n in regs}
    net[layer] = regs[layer].interacting(start)
    size = -1
    while size != sum(r.count() for r in net.values()):
        size = sum(r.count() for r in net.values())
        for ld, a, b in CUTS:
            net[b] = (net[b] + regs[b].interacting(cuts[ld].interacting(net[a]))).merged()
            net[a] = (net[a] + regs[a].interacting(cuts[ld].interacting(net[b]))).merged()
    return gates.interacting(net["poly"]).area() / 1e6, net["sd"].area() / 1e6


def _on_edge(poly, pt) -> bool:
    return any(e.contains(pt) for e in poly.each_edge())


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect(b) -> str:
    return f"RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;"


def text(gds: Path, cell: str) -> str:
    """The LEF text of cell, from its GDS."""
    from lasplit.cells import get

    mod = get(cell)
    ly, top = gdsread.top(gds, cell)
    bnd = list(_region(ly, top, BOUNDARY).each())
    if len(bnd) != 1 or not bnd[0].is_box():
        raise LasplitError(f"{cell}: needs exactly one rectangular boundary on {BOUNDARY}")
    box = bnd[0].bbox()
    if (box.left, box.bottom) != (0, 0):
        raise LasplitError(f"{cell}: boundary must start at the origin, not {box.p1}")
    pins = pins_from_gds(gds, cell)
    missing = sorted(set(mod.ports) - set(pins))
    extra = sorted(set(pins) - set(mod.ports))
    if missing or extra:
        raise LasplitError(f"{cell}: GDS pins differ from PORTS (missing {missing}, extra {extra})")
    out = ["VERSION 5.7 ;", '  DIVIDERCHAR "/" ;',
           '  BUSBITCHARS "[]" ;', f"MACRO {cell}", "  CLASS CORE ;",
           f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
           "  SYMMETRY X Y ;", f"  SITE {tech.SITE_NAME} ;"]
    pin_regions = {}
    for name in sorted(pins):
        layer, boxes = pins[name]
        direction, use, abut = ROLE_LEF[mod.roles[name]]
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        gate, sd = antenna(ly, top, layer, boxes) if ROLE[mod.roles[name]].antenna else (0, 0)
        if gate:
            out.append(f"    ANTENNAGATEAREA {gate:.6f} ;")
        if sd:
            out.append(f"    ANTENNADIFFAREA {sd:.6f} ;")
        if abut:
            out.append("    SHAPE ABUTMENT ;")
        out += ["    PORT", f"      LAYER {layer} ;"]
        out += [f"        {_rect(b)}" for b in sorted(boxes, key=lambda b: (b.left, b.bottom))]
        out += ["    END", f"  END {name}"]
        pin_regions.setdefault(layer, kdb.Region()).insert(boxes)
    out.append("  OBS")
    for layer, ld in OBS_LAYERS.items():
        obs = []
        for p in _region(ly, top, ld).each():
            if (kdb.Region(p) - pin_regions.get(layer, kdb.Region())).is_empty():
                continue                      # drawn under a pin: the pin itself
            if p.is_box():
                obs.append(p.bbox())
                continue
            # a Manhattan shape (a route with its drops): the rectangles of its horizontal slabs
            for t in p.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                if not t.is_box():
                    raise LasplitError(f"{cell}: {layer} obstruction is not Manhattan: {p}")
                obs.append(t.bbox())
        if obs:
            out.append(f"      LAYER {layer} ;")
            out += [f"        {_rect(b)}" for b in sorted(obs, key=lambda b: (b.left, b.bottom))]
    out += ["  END", f"END {cell}", "END LIBRARY", ""]
    return "\n".join(out)


def write(gds: Path, cell: str, path: Path) -> Path:
    """Write the LEF of cell (from gds) to path, whole or not at all."""
    return write_atomic(path, text(gds, cell))


_PIN_RE = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", re.S | re.M)
_OBS_RE = re.compile(r"^\s*OBS\s*$(.*?)^\s*END\s*$", re.S | re.M)


def _rects(body: str, what: str) -> list:
    """(layer, (x0, y0, x1, y1) in nm) of each RECT of a LEF PIN or OBS body."""
    layer, rects = None, []
    for line in body.splitlines():
        tok = line.split()
        if tok[:1] == ["LAYER"]:
            layer = tok[1]
        elif tok[:1] == ["RECT"]:
            if layer is None or len(tok) < 5:
                raise LasplitError(f"LEF {what}: malformed RECT '{line.strip()}'")
            rects.append((layer, tuple(round(float(v) * 1000) for v in tok[1:5])))
    return rects


def parse(lef_text: str) -> dict:
    """pin -> list of (layer, (x0, y0, x1, y1) in nm) from a LEF macro."""
    return {m.group(1): _rects(m.group(2), f"pin {m.group(1)}") for m in _PIN_RE.finditer(lef_text)}


def obstructions(lef_text: str) -> list:
    """(layer, (x0, y0, x1, y1) in nm) of each OBS rect of a LEF macro."""
    m = _OBS_RE.search(lef_text)
    return _rects(m.group(1), "OBS") if m else []


def _template(pins: dict, obs: list, roles: dict, w: int, h: int) -> list[str]:
    """Problems of the LEF's rects against the hd template, for a cell w x h nm."""
    from lasplit.layout.conform import role_bands

    out = []
    bands = role_bands(w)
    rail_li = [(0, y - grid.RAIL_LI_HALF, w, y + grid.RAIL_LI_HALF) for y in (0, grid.ROW)]

    def inside(r):
        return 0 <= r[0] and 0 <= r[1] and r[2] <= w and r[3] <= h

    for name, rects in sorted(pins.items()):
        role = roles.get(name)
        if role in ("power", "ground"):       # SHAPE ABUTMENT: exactly the rail band
            band, what = bands[role]
            if (kdb.Region([kdb.Box(*r) for _, r in rects]) ^ kdb.Region(band)).count():
                out.append(f"pin {name} ({role}): its RECTs are not the {what} band {band} nm")
        elif role in bands:
            band, what = bands[role]
            out += [f"pin {name} ({role}): RECT {r} leaves the {what} {band} nm"
                    for _, r in rects if not kdb.Box(*r).inside(band)]
        else:
            out += [f"pin {name}: RECT {r} lies outside SIZE {w} x {h} nm" for _, r in rects if not inside(r)]
    out += [f"OBS {layer}: RECT {r} lies outside SIZE {w} x {h} nm" for layer, r in obs
            if not inside(r) and not (layer == "li1" and r in rail_li)]
    return out


def check(lef_path: Path, gds_path: Path) -> list[str]:
    """Problems of a LEF against its GDS and the hd template; an empty list is good."""
    from lasplit.cells import get

    lef_path = Path(lef_path)
    if not lef_path.is_file():
        return [f"LEF missing: {lef_path}"]
    txt = lef_path.read_text()
    m = re.search(r"^MACRO\s+(\S+)", txt, re.M)
    if not m:
        return [f"{lef_path}: no MACRO"]
    cell = m.group(1)
    roles = get(cell).roles
    ly, top = gdsread.top(gds_path, cell)
    problems = []
    lef_pins, obs = parse(txt), obstructions(txt)
    gds_pins = pins_from_gds(gds_path, cell)
    for name in sorted(set(gds_pins) - set(lef_pins)):
        problems.append(f"pin {name}: in the GDS, missing from the LEF")
    for name, rects in sorted(lef_pins.items()):
        if name not in gds_pins:
            problems.append(f"pin {name}: in the LEF, no such pin in the GDS")
            continue
        glayer, gboxes = gds_pins[name]
        if not rects:
            problems.append(f"pin {name}: no RECT")
        pin_reg = kdb.Region()
        pin_reg.insert(gboxes)
        drawn = PIN_LAYERS.get(glayer, (None, None, None))[2]
        drawn_reg = _region(ly, top, drawn) if drawn else None
        for layer, r in rects:
            box = kdb.Region(kdb.Box(*r))
            if layer != glayer:
                problems.append(f"pin {name}: LEF layer {layer}, GDS pin is on {glayer}")
                continue
            if not (box - pin_reg).is_empty():
                problems.append(f"pin {name}: RECT {r} leaves its {glayer} pin shape")
            if drawn_reg is not None and not (box - drawn_reg).is_empty():
                problems.append(f"pin {name}: RECT {r} leaves the drawn {glayer} ({drawn[0]}/{drawn[1]})")
    sm = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", txt, re.M)
    bbox = _region(ly, top, BOUNDARY).bbox()
    size = (round(float(sm.group(1)) * 1000), round(float(sm.group(2)) * 1000)) if sm else None
    if size != (bbox.width(), bbox.height()):
        problems.append(f"SIZE differs from the GDS boundary {bbox.width()} x {bbox.height()} nm")
    problems += _template(lef_pins, obs, roles, *(size or (bbox.width(), bbox.height())))
    # every drawn shape that is no pin shape is an obstruction the router must see
    cover: dict = {}
    for layer, r in obs + [x for rects in lef_pins.values() for x in rects]:
        cover.setdefault(layer, kdb.Region()).insert(kdb.Box(*r))
    for layer, ld in OBS_LAYERS.items():
        pin_shapes = kdb.Region([b for glayer, boxes in gds_pins.values() if glayer == layer for b in boxes])
        bare = (_region(ly, top, ld) - pin_shapes - cover.get(layer, kdb.Region())).merged()
        problems += [f"{layer} at {p.bbox()} nm: drawn in the GDS, under no OBS or pin RECT of its layer"
                     for p in bare.each()]
    return problems
