kit = "sky130A"

[[conductor]]
name = "a"
layer = "met2"
left = 0.0
width = 0.14

[[conductor]]
name = "b"
layer = "met2"
left = 0.28
width = 0.14
