"""scrl_inv_1: the split-level charge-recovery inverter (S. G. Younis, Asymptotically
Zero Energy Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994),
sec. 4.2, Fig. 4.1).

A CMOS inverter whose pull-up source is PHI and pull-down source PHI_B, followed by
a transmission gate (nfet gate P, pfet gate P_B) to the output Y.
"""
from __future__ import annotations

from lasplit import tech
from lasplit.cells.cell import Cell
from lasplit.layout.stick import Sticks

CELL = Cell(
    name="scrl_inv_1",
    summary="split-level charge-recovery inverter (S. G. Younis, Asymptotically Zero Energy "
            "Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), Fig. 4.1)",
    family="scrl_gate",
    roles={"A": "input", "P": "pass", "P_B": "pass_b", "PHI": "rail_hi", "PHI_B": "rail_lo",
           "VGND": "ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "power", "Y": "output"},
    functions={"Y": "!A"},
    kit=tech.KIT_INV,
    # A's poly shared and contacted left; P and P_B split, run past Y to contacts stacked
    # beside the rows; YB and Y strapped. Four sites: a met2 track for each control pin.
    layout=Sticks(
        p=("PHI", "A", "YB", "P_B", "Y"),
        n=("PHI_B", "A", "YB", "P", "Y"),
        gates={"A": "c0 mid", "P": "c3 mid", "P_B": "c3 upper"},
        pins={"PHI": 0, "PHI_B": 1, "P_B": 2, "P": 3},
    ),
)
