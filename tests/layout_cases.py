"""Shared work of the layout tests: each registered cell built, damaged copies of it, and
DRC runs made once in a pytest run for every test that runs the same (tests/runcache.py).

A damage is a list of operations on a cell's GDS. Each names a layer, a role (the port of
that role in the cell: the first input for "input"), a net or a column of the cell's stick
rows, never a box of one cell; the numbers are distances (steps, insets, spacings, nm).
A role may name alternatives, "input|fwd_data": the first role the cell has, for a case
whose role one family lacks (the case file says what it applies to in each family).
  ["edge", layer, side, inset]              a 170 nm square of layer, centred along the cell's
                                            side (left, right, bottom, top), its outer edge
                                            inset nm inside that edge (0 touches, < 0 crosses)
  ["band", layer, y0, y1]                   layer across the whole cell between two template y's
  ["move_layer", layer, dx, dy]             every shape of layer moved
  ["rail_mcon", role, k, dx]                the k-th mcon of the rail of role (power, ground) moved
  ["label", role, dx, dy]                   move the label of the port of that role
  ["swap", role_a, role_b]                  exchange the label positions of two ports
  ["pin", role, part, dx0, dy0, dx1, dy1]   move the edges of the port's pin shape (part "pin"),
                                            of the drawn shape under it ("drawn") or both
  ["pin_to", role, side, inset]             pin shape and drawn shape reach inset nm inside
                                            the cell's side edge (< 0: past it)
  ["gate_to_edge", row, side, distance]     the gate line of the row's gate column nearest that
                                            side (left, right) moved to `distance` nm from it;
                                            where the row's diffusion does not reach it there
                                            (gate contacts past the rows on that side), the
                                            diffusion strip is stretched under it, as far past
                                            the moved line as it was past the line before
  ["poly_across", row, role]                a gate-length poly line across the row at the
                                            contact column of the port of role: one more FET
  ["grow_toward", layer, role_a, role_b, space]   the layer's shape of the port of role_a
                                            nearest that of role_b grown toward it, to `space`
Shapes of a net are those the cell's stick rows draw for it (lasplit.layout.stick), so
every case applies to every registered cell.
"""
from __future__ import annotations

import tomllib
from pathlib import Path

import gdstk
import pytest

from lasplit import tech
from lasplit.cells import get, names, schematic
from lasplit.errors import LasplitError
from lasplit.layout import stick
from lasplit.layout.build import build, gds_bytes
from lasplit.layout.conform import PIN_LAYER
from lasplit.layout.grid import PIN_LAYERS, diff_rows
from lasplit.signoff import access, drc, extract, lvs
from lasplit.util import write_atomic

import runcache

CASES = Path(__file__).resolve().parent / "cases"
CELLS = names()


def each_cell(argname: str = "cell"):
    """pytest.mark.parametrize over the registered cells, ids their names."""
    return pytest.mark.parametrize(argname, CELLS, ids=CELLS)


def built(root: Path, cell: str) -> dict:
    """Build the cell into root (GDS, CDL under root/build, LEF under root/lib)."""
    return build(cell, root / "build", root / "lib")


# the product's own runs, as imported (a test may put the functions below in their place
# in lasplit.signoff)
_MAGIC_DRC, _KLAYOUT_DRC_EACH = drc.magic_drc, drc.klayout_drc_each
_PIN_ACCESS, _LVS_CELL, _LVS_ROW = access.pin_access, lvs.lvs_cell, lvs.lvs_row


def magic_drc(cache: Path, gds: Path, top: str, workdir: Path) -> drc.DrcResult:
    """drc.magic_drc, run once in this pytest run for the same script, GDS bytes and top
    (runcache; the result names the log of the run that made it)."""
    k = runcache.key("magic_drc", drc.TCL / "drc.tcl", tech.magicrc(), Path(gds), top)
    return runcache.shared(cache, k, lambda: _MAGIC_DRC(gds, top, workdir))


def klayout_drc_each(cache: Path, jobs: list[tuple]) -> list:
    """drc.klayout_drc_each, each job run once in this pytest run for the same deck,
    GDS bytes and top; the jobs no earlier run made run together, in one KLayout."""
    keys = [runcache.key("klayout_drc", drc.EACH, tech.klayout_drc_deck(), Path(gds), top or "")
            for gds, _, top in jobs]
    return runcache.shared_each(cache, keys, lambda todo: _KLAYOUT_DRC_EACH([jobs[i] for i in todo]))


