[array]
layer = "met1"
width = 0.14
pitch = 0.28

[[conductor]]
name = "a"
layer = "met1"
left = 5.0
width = 0.14
