# input-to-output path delays of a mapped design, late (max) and early (min)
read_liberty $::env(PINCAP_LIBERTY)
set_cmd_units -time ns -capacitance fF
read_verilog $::env(PINCAP_NETLIST)
link_design $::env(PINCAP_TOP)

set_input_transition $::env(PINCAP_SLEW_NS) [all_inputs]
set_load $::env(PINCAP_LOAD_FF) [all_outputs]
if {$::env(PINCAP_SDC) ne ""} {
  source $::env(PINCAP_SDC)
}

puts "pincap_units"
report_units

# input pins are reported too, so that a three-state disable arc can be told from the cell's others
foreach analysis {max min} {
  puts "pincap_analysis $analysis"
  foreach input $::env(PINCAP_INPUTS) {
    foreach output $::env(PINCAP_OUTPUTS) {
      foreach from {rise fall} {
        foreach to {rise fall} {
          puts "pincap_path $input $from $output $to"
          report_checks -unconstrained -path_delay $analysis -${from}_from [get_ports $input] \
            -${to}_to [get_ports $output] -format full -digits 5 -fields {slew cap input_pins}
        }
      }
    }
  }
}
# the library's design rules, which a setup must meet for its paths to mean anything
puts "pincap_checks"
report_check_types -max_slew -max_capacitance -violators
puts "pincap_end"
