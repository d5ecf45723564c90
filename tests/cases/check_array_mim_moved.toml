# The map of check_array_mim.toml with the upper CB unit drawn into CA
cell = "check_mim"
kit = "sky130"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_um = 5

[groups.CA]
units = 3
top = "ta"
bottom = "ba"

[groups.CB]
units = 1
top = "tb"
bottom = "bb"

[pattern]
rows = ["CA CA", "CB CA"]

[dummies]
rings = 1
port = "bb"
