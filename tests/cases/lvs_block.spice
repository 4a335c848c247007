* lvs_block: two scrl_inv_1 in a chain, for LVS with leaf SPICE read separately
* (the leaf cell is not defined here: tests/test_lvs.py passes it as a leaf or not).
.subckt lvs_block A Y P P_B PHI PHI_B VGND VNB VPB VPWR
X0 A P P_B PHI PHI_B VGND VNB VPB VPWR MID scrl_inv_1
X1 MID P P_B PHI PHI_B VGND VNB VPB VPWR Y scrl_inv_1
.ends
