/* two inverters in a row, written as Yosys writes a mapped netlist */

module paths_mapped_pair(a, y, z);
  input a;
  wire a;
  output y;
  wire y;
  output z;
  wire z;
  wire mid;
  wire _0_;
  uf_clkinv_4 first (
    .A(a),
    .Y(_0_)
  );
  uf_clkinv_4 second (
    .A(mid),
    .Y(y)
  );
  assign mid = _0_;
  assign z = mid;
endmodule
