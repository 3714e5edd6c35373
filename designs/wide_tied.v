// wide fan-outs on one net: a21oi_1 into six clkinv_4, nor3_1 into four, clkinv_4 into sixteen
// Up to their threshold the receivers take less charge than over the whole edge, so these nets
// test the delay-threshold window where it is weakest, on the net's own slew.
module wide_tied (a, c, b, y, w, z);
  input a, c, b;
  output [5:0] y;
  output [3:0] w;
  output [15:0] z;

  wire six, four, sixteen;

  uf_a21oi_1 aoi (.A1(a), .A2(1'b1), .B1(1'b0), .Y(six));
  uf_clkinv_4 y0 (.A(six), .Y(y[0]));
  uf_clkinv_4 y1 (.A(six), .Y(y[1]));
  uf_clkinv_4 y2 (.A(six), .Y(y[2]));
  uf_clkinv_4 y3 (.A(six), .Y(y[3]));
  uf_clkinv_4 y4 (.A(six), .Y(y[4]));
  uf_clkinv_4 y5 (.A(six), .Y(y[5]));

  uf_nor3_1 stack (.A(c), .B(1'b0), .C(1'b0), .Y(four));
  uf_clkinv_4 w0 (.A(four), .Y(w[0]));
  uf_clkinv_4 w1 (.A(four), .Y(w[1]));
  uf_clkinv_4 w2 (.A(four), .Y(w[2]));
  uf_clkinv_4 w3 (.A(four), .Y(w[3]));

  uf_clkinv_4 root (.A(b), .Y(sixteen));
  uf_clkinv_4 z0 (.A(sixteen), .Y(z[0]));
  uf_clkinv_4 z1 (.A(sixteen), .Y(z[1]));
  uf_clkinv_4 z2 (.A(sixteen), .Y(z[2]));
  uf_clkinv_4 z3 (.A(sixteen), .Y(z[3]));
  uf_clkinv_4 z4 (.A(sixteen), .Y(z[4]));
  uf_clkinv_4 z5 (.A(sixteen), .Y(z[5]));
  uf_clkinv_4 z6 (.A(sixteen), .Y(z[6]));
  uf_clkinv_4 z7 (.A(sixteen), .Y(z[7]));
  uf_clkinv_4 z8 (.A(sixteen), .Y(z[8]));
  uf_clkinv_4 z9 (.A(sixteen), .Y(z[9]));
  uf_clkinv_4 z10 (.A(sixteen), .Y(z[10]));
  uf_clkinv_4 z11 (.A(sixteen), .Y(z[11]));
  uf_clkinv_4 z12 (.A(sixteen), .Y(z[12]));
  uf_clkinv_4 z13 (.A(sixteen), .Y(z[13]));
  uf_clkinv_4 z14 (.A(sixteen), .Y(z[14]));
  uf_clkinv_4 z15 (.A(sixteen), .Y(z[15]));
endmodule
