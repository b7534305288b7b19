# nets of the timed-paths bench at every corner; a net on a layer that is not supported stays in,
# is refused with the reason and stands in signoff/pending as miss:path-NAME
input_slew_ps = 100
load_ff = 10
nets = [
    "tests/cases/nets/li1_50_one.toml",
    "tests/cases/nets/li1_200_two.toml",
    "tests/cases/nets/met1_2_one.toml",
    "tests/cases/nets/met1_100_one_2x.toml",
    "tests/cases/nets/met1_1000_one.toml",
    "tests/cases/nets/met1_500_two.toml",
    "tests/cases/nets/met4_2000_two_2x.toml",
    "tests/cases/nets/met1_2050_one_wide.toml",
    "tests/cases/nets/met2_500_one.toml",
    "tests/cases/nets/met3_1000_two_2x.toml",
]
