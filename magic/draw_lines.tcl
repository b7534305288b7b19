# the driver sets layer, width, spacing (empty for a single line), count, lengths and variant, all in um

proc draw_lines {cell length} {
    global layer width spacing count

    load $cell
    set pitch [expr {$spacing eq "" ? 0 : $width + $spacing}]
    foreach name [lrange {a b c} 0 [expr {$count - 1}]] {
        set bottom [expr {[lsearch {a b c} $name] * $pitch}]
        set top [expr {$bottom + $width}]
        box values 0um ${bottom}um ${length}um ${top}um
        paint $layer
        label $name c $layer
    }

    extract all
    ext2spice cthresh 0
    ext2spice
    if {![file exists $cell.spice]} {
        error "ext2spice wrote no $cell.spice"
    }
}

# magic reports most failures without raising an error, so the layer is checked first
# and the rust side checks that both netlists hold the expected capacitors
if {[catch {
    if {[tech layers $layer] eq ""} {
        error "$layer is not a layer of [tech name]"
    }
    if {$count < 1 || $count > 3 || ($count > 1 && $spacing eq "")} {
        error "$count lines at spacing {$spacing} cannot be drawn"
    }
    units internal
    snap internal
    extract style ngspice($variant)
    foreach cell {short long} length $lengths {
        draw_lines $cell $length
    }
} message]} {
    puts stderr "draw_lines.tcl: $message"
    exit 1
}
quit -noprompt
