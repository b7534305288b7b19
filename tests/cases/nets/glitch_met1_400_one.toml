layer = "met1"
length_um = 400
slew_ps = 150

[victim]
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.14
driver = "drv_x4"
driver_ohm = 2170
receiver = "rx_lvt"
receiver_ff = 2.0
