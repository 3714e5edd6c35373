* ebufn_2 disable with Z held at half the rail, written without the timing code; the waveform and
* the channel current of the four devices on Z are written out, and the delays are read from them
* in the test
${models}
.include "${netlist}"
.temp 25

vpwr vpwr 0 1.8
va a 0 ${a}
vte te_b 0 pwl(0 0 ${start} 0 ${stop} 1.8)
vz z 0 0.9
x1 a te_b 0 0 vpwr vpwr z uf_ebufn_2

.control
save i(vz) v(te_b) @m.x1.x1.msky130_fd_pr__nfet_01v8[id] @m.x1.x11.msky130_fd_pr__nfet_01v8[id] @m.x1.x4.msky130_fd_pr__pfet_01v8_hvt[id] @m.x1.x8.msky130_fd_pr__pfet_01v8_hvt[id]
tran ${step} ${end} 0 ${step}
let channel = @m.x1.x1.msky130_fd_pr__nfet_01v8[id] + @m.x1.x11.msky130_fd_pr__nfet_01v8[id] + @m.x1.x4.msky130_fd_pr__pfet_01v8_hvt[id] + @m.x1.x8.msky130_fd_pr__pfet_01v8_hvt[id]
wrdata ${table} i(vz) v(te_b) channel
.endc
.end
