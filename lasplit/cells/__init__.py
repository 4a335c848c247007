"""The cell registry: one generator module per cell, looked up by name.

A cell module provides:
  NAME      the cell name
  PORTS     ports in the order of its hand-written schematic (schematics/NAME.cdl)
  ROLES     port -> role: input, output, rail_hi (PHI), rail_lo (PHI_B), pass (P),
            pass_b (P_B), power (VPWR), ground (VGND), nwell (VPB), pwell (VNB)
  FUNCTION  Liberty function of the output while the rails are split, e.g. "!A"
  SITES     width in hd sites
  draw()    -> gdstk.Library holding the cell (top cell NAME)
"""
from __future__ import annotations

import importlib
from pathlib import Path
from types import ModuleType

from lasplit.errors import LasplitError
from lasplit.tech import REPO

CELLS = {
    "scrl_inv_1": "lasplit.cells.scrl_inv_1",
}


def get(name: str) -> ModuleType:
    if name not in CELLS:
        raise LasplitError(f"unknown cell '{name}': known cells are {', '.join(CELLS)}")
    return importlib.import_module(CELLS[name])


def schematic(name: str) -> Path:
    """The hand-written CDL of a cell."""
    get(name)
    path = REPO / "schematics" / f"{name}.cdl"
    if not path.is_file():
        raise LasplitError(f"schematic missing for {name}: {path}")
    return path
