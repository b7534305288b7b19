# singles at each width, pairs at each width and spacing, three equal lines at each width and
# three-line spacing, all drawn at both lengths
layers = ["li1", "met1", "met2", "met3", "met4", "met5"]
width_multiples = [1, 2, 4]
spacing_multiples = [1, 2, 4]
three_line_spacing_multiples = [1, 2]
lengths_um = [100, 200]
