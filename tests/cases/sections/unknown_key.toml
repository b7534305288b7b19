[[conductor]]
name = "a"
layer = "met1"
left = 0.0
width = 0.14
height_um = 1.4
