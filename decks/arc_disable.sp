* three-state disable sweep: ${cell} at ${corner}, ${point_count} runs
* A resistor pulls the output towards the other rail, beside the table's load. The disable delay
* runs from the input's threshold crossing until the output has moved ${moved} V from its driven
* level. A run that never moves that far prints none instead of a delay.

.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"

vsupply vdd 0 ${vdd}
${pin_sources}
vreference reference 0 pulse(0 ${vdd} 1p 10p 10p 1n 2)
xcell ${cell_nodes} ${cell}
${output_loads}

.control
save v(reference) ${saved}

* every vector repeats its last value once, because ngspice cannot index a one-value vector
compose ramp values ${ramps}
compose stop values ${stops}
compose step values ${steps}
compose rising values ${rising}
${vectors}
let points = length(ramp) - 1
let k = 0
while k < points
  let r = ramp[k]
  let s = stop[k]
  let m = step[k]
  let way = 2 * rising[k] - 1
  let lead = ${lead}
  let w = 1
${alters}
  alter @vreference[pulse] = [ 0 ${vdd} $$&lead $$&r $$&r $$&w 2 ]
  let ramped = lead + r
  if way > 0
    stop when time > $$&ramped when v($$node) > ${stop_high}
  else
    stop when time > $$&ramped when v($$node) < ${stop_low}
  end

  * one disabling edge from the DC operating point, past the ramp and until the output is well past the move
  tran $$&m $$&s 0 $$&m

  meas tran before find v($$node) at=$$&lead
  let last = v($$node)[length(time) - 1]
  let travel = way * (last - before)
  let target = before + way * ${moved}
  if travel >= ${moved}
    meas tran delay trig v(reference) val=${half} rise=1 targ v($$node) val=$$&target cross=1
    echo "disable_point $$&k $$&before $$&last $$&delay"
  else
    echo "disable_point $$&k $$&before $$&last none"
  end
  destroy all
  delete all
  let k = k + 1
end
.endc
.end
