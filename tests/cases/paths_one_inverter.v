// one inverter between an input and an output
module paths_one_inverter (a, y);
  input a;
  output y;

  uf_clkinv_4 only (.A(a), .Y(y));
endmodule
