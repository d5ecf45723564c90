# Test input: a substrate ring of 0.405 um, just under the 0.41 um its contacts need
cell = "mim_ring_narrow"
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
width_um = 0.405
port = "vss"
