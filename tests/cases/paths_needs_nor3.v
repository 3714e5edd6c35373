// a design that needs a cell the test library lacks
module paths_needs_nor3 (a, b, c, y);
  input a, b, c;
  output y;

  uf_nor3_1 gate (.A(a), .B(b), .C(c), .Y(y));
endmodule
