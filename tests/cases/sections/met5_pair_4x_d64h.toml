kit = "sky130A"
region_um = 343.7504

[[conductor]]
name = "a"
layer = "met5"
left = 0.0
width = 6.4

[[conductor]]
name = "b"
layer = "met5"
left = 12.8
width = 6.4
