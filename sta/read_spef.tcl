# the caller sets LIBERTY, VERILOG and SPEF in the environment as paths, and TOP as the module name

read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $::env(TOP)

# there is no crosstalk analysis, so every coupling cap is grounded at its full value
read_spef $::env(SPEF)
