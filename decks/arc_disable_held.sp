* three-state disable sweep: ${cell} at ${corner}, ${point_count} points
* The output is held at the threshold by a source, as by a driver it contends with. The disable
* delay runs from the input's threshold crossing until the channel current of the devices on the
* output falls through ${share} of its value before the edge. The current into the source also
* carries the edge's coupling, which stops when the ramp ends, so its crossing jumps between
* nearby slews; the reported delay still reads that current, at ${reported_share} of its value.

.lib "${models}" ${process}
.temp ${temp}
.include "${netlist}"

vsupply vdd 0 ${vdd}
${pin_sources}
vreference reference 0 pulse(0 ${vdd} 1p 10p 10p 1n 1)
xcell ${cell_nodes} ${cell}
${output_holds}

.control
save ${saves}

* every vector repeats its last value once, because ngspice cannot index a one-value vector
compose ramp values ${ramps}
compose stop values ${stops}
compose step values ${steps}
${vectors}
let points = length(ramp) - 1
let k = 0
while k < points
  let r = ramp[k]
  let s = stop[k]
  let m = step[k]
  let lead = 1p
  let w = 1
${alters}
  alter @vreference[pulse] = [ 0 ${vdd} $$&lead $$&r $$&r $$&w 2 ]
  tran $$&m $$&s 0 $$&m
  let drawn = i(vheld_$$node)
${channels}
  meas tran before find driven at=$$&lead
  let target = ${share} * before
  let last = s - m
  meas tran after find driven at=$$&last
  meas tran delay trig v(reference) val=${half} rise=1 targ driven val=$$&target cross=1
  meas tran held_before find drawn at=$$&lead
  let reported_target = ${reported_share} * held_before
  meas tran reported trig v(reference) val=${half} rise=1 targ drawn val=$$&reported_target cross=1
  echo "disable_point $$&k $$&delay $$&reported $$&before $$&after"
  destroy all
  let k = k + 1
end
.endc
.end
