layer = "met4"
length_um = 700
slew_ps = 80

[victim]
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.6
driver = "drv_x4"
driver_ohm = 2170
receiver = "rx_lvt"
receiver_ff = 2.0
