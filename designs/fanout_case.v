// fanout_tied.v with the ties made ports, which each setup holds by set_case_analysis
// a21oi_1 A2 is left free, because with A1 held low it cannot move the output.
module fanout_case (a, hold_a1, free_a2, hold_b, hold_c, y0, y1, y2, y3);
  input a, hold_a1, free_a2, hold_b, hold_c;
  output y0, y1, y2, y3;

  wire spread;

  uf_a21oi_1 weak (.A1(hold_a1), .A2(free_a2), .B1(a), .Y(spread));
  uf_clkinv_4 left (.A(spread), .Y(y0));
  uf_clkinv_4 right (.A(spread), .Y(y1));
  uf_nor3_1 merge (.A(spread), .B(hold_b), .C(hold_c), .Y(y2));
  uf_buf_8 driver (.A(y2), .X(y3));
endmodule
