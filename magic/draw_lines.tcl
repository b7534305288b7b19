# the driver sets layer, width, spacing (empty for a single line), lengths and variant, all in um

proc draw_lines {cell length} {
    global layer width spacing

    load $cell
    box values 0um 0um ${length}um ${width}um
    paint $layer
    label a c $layer

    if {$spacing ne ""} {
        set bottom [expr {$width + $spacing}]
        set top [expr {$bottom + $width}]
        box values 0um ${bottom}um ${length}um ${top}um
        paint $layer
        label b c $layer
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
