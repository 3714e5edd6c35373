* a plain 5 fF capacitor on the pin, and a resistor to hold the output
.subckt linear_pin A VGND VNB VPB VPWR Y
C1 A VGND 5f
R1 Y VGND 1k
.ends
