* timed path delays: ${design} from ${input} at ${corner}, side inputs ${side_text}

${models}
.temp ${temp}
${includes}

vpower vpwr 0 ${vdd}
vin ${input_node} 0 pwl(${input_wave})
${side_sources}

* held starts
${holds}

* mapped netlist
${instances}

* output loads
${loads}

.control
tran ${step} ${stop} 0 ${step}
${measures}
.endc
.end
