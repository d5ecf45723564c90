# RA has a segment in the top row and one in the bottom row, so its series jump would cross the middle row
cell = "res_crossing"
kit = "sky130"
device = "sky130_fd_pr__res_high_po_0p35"
segment_w_um = 0.35
l_um = 10

[groups.RA]
units = 2
from = "a_in"
to = "a_out"

[groups.RB]
units = 4
from = "b_in"
to = "b_out"

[pattern]
rows = ["RA RB", "RB RB", "RA RB"]

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
