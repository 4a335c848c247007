* lvs_port_extra: an extra port VX, attached to nothing: a port error
* Derived from schematics/scrl_inv_1.cdl by one change (tests/test_lvs.py checks it).
.subckt scrl_inv_1 A P P_B PHI PHI_B VGND VNB VPB VPWR Y VX
XMP1 YB A PHI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1 YB A PHI_B VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 YB P Y VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 YB P_B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
