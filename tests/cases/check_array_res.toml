# Two high_po strings of two segments in one row, RA outside and RB inside
cell = "check_res"
kit = "sky130"
device = "sky130_fd_pr__res_high_po_0p35"
segment_w_um = 0.35
l_um = 5

[groups.RA]
units = 2
from = "a_in"
to = "a_out"

[groups.RB]
units = 2
from = "b_in"
to = "b_out"

[pattern]
rows = ["RA RB RB RA"]

[centroid]
groups = ["RA", "RB"]
tolerance_um = 0.01

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
