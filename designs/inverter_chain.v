// five inverters in a row, with a one- and a two-stage branch off the second stage
module inverter_chain (a, y, z, w);
  input a;
  output y, z, w;

  wire n1, n2, n3, n4, n5;

  // The stages are instantiated, not written as ~, because Yosys folds a
  // double inversion away even when the net between is marked (* keep *).

  // main chain
  uf_clkinv_4 stage1 (.A(a), .Y(n1));
  uf_clkinv_4 stage2 (.A(n1), .Y(n2));
  uf_clkinv_4 stage3 (.A(n2), .Y(n3));
  uf_clkinv_4 stage4 (.A(n3), .Y(n4));
  uf_clkinv_4 stage5 (.A(n4), .Y(y));

  // branches, so n2 drives three inputs
  uf_clkinv_4 branch1 (.A(n2), .Y(z));
  uf_clkinv_4 branch2 (.A(n2), .Y(n5));
  uf_clkinv_4 branch3 (.A(n5), .Y(w));
endmodule
