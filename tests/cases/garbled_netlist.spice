* uf_a21oi_1 with device X3 missing its bulk terminal
.subckt uf_a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 n199_47 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n113_297 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
X2 Y B1 n113_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
X3 VGND B1 Y sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 VPWR A2 n113_297 VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.15
X5 Y A1 n199_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends uf_a21oi_1
