"""Shared work of the layout tests: the built cell once a session, damaged copies.

A damage is a list of operations on the cell's GDS, in nm:
  ["add", layer, x0, y0, x1, y1]            add a rectangle
  ["move", layer, x0, y0, x1, y1, dx, dy]   move the shapes of layer that lie inside the box
  ["edge", layer, side, inset]              a 170 nm square of layer, centred along the cell's
                                            side (left, right, bottom, top), its outer edge
                                            inset nm inside that edge (0 touches, < 0 crosses)
  ["label", role, dx, dy]                   move the label of the port of that role
  ["swap", role_a, role_b]                  exchange the label positions of two ports
  ["pin", role, part, dx0, dy0, dx1, dy1]   move the edges of the port's pin shape (part "pin"),
                                            of the drawn shape under it ("drawn") or both
  ["pin_to", role, side, inset]             pin shape and drawn shape reach inset nm inside
                                            the cell's side edge (< 0: past it)
Layers by kit name (lasplit.tech.LAYERS), ports by their role in the cell module's
ROLES, so that the cases follow the cell and apply to future cells.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import gdstk

from lasplit import tech
from lasplit.cells import get
from lasplit.errors import LasplitError
from lasplit.layout.build import build, gds_bytes
from lasplit.layout.conform import PIN_LAYER
from lasplit.layout.grid import PIN_LAYERS
from lasplit.util import write_atomic

CASES = Path(__file__).resolve().parent / "cases"
CELL = "scrl_inv_1"


def built(root: Path) -> dict:
    """Build the cell into root (GDS, CDL under root/build, LEF under root/lib)."""
    return build(CELL, root / "build", root / "lib")


def cases(name: str) -> list[dict]:
    return tomllib.loads((CASES / name).read_text())["case"]


def _nm(pt) -> tuple:
    return tuple(round(v * 1000) for v in pt)


def _rect(box: tuple, ld: tuple) -> gdstk.Polygon:
    return gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                           layer=ld[0], datatype=ld[1])


def _box(p) -> tuple:
    return _nm(p.bounding_box()[0]) + _nm(p.bounding_box()[1])


def _inside(a: tuple, b: tuple) -> bool:
    """Box (or point) a within box b, edges included."""
    a = a if len(a) == 4 else a + a
    return b[0] <= a[0] and b[1] <= a[1] and a[2] <= b[2] and a[3] <= b[3]


def _port(top: gdstk.Cell, cell: str, role: str):
    """(label, pin shapes under it, drawn shapes under those) of the port of `role`."""
    port = next(p for p, r in get(cell).ROLES.items() if r == role)
    lab, pin, drawn = PIN_LAYERS[PIN_LAYER[role]]
    label = next(l for l in top.labels if l.text == port and (l.layer, l.texttype) == lab)
    pins = [p for p in top.polygons if (p.layer, p.datatype) == pin and _inside(_nm(label.origin), _box(p))]
    assert pins, f"no pin shape under the label of {port}"
    drawns = [p for p in top.polygons if drawn and (p.layer, p.datatype) == drawn
              and any(_inside(_box(q), _box(p)) for q in pins)]
    return label, pins, drawns


def _reshape(top: gdstk.Cell, polys: list, edit) -> None:
    """Replace each polygon by its bounding box (nm) passed through edit."""
    for p in polys:
        top.remove(p)
        top.add(_rect(edit(_box(p)), (p.layer, p.datatype)))


def damaged(src: Path, ops: list, out: Path, cell: str = CELL) -> Path:
    """A copy of src with the operations applied to cell."""
    lib = gdstk.read_gds(str(src))
    top = {c.name: c for c in lib.cells}[cell]
    bnd = next(p for p in top.polygons if (p.layer, p.datatype) == tech.LAYERS["boundary"])
    w, h = _nm(bnd.bounding_box()[1])
    for op in ops:
        kind, layer, *v = op
        if kind == "edge":
            side, inset = v
            s, cx, cy = 170, (w - 170) // 2 // 5 * 5, (h - 170) // 2 // 5 * 5
            x0, y0 = {"left": (inset, cy), "right": (w - inset - s, cy),
                      "bottom": (cx, inset), "top": (cx, h - inset - s)}[side]
            top.add(_rect((x0, y0, x0 + s, y0 + s), tech.LAYERS[layer]))
            continue
        if kind in ("label", "swap", "pin", "pin_to"):
            label, pins, drawns = _port(top, cell, layer)
            if kind == "label":
                label.origin = (label.origin[0] + v[0] / 1000, label.origin[1] + v[1] / 1000)
            elif kind == "swap":
                other = _port(top, cell, v[0])[0]
                label.origin, other.origin = other.origin, label.origin
            elif kind == "pin":
                part, d = v[0], v[1:]
                polys = {"pin": pins, "drawn": drawns, "both": pins + drawns}[part]
                _reshape(top, polys, lambda b: tuple(a + e for a, e in zip(b, d)))
            else:
                side, inset = v
                i, edge = {"left": (0, inset), "bottom": (1, inset),
                           "right": (2, w - inset), "top": (3, h - inset)}[side]
                _reshape(top, pins + drawns, lambda b: b[:i] + (edge,) + b[i + 1:])
            continue
        lay, dt = tech.LAYERS[layer]
        x0, y0, x1, y1 = (n / 1000 for n in v[:4])
        if kind == "add":
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
        elif kind == "move":
            dx, dy = v[4] / 1000, v[5] / 1000
            hit = [p for p in top.polygons if (p.layer, p.datatype) == (lay, dt)
                   and x0 - 1e-9 <= p.bounding_box()[0][0] and p.bounding_box()[1][0] <= x1 + 1e-9
                   and y0 - 1e-9 <= p.bounding_box()[0][1] and p.bounding_box()[1][1] <= y1 + 1e-9]
            if not hit:
                raise LasplitError(f"damage {op}: no {layer} shape inside the box")
            for p in hit:
                p.translate(dx, dy)
        else:
            raise LasplitError(f"unknown damage {kind}")
    return write_atomic(out, gds_bytes(lib))
