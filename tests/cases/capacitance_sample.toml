# singles at each width, pairs at each width and spacing, all drawn at both lengths
layers = ["met1"]
width_multiples = [1, 2, 4]
spacing_multiples = [1, 2, 4]
lengths_um = [100, 200]
