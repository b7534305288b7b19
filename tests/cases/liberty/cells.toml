include = "signoff/anrc.limits.toml"

# one cell, so that a restricted characterisation runs in about a minute
[library]
cells = ["sky130_fd_sc_hd__buf_1"]
parasitics = "c"

[[bench]]
name = "characterise_buf_1"
command = "target/release/anrc liberty --cells sky130_fd_sc_hd__buf_1"
cell = ["sky130_fd_sc_hd__buf_1"]
