* scrl_nand2_1: split-level charge-recovery (SCRL) NAND2 (S. G. Younis, Asymptotically
* Zero Energy Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994),
* sec. 4.2; Lecture notes on SCRL, MIT reversible-computing course: the extra transistor
* for partially conducting pull-down networks).
* Hand-written; never derived from the layout.
*   pull-up: two parallel pfets from YB to PHI, gates A and B
*   pull-down: two series nfets from YB to PHI_B, A on top (at YB), B at PHI_B;
*     S is the series node between them
*   hold: a pfet from S to YB, gate B. While the rails split with B = 0 the bottom
*     nfet is off and the top nfet (gate A) cannot pass YB's high level to S: without
*     it S would be left about a threshold below vdd, and follow through the turning-off
*     nfet. With it S follows YB through a device that passes a high level. It is off
*     while B = 1 (S then sits at PHI_B through the bottom nfet) and while B rests at
*     vdd/2 with S and YB at vdd/2. No input makes a path from PHI to PHI_B: with B = 0
*     the bottom nfet is off, with B = 1 the hold pfet is.
*   pass gate: YB to Y, nfet gate P, pfet gate P_B
*   bodies on VPB (nwell) and VNB (p-substrate); the met1 rails VPWR and VGND
*   only bias the wells through the kit tap cells and carry no cell current.
* Sizes in um (the kit models set .option scale=1u). W 0.36 under areaid.standardc
* is the kit's special_nfet_01v8.
.subckt scrl_nand2_1 A B P P_B PHI PHI_B VGND VNB VPB VPWR Y
XMPA YB A PHI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB YB B PHI VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNA YB A S VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMNB S B PHI_B VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPH S B YB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN2 YB P Y VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 YB P_B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
