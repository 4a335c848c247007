"""DRC testbeds built in GDS: our cell between and beside kit cells.

Kit cells are placed by reference; their definitions are taken from the kit GDS
into the testbed file only (never into our library). Magic's getcell places by
bounding box (nwell overhang included), so the tops are built here instead.
"""
from __future__ import annotations

from pathlib import Path

import gdstk

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.layout.build import gds_bytes
from lasplit.util import write_atomic

_KIT: dict = {}


def _kit_cells() -> dict:
    if not _KIT:
        lib = gdstk.read_gds(str(tech.ref_file("gds", "gds")))
        _KIT.update({c.name: c for c in lib.cells})
    return _KIT


def _width(cell: gdstk.Cell) -> float:
    """Cell width from its outline (236/0), boundary (235/4) or areaid.standardc, not the nwell."""
    for layer in ("outline", "boundary", "areaid_sc"):
        for p in cell.polygons:
            if (p.layer, p.datatype) == tech.LAYERS[layer]:
                (x0, _), (x1, _) = p.bounding_box()
                return round(x1 - x0, 3)
    raise LasplitError(f"cell {cell.name} has no outline, boundary or areaid.standardc")


def _load(cell_gds: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    cell_gds = Path(cell_gds)
    if not cell_gds.is_file():
        raise LasplitError(f"GDS missing: {cell_gds}")
    src = gdstk.read_gds(str(cell_gds))
    cells = {c.name: c for c in src.cells}
    if cell not in cells:
        raise LasplitError(f"{cell_gds} holds no cell '{cell}'")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for c in cells[cell].dependencies(True) + [cells[cell]]:
        lib.add(c)
    return lib, cells[cell]


def _place(lib: gdstk.Library, top: gdstk.Cell, cell: gdstk.Cell, x: float, y: float,
           mx: bool = False, my: bool = False) -> float:
    """Place cell with its lower-left boundary corner at (x, y) of the row; returns its width.

    mx flips the row (x_reflection, the row above shares the rail); my mirrors left-right.
    """
    if cell.name not in {c.name for c in lib.cells}:
        lib.add(cell)
        for d in cell.dependencies(True):
            if d.name not in {c.name for c in lib.cells}:
                lib.add(d)
    w = _width(cell)
    ox = x + w if my else x
    oy = y + tech.ROW_H if mx else y
    # my = x_reflection then rotation by pi; mx = x_reflection
    if my and mx:
        top.add(gdstk.Reference(cell, (ox, oy), rotation=3.141592653589793))
    elif my:
        top.add(gdstk.Reference(cell, (ox, oy), rotation=3.141592653589793, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (ox, oy), x_reflection=mx))
    return w


def tap_sandwich(cell_gds: Path, cell: str, out: Path, ports: bool = False,
                 signals: tuple[str, ...] | list[str] = ()) -> tuple[Path, str]:
    """kit tap | cell | kit tap, written to out; returns (path, top cell name).

    ports: the left tap's own met1 pins (pin shapes and labels, VPWR and VGND) are
    copied into the top, so that the row's ports are the rails as the kit names
    them (an LVS of the row; the top is then tb_row_CELL).
    signals (with ports): the cell's own labels of these ports, and the pin shapes
    under them, are copied into the top where the cell sits, so that they are ports
    of the row too, named as the cell's GDS names them. A port whose label the cell
    lacks is not copied: the row then lacks that port.
    """
    if signals and not ports:
        raise LasplitError("tap_sandwich: signals are ports of the row: pass ports=True")
    lib, ours = _load(cell_gds, cell)
    kit = _kit_cells()
    top = lib.new_cell(f"tb_{'row' if ports else 'tap'}_{cell}")
    x = cell_x = 0.0
    for c in (kit[tech.TAP_CELL], ours, kit[tech.TAP_CELL]):
        cell_x = x if c is ours else cell_x
        x += _place(lib, top, c, x, 0.0)
    if ports:                # the left tap sits unmirrored at the origin
        tap = kit[tech.TAP_CELL]
        top.add(*[p.copy() for p in tap.polygons if (p.layer, p.datatype) == tech.LAYERS["met1_pin"]])
        top.add(*[t.copy() for t in tap.labels if (t.layer, t.texttype) == tech.LAYERS["met1_label"]])
        top.add(*_pins(ours, set(signals), (cell_x, 0.0)))
    write_atomic(out, gds_bytes(lib))
    return Path(out), top.name


def _pins(cell: gdstk.Cell, names: set[str], offset: tuple[float, float]) -> list:
    """Copies, moved by offset, of the cell's own labels of the ports `names` on a pin
    label layer and of the pin shapes (same layer's pin purpose) each label lies on."""
    from lasplit.layout.grid import PIN_LAYERS
    pin_of = {lab: pin for lab, pin, _ in PIN_LAYERS.values()}
    out = []
    for t in cell.labels:
        key = (t.layer, t.texttype)
        if t.text not in names or key not in pin_of:
            continue
        label = t.copy()
        label.origin = (t.origin[0] + offset[0], t.origin[1] + offset[1])
        out.append(label)
        out += [p.copy().translate(*offset) for p in cell.polygons
                if (p.layer, p.datatype) == pin_of[key] and p.contain(t.origin)]
    return out


def array(cell_gds: Path, cell: str, out: Path, cols: int = 3, rows: int = 2) -> tuple[Path, str]:
    """rows of: tap | kit inv_1 | cell x cols | kit inv_1 | tap; odd rows flipped (MX).

    Every other cell of a row is mirrored left-right (MY), so the cell abuts
    itself both ways. Returns (path, top cell name).
    """
    if cols < 3 or rows < 2:
        raise LasplitError(f"an array needs cols >= 3 and rows >= 2, not {cols} x {rows}")
    lib, ours = _load(cell_gds, cell)
    kit = _kit_cells()
    tap, inv = kit[tech.TAP_CELL], kit[tech.KIT_INV]
    top = lib.new_cell(f"tb_array_{cell}")
    for r in range(rows):
        y, mx = r * tech.ROW_H, bool(r % 2)
        x = 0.0
        row = [(tap, False), (inv, False)] + [(ours, bool(k % 2)) for k in range(cols)] \
            + [(inv, True), (tap, False)]
        for c, my in row:
            x += _place(lib, top, c, round(x, 3), y, mx=mx, my=my)
    write_atomic(out, gds_bytes(lib))
    return Path(out), top.name


def mixed(ours: list, kit: list, out: Path, rows: int = 2) -> tuple[Path, str]:
    """Our cells abutting each other and kit cells, both ways: rows of
    tap | kit[0] | each of ours | each of ours mirrored (MY) | kit[1:] | tap, odd rows flipped (MX).

    ours: (cell name, GDS) pairs; kit: kit cell names. Returns (path, top cell name).
    """
    if not ours or not kit or rows < 2:
        raise LasplitError("a mixed array needs cells of ours, kit cells and rows >= 2")
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cells = []
    for name, gds in ours:
        src, cell = _load(gds, name)
        for c in src.cells:
            if c.name not in {x.name for x in lib.cells}:
                lib.add(c)
        cells.append(cell)
    kits = _kit_cells()
    missing = [k for k in kit if k not in kits]
    if missing:
        raise LasplitError(f"kit cells not in the kit GDS: {', '.join(missing)}")
    top = lib.new_cell("tb_mixed")
    row = [(kits[tech.TAP_CELL], False), (kits[kit[0]], False)] + [(c, False) for c in cells] \
        + [(c, True) for c in cells] + [(kits[k], False) for k in kit[1:]] + [(kits[tech.TAP_CELL], False)]
    for r in range(rows):
        x = 0.0
        for c, my in row:
            x += _place(lib, top, c, round(x, 3), r * tech.ROW_H, mx=bool(r % 2), my=my)
    write_atomic(out, gds_bytes(lib))
    return Path(out), top.name
