// Like lib_top.v, but u2 is a cell no Liberty holds: OpenSTA only warns, makes it
// a black box and exits 0; the gate must still fail.
module lib_top (a, p, p_b, phi, phi_b, y);
  input a, p, p_b, phi, phi_b;
  output y;
  wire n1;
  scrl_inv_1 u1 (.A(a), .P(p), .P_B(p_b), .PHI(phi), .PHI_B(phi_b), .Y(n1));
  scrl_nand9_1 u2 (.A(n1), .P(p), .P_B(p_b), .PHI(phi), .PHI_B(phi_b), .Y(y));
endmodule
