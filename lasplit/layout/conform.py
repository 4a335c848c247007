"""Does a cell's GDS keep the hd template contract? problems(gds, cell) -> list of str.

Checked from the GDS (klayout.db, nm): boundary and outline, rails, rail mcons on
their x tracks, nwell and the edge bands, no taps and no hvtp, devices (W, L,
pfet gates >= 0.36 um from the left/right edge), pins on their layers and
tracks, drawn metal under every pin shape, labels, the rail and well pins on the
template bands of their roles (VPWR the top rail, VGND the bottom one, VPB in
the nwell, VNB below it), and only the template's own bands at the cell edge.
An empty list is good.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from lasplit import tech
from lasplit.layout import gdsread
from lasplit.layout.grid import (NPC_Y, NSDM_Y, NWELL_OVERHANG, NWELL_Y, PIN_LAYERS, PSDM_Y,
                                 RAIL, RAIL_LI_HALF, ROW, SITE, TRACKS, Canvas, HdTemplate, track)
from lasplit.roles import ROLE, ROLES
from lasplit.spec import spec

PFET_GATE_EDGE = 360      # nm: std-Vt pfet gates beside kit hvt gates
_T = spec()["template"]
# role -> the layer of its pin (lasplit.roles): a signal on the spec's signal pin layer, a
# control on its clock pin layer, the rails on the rail layer, the wells on themselves
PIN_LAYER = {r: {"signal": _T["signal_pin_layer"], "control": _T["clock_pin_layer"]}.get(
                 ROLE[r].kind, _T["rail_layer"] if r in ("power", "ground") else r) for r in ROLES}


def role_bands(w: int) -> dict:
    """role -> (Box in nm, what) that the pin of a rail or well role must lie in, for width w.

    VPWR is the met1 rail centred on the top edge, VGND the one on the bottom edge
    (swapped, they short the supplies of the row); VPB lies in the template nwell,
    VNB on the substrate in the cell's p half, below the nwell.
    """
    return {"power": (kdb.Box(0, ROW - RAIL // 2, w, ROW + RAIL // 2), f"top rail (y={ROW})"),
            "ground": (kdb.Box(0, -RAIL // 2, w, RAIL // 2), "bottom rail (y=0)"),
            "nwell": (kdb.Box(-NWELL_OVERHANG, NWELL_Y[0], w + NWELL_OVERHANG, NWELL_Y[1]), "nwell"),
            "pwell": (kdb.Box(0, 0, w, NWELL_Y[0]), "p half below the nwell")}


def template_shapes(sites: int) -> dict:
    """(layer, datatype) -> Region (nm) of what HdTemplate.draw draws for a cell of `sites`."""
    cv = Canvas("template")
    HdTemplate(sites).draw(cv)
    out: dict = {}
    for p in cv.cell.polygons:
        pts = [kdb.Point(round(x * 1000), round(y * 1000)) for x, y in p.points]
        out.setdefault((p.layer, p.datatype), kdb.Region()).insert(kdb.Polygon(pts))
    return {ld: r.merged() for ld, r in out.items()}


def schematic_fets(cell: str) -> dict:
    """{"n": count, "p": count} of the FETs in the hand schematic of cell."""
    from lasplit.cells import schematic
    from lasplit.layout.stick import schematic_fets as fets

    kinds = [f.kind for f in fets(schematic(cell), cell)]
    return {"n": kinds.count("n"), "p": kinds.count("p")}


def _reg(ly, top, name_or_ld) -> kdb.Region:
    ld = tech.LAYERS[name_or_ld] if isinstance(name_or_ld, str) else name_or_ld
    idx = ly.find_layer(*ld)
    return kdb.Region() if idx is None else kdb.Region(top.begin_shapes_rec(idx)).merged()


def _box(*c) -> kdb.Region:
    return kdb.Region(kdb.Box(*c))


def _covers(reg: kdb.Region, *c) -> bool:
    return (_box(*c) - reg).is_empty()


def problems(gds: Path, cell: str) -> list[str]:
    from lasplit.cells import get

    mod = get(cell)
    ly, top = gdsread.top(gds, cell)
    out: list[str] = []
    bnd = list(_reg(ly, top, "boundary").each())
    if len(bnd) != 1 or not bnd[0].is_box():
        return [f"boundary ({tech.LAYERS['boundary']}) must be one rectangle"]
    b = bnd[0].bbox()
    w = b.width()
    if (b.left, b.bottom, b.height()) != (0, 0, ROW):
        out.append(f"boundary {b} must start at the origin and be {ROW} nm high")
    if w % SITE:
        out.append(f"width {w} nm is not a whole number of {SITE} nm sites")
    elif mod.sites != w // SITE:
        out.append(f"width {w // SITE} sites, the cell module says {mod.sites}")
    sites = w // SITE
    if (_reg(ly, top, "outline") ^ _box(0, 0, w, ROW)).count():
        out.append("outline 236/0 differs from the boundary")
    if not _covers(_reg(ly, top, "areaid_sc"), 0, 0, w, ROW):
        out.append("areaid.standardc (81/4) does not cover the cell")

    # rails
    met1, li1, mcon = (_reg(ly, top, n) for n in ("met1", "li1", "mcon"))
    for net, yc in (("VGND", 0), ("VPWR", ROW)):
        if not _covers(met1, 0, yc - RAIL // 2, w, yc + RAIL // 2):
            out.append(f"{net}: met1 rail {RAIL} nm wide centred on y={yc} missing")
        if (met1 & _box(0, yc - RAIL // 2 - 140, w, yc + RAIL // 2 + 140)
                ^ _box(0, yc - RAIL // 2, w, yc + RAIL // 2)).count():
            out.append(f"{net}: the met1 rail is not exactly {RAIL} nm wide")
        if not _covers(li1, 0, yc - RAIL_LI_HALF, w, yc + RAIL_LI_HALF):
            out.append(f"{net}: li1 0.17 under the rail missing")
        cuts = mcon & _box(0, yc - RAIL // 2, w, yc + RAIL // 2)
        want = kdb.Region()
        for k in range(sites):
            x = track("mcon_rail_x", k)
            want.insert(kdb.Box(x - 85, yc - 85, x + 85, yc + 85))
        if (cuts ^ want).count():
            out.append(f"{net}: rail mcons are not at x = 0.23 + 0.46 k")

    # wells and edge bands
    nw = _reg(ly, top, "nwell")
    if (nw ^ _box(-NWELL_OVERHANG, NWELL_Y[0], w + NWELL_OVERHANG, NWELL_Y[1])).count():
        out.append(f"nwell must be x -{NWELL_OVERHANG}..W+{NWELL_OVERHANG}, y {NWELL_Y[0]}..{NWELL_Y[1]} nm")
    for name, (y0, y1) in (("nsdm", NSDM_Y), ("psdm", PSDM_Y), ("npc", NPC_Y)):
        reg = _reg(ly, top, name)
        for x0 in (0, w - 5):
            edge = reg & _box(x0, -1000, x0 + 5, ROW + 1000)
            if (edge ^ _box(x0, y0, x0 + 5, y1)).count():
                out.append(f"{name} at the {'left' if x0 == 0 else 'right'} edge is not y {y0}..{y1} nm")
    for name in ("tap", "hvtp"):
        if not _reg(ly, top, name).is_empty():
            out.append(f"the cell must hold no {name}")

    # the edge: only what HdTemplate.draw draws (boundary, nwell and its overhang,
    # nsdm/psdm/npc bands, rails with their li1 and mcons, well pins) may touch or
    # cross it. Any other part of a shape lies strictly inside 0 < x < W, 0 < y < ROW:
    # at the top and bottom it may reach a rail's inner half only as part of the rail
    # band itself. Touching the edge, it would touch (and merge with) its mirror image
    # in an abutting or flipped neighbour: two power-clocks joined by clean metal.
    bands, names = template_shapes(sites), {ld: n for n, ld in tech.LAYERS.items()}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        ld = (info.layer, info.datatype)
        rest = kdb.Region(top.begin_shapes_rec(li)).merged() - bands.get(ld, kdb.Region())
        for p in rest.each():
            pb = p.bbox()
            if not (pb.left > 0 and pb.bottom > 0 and pb.right < w and pb.top < ROW):
                out.append(f"{names.get(ld, '%d/%d' % ld)} at {pb} reaches the cell edge: "
                           "only template bands may touch or cross it")

    # devices
    poly, diff = _reg(ly, top, "poly"), _reg(ly, top, "diff")
    gates = (poly & diff).merged()
    want_w = {"n": round(spec()["devices"]["nfet_w_um"] * 1000),
              "p": round(spec()["devices"]["pfet_w_um"] * 1000)}
    want_l = round(spec()["devices"]["l_um"] * 1000)
    have = {"n": 0, "p": 0}
    for g in gates.each():
        gb = g.bbox()
        kind = "p" if not (kdb.Region(g) - nw).count() else "n"
        have[kind] += 1
        length, width = gb.width(), gb.height()
        if not g.is_box() or length != want_l or width != want_w[kind]:
            out.append(f"{kind}fet gate at {gb}: W {width} L {length} nm, want W {want_w[kind]} L {want_l}")
        if kind == "p" and min(gb.left, w - gb.right) < PFET_GATE_EDGE:
            out.append(f"pfet gate at {gb} is {min(gb.left, w - gb.right)} nm from the cell edge "
                       f"(< {PFET_GATE_EDGE})")
    fets = schematic_fets(cell)
    if have != fets:
        out.append(f"gates: {have['n']} n, {have['p']} p; the schematic has {fets['n']} n, {fets['p']} p")

    # pins
    found = {}
    for layer, (lab, pin, drawn) in PIN_LAYERS.items():
        idx = ly.find_layer(*lab)
        if idx is None:
            continue
        pins, dr = _reg(ly, top, pin), (_reg(ly, top, drawn) if drawn else None)
        if dr is not None and not (pins - dr).is_empty():
            out.append(f"{layer}: a pin shape ({pin[0]}/{pin[1]}) has no drawn {drawn[0]}/{drawn[1]} under it")
        for s in top.shapes(idx).each():
            if not s.is_text():
                continue
            pt = kdb.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1)
            hit = [p for p in pins.each() if p.bbox().overlaps(pt) or p.bbox().touches(pt)]
            if not hit:
                out.append(f"label {s.text_string} on {layer} lies on no pin shape")
            found[s.text_string] = (layer, [p.bbox() for p in hit], kdb.Point(s.text.x, s.text.y))
    tracks_used = set()
    bands = role_bands(w)
    for port in mod.ports:
        role = mod.roles[port]
        want = PIN_LAYER[role]
        if port not in found:
            out.append(f"pin {port}: no label")
            continue
        layer, boxes, at = found[port]
        if layer != want:
            out.append(f"pin {port} on {layer}, want {want}")
        if role in bands:
            band, what = bands[role]
            if not band.contains(at) or not all(pb.inside(band) for pb in boxes):
                out.append(f"pin {port} ({role}) must lie on the {what}: {band} nm")
        if want == "met2":
            for pb in boxes:
                cx = pb.center().x
                off, pitch = TRACKS["met2_x"]
                if pb.width() % 10 or (cx - off) % pitch:
                    out.append(f"pin {port}: met2 centre x={cx} nm is not on a met2 track (0.23 + 0.46 k)")
                if cx in tracks_used:
                    out.append(f"pin {port}: met2 track x={cx} already holds another pin")
                tracks_used.add(cx)
                if pb.bottom < RAIL // 2 or pb.top > ROW - RAIL // 2:
                    out.append(f"pin {port}: met2 reaches over a rail")
    return out
