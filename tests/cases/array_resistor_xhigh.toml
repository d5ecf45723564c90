# Two xhigh_po strings interdigitated in one row, RA of six segments and RB of four
cell = "res_xhigh_pair"
kit = "sky130"
device = "sky130_fd_pr__res_xhigh_po_0p35"
segment_w_um = 0.35
l_um = 10

[groups.RA]
units = 6
from = "a_in"
to = "a_out"

[groups.RB]
units = 4
from = "b_in"
to = "b_out"

[pattern]
rows = ["RA RB RA RA RB RB RA RA RB RA"]

[centroid]
groups = ["RA", "RB"]
tolerance_um = 0.5

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
