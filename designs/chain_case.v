// chain_tied.v with the ties made two ports, which each setup holds by set_case_analysis
// The mux2i_1 data input that the held select leaves unused is the free port spare, as a user's
// design would have it.
module chain_case (a0, a1, s, hold_low, hold_high, spare, y0, y1, y2);
  input a0, a1, s, hold_low, hold_high, spare;
  output y0, y1, y2;

  wire [5:0] p, q, r;

  // through A0, with S low
  uf_nor3_1 p_nor (.A(a0), .B(hold_low), .C(hold_low), .Y(p[0]));
  uf_a21oi_1 p_aoi (.A1(p[0]), .A2(hold_high), .B1(hold_low), .Y(p[1]));
  uf_mux2i_1 p_mux (.A0(p[1]), .A1(spare), .S(hold_low), .Y(p[2]));
  uf_clkinv_4 p_inv (.A(p[2]), .Y(p[3]));
  uf_ebufn_2 p_drive (.A(p[3]), .TE_B(hold_low), .Z(p[4]));
  uf_buf_8 p_out (.A(p[4]), .X(y0));

  // through A1, with S high
  uf_nor3_1 q_nor (.A(a1), .B(hold_low), .C(hold_low), .Y(q[0]));
  uf_a21oi_1 q_aoi (.A1(q[0]), .A2(hold_high), .B1(hold_low), .Y(q[1]));
  uf_mux2i_1 q_mux (.A0(spare), .A1(q[1]), .S(hold_high), .Y(q[2]));
  uf_clkinv_4 q_inv (.A(q[2]), .Y(q[3]));
  uf_ebufn_2 q_drive (.A(q[3]), .TE_B(hold_low), .Z(q[4]));
  uf_buf_8 q_out (.A(q[4]), .X(y1));

  // through S, with A0 low and A1 high
  uf_nor3_1 r_nor (.A(s), .B(hold_low), .C(hold_low), .Y(r[0]));
  uf_a21oi_1 r_aoi (.A1(r[0]), .A2(hold_high), .B1(hold_low), .Y(r[1]));
  uf_mux2i_1 r_mux (.A0(hold_low), .A1(hold_high), .S(r[1]), .Y(r[2]));
  uf_clkinv_4 r_inv (.A(r[2]), .Y(r[3]));
  uf_ebufn_2 r_drive (.A(r[3]), .TE_B(hold_low), .Z(r[4]));
  uf_buf_8 r_out (.A(r[4]), .X(y2));
endmodule
