// three six-stage chains through every twin, one for each input of the mux2i_1
// Each chain runs nor3_1 A, a21oi_1 A1, the mux2i_1 pin, clkinv_4, ebufn_2 A and buf_8, with every
// side input tied in the netlist. chain_case.v holds the same side inputs by case analysis.
module chain_tied (a0, a1, s, y0, y1, y2);
  input a0, a1, s;
  output y0, y1, y2;

  wire [5:0] p, q, r;

  // through A0, with S low
  uf_nor3_1 p_nor (.A(a0), .B(1'b0), .C(1'b0), .Y(p[0]));
  uf_a21oi_1 p_aoi (.A1(p[0]), .A2(1'b1), .B1(1'b0), .Y(p[1]));
  uf_mux2i_1 p_mux (.A0(p[1]), .A1(1'b1), .S(1'b0), .Y(p[2]));
  uf_clkinv_4 p_inv (.A(p[2]), .Y(p[3]));
  uf_ebufn_2 p_drive (.A(p[3]), .TE_B(1'b0), .Z(p[4]));
  uf_buf_8 p_out (.A(p[4]), .X(y0));

  // through A1, with S high
  uf_nor3_1 q_nor (.A(a1), .B(1'b0), .C(1'b0), .Y(q[0]));
  uf_a21oi_1 q_aoi (.A1(q[0]), .A2(1'b1), .B1(1'b0), .Y(q[1]));
  uf_mux2i_1 q_mux (.A0(1'b0), .A1(q[1]), .S(1'b1), .Y(q[2]));
  uf_clkinv_4 q_inv (.A(q[2]), .Y(q[3]));
  uf_ebufn_2 q_drive (.A(q[3]), .TE_B(1'b0), .Z(q[4]));
  uf_buf_8 q_out (.A(q[4]), .X(y1));

  // through S, with A0 low and A1 high
  uf_nor3_1 r_nor (.A(s), .B(1'b0), .C(1'b0), .Y(r[0]));
  uf_a21oi_1 r_aoi (.A1(r[0]), .A2(1'b1), .B1(1'b0), .Y(r[1]));
  uf_mux2i_1 r_mux (.A0(1'b0), .A1(1'b1), .S(r[1]), .Y(r[2]));
  uf_clkinv_4 r_inv (.A(r[2]), .Y(r[3]));
  uf_ebufn_2 r_drive (.A(r[3]), .TE_B(1'b0), .Z(r[4]));
  uf_buf_8 r_out (.A(r[4]), .X(y2));
endmodule
