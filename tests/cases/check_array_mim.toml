# Two MIM groups of 5 um units crossed in a 2 x 2 map, dummies on the bottom plate's net of CB
cell = "check_mim"
kit = "sky130"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_um = 5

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
tolerance_um = 0.01

[dummies]
rings = 1
port = "bb"
