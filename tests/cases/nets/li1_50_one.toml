layer = "li1"
length_um = 50
slew_ps = 100

[victim]
driver = "sky130_fd_sc_hd__buf_1"
driver_ohm = 9690
receiver = "sky130_fd_sc_hd__buf_4"
receiver_ff = 2.06

[[aggressor]]
spacing_um = 0.17
driver = "sky130_fd_sc_hd__buf_4"
driver_ohm = 2180
receiver = "sky130_fd_sc_hd__buf_1"
receiver_ff = 1.64
