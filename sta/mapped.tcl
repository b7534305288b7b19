# the caller sets LIBERTY and MAPPED in the environment as paths, TOP as the module name,
# INPUT_SLEW (20 to 80 percent, ns) and LOAD (pF)

read_liberty $::env(LIBERTY)
read_verilog $::env(MAPPED)
link_design $::env(TOP)

set_cmd_units -time ns -capacitance pF
set_input_transition $::env(INPUT_SLEW) [all_inputs]
set_load $::env(LOAD) [all_outputs]

# longest path from any input to any output
set from [all_inputs]
set to [all_outputs]
report_checks -unconstrained -path_delay max -from $from -to $to -fields {slew cap input_pins} -digits 3
set path_ends [find_timing_paths -unconstrained -path_delay max -from $from -to $to]
if {[llength $path_ends] > 0} {
    set points [get_property [lindex $path_ends 0] points]
    set arrival [get_property [lindex $points end] arrival]
    puts [format "delay_ps = %.3f" [expr {$arrival * 1e3}]]
}
