// ------------------------------------------------------------------
// fa_1_toggle.v: one sky130 fa_1 for the power figure
// ------------------------------------------------------------------
module fa_1_toggle (A, B, CIN, COUT, SUM);
  input  A, B, CIN;
  output COUT, SUM;

  sky130_fd_sc_hd__fa_1 adder (.A(A), .B(B), .CIN(CIN), .COUT(COUT), .SUM(SUM));
endmodule
