* mux2i_1 S rising with A0=1 A1=0 at the fastest slew into the lightest load: ngspice's own
* overshoot of the inner node n27_297, which the device tables must reach
${models}
.include "${netlist}"
.temp 25

vpwr vpwr 0 ${vdd}
va0 a0 0 ${vdd}
va1 a1 0 0
vs s 0 pwl(0 0 ${start} 0 ${stop} ${vdd})
x1 a0 a1 s 0 0 vpwr vpwr y uf_mux2i_1
cy y 0 ${load}

.control
tran ${step} ${end} 0 ${step}
let across = v(x1.n27_297) - v(y)
let above = v(x1.n27_297) - v(vpwr)
meas tran ramp_vds max across from=${start} to=${stop}
meas tran whole_vds max across
meas tran whole_vbs max above
echo "overshoot ramp_vds $$&ramp_vds"
echo "overshoot whole_vds $$&whole_vds"
echo "overshoot whole_vbs $$&whole_vbs"
.endc
.end
