* device tables: ${device} at ${process}, ${tables}
* The models are loaded once. W and L are reached by alterparam and reset, which re-expand the
* subcircuit as a fresh parse would (an altered instance w keeps the bin and the subcircuit's
* delvto and nrd of the parse), temperature by option temp, and gate values by alter. Each
* gate value has three copies of the device, one for each excited terminal (drain, gate, bulk),
* so one ac run gives three columns of the terminal admittance matrix. A dc sweep of the drain
* gives the terminal currents.

.lib "${models}" ${process}
.param wdev=${w} ldev=${l}

vdm dm 0 dc 0
vbm bm 0 dc 0
${instances}
.save ${saved}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
${blocks}
.endc
.end
