[uf_clkinv_4]
kit = "sky130_fd_sc_hd__clkinv_4"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]
supplies = ["VPWR", "VGND", "VPB", "VNB"]
function = { Y = "!A" }
three_state = { Y = "" }
area = 8.7584

[uf_a21oi_1]
kit = "sky130_fd_sc_hd__a21oi_1"
ports = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A1", "A2", "B1"]
outputs = ["Y"]
supplies = ["VPWR", "VGND", "VPB", "VNB"]
function = { Y = "!((A1&A2)|B1)" }
three_state = { Y = "" }
area = 5.0048

[uf_ebufn_2]
kit = "sky130_fd_sc_hd__ebufn_2"
ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
inputs = ["A", "TE_B"]
outputs = ["Z"]
supplies = ["VPWR", "VGND", "VPB", "VNB"]
function = { Z = "A" }
three_state = { Z = "TE_B" }
area = 11.2608
