# the caller sets LIBERTY, DESIGN and MAPPED in the environment as paths, and TOP as the module name

yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang $::env(DESIGN)
yosys synth -flatten -top $::env(TOP)

# flops, when the design has any
set flops [yosys tee -q -s result.string select -count t:\$_*FF*_ t:\$_*LATCH*_ t:\$_SR_*_]
if {![regexp {^(\d+) objects} $flops -> count]} {
    error "cannot count the flops: $flops"
}
if {$count > 0} {
    yosys dfflibmap -liberty $::env(LIBERTY)
}

yosys abc -liberty $::env(LIBERTY)
yosys opt_clean -purge
yosys stat -liberty $::env(LIBERTY)

# any cell whose type begins with $ is internal or generic, so it was not mapped
yosys select -assert-none t:\$*

# -noexpr writes a leftover generic gate as an instance, not an expression, so the caller's netlist check sees it
yosys write_verilog -noattr -noexpr $::env(MAPPED)
