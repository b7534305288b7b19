# the met2 case is refused, and stays in as a listed miss
swap_victim = "glitch_met1_1200_two_2x_350ps"

[[case]]
net = "tests/cases/nets/glitch_li1_100_one.toml"
slew_ps = 500

[[case]]
net = "tests/cases/nets/glitch_li1_300_two.toml"
slew_ps = 100

[[case]]
net = "tests/cases/nets/glitch_li1_500_two_2x.toml"
slew_ps = 250

[[case]]
net = "tests/cases/nets/glitch_met1_400_one.toml"
slew_ps = 150

[[case]]
net = "tests/cases/nets/glitch_met1_1000_two.toml"
slew_ps = 50

[[case]]
net = "tests/cases/nets/glitch_met1_1200_two_2x.toml"
slew_ps = 350

[[case]]
net = "tests/cases/nets/glitch_met1_1300_two_mixed.toml"
slew_ps = 70

[[case]]
net = "tests/cases/nets/glitch_met1_2000_two.toml"
slew_ps = 500

[[case]]
net = "tests/cases/nets/glitch_met4_700_one_2x.toml"
slew_ps = 80

[[case]]
net = "tests/cases/nets/glitch_met4_1000_one.toml"
slew_ps = 300

[[case]]
net = "tests/cases/nets/glitch_met4_1200_two.toml"
slew_ps = 500

[[case]]
net = "tests/cases/nets/glitch_met4_1800_two_2x.toml"
slew_ps = 50

[[case]]
net = "tests/cases/nets/glitch_met2_800_one_2x.toml"
slew_ps = 120
