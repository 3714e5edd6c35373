* linear stand-in for a three-state buffer: 3 fF on A, 1 fF on TE_B, 2 fF on Z (1 Gohm keeps Z defined at DC)
.subckt linear_tristate A TE_B VGND VNB VPB VPWR Z
C1 A VGND 3f
C2 TE_B VGND 1f
C3 Z VGND 2f
R1 Z VGND 1g
.ends
