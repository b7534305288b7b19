.subckt unknown_device in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v9 w=0.65 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends unknown_device
