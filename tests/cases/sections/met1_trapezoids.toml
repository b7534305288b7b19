kit = "sky130A"

[[conductor]]
name = "a"
layer = "met1"
left = 0.0
width = 0.28
angle_deg = 80

[[conductor]]
name = "b"
layer = "met1"
left = 0.42
width = 0.28
angle_deg = 80
