// one ebufn_2 driving an inverter, so that te_b reaches y through a net that floats while te_b is high
// ABC maps no three-state driver, so this netlist is timed as it is written.
module enable_path(a, te_b, y);
  input a;
  wire a;
  input te_b;
  wire te_b;
  output y;
  wire y;
  wire z;
  uf_ebufn_2 driver (
    .A(a),
    .TE_B(te_b),
    .Z(z)
  );
  uf_clkinv_4 receiver (
    .A(z),
    .Y(y)
  );
endmodule
