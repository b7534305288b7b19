# the caller also sets INPUT_SLEW (20 to 80 percent, ns) and LOAD (pF)

source [file join [file dirname [info script]] read_spef.tcl]

set_cmd_units -time ns -capacitance pF
set_input_transition $::env(INPUT_SLEW) [get_ports victim_in]
set_load $::env(LOAD) [get_ports victim_out]

# victim path per input edge
set from [get_ports victim_in]
set to [get_ports victim_out]
foreach edge {rise fall} {
    report_checks -unconstrained -${edge}_from $from -${edge}_to $to -fields {slew cap input_pins} -digits 3
    set path_ends [find_timing_paths -unconstrained -${edge}_from $from -${edge}_to $to]
    if {[llength $path_ends] > 0} {
        set points [get_property [lindex $path_ends 0] points]
        set arrival [get_property [lindex $points end] arrival]
        puts [format "delay_%s_ps = %.3f" $edge [expr {$arrival * 1e3}]]
    }
}

# pins past max_capacitance or max_transition, read against the cell's tables by the caller
# -violators and the counts forgive a load less than 1 fF past its limit, so each check's worst pin is read as well
set listed [dict create]
foreach check {max_capacitance max_slew} {
    foreach scope {worst violators} {
        sta::redirect_string_begin
        if {$scope == "worst"} {
            report_check_types -$check -digits 6 -no_line_splits
        } else {
            report_check_types -$check -violators -digits 6 -no_line_splits
        }
        set report [sta::redirect_string_end]
        foreach line [split $report "\n"] {
            if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+\S+ \(VIOLATED\)$} $line -> pin limit value]} {
                dict set listed "$check $pin" "[get_property [get_pins $pin] direction] $value $limit"
            }
        }
    }
}
dict for {violation figures} $listed {
    puts "limit_violation = $violation $figures"
}
puts [format "limit_violations = %d" [expr {[sta::max_capacitance_violation_count] + [sta::max_slew_violation_count]}]]
