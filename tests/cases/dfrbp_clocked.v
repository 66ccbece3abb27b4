// ------------------------------------------------------------------
// dfrbp_clocked.v: one sg13g2 dfrbp_1 for the power bench
// ------------------------------------------------------------------
module dfrbp_clocked (CLK, D, RESET_B, Q, Q_N);
  input  CLK, D, RESET_B;
  output Q, Q_N;

  sg13g2_dfrbp_1 u (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule
