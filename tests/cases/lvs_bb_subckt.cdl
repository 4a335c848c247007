* lvs_bb_subckt: the pass gate called as subcircuit scrl_tgate, which nothing defines: a black box
* Derived from schematics/scrl_inv_1.cdl by one change (tests/test_lvs.py checks it).
.subckt scrl_inv_1 A P P_B PHI PHI_B VGND VNB VPB VPWR Y
XMP1 YB A PHI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1 YB A PHI_B VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XTG YB P P_B Y VNB VPB scrl_tgate
.ends
