// logic that Yosys maps onto the twins, then a large buffer that it cannot infer
module mapped_logic (a, b, c, d, p, q, y);
  input a, b, c, d;
  output p, q, y;

  wire drive;

  assign p = ~((a & b) | c);
  assign q = ~(p | d);

  // a buffer has no logic to map, so it is instantiated
  uf_buf_8 driver (.A(q), .X(drive));
  assign y = ~drive;
endmodule
