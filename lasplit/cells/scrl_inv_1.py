"""scrl_inv_1: the split-level charge-recovery inverter (Younis 1994, Fig. 4.1).

A CMOS inverter whose pull-up source is PHI and pull-down source PHI_B, followed by
a transmission gate (nfet gate P, pfet gate P_B) to the output Y.
"""
from __future__ import annotations

NAME = "scrl_inv_1"
PORTS = ["A", "P", "P_B", "PHI", "PHI_B", "VGND", "VNB", "VPB", "VPWR", "Y"]
ROLES = {"A": "input", "Y": "output", "PHI": "rail_hi", "PHI_B": "rail_lo",
         "P": "pass", "P_B": "pass_b", "VPWR": "power", "VGND": "ground",
         "VPB": "nwell", "VNB": "pwell"}
FUNCTION = "!A"
SITES = None  # set by the layout


def draw():
    raise NotImplementedError("layout generator not written yet")
