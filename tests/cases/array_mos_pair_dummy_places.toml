# Test input: the cross-coupled pair with a dummy place in each row
cell = "opamp_miller_pair"
kit = "sky130"
device = "sky130_fd_pr__pfet_g5v0d10v5"
finger_w_um = 5
l_um = 1

[groups.M1]
units = 2
drain = "x1"
gate = "inn"
source = "tail"

[groups.M2]
units = 2
drain = "x"
gate = "inp"
source = "tail"

[pattern]
rows = ["M1 M2 D", "D M2 M1"]

[centroid]
groups = ["M1", "M2"]
tolerance_um = 0.01

[dummies]
rings = 1

[guard_ring]
kind = "ntap"
width_um = 1.5
port = "tail"
