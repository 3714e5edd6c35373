* ebufn_2 disable with Z held at half the rail, written without the timing code; the waveform is
* written out and the delay is read from it in the test
${models}
.include "${netlist}"
.temp 25

vpwr vpwr 0 1.8
va a 0 ${a}
vte te_b 0 pwl(0 0 ${start} 0 ${stop} 1.8)
vz z 0 0.9
x1 a te_b 0 0 vpwr vpwr z uf_ebufn_2

.control
tran ${step} ${end} 0 ${step}
wrdata ${table} i(vz) v(te_b)
.endc
.end
