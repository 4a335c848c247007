"""Damaged copies of a cell's GDS for the LVS gate: a node's contacts removed, a join cut,
a port's label removed.

Shapes are found by what they connect (a label and layer overlaps) or by the net the
cell's stick rows draw them for, never by coordinates, so the cases follow the layout
and apply to every registered cell. Each function writes a new GDS and returns a
one-line description of what it removed. The inner node is a gate's YB, the node its
pass gate joins to Y; the latch has none (its two transmission gates meet at Y, between
AF and AR), so its cases take its held node Y: Y's n diffusion contact removed, Y's strap
between the rows cut.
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


def remove_gate_contacts(gds: Path, top: str, port: str, out: Path) -> str:
    """Remove every licon joining the li1 of gate net `port` to poly (those the cell's stick
    rows draw for the net that lie on poly): the gates it drives float."""
    lib, cell = _load(gds, top)
    poly = _flat(cell, "poly")
    gone = [q for _, box in _drawn(top, ("licon",), port) for q in _own_at(cell, "licon", box)
            if _touch(q, poly)]
    assert gone, f"no poly contact of {port}"
    cell.remove(*gone)
    lib.write_gds(str(out))
    return f"{len(gone)} licon(s) joining {port}'s li1 to poly removed"


def remove_label(gds: Path, top: str, port: str, out: Path) -> str:
    """Remove every label of `port` drawn in the cell itself: the port has no name."""
    lib, cell = _load(gds, top)
    gone = [t for t in cell.labels if t.text == port]
    assert gone, f"no label {port} in {top}"
    cell.remove(*gone)
    lib.write_gds(str(out))
    return f"{len(gone)} label(s) of {port} removed"


def inner_net(cell: str) -> str:
    """The inner node of a cell: the net the pass gate (the nfet gated by the port of role
    pass) joins to the output (YB); for a cell with no pass gate (the latch), its output."""
    from lasplit.layout.stick import EMPTY
    from lasplit.cells import get
    mod = get(cell)
    rows, out = mod.layout, mod.output
    if not mod.of("pass"):
        return out
    gate = mod.port("pass")
    for i in range(rows.ncols - 1):
        if rows.gate("n", i) == gate:
            (net,) = {rows.net("n", i), rows.net("n", i + 1)} - {out, EMPTY}
            return net
    raise AssertionError(f"{cell}: no pass gate in the n row")


def _drawn(cell: str, layers: tuple, net: str):
    """(layer key, box in um) of each shape the stick rows draw for net on those layers,
    the metal under its pin shapes too."""
    from lasplit.cells import get
    mod = get(cell)
    plan = mod.layout.plan(mod)
    return [(lay, tuple(v / 1000 for v in box)) for lay, box, n in plan.shapes
            if lay in layers and n == net] + \
           [(metal, tuple(v / 1000 for v in box)) for n, metal, box, _ in plan.pins
            if metal in layers and n == net]


def _own_at(cell_gds, key: str, box: tuple):
    """The polygons of layer key in the cell whose bounding box is box (um)."""
    return [q for q in _own(cell_gds, key)
            if all(abs(a - b) < 1e-6 for a, b in zip((*q.bounding_box()[0], *q.bounding_box()[1]), box))]


def remove_inner_ndiff_contacts(gds: Path, top: str, out: Path) -> str:
    """Remove the licons joining the inner node to its n diffusion (the node splits)."""
    from lasplit.layout.grid import diff_rows
    lib, cell = _load(gds, top)
    net = inner_net(top)
    y0, y1 = (v / 1000 for v in diff_rows()["n"])
    gone = [q for _, box in _drawn(top, ("licon",), net) if y0 < box[1] < box[3] < y1
            for q in _own_at(cell, "licon", box)]
    assert gone, f"no n diffusion contact of {net}"
    cell.remove(*gone)
    lib.write_gds(str(out))
    return f"{len(gone)} licon(s) joining {net} to n diffusion removed"


def cut_inner_strap(gds: Path, top: str, out: Path, gap: float = 0.17) -> str:
    """Cut the inner node's join between its n and p contacts (its li1 strap, or its met1
    or met2 drop, and a pin shape over it) by a gap midway between the two rows' contacts;
    where the net's label stands in that gap (the latch's Y on its strap), midway between
    the n row's contact and that point instead, so that the labelled part keeps its label."""
    from lasplit.layout.grid import diff_rows
    lib, cell = _load(gds, top)
    net = inner_net(top)
    rows = diff_rows()
    y = (sum(rows["n"]) + sum(rows["p"])) / 4000          # midway between the rows' contact centres
    labels = [l.origin[1] for l in cell.get_labels() if l.text == net]
    if any(abs(ly - y) < gap for ly in labels):
        y = (sum(rows["n"]) / 2000 + y) / 2
    assert not any(abs(ly - y) < gap for ly in labels), f"{net}'s label in the cut at y {y}"
    band = gdstk.rectangle((-1, y - gap / 2), (100, y + gap / 2))
    hit = []
    for lay, box in _drawn(top, ("li1", "met1", "met2"), net):
        if box[1] < y - gap / 2 and box[3] > y + gap / 2:
            hit += [(key, q) for key in (lay, f"{lay}_pin") for q in _own_at(cell, key, box)]
    assert hit, f"no li1, met1 or met2 of {net} between its rows"
    for key, q in hit:
        layer, dtype = LAYERS[key]
        cell.remove(q)
        cell.add(*gdstk.boolean(q, band, "not", layer=layer, datatype=dtype, precision=1e-4))
    lib.write_gds(str(out))
    return f"{net}'s join between its rows cut by a {gap} um gap at y {y:.3f} um"