def pin_access(cache: Path, lef: Path, cell: str, work: Path, pins: list[str] | None = None):
    """access.pin_access, run once in this pytest run for the same LEF bytes, cell and pins."""
    if not Path(lef).is_file():
        return _PIN_ACCESS(lef, cell, work, pins=pins)
    k = runcache.key("pin_access", Path(access.__file__), Path(lef), cell, " ".join(pins or ["-"]))
    return runcache.shared(cache, k, lambda: _PIN_ACCESS(lef, cell, work, pins=pins))


def lvs_cell(cache: Path, cell: str, build_dir: Path):
    """lvs.lvs_cell, run once in this pytest run for the same GDS bytes of the cell (its
    hand schematic is the repository's); the result names the report of the run that made it."""
    gds = Path(build_dir) / cell / f"{cell}.gds"
    if not gds.is_file():
        return _LVS_CELL(cell, build_dir)
    k = runcache.key("lvs_cell", Path(lvs.__file__), Path(extract.__file__), gds, cell, schematic(cell))
    return runcache.shared(cache, k, lambda: _LVS_CELL(cell, build_dir))


def lvs_row(cache: Path, cell: str, build_dir: Path, schematic_path: Path | None = None,
            workdir: Path | None = None):
    """lvs.lvs_row, run once in this pytest run for the same GDS bytes of the cell and
    the same schematic bytes; the result names the report of the run that made it."""
    gds = Path(build_dir) / cell / f"{cell}.gds"
    leaf = Path(schematic_path) if schematic_path is not None else schematic(cell)
    if not gds.is_file() or not leaf.is_file():
        return _LVS_ROW(cell, build_dir, schematic=schematic_path, workdir=workdir)
    k = runcache.key("lvs_row", Path(lvs.__file__), Path(extract.__file__), gds, cell, leaf)
    return runcache.shared(cache, k, lambda: _LVS_ROW(cell, build_dir, schematic=schematic_path, workdir=workdir))


def cases(name: str) -> list[dict]:
    return tomllib.loads((CASES / name).read_text())["case"]


def role_of(cell: str, role: str) -> str:
    """The role a case means in cell: of alternatives "a|b", the first the cell has."""
    mod = get(cell)
    for r in role.split("|"):
        if mod.of(r):
            return r
    raise LasplitError(f"{cell} has no port of role {' or '.join(role.split('|'))}")


def port(cell: str, role: str) -> str:
    """The port of a role (the first in schematic order: the first input for "input"; of
    alternatives "a|b", the first role the cell has)."""
    return get(cell).of(role_of(cell, role))[0]


def net_shapes(cell: str, layer: str, net: str) -> list[tuple]:
    """Boxes (nm) the stick rows draw on layer for net, pins included."""
    mod = get(cell)
    plan = mod.layout.plan(mod)
    return [b for lay, b, n in plan.shapes if lay == layer and n == net] + \
           [b for n, metal, b, _ in plan.pins if metal == layer and n == net]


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
    name = port(cell, role)
    lab, pin, drawn = PIN_LAYERS[PIN_LAYER[role_of(cell, role)]]
    label = next(l for l in top.labels if l.text == name and (l.layer, l.texttype) == lab)
    pins = [p for p in top.polygons if (p.layer, p.datatype) == pin and _inside(_nm(label.origin), _box(p))]
    assert pins, f"no pin shape under the label of {name}"
    drawns = [p for p in top.polygons if drawn and (p.layer, p.datatype) == drawn
              and any(_inside(_box(q), _box(p)) for q in pins)]
    return label, pins, drawns


def _reshape(top: gdstk.Cell, polys: list, edit) -> None:
    """Replace each polygon by its bounding box (nm) passed through edit."""
    for p in polys:
        top.remove(p)
        top.add(_rect(edit(_box(p)), (p.layer, p.datatype)))


def _grown(a: tuple, b: tuple, space: int) -> tuple:
    """The box that grows a toward b (the side of a that faces b) to `space` from it."""
    if b[1] >= a[3]:
        return (a[0], a[3], a[2], b[1] - space)
    if b[3] <= a[1]:
        return (a[0], b[3] + space, a[2], a[1])
    if b[0] >= a[2]:
        return (a[2], a[1], b[0] - space, a[3])
    return (b[2] + space, a[1], a[0], a[3])


