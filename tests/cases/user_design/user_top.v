// A user's design, written as a user would: kit logic in RTL clocked by CLK, and
// beside it two SCRL stages of lasplit cells instantiated by name and a bidirectional
// latch holding one of their outputs (S. G. Younis, Asymptotically Zero Energy
// Computing Using Split-Level Charge Recovery Logic (MIT PhD thesis, 1994), sec. 4.3).
// ORFS synthesizes it with its stock script; tests/test_fragment.py runs it to route.
module user_top (
  input CLK, input D, output Q,
  input IN, input IN2, input IN3, output OUT, output OUT2,
  input PHI1, input PHI1_B, input P1, input P1_B,
  input PHI2, input PHI2_B, input P2, input P2_B,
  input RHOLD, output HOLD, input F3, input F3_B, input R3, input R3_B
);
  // kit side: an 8-bit shift register with feedback (flops, XORs, a clock tree)
  reg [7:0] sh;
  always @(posedge CLK) sh <= {sh[6:0], D ^ sh[7]};
  assign Q = ^sh;

  // SCRL side: OUT = IN & IN2, OUT2 = IN3, HOLD = OUT2 held by the latch
  scrl_stages u_scrl (.IN(IN), .IN2(IN2), .IN3(IN3), .OUT(OUT), .OUT2(OUT2),
                      .PHI1(PHI1), .PHI1_B(PHI1_B), .P1(P1), .P1_B(P1_B),
                      .PHI2(PHI2), .PHI2_B(PHI2_B), .P2(P2), .P2_B(P2_B),
                      .RHOLD(RHOLD), .HOLD(HOLD), .F3(F3), .F3_B(F3_B), .R3(R3), .R3_B(R3_B));
endmodule

// Stage 1 (rails PHI1/PHI1_B, pass gate P1/P1_B) and stage 2 (PHI2, P2): two gates a
// stage, so each power-clock and pass-gate control drives two cells. The latch L3
// (gates F3/F3_B, R3/R3_B, each control on a port of its own) holds OUT2 on HOLD; RHOLD
// restores it from outside.
module scrl_stages (
  input IN, input IN2, input IN3, output OUT, output OUT2,
  input PHI1, input PHI1_B, input P1, input P1_B,
  input PHI2, input PHI2_B, input P2, input P2_B,
  input RHOLD, output HOLD, input F3, input F3_B, input R3, input R3_B
);
  wire n1, n2;
  scrl_nand2_1 F1 (.A(IN), .B(IN2), .Y(n1), .PHI(PHI1), .PHI_B(PHI1_B), .P(P1), .P_B(P1_B));
  scrl_inv_1   G1 (.A(IN3), .Y(n2), .PHI(PHI1), .PHI_B(PHI1_B), .P(P1), .P_B(P1_B));
  scrl_inv_1   F2 (.A(n1), .Y(OUT), .PHI(PHI2), .PHI_B(PHI2_B), .P(P2), .P_B(P2_B));
  scrl_inv_1   G2 (.A(n2), .Y(OUT2), .PHI(PHI2), .PHI_B(PHI2_B), .P(P2), .P_B(P2_B));
  scrl_tgl_1   L3 (.AF(OUT2), .AR(RHOLD), .Y(HOLD), .F(F3), .F_B(F3_B), .R(R3), .R_B(R3_B));
endmodule
