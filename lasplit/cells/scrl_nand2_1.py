"""scrl_nand2_1: the split-level charge-recovery NAND2 (Younis 1994, 4.2).

Two parallel pfets from the inner node YB to PHI, two series nfets to PHI_B (A at
YB, B at PHI_B, the series node S between them), a hold pfet S-YB gated by B (the
extra transistor of the lecture notes: S follows YB while B = 0), and the pass gate
(P, P_B) to Y. Its reverse gate is another cell (lasplit.sim.sequence.reverse).
"""
from __future__ import annotations

from lasplit.cells.cell import Cell
from lasplit.layout.stick import Route, Sticks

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
    # The hold pfet left of the parallel pair, one B contact between its two B gates,
    # A contacted on its gate (its neighbours are B and the pass gate), the pass gate
    # as in scrl_inv_1. YB's two p contacts meet on li1 under PHI and its n contact
    # comes up on met1 past A's contact; S crosses over PHI_B on met1.
    layout=Sticks(
        p=("S", "B", "YB", "B", "PHI", "A", "YB", "P_B", "Y"),
        n=("-", "-", "PHI_B", "B", "S", "A", "YB", "P", "Y"),
        gates={"B": "c1 mid", "A": "g2 mid", "P": "c5 mid", "P_B": "c5 upper"},
        routes=(Route("YB", "li1", "upper", "p1 p3 n3:met1"),
                Route("S", "met1", 3, "p0 n2")),
        pins={"PHI_B": 1, "PHI": 2, "P_B": 4, "P": 5},
    ),
)
