# The row of check_array_res.toml with the second RB segment drawn into RA
cell = "check_res"
kit = "sky130"
device = "sky130_fd_pr__res_high_po_0p35"
segment_w_um = 0.35
l_um = 5

[groups.RA]
units = 3
from = "a_in"
to = "a_out"

[groups.RB]
units = 1
from = "b_in"
to = "b_out"

[pattern]
rows = ["RA RB RA RA"]

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
