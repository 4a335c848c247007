"""scrl_nand2_1: the split-level charge-recovery NAND2 (Younis 1994, 4.2).

Two parallel pfets from the inner node YB to PHI, two series nfets to PHI_B (A at
YB, B at PHI_B, the series node S between them), a hold pfet S-YB gated by B (the
extra transistor of the lecture notes: S follows YB while B = 0), and the pass gate
(P, P_B) to Y. Its reverse gate is another cell (lasplit.sim.sequence.reverse).
"""
from __future__ import annotations

from lasplit.cells.cell import Cell

CELL = Cell(
    name="scrl_nand2_1",
    summary="split-level charge-recovery NAND2 with a series-node hold pfet",
    roles={"A": "input", "B": "input", "Y": "output", "PHI": "rail_hi", "PHI_B": "rail_lo",
           "P": "pass", "P_B": "pass_b", "VPWR": "power", "VGND": "ground",
           "VPB": "nwell", "VNB": "pwell"},
    functions={"Y": "!(A&B)"},
    kit="sky130_fd_sc_hd__nand2_1",
    optional={"XMPH": "the hold pfet: S follows YB while B = 0, where the top nfet cannot pass "
                      "YB's high level"},
)
