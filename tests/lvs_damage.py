"""Damaged copies of a cell's GDS for the LVS gate: a node's contacts removed, a strap cut.

Shapes are found by what they connect (label, layer overlaps), not by coordinates,
so the cases follow the layout when it moves. Each function writes a new GDS and
returns a one-line description of what it removed.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from lasplit.tech import LAYERS


def _load(gds: Path, top: str):
    lib = gdstk.read_gds(str(gds))
    cells = {c.name: c for c in lib.cells}
    assert top in cells, f"{top} not in {gds}"
    return lib, cells[top]


def _own(cell, key):
    """Polygons of layer `key` drawn in the cell itself (not in subcells)."""
    layer, dtype = LAYERS[key]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, dtype)]


def _flat(cell, key):
    layer, dtype = LAYERS[key]
    return cell.get_polygons(layer=layer, datatype=dtype)


def _touch(a, bs) -> bool:
    return any(gdstk.boolean(a, b, "and", precision=1e-4) for b in bs)


def _label(cell, text: str, key: str):
    layer, ttype = LAYERS[key]
    pts = [l.origin for l in cell.get_labels() if l.text == text and (l.layer, l.texttype) == (layer, ttype)]
    assert pts, f"no label {text} on {key}"
    return pts[0]


def _li1_nets(cell):
    """Merged li1 shapes of the cell (each is one li1 net piece)."""
    return gdstk.boolean(_flat(cell, "li1"), [], "or", precision=1e-4)


def _labelled(cell, shape) -> list[str]:
    layer, ttype = LAYERS["li1_label"]
    return [l.text for l in cell.get_labels()
            if (l.layer, l.texttype) == (layer, ttype) and shape.contain(l.origin)]


def remove_gate_contacts(gds: Path, top: str, port: str, out: Path) -> str:
    """Remove every licon joining the li1 of input `port` to poly: its gates float."""
    lib, cell = _load(gds, top)
    at = _label(cell, port, "li1_label")
    li = [s for s in _li1_nets(cell) if s.contain(at)]
    assert len(li) == 1, f"li1 of {port} not found"
    poly = _flat(cell, "poly")
    gone = [c for c in _own(cell, "licon") if _touch(c, li) and _touch(c, poly)]
    assert gone, f"no poly contact on the li1 of {port}"
    cell.remove(*gone)
    lib.write_gds(str(out))
    return f"{len(gone)} licon(s) joining {port}'s li1 to poly removed"


def inner_strap(cell):
    """The li1 of the inner node: no label, no mcon, and on diffusion contacts of both types."""
    diff, mcon, licon = _flat(cell, "diff"), _flat(cell, "mcon"), _own(cell, "licon")
    nsdm, psdm = _flat(cell, "nsdm"), _flat(cell, "psdm")
    found = []
    for s in _li1_nets(cell):
        if _labelled(cell, s) or _touch(s, mcon):
            continue
        cons = [c for c in licon if _touch(c, [s]) and _touch(c, diff)]
        if any(_touch(c, nsdm) for c in cons) and any(_touch(c, psdm) for c in cons):
            found.append((s, cons))
    assert len(found) == 1, f"expected one inner li1 strap, found {len(found)}"
    return found[0]


def remove_inner_ndiff_contacts(gds: Path, top: str, out: Path) -> str:
    """Remove the licons joining the inner node's li1 to its n diffusion (the node splits)."""
    lib, cell = _load(gds, top)
    _, cons = inner_strap(cell)
    gone = [c for c in cons if _touch(c, _flat(cell, "nsdm"))]
    cell.remove(*gone)
    lib.write_gds(str(out))
    return f"{len(gone)} licon(s) joining the inner node's li1 to n diffusion removed"


def cut_inner_strap(gds: Path, top: str, out: Path, gap: float = 0.17) -> str:
    """Cut the inner node's li1 strap in two, between its n and p diffusion contacts."""
    lib, cell = _load(gds, top)
    strap, cons = inner_strap(cell)
    nsdm = _flat(cell, "nsdm")
    n = [c for c in cons if _touch(c, nsdm)]
    p = [c for c in cons if c not in n]
    (nx0, ny0), (nx1, ny1) = gdstk.Polygon(sum((list(c.points) for c in n), [])).bounding_box()
    (px0, py0), (px1, py1) = gdstk.Polygon(sum((list(c.points) for c in p), [])).bounding_box()
    (sx0, sy0), (sx1, sy1) = strap.bounding_box()
    if py0 > ny1:      # p above n: cut horizontally between them
        y = (ny1 + py0) / 2
        band = gdstk.rectangle((sx0 - 1, y - gap / 2), (sx1 + 1, y + gap / 2))
    elif ny0 > py1:
        y = (py1 + ny0) / 2
        band = gdstk.rectangle((sx0 - 1, y - gap / 2), (sx1 + 1, y + gap / 2))
    else:              # side by side: cut vertically
        x = (nx1 + px0) / 2 if px0 > nx1 else (px1 + nx0) / 2
        band = gdstk.rectangle((x - gap / 2, sy0 - 1), (x + gap / 2, sy1 + 1))
    layer, dtype = LAYERS["li1"]
    hit = [q for q in _own(cell, "li1") if _touch(q, [strap]) and _touch(q, [band])]
    assert hit, "the strap is not drawn in the top cell"
    cell.remove(*hit)
    for q in hit:
        cell.add(*gdstk.boolean(q, band, "not", layer=layer, datatype=dtype, precision=1e-4))
    lib.write_gds(str(out))
    return f"the inner node's li1 strap cut by a {gap} um gap"
