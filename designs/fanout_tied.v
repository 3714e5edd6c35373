// a21oi_1 B1 fans out into two clkinv_4 and a nor3_1, whose net also drives a buf_8 into a heavy load
// The side inputs are tied in the netlist. fanout_case.v is the same netlist held by case analysis.
module fanout_tied (a, y0, y1, y2, y3);
  input a;
  output y0, y1, y2, y3;

  wire spread;

  uf_a21oi_1 weak (.A1(1'b0), .A2(1'b1), .B1(a), .Y(spread));
  uf_clkinv_4 left (.A(spread), .Y(y0));
  uf_clkinv_4 right (.A(spread), .Y(y1));
  uf_nor3_1 merge (.A(spread), .B(1'b0), .C(1'b0), .Y(y2));
  uf_buf_8 driver (.A(y2), .X(y3));
endmodule
