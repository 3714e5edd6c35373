* arc delay sweep: ${cell} at ${corner}, ${point_count} runs

.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"

vsupply vdd 0 ${vdd}
${pin_sources}
vreference reference 0 pulse(0 ${vdd} 1p 10p 10p 1n 2)
xcell ${cell_nodes} ${cell}
${output_loads}
${output_holds}

.control
save v(reference) ${saved}

* every vector repeats its last value once, because ngspice cannot index a one-value vector
compose ramp values ${ramps}
compose stop values ${stops}
compose step values ${steps}
compose falls values ${falls}
${vectors}
let points = length(ramp) - 1
let k = 0
while k < points
  let r = ramp[k]
  let s = stop[k]
  let m = step[k]
  let f = falls[k]
  let lead = ${lead}
  let w = 1
${alters}
  alter @vreference[pulse] = [ 0 ${vdd} $$&lead $$&r $$&r $$&w 2 ]
  if f > 0.5
    set edge = fall
    set start = ${high}
    set end = ${low}
    stop when v($$node) < ${settled_low} when v(reference) > ${half}
  else
    set edge = rise
    set start = ${low}
    set end = ${high}
    stop when v($$node) > ${settled_high} when v(reference) > ${half}
  end

  * one output edge from the DC operating point, until the output is near its rail and the related pin
  * past its threshold (a fast cell on a slow ramp can settle first), or the stop time
  tran $$&m $$&s 0 $$&m

  * the related pin follows the reference ramp exactly, so the trigger is taken from it
  meas tran delay trig v(reference) val=${half} rise=1 targ v($$node) val=${half} $$edge=1
  meas tran slew trig v($$node) val=$$start $$edge=1 targ v($$node) val=$$end $$edge=1
  let settled = v($$node)[length(time) - 1]

  echo "arc_point $$&k $$&delay $$&slew $$&settled"
  destroy all
  delete all
  let k = k + 1
end
.endc
.end
