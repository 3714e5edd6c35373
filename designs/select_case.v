// select_tied.v with the ties made ports, which each setup holds by set_case_analysis
// A data input that its held select leaves unused is the free port spare.
module select_case (d0, d1, s, r, hold_low, hold_high, spare, y0, y1, y2, y3);
  input d0, d1, s, r, hold_low, hold_high, spare;
  output y0, y1, y2, y3;

  wire [2:0] m;
  wire r_n;

  uf_mux2i_1 by_a0 (.A0(d0), .A1(spare), .S(hold_low), .Y(m[0]));
  uf_clkinv_4 out0 (.A(m[0]), .Y(y0));
  uf_mux2i_1 by_a1 (.A0(spare), .A1(d1), .S(hold_high), .Y(m[1]));
  uf_clkinv_4 out1 (.A(m[1]), .Y(y1));
  uf_mux2i_1 by_s (.A0(hold_low), .A1(hold_high), .S(s), .Y(m[2]));
  uf_clkinv_4 out2 (.A(m[2]), .Y(y2));

  // r moves S and, through r_n, A0 on the same edge
  uf_clkinv_4 flip (.A(r), .Y(r_n));
  uf_mux2i_1 rejoin (.A0(r_n), .A1(hold_low), .S(r), .Y(y3));
endmodule
