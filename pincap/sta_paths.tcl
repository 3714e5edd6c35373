# input-to-output path delays of a mapped design
read_liberty $::env(PINCAP_LIBERTY)
set_cmd_units -time ns -capacitance fF
read_verilog $::env(PINCAP_NETLIST)
link_design $::env(PINCAP_TOP)

set_input_transition $::env(PINCAP_SLEW_NS) [all_inputs]
set_load $::env(PINCAP_LOAD_FF) [all_outputs]

puts "pincap_units"
report_units

foreach input $::env(PINCAP_INPUTS) {
  foreach output $::env(PINCAP_OUTPUTS) {
    foreach from {rise fall} {
      foreach to {rise fall} {
        puts "pincap_path $input $from $output $to"
        report_checks -unconstrained -${from}_from [get_ports $input] -${to}_to [get_ports $output] \
          -format full -digits 5 -fields {slew cap}
      }
    }
  }
}
puts "pincap_end"
