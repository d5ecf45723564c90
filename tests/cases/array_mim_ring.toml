# Two cross-coupled groups of 5 um units on a shared bottom net, with a ring of dummies tied
# to the substrate ring
cell = "mim_ring"
kit = "sky130"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_um = 5.0

[groups.CA]
units = 2
top = "ta"
bottom = "mid"

[groups.CB]
units = 2
top = "tb"
bottom = "mid"

[pattern]
rows = ["CA CB", "CB CA"]

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
