"""`lasplit build`: a cell's GDS and CDL under out_dir/CELL/, its LEF under lib_dir."""
from __future__ import annotations

import datetime
import tempfile
from pathlib import Path

import gdstk

from lasplit.cells import get, schematic
from lasplit.util import write_atomic

STAMP = datetime.datetime(2024, 1, 1)      # fixed: the same cell gives the same bytes


def gds_bytes(lib: gdstk.Library) -> bytes:
    """A gdstk library as GDS bytes, with a fixed timestamp."""
    with tempfile.TemporaryDirectory(prefix="lasplit-gds-") as tmp:
        path = Path(tmp) / "x.gds"
        lib.write_gds(str(path), timestamp=STAMP)
        return path.read_bytes()


def build(cell: str, out_dir: Path, lib_dir: Path) -> dict:
    """Write out_dir/CELL/CELL.gds, out_dir/CELL/CELL.cdl and lib_dir/CELL.lef."""
    from lasplit.views import lef

    mod = get(cell)
    out = Path(out_dir) / cell
    gds = write_atomic(out / f"{cell}.gds", gds_bytes(mod.draw()))
    cdl = write_atomic(out / f"{cell}.cdl", schematic(cell).read_text())
    lef_path = lef.write(gds, cell, Path(lib_dir) / f"{cell}.lef")
    return {"gds": gds, "cdl": cdl, "lef": lef_path}
