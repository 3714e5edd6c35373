// inputs straight into each mux2i_1 pin, and a select that reconverges at a mux2i_1
// Each select drives an inverter, so that every mux2i_1 output has a pin load. The side inputs
// are tied in the netlist. select_case.v holds them by case analysis.
module select_tied (d0, d1, s, r, y0, y1, y2, y3);
  input d0, d1, s, r;
  output y0, y1, y2, y3;

  wire [2:0] m;
  wire r_n;

  uf_mux2i_1 by_a0 (.A0(d0), .A1(1'b1), .S(1'b0), .Y(m[0]));
  uf_clkinv_4 out0 (.A(m[0]), .Y(y0));
  uf_mux2i_1 by_a1 (.A0(1'b0), .A1(d1), .S(1'b1), .Y(m[1]));
  uf_clkinv_4 out1 (.A(m[1]), .Y(y1));
  uf_mux2i_1 by_s (.A0(1'b0), .A1(1'b1), .S(s), .Y(m[2]));
  uf_clkinv_4 out2 (.A(m[2]), .Y(y2));

  // r moves S and, through r_n, A0 on the same edge
  uf_clkinv_4 flip (.A(r), .Y(r_n));
  uf_mux2i_1 rejoin (.A0(r_n), .A1(1'b0), .S(r), .Y(y3));
endmodule
