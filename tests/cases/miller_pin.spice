* 4 fF to ground and 1 fF to an ideal inverting output, Y = VPWR - A through 100 ohm (0.6 ps at 5 fF)
.subckt miller_pin A VGND VNB VPB VPWR Y
C1 A VGND 4f
C2 A Y 1f
G1 VGND Y VPWR A 10m
R1 Y VGND 100
.ends
