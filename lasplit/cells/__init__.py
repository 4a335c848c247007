"""The cell registry: one description module per cell (lasplit.cells.cell.Cell), by name.

Everything that takes a cell list (the Makefile through `lasplit cells`, the CLI, the
tests, CI) takes it from CELLS here, in this order.
"""
from __future__ import annotations

import importlib
from pathlib import Path

from lasplit.cells.cell import Cell
from lasplit.errors import LasplitError

CELLS = ("scrl_inv_1", "scrl_nand2_1", "scrl_tgl_1")


def names() -> list[str]:
    return list(CELLS)


def get(name: str) -> Cell:
    if name not in CELLS:
        raise LasplitError(f"unknown cell '{name}': known cells are {', '.join(CELLS)}")
    cell = importlib.import_module(f"lasplit.cells.{name}").CELL
    if cell.name != name:
        raise LasplitError(f"lasplit/cells/{name}.py describes '{cell.name}'")
    return cell


def schematic(name: str) -> Path:
    """The hand-written CDL of a cell."""
    path = get(name).schematic
    if not path.is_file():
        raise LasplitError(f"schematic missing for {name}: {path}")
    return path
