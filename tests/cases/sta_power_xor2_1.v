// One xor2_1 between ports for report_power
module top (A, B, X);
  input A, B;
  output X;
  sky130_fd_sc_hd__xor2_1 u1 (.A(A), .B(B), .X(X));
endmodule
