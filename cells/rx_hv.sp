.subckt rx_hv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends rx_hv
