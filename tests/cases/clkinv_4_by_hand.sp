* clkinv_4 rising-edge charge up to the threshold, both edges' charge between the 20 and 80 percent
* crossings, small-signal AC and DC check, written without the reference code
${models}
.include "${netlist}"
.temp 25

vpwr vpwr 0 1.8
va a 0 pwl(0 0 ${start} 0 ${stop} 1.8)
xramp a 0 0 vpwr vpwr y uf_clkinv_4
cy y 0 ${load}

vb b 0 pwl(0 1.8 ${start} 1.8 ${stop} 0)
xfall b 0 0 vpwr vpwr yb uf_clkinv_4
cyb yb 0 ${load}

vs s 0 dc 0.9 ac 1
xsmall s 0 0 vpwr vpwr ys uf_clkinv_4
cys ys 0 ${load}

.control
tran ${step} ${stop} 0 ${step}
meas tran q integ i(va) from=${start} to=${t50}
echo "hand q $$&q"
meas tran qr integ i(va) from=${t20} to=${t80}
echo "hand qr $$&qr"
meas tran qf integ i(vb) from=${t20} to=${t80}
echo "hand qf $$&qf"
ac lin 1 1meg 1meg
let c = -imag(i(vs)) / (2 * pi * 1e6)
echo "hand c $$&c"
alter vs dc = ${vm}
op
let ys = v(ys)
echo "hand ys $$&ys"
.endc
.end
