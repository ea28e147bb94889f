// A case of tests/test_conditional.py: one cell with conditional timing groups.
module sta_conditional (input a, input b, output x);
  xor_case u1 (.A(a), .B(b), .X(x));
endmodule
