# the caller sets LEF, DEF, RULES and SPEF in the environment, all as paths

read_lef $::env(LEF)
read_def $::env(DEF)

# a threshold of zero keeps every coupling capacitor, and max_res 0 keeps every segment
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RULES) -coupling_threshold 0 -max_res 0

write_spef $::env(SPEF)
if {![file exists $::env(SPEF)]} {
    puts stderr "extract.tcl: write_spef wrote no $::env(SPEF)"
    exit 1
}