def _gap(a: tuple, b: tuple) -> int:
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def damaged(src: Path, ops: list, out: Path, cell: str) -> Path:
    """A copy of src with the operations applied to cell."""
    lib = gdstk.read_gds(str(src))
    top = {c.name: c for c in lib.cells}[cell]
    sticks = get(cell).layout
    bnd = next(p for p in top.polygons if (p.layer, p.datatype) == tech.LAYERS["boundary"])
    w, h = _nm(bnd.bounding_box()[1])
    for op in ops:
        kind, what, *v = op
        if kind == "edge":
            side, inset = v
            s, cx, cy = 170, (w - 170) // 2 // 5 * 5, (h - 170) // 2 // 5 * 5
            x0, y0 = {"left": (inset, cy), "right": (w - inset - s, cy),
                      "bottom": (cx, inset), "top": (cx, h - inset - s)}[side]
            top.add(_rect((x0, y0, x0 + s, y0 + s), tech.LAYERS[what]))
        elif kind == "band":
            top.add(_rect((0, v[0], w, v[1]), tech.LAYERS[what]))
        elif kind == "move_layer":
            for p in top.polygons:
                if (p.layer, p.datatype) == tech.LAYERS[what]:
                    p.translate(v[0] / 1000, v[1] / 1000)
        elif kind == "rail_mcon":
            k, dx = v
            yc = h if what == "power" else 0
            cuts = sorted((p for p in top.polygons if (p.layer, p.datatype) == tech.LAYERS["mcon"]
                           and _box(p)[1] < yc < _box(p)[3]), key=lambda p: _box(p)[0])
            cuts[k].translate(dx / 1000, 0)
        elif kind in ("label", "swap", "pin", "pin_to"):
            label, pins, drawns = _port(top, cell, what)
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
        elif kind == "gate_to_edge":
            side, dist = v
            cols = [i for i in range(sticks.ncols - 1) if sticks.gate(what, i) != stick.EMPTY]
            gx0, gx1 = sticks.gate_x(cols[0] if side == "left" else cols[-1])
            y0, y1 = diff_rows()[what]
            dx = dist - gx0 if side == "left" else (w - dist) - gx1
            lines = [p for p in top.polygons if (p.layer, p.datatype) == tech.LAYERS["poly"]
                     and (_box(p)[0], _box(p)[2]) == (gx0, gx1) and _box(p)[1] < y0 and _box(p)[3] > y1]
            if not lines:
                raise LasplitError(f"damage {op}: no gate line at {gx0}..{gx1}")
            for p in lines:
                p.translate(dx / 1000, 0)
            strip = [p for p in top.polygons if (p.layer, p.datatype) == tech.LAYERS["diff"]
                     and _box(p)[1] == y0 and _box(p)[3] == y1 and _box(p)[0] < gx1 and _box(p)[2] > gx0]
            for p in strip:                # the strip under the line, stretched to stay under it
                b = _box(p)
                if side == "left" and b[0] > gx0 + dx:
                    _reshape(top, [p], lambda b: (b[0] + dx,) + b[1:])
                elif side == "right" and b[2] < gx1 + dx:
                    _reshape(top, [p], lambda b: b[:2] + (b[2] + dx, b[3]))
        elif kind == "poly_across":
            name = port(cell, v[0])
            k = next(k for k in range(sticks.ncols) if sticks.net(what, k) == name)
            x, half = sticks.col_x(k), stick.gate_length() // 2
            y0, y1 = diff_rows()[what]
            cap = stick.R["poly.8"]
            top.add(_rect((x - half, y0 - cap, x + half, y1 + cap), tech.LAYERS["poly"]))
        elif kind == "grow_toward":
            a_role, b_role, space = v
            a_all = net_shapes(cell, what, port(cell, a_role))
            b_all = net_shapes(cell, what, port(cell, b_role))
            a, b = min(((a, b) for a in a_all for b in b_all), key=lambda ab: _gap(*ab))
            top.add(_rect(_grown(a, b, space), tech.LAYERS[what]))
        else:
            raise LasplitError(f"unknown damage {kind}")
    return write_atomic(out, gds_bytes(lib))
