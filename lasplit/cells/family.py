"""Cell families: what selects a cell's roles, its cycle, its characterization and its view
templates (CharLib registers its procedures per cell kind; the kit keeps a folder per
family). A cell names its family; every module that treats cells of several kinds asks
the family for the module that does the work, by name, and never branches on a cell's
pins itself.

A Family holds:
  roles       role -> how many ports of it a cell has: (least, most), most None for any
              number (lasplit.roles is the one table of what each role is)
  modules     procedure -> the module that carries it out for the family's cells:
                cycle         the cycle on the bench: sources, wiring, levels, data items
                bench         `lasplit sim`: the cell's runs, levels and energy (sim())
                characterize  the Liberty's figures at one corner (piece_names, pieces,
                              committed_points, read: lasplit.sim.characterize's driver
                              runs every family's pieces in one pool)
                liberty       the cell's Liberty group (cell_group)
                verilog       the cell's behavioural model (from_liberty)
                datasheet     the cell's datasheet (write)
  state       the Liberty state variables its functions may name (a latch's IQ, IQN)
  words       what the family is, in a line (datasheet, README)

FAMILIES is the registry, by name. A module of a procedure is imported only when asked
for (`Family.module`), so a family's modules may import the cell registry.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, field

from lasplit.errors import LasplitError
from lasplit.roles import ROLES

ONE = (1, 1)
SUPPLIES = {"power": ONE, "ground": ONE, "nwell": ONE, "pwell": ONE}
PROCEDURES = ("cycle", "bench", "characterize", "liberty", "verilog", "datasheet")


@dataclass(frozen=True)
class Family:
    name: str
    words: str
    roles: dict[str, tuple[int, int | None]]
    modules: dict[str, str]
    state: tuple[str, ...] = field(default=())

    def __post_init__(self):
        bad = sorted(set(self.roles) - set(ROLES))
        if bad:
            raise LasplitError(f"family {self.name}: unknown roles {bad}; roles are {', '.join(ROLES)}")
        if sorted(self.modules) != sorted(PROCEDURES):
            raise LasplitError(f"family {self.name}: modules for {sorted(self.modules)}, "
                               f"wanted one for each of {', '.join(PROCEDURES)}")

    def check(self, cell) -> None:
        """LasplitError unless the cell's roles are the family's, each as many times as it
        allows, and its functions are those of its outputs naming only its inputs and the
        family's state."""
        used = list(cell.roles.values())
        bad = sorted({r for r in used if r not in self.roles})
        if bad:
            raise LasplitError(f"{cell.name}: roles {bad} are not of family {self.name}; its roles "
                               f"are {', '.join(self.roles)}")
        for role, (least, most) in self.roles.items():
            n = used.count(role)
            if n < least or (most is not None and n > most):
                want = f"{least}" if least == most else f"{least} or more" if most is None else f"{least}-{most}"
                raise LasplitError(f"{cell.name}: {want} port(s) of role '{role}' wanted, "
                                   f"found {n} (family {self.name})")

    def module(self, procedure: str):
        """The module that carries out a procedure (PROCEDURES) for the family's cells."""
        if procedure not in self.modules:
            raise LasplitError(f"family {self.name} has no procedure '{procedure}'; "
                               f"procedures are {', '.join(PROCEDURES)}")
        return importlib.import_module(self.modules[procedure])


FAMILIES = {f.name: f for f in (
    Family(
        name="scrl_gate",
        words="an SCRL gate: an inverting network between the power-clocks PHI and PHI_B, "
              "and a pass gate (P, P_B) to Y (S. G. Younis, Asymptotically Zero Energy "
              "Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), sec. 4.2)",
        roles={"input": (1, None), "output": ONE, "rail_hi": ONE, "rail_lo": ONE, "pass": ONE,
               "pass_b": ONE, **SUPPLIES},
        modules={"cycle": "lasplit.sim.sequence", "bench": "lasplit.sim.bench",
                 "characterize": "lasplit.sim.characterize",
                 "liberty": "lasplit.views.liberty", "verilog": "lasplit.views.verilog",
                 "datasheet": "lasplit.views.datasheet"}),
    Family(
        name="scrl_latch",
        words="an SCRL bidirectional latch: a forward transmission gate (F, F_B) from AF and a "
              "reverse one (R, R_B) from AR onto the held node Y (Lecture notes on SCRL, MIT "
              "reversible-computing course, the bidirectional latch; S. G. Younis, Asymptotically "
              "Zero Energy Computing Using Split-Level Charge Recovery Logic, sec. 4.3)",
        roles={"fwd_data": ONE, "rev_data": ONE, "output": ONE, "fwd_gate": ONE, "fwd_gate_b": ONE,
               "rev_gate": ONE, "rev_gate_b": ONE, **SUPPLIES},
        modules={"cycle": "lasplit.sim.latch", "bench": "lasplit.sim.latch_bench",
                 "characterize": "lasplit.sim.latch_characterize",
                 "liberty": "lasplit.views.liberty_latch", "verilog": "lasplit.views.verilog_latch",
                 "datasheet": "lasplit.views.datasheet_latch"},
        state=("IQ", "IQN")),
)}


def get(name: str) -> Family:
    if name not in FAMILIES:
        raise LasplitError(f"unknown cell family '{name}': families are {', '.join(FAMILIES)}")
    return FAMILIES[name]
