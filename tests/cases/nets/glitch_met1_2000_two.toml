layer = "met1"
length_um = 2000
slew_ps = 500

[victim]
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.14
side = "right"
driver = "drv_x4"
driver_ohm = 2170
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.14
side = "left"
driver = "drv_x4"
driver_ohm = 2170
receiver = "rx_lvt"
receiver_ff = 2.0
