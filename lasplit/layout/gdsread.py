"""Reading a GDS with klayout.db: the one place that opens a layout and finds its top."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from lasplit.errors import LasplitError


def layout(gds: Path) -> kdb.Layout:
    """The layout of a GDS file in nm database units, refused by name when missing or odd."""
    gds = Path(gds)
    if not gds.is_file():
        raise LasplitError(f"GDS missing: {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise LasplitError(f"{gds}: database unit {ly.dbu} um, expected 0.001")
    return ly


def top(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """(layout, cell) of `cell` in a GDS file."""
    ly = layout(gds)
    c = ly.cell(cell)
    if c is None:
        raise LasplitError(f"{gds} holds no cell '{cell}'")
    return ly, c
