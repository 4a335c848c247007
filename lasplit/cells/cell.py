"""A cell as a short description: its roles, its function per output, its kit counterpart
and its transistor rows as stick columns (lasplit.layout.stick). The layout, the views,
the benches and the tests follow from it.

Family (lasplit.cells.family): what kind of cell it is. The family says which roles the
cell's ports may take and how many of each, and which modules run its cycle, its
characterization and its views; a cell that breaks its family's role counts is refused.

Roles (lasplit.roles, the one table of what each role is; a roles dict a cell, read by
the bench, the characterizer, the Verilog writer, the LEF writer and the datasheet). The
roles dict also states the ports and their order: the order of the Verilog model's port list and of every
instance by position (the simulation netlists, the LVS row). The hand schematic
(schematics/NAME.cdl) is a view checked against it: its .subckt line must name the same
ports in the same order, which the LVS row gate sees (lasplit.signoff.lvs.lvs_row: the
cell an instance by position in this order).
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from lasplit.cells.logic import Function
from lasplit.errors import LasplitError

from lasplit.cells import family as families
from lasplit.roles import CONTROL_ROLES, ROLES, SUPPLY_ROLES  # noqa: F401 (re-exported)
SCHEMATICS = Path(__file__).resolve().parent.parent.parent / "schematics"


@dataclass(frozen=True)
class Cell:
    name: str
    summary: str                       # one line: what the cell is (datasheet, README)
    family: str                        # lasplit.cells.family.FAMILIES: roles, cycle, views
    roles: dict[str, str]              # port -> role
    functions: dict[str, str]          # output -> Liberty function (of inputs, or the
                                       # family's state: a latch's IQ)
    kit: str                           # the kit cell of the same function (conventional reference)
    layout: object = field(default=None, compare=False, repr=False)   # stick rows (layout.stick)

    def __post_init__(self):
        bad = sorted(r for r in self.roles.values() if r not in ROLES)
        if bad:
            raise LasplitError(f"{self.name}: unknown roles {bad}; roles are {', '.join(ROLES)}")
        self.kind.check(self)
        if sorted(self.functions) != sorted(self.of("output")):
            raise LasplitError(f"{self.name}: functions {sorted(self.functions)} are not those of "
                               f"its outputs {self.of('output')}")

    # --- ports and roles --------------------------------------------------------
    @property
    def schematic(self) -> Path:
        return SCHEMATICS / f"{self.name}.cdl"

    @property
    def ports(self) -> list[str]:
        """The ports in the cell's port order (the roles table's order)."""
        return list(self.roles)

    def schematic_ports(self) -> list[str]:
        """The ports of the hand schematic's .subckt line, in its order (LasplitError if
        the schematic or its .subckt line is missing). Compared with `ports` by LVS."""
        if not self.schematic.is_file():
            raise LasplitError(f"schematic missing for {self.name}: {self.schematic}")
        m = re.search(rf"^\.subckt\s+{re.escape(self.name)}\s+([^\n]*)$",
                      self.schematic.read_text(), re.M | re.I)
        if not m:
            raise LasplitError(f"{self.schematic}: no .subckt {self.name}")
        return [p for p in m.group(1).split() if "=" not in p]

    def of(self, role: str) -> list[str]:
        """The ports of a role, in port order."""
        return [p for p in self.ports if self.roles[p] == role]

    def port(self, role: str) -> str:
        """The one port of a role (every role but input has exactly one)."""
        (p,) = self.of(role)
        return p

    @property
    def inputs(self) -> list[str]:
        return self.of("input")

    @property
    def output(self) -> str:
        return self.port("output")

    def function(self, output: str | None = None) -> Function:
        return Function(self.functions[output or self.output], self.inputs, self.kind.state)

    @property
    def kind(self) -> families.Family:
        """The cell's family (its roles, cycle, characterization and view templates)."""
        return families.get(self.family)

    def module(self, procedure: str):
        """The module of the cell's family that carries out a procedure (family.PROCEDURES)."""
        return self.kind.module(procedure)

    # --- layout -------------------------------------------------------------------
    @functools.cached_property
    def sites(self) -> int:
        return self._layout().sites(self)

    def draw(self):
        """The layout on the hd template: a gdstk.Library with the top cell NAME."""
        return self._layout().draw(self)

    def _layout(self):
        if self.layout is None:
            raise LasplitError(f"{self.name} has no layout: describe its stick rows "
                               f"(layout=Sticks(...)) in lasplit/cells/{self.name}.py")
        return self.layout
