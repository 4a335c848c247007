// Two SCRL NAND2s in a row (Liberty gate: linking and OpenSTA's numbers): u1's inputs
// come from the ports a and b, u2's A from u1's Y and its B from the port b2.
module lib_top (a, b, b2, p, p_b, phi, phi_b, y);
  input a, b, b2, p, p_b, phi, phi_b;
  output y;
  wire n1;
  scrl_nand2_1 u1 (.A(a), .B(b), .P(p), .P_B(p_b), .PHI(phi), .PHI_B(phi_b), .Y(n1));
  scrl_nand2_1 u2 (.A(n1), .B(b2), .P(p), .P_B(p_b), .PHI(phi), .PHI_B(phi_b), .Y(y));
endmodule
