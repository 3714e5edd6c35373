# map one design onto a merged library
yosys -import

read_liberty -lib $::env(PINCAP_LIBERTY)
read_verilog $::env(PINCAP_DESIGN)
synth -top $::env(PINCAP_TOP) -flatten

# ABC refuses a library with a single cell class and warns while converting
# it, so we call it only when generic logic is left after synth.
set count_file $::env(PINCAP_WORK)/generic_cells.txt
tee -q -o $count_file select -count t:\$*
set handle [open $count_file]
set count_text [read $handle]
close $handle
if {![regexp {(\d+) objects} $count_text -> generic]} {
  error "cannot read the generic cell count from '$count_text'"
}
if {$generic > 0} {
  abc -liberty $::env(PINCAP_LIBERTY)
}

opt_clean
check -assert
write_verilog -noattr $::env(PINCAP_MAPPED)
