// an and-or-invert into a three-input nor, then a large buffer and an inverter
module stack_paths (a, b, c, d, e, p, q, y);
  input a, b, c, d, e;
  output p, q, y;

  wire drive;

  // Every stage is instantiated, because Yosys maps a three-input nor as two-input ones (nor3_1
  // with C held low), and here each input of the three-high stack must switch. p and q are ports,
  // so each stage drives a pin and a port.
  uf_a21oi_1 aoi (.A1(a), .A2(b), .B1(c), .Y(p));
  uf_nor3_1 stack (.A(p), .B(d), .C(e), .Y(q));
  uf_buf_8 driver (.A(q), .X(drive));
  uf_clkinv_4 last (.A(drive), .Y(y));
endmodule
