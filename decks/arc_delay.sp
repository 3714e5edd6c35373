* arc delay sweep: ${cell} ${related_pin} to ${output} at ${corner}, side inputs ${side_text}

.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"

vsupply vdd 0 ${vdd}
${side_sources}
vin ${related_node} 0 pulse(0 ${vdd} 1p 10p 10p 1n 1)
xcell ${cell_nodes} ${cell}
cload ${output_node} 0 1f

.control
compose load values ${loads}
compose ramp values ${ramps}
compose width values ${widths}
compose stop values ${stops}
compose step values ${steps}
let points = length(load)
let k = 0
while k < points
  let c = load[k]
  let r = ramp[k]
  let w = width[k]
  let s = stop[k]
  let m = step[k]
  let lead = 1p
  let second = lead + r + w
  alter cload = $$&c
  alter @vin[pulse] = [ 0 ${vdd} $$&lead $$&r $$&r $$&w 1 ]
  tran $$&m $$&s 0 $$&m

  * input rising
  meas tran delay_a trig v(${related_node}) val=${half} rise=1 targ v(${output_node}) val=${half} ${edge_a}=1
  meas tran slew_a trig v(${output_node}) val=${start_a} ${edge_a}=1 targ v(${output_node}) val=${end_a} ${edge_a}=1
  meas tran settled_a find v(${output_node}) at=$$&second

  * input falling, searched from the start of its ramp
  meas tran delay_b trig v(${related_node}) val=${half} fall=1 td=$$&second targ v(${output_node}) val=${half} ${edge_b}=1 td=$$&second
  meas tran slew_b trig v(${output_node}) val=${start_b} ${edge_b}=1 td=$$&second targ v(${output_node}) val=${end_b} ${edge_b}=1 td=$$&second
  meas tran settled_b find v(${output_node}) at=$$&s

  echo "arc_point $$&k $$&delay_a $$&slew_a $$&settled_a $$&delay_b $$&slew_b $$&settled_b"
  destroy all
  let k = k + 1
end
.endc
.end
