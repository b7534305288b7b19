layer = "met4"
length_um = 2000
slew_ps = 100

[victim]
driver = "sky130_fd_sc_hd__buf_8"
driver_ohm = 1150
receiver = "sky130_fd_sc_hd__buf_4"
receiver_ff = 2.06

[[aggressor]]
spacing_um = 0.6
side = "right"
driver = "sky130_fd_sc_hd__buf_4"
driver_ohm = 2180
receiver = "sky130_fd_sc_hd__buf_1"
receiver_ff = 1.64

[[aggressor]]
spacing_um = 0.6
side = "left"
driver = "sky130_fd_sc_hd__buf_4"
driver_ohm = 2180
receiver = "sky130_fd_sc_hd__buf_1"
receiver_ff = 1.64
