// scrl_pipe2: a two-stage forward SCRL pipeline with its reverse gates (S. G. Younis,
// Asymptotically Zero Energy Computing Using Split-Level Charge Recovery Logic (MIT PhD
// thesis, 1994), sec. 4.3), built of scrl_nand2_1 and scrl_inv_1, and the SCRL
// bidirectional latch scrl_tgl_1 that holds its output. Structural; placed and routed
// as written. OUT = IN & IN2; HOLD = OUT, held after OUT has gone back to vdd/2.
//
//   F1: NAND(IN, IN2) -> n1  rails PHI1/PHI1_B, pass gate on while P1 is high
//   F2: n1 -> OUT            rails PHI2/PHI2_B, pass gate on while P2 is high
//   R1: OUT -> n1            restores n1 (= F2^-1): rails PSI2/PSI2_B, pass gate on while P1 is low
//   R2: RIN -> OUT           restores OUT (= F3^-1 of a next stage): rails PSI3/PSI3_B, pass gate on while P2 is low
//   L3: OUT -> HOLD          the latch: forward gate F3/F3_B joins AF = OUT to its held node Y = HOLD,
//                            reverse gate R3/R3_B joins AR = RHOLD (the inverse stage's restore
//                            of HOLD, from outside) to it
//
// Rail names follow the 6-phase, 12-tick scheme (block/README.md): PSIk are the
// rails of the reverse gate that restores n(k-1). The NAND is not invertible: its
// node n1 is restored by the next stage's inverse (R1), and its inputs IN, IN2 come
// from outside and are not restored here. Reversibility is broken at the entry, as
// at the end of the pipeline (Younis, Asymptotically Zero Energy Computing...,
// sec. 4.3 and 4.8): RIN comes from outside the block.
// Every power-clock, pass-gate and latch control is a block port on its own pin; VPWR/VGND/VPB/VNB
// (well bias only) are connected by the flow's power grid.
module scrl_pipe2 (IN, IN2, RIN, RHOLD, OUT, HOLD,
                   PHI1, PHI1_B, PHI2, PHI2_B, PSI2, PSI2_B, PSI3, PSI3_B,
                   P1, P1_B, P2, P2_B, F3, F3_B, R3, R3_B);
  input IN, IN2, RIN, RHOLD;
  output OUT, HOLD;
  input PHI1, PHI1_B, PHI2, PHI2_B, PSI2, PSI2_B, PSI3, PSI3_B;
  input P1, P1_B, P2, P2_B;
  input F3, F3_B, R3, R3_B;
  wire n1;

  scrl_nand2_1 F1 (.A(IN), .B(IN2), .Y(n1), .PHI(PHI1), .PHI_B(PHI1_B), .P(P1), .P_B(P1_B));
  scrl_inv_1   F2 (.A(n1),  .Y(OUT), .PHI(PHI2), .PHI_B(PHI2_B), .P(P2),   .P_B(P2_B));
  scrl_inv_1   R1 (.A(OUT), .Y(n1),  .PHI(PSI2), .PHI_B(PSI2_B), .P(P1_B), .P_B(P1));
  scrl_inv_1   R2 (.A(RIN), .Y(OUT), .PHI(PSI3), .PHI_B(PSI3_B), .P(P2_B), .P_B(P2));
  scrl_tgl_1   L3 (.AF(OUT), .AR(RHOLD), .Y(HOLD), .F(F3), .F_B(F3_B), .R(R3), .R_B(R3_B));
endmodule
