* Twin function check: DC operating point of {cell} at every input vector
{models}
.include "{netlist}"
.temp 25

VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
{sources}
Xdut {nodes} {cell}

* a weak pull to mid-rail shows an output that nothing drives
{pulls}
Vmid mid 0 {mid}

.control
{steps}
.endc
.end
