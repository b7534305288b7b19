kit = "sky130A"

[array]
layer = "met1"
width = 0.14
pitch = 0.28
