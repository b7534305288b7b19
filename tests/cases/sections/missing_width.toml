[[conductor]]
name = "a"
layer = "met1"
left = 0.0
