* device tables: ${device} at ${process}, ${tables}
* The models are loaded once. W and L are reached by alterparam and reset, which re-expand the
* subcircuit as a fresh parse would (an altered instance w keeps the bin and the subcircuit's
* delvto and nrd of the parse), temperature by option temp, and gate values by alter. Each
* gate value has two copies of the device: x with its drain driven at 0 and its gate at 90
* degrees, b with its bulk driven. An ac run at 1 and 2 MHz gives three columns of the terminal
* admittance matrix. A dc sweep of the drain gives the terminal currents.

${models}
.param wdev=${w} ldev=${l}

vdm dm 0 dc 0
vbm bm 0 dc 0
${instances}
.save ${saved}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
set numdgt=14
${blocks}
.endc
.end
