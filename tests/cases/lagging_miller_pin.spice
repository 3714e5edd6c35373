* 4 fF to ground and 1 fF to an inverting output Y = VPWR - A through 10 kohm, which lags the pin at heavy loads
.subckt lagging_miller_pin A VGND VNB VPB VPWR Y
C1 A VGND 4f
C2 A Y 1f
G1 VGND Y VPWR A 0.1m
R1 Y VGND 10k
.ends
