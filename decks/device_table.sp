* device table: ${device} w=${w} l=${l} at ${process} ${temp} C, gate values ${first_vgs} to ${last_vgs}
* Each gate value has three copies of the device, one for each excited terminal (drain, gate,
* bulk), so one ac run gives three columns of the terminal admittance matrix.

.lib "${models}" ${process}

vdm dm 0 dc 0
vbm bm 0 dc 0
${instances}

.control
option temp=${temp}
set wr_singlescale
set wr_vecnames
set appendwrite
foreach vbs ${vbs_values}
  alter vbm dc = $$vbs
  foreach vds ${vds_values}
    alter vdm dc = $$vds
    op
    wrdata ${dc_file} ${dc_vectors}
    destroy all
    ac lin 1 1meg 1meg
    wrdata ${ac_file} ${ac_vectors}
    destroy all
  end
end
.endc
.end
