# Two groups of 7.5 um units cross-coupled in a 2 x 2 map, with a ring of dummies
cell = "mim_cross"
kit = "sky130"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_um = 7.5

[groups.CA]
units = 2
top = "ta"
bottom = "ba"

[groups.CB]
units = 2
top = "tb"
bottom = "bb"

[pattern]
rows = ["CA CB", "CB CA"]

[centroid]
groups = ["CA", "CB"]
tolerance_um = 0.0

[dummies]
rings = 1
port = "vss"
