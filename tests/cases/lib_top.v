// Two SCRL inverters in a row (Liberty gate: every instance must link to a liberty cell).
module lib_top (a, p, p_b, phi, phi_b, y);
  input a, p, p_b, phi, phi_b;
  output y;
  wire n1;
  scrl_inv_1 u1 (.A(a), .P(p), .P_B(p_b), .PHI(phi), .PHI_B(phi_b), .Y(n1));
  scrl_inv_1 u2 (.A(n1), .P(p), .P_B(p_b), .PHI(phi), .PHI_B(phi_b), .Y(y));
endmodule
