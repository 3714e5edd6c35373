* one clkinv_4 into 5 fF from a 0.1 ns slew input, written without the paths code
${models}
.include "${netlist}"
.temp 25

vpwr vpwr 0 1.8
va a 0 pulse(0 1.8 200p 166.667p 166.667p 1.5n 4n)
xinv a 0 0 vpwr vpwr y uf_clkinv_4
cy y 0 5f

.control
tran 0.5p 3.5n 0 0.5p
meas tran out_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran out_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo "hand out_fall $$&out_fall"
echo "hand out_rise $$&out_rise"
.endc
.end
