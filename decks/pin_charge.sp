* pin charge reference: ${cell} at ${corner}
* The cell under test is the subckt as written. The held copy is the same devices flattened, so
* that every net, internal ones included, can be forced by its own source.

* the ${process} section of the kit's combined models
${models}
.temp ${temp}

${netlist}

${circuit}

.control
${control}
.endc
.end
