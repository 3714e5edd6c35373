# map one design onto a merged library
yosys -import

read_liberty -lib $::env(PINCAP_LIBERTY)
read_verilog $::env(PINCAP_DESIGN)
synth -top $::env(PINCAP_TOP) -flatten -noabc

# ABC's Liberty mapper needs a two-input gate, which none of our twins is, so generic logic goes
# to the internal gates that the library can stand for and techmap puts the twins in their place.
# The script leaves out scorr, which only warns on a network without registers.
set count_file $::env(PINCAP_WORK)/generic_cells.txt
tee -q -o $count_file select -count t:\$*
set handle [open $count_file]
set count_text [read $handle]
close $handle
if {![regexp {(\d+) objects} $count_text -> generic]} {
  error "cannot read the generic cell count from '$count_text'"
}
if {$generic > 0} {
  if {$::env(PINCAP_GATES) eq ""} {
    error "the library holds no cell for the $generic generic cells left after synth"
  }
  abc -script {+strash;dch,-f;map} -g $::env(PINCAP_GATES)
  techmap -map $::env(PINCAP_GATE_MAP)
}

opt_clean
check -assert
write_verilog -noattr $::env(PINCAP_MAPPED)
