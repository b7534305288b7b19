layer = "met1"
length_um = 2050
slew_ps = 100

[victim]
driver = "sky130_fd_sc_hd__buf_8"
driver_ohm = 1150
receiver = "sky130_fd_sc_hd__buf_4"
receiver_ff = 2.06

[[aggressor]]
spacing_um = 0.14
width_um = 0.56
driver = "sky130_fd_sc_hd__buf_4"
driver_ohm = 2180
receiver = "sky130_fd_sc_hd__buf_1"
receiver_ff = 1.64
