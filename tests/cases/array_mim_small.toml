# Test input: units of 1 um, too small for the met4 tracks of two groups and the dummies
cell = "mim_small"
kit = "sky130"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_um = 1.0

[groups.CA]
units = 2
top = "ta"
bottom = "bot"

[groups.CB]
units = 2
top = "tb"
bottom = "bot"

[pattern]
rows = ["CA CB", "CB CA"]

[dummies]
rings = 1
port = "bot"
