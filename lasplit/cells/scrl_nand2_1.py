"""scrl_nand2_1: the split-level charge-recovery NAND2 (S. G. Younis, Asymptotically Zero
Energy Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), sec. 4.2).

Two parallel pfets from the inner node YB to PHI, two series nfets to PHI_B (A at
YB, B at PHI_B, the series node S between them), a hold pfet S-YB gated by B (the
extra transistor for partially conducting pull-down networks of the Lecture notes on
SCRL, MIT reversible-computing course: S follows YB while B = 0), and the pass gate
(P, P_B) to Y. Its reverse gate is another cell (lasplit.sim.sequence.reverse).
"""
from __future__ import annotations

from lasplit.cells.cell import Cell
from lasplit.layout.stick import Route, Sticks

CELL = Cell(
    name="scrl_nand2_1",
    summary="split-level charge-recovery NAND2 with a series-node hold pfet",
    family="scrl_gate",
    roles={"A": "input", "B": "input", "P": "pass", "P_B": "pass_b", "PHI": "rail_hi",
           "PHI_B": "rail_lo", "VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power",
           "Y": "output"},
    functions={"Y": "!(A&B)"},
    kit="sky130_fd_sc_hd__nand2_1",
    # The hold pfet left of the parallel pair, one B contact between its two B gates,
    # A contacted on its gate (its neighbours are B and the pass gate), the pass gate
    # as in scrl_inv_1. A's contact sits 210 nm from S's and YB's n contacts: neither
    # may rise beside it on li1 or met1, or the router finds no room for an mcon and
    # its met1 pad on A (pin access; B's needs only S's met1 kept off it). So both rise
    # on met2 in their columns: YB's two p contacts meet on li1 under PHI and its n
    # contact lands on that wire; S's n contact lands on a met1 wire on track 4, above
    # the input windows, that drops to its p contact in column 0, 420 nm from B. Those
    # met2 risers stand over tracks 2 and 3, so PHI and PHI_B take tracks 1 and 0.
    layout=Sticks(
        p=("S", "B", "YB", "B", "PHI", "A", "YB", "P_B", "Y"),
        n=("-", "-", "PHI_B", "B", "S", "A", "YB", "P", "Y"),
        gates={"B": "c1 mid", "A": "g2 mid", "P": "c5 mid", "P_B": "c5 upper"},
        routes=(Route("YB", "li1", "upper", "p1 p3 n3:met2"),
                Route("S", "met1", 4, "p0 n2:met2")),
        pins={"PHI_B": 0, "PHI": 1, "P_B": 4, "P": 5},
    ),
)
