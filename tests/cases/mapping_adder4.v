// A case of tests/test_mapping.py: a 4-bit adder with carry in and out.
module mapping_adder4 (input [3:0] a, b, input cin, output [3:0] sum, output cout);
  assign {cout, sum} = a + b + cin;
endmodule
