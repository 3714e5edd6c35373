* ebufn_2 disable into a 1 Mohm resistor and 1 fF, both edges, written without the timing code
* x0 drives Z low against a pull-up (0 to Z), x1 drives it high against a pull-down (1 to Z).
* TE_B rises in 50 ps, a 0.03 ns slew between 20 and 80 percent.
${models}
.include "${netlist}"
.temp 25

vpwr vpwr 0 1.8
vlow a_low 0 0
vhigh a_high 0 1.8
vte te_b 0 pwl(0 0 10p 0 60p 1.8)

x0 a_low te_b 0 0 vpwr vpwr z0 uf_ebufn_2
rup z0 vpwr 1meg
cload0 z0 0 1f

x1 a_high te_b 0 0 vpwr vpwr z1 uf_ebufn_2
rdown z1 0 1meg
cload1 z1 0 1f

.control
tran 0.1p 4n 0 0.1p
meas tran te_middle when v(te_b)=0.9 rise=1
meas tran low_before find v(z0) at=5p
meas tran high_before find v(z1) at=5p
let low_target = low_before + 0.18
let high_target = high_before - 0.18
meas tran low_moved when v(z0)=$$&low_target rise=1
meas tran high_moved when v(z1)=$$&high_target fall=1
echo "by_hand $$&te_middle $$&low_before $$&low_moved $$&high_before $$&high_moved"
.endc
.end
