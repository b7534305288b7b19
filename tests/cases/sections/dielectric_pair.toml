dielectric = 3.9

[[conductor]]
name = "a"
left = 0.0
width = 1.0
bottom = 1.0
thickness = 1.0

[[conductor]]
name = "b"
left = 2.0
width = 1.0
bottom = 1.0
thickness = 1.0
