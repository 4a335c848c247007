// A path SCRL stage -> latch -> SCRL stage (tests/test_latch_sta.py): u1 drives the latch's
// forward data AF, u2 reads the latch's held node Y. Each stage has its reverse gate on its
// output, as the Liberty's gates were characterized (an scrl_inv_1 fed the complement of
// Y, its pass gate the complement of the stage's): u1r reads u1's own input a, u2r the
// port rin. Every power-clock and control is a port.
module latch_path (a, ar, rin, y, phi1, phi1_b, psi1, psi1_b, p1, p1_b, f, f_b, r, r_b,
                   phi2, phi2_b, psi2, psi2_b, p2, p2_b);
  input a, ar, rin, phi1, phi1_b, psi1, psi1_b, p1, p1_b, f, f_b, r, r_b;
  input phi2, phi2_b, psi2, psi2_b, p2, p2_b;
  output y;
  wire n1, n2;
  scrl_inv_1 u1  (.A(a), .P(p1), .P_B(p1_b), .PHI(phi1), .PHI_B(phi1_b), .Y(n1));
  scrl_inv_1 u1r (.A(a), .P(p1_b), .P_B(p1), .PHI(psi1), .PHI_B(psi1_b), .Y(n1));
  scrl_tgl_1 ul  (.AF(n1), .AR(ar), .F(f), .F_B(f_b), .R(r), .R_B(r_b), .Y(n2));
  scrl_inv_1 u2  (.A(n2), .P(p2), .P_B(p2_b), .PHI(phi2), .PHI_B(phi2_b), .Y(y));
  scrl_inv_1 u2r (.A(rin), .P(p2_b), .P_B(p2), .PHI(psi2), .PHI_B(psi2_b), .Y(y));
endmodule
