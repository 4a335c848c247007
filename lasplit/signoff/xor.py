"""XOR of a cell against every cell of the kit GDS (klayout.db), in all 8 orientations.

The drawn diff (65/20), poly (66/20), li1 (67/20) and met1 (68/20) of the cell,
flattened and merged, are compared with each kit cell: the cell is turned into
each orientation, both sides are moved so that the lower-left corner of the
bounding box of those layers is at the origin, and the four XORs must all be
empty for a kit cell to count as equal. A kit cell whose layer areas differ
cannot be equal and is not XORed.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from lasplit import tech
from lasplit.errors import LasplitError
from lasplit.layout import gdsread

XOR_LAYERS = tuple(tech.LAYERS[n] for n in ("diff", "poly", "li1", "met1"))
# the 8 orientations, by KLayout's names: rotation by 90 * k, optionally mirrored first
ORIENTATIONS = [kdb.Trans(rot, mirror) for mirror in (False, True) for rot in range(4)]

_KIT: dict = {}


def _layers(ly: kdb.Layout, cell: kdb.Cell) -> list[kdb.Region]:
    regs = []
    for ld in XOR_LAYERS:
        idx = ly.find_layer(*ld)
        reg = kdb.Region() if idx is None else kdb.Region(cell.begin_shapes_rec(idx))
        regs.append(reg.merged())
    return regs


def _normal(regs: list[kdb.Region]) -> list[kdb.Region]:
    box = kdb.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return regs
    shift = kdb.Trans(-box.left, -box.bottom)
    return [r.transformed(shift) for r in regs]


def kit_signatures(kit_gds: Path | None = None) -> dict:
    """kit cell -> (areas of the four layers, normalised regions); read once a session."""
    kit_gds = Path(kit_gds or tech.ref_file("gds", "gds"))
    key = str(kit_gds.resolve())
    if key not in _KIT:
        ly = gdsread.layout(kit_gds)
        sigs = {}
        for cell in ly.each_cell():
            regs = _layers(ly, cell)
            sigs[cell.name] = (tuple(r.area() for r in regs), _normal(regs))
        if not sigs:       # nothing to compare with would call every cell "no copy"
            raise LasplitError(f"kit GDS {kit_gds} holds no cell")
        _KIT[key] = sigs
    return _KIT[key]


def equal_kit_cells(gds: Path, top: str, kit_gds: Path | None = None) -> list[tuple[str, str]]:
    """(kit cell, orientation) for every kit cell equal to top in diff, poly, li1, met1.

    The orientation (r0 ... m135, KLayout's names) is the one that turns top into
    the kit cell. An empty list: the cell is not a copy of any kit cell.
    """
    ly = gdsread.layout(gds)
    cell = ly.cell(top)
    if cell is None:
        raise LasplitError(f"{gds} holds no cell '{top}'")
    ours = _layers(ly, cell)
    if all(r.is_empty() for r in ours):
        raise LasplitError(f"{top} has no diff, poly, li1 or met1 to compare")
    areas = tuple(r.area() for r in ours)
    turned = {str(t).split()[0]: _normal([r.transformed(t) for r in ours]) for t in ORIENTATIONS}
    found = []
    for name, (kit_areas, kit_regs) in sorted(kit_signatures(kit_gds).items()):
        if kit_areas != areas:
            continue
        for orient, regs in turned.items():
            if all((a ^ b).is_empty() for a, b in zip(regs, kit_regs)):
                found.append((name, orient))
    return found
