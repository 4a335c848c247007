* scrl_inv_1: split-level charge-recovery (SCRL) inverter: S. G. Younis, Asymptotically
* Zero Energy Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994),
* sec. 4.2, Fig. 4.1.
* Hand-written; never derived from the layout.
*   inverter: pull-up source PHI, pull-down source PHI_B, input A, output YB
*   pass gate: YB to Y, nfet gate P, pfet gate P_B
*   bodies on VPB (nwell) and VNB (p-substrate); the met1 rails VPWR and VGND
*   only bias the wells through the kit tap cells and carry no cell current.
* Sizes in um (the kit models set .option scale=1u). W 0.36 under areaid.standardc
* is the kit's special_nfet_01v8.
.subckt scrl_inv_1 A P P_B PHI PHI_B VGND VNB VPB VPWR Y
XMP1 YB A PHI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN1 YB A PHI_B VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 YB P Y VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 YB P_B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
