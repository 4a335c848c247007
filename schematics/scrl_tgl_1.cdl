* scrl_tgl_1: SCRL bidirectional latch (Lecture notes on SCRL, MIT reversible-computing
* course, the bidirectional latch; S. G. Younis, Asymptotically Zero Energy Computing
* Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), sec. 4.3).
* Hand-written; never derived from the layout.
*   forward transmission gate: AF to the held node Y, nfet gate F, pfet gate F_B
*   reverse transmission gate: AR to Y, nfet gate R, pfet gate R_B
*   Y is passed AF's level while F is on, held while both gates are off, and taken
*   over and returned to vdd/2 by AR while R is on.
*   bodies on VPB (nwell) and VNB (p-substrate), never on a channel terminal; the met1
*   rails VPWR and VGND only bias the wells through the kit tap cells and carry no
*   cell current.
* Sizes in um (the kit models set .option scale=1u). W 0.36 under areaid.standardc
* is the kit's special_nfet_01v8.
.subckt scrl_tgl_1 AF AR F F_B R R_B VGND VNB VPB VPWR Y
XMNF AF F Y VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPF AF F_B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNR AR R Y VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMPR AR R_B Y VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
