layer = "li1"
length_um = 100
slew_ps = 500

[victim]
driver = "drv_x4"
driver_ohm = 2170
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.17
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0
