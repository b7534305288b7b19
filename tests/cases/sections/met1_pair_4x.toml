kit = "sky130A"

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
