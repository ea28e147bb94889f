// A case of tests/test_mapping.py: the functions of four release cells (a21oi, xor2, mux2i, inv),
// which ABC maps to one cell each when it has a buffer and a two-input gate beside them.
module mapping_functions (input a, b, c, d, e, f, g, h, output y_aoi, y_xor, y_mux, y_inv);
  assign y_aoi = ~((a & b) | c);
  assign y_xor = d ^ e;
  assign y_mux = ~(g ? f : e);
  assign y_inv = ~h;
endmodule
