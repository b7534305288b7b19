kit = "sky130A"
# 32 times met1's height of 1.3761 um
region_um = 44.0352

[[conductor]]
name = "a"
layer = "met1"
left = 0.0
width = 0.56

[[conductor]]
name = "b"
layer = "met1"
left = 1.12
width = 0.56
