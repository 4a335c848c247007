"""Shared work of the layout tests: the built cell once a session, damaged copies.

A damage is a list of operations on the cell's GDS, in nm:
  ["add", layer, x0, y0, x1, y1]            add a rectangle
  ["move", layer, x0, y0, x1, y1, dx, dy]   move the shapes of layer that lie inside the box
Layers by kit name (lasplit.tech.LAYERS).
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import gdstk

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.layout.build import build, gds_bytes
from lasplit.util import write_atomic

CASES = Path(__file__).resolve().parent / "cases"
CELL = "scrl_inv_1"


def built(root: Path) -> dict:
    """Build the cell into root (GDS, CDL under root/build, LEF under root/lib)."""
    return build(CELL, root / "build", root / "lib")


def cases(name: str) -> list[dict]:
    return tomllib.loads((CASES / name).read_text())["case"]


def damaged(src: Path, ops: list, out: Path, cell: str = CELL) -> Path:
    """A copy of src with the operations applied to cell."""
    lib = gdstk.read_gds(str(src))
    top = {c.name: c for c in lib.cells}[cell]
    for op in ops:
        kind, layer, *v = op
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
