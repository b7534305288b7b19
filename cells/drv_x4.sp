.subckt drv_x4 in out vdd vss
* pairs repeated, because ngspice can drop m= on a subcircuit
xn0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp0 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn2 out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp2 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
xn3 out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp3 out in vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends drv_x4
