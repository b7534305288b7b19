[[conductor]]
name = "a"
layer = "met1"
left = 0.0
width = 0.14
thickness = 0.36
