layer = "met2"
length_um = 800
slew_ps = 120

[victim]
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.28
driver = "drv_x4"
driver_ohm = 2170
receiver = "rx_lvt"
receiver_ff = 2.0
