layer = "met1"
length_um = 1200
slew_ps = 350

[victim]
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.28
side = "right"
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0

[[aggressor]]
spacing_um = 0.28
side = "left"
driver = "drv_x1"
driver_ohm = 7670
receiver = "rx_lvt"
receiver_ff = 2.0
