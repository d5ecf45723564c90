# The map of check_array_nmos.toml with the upper B unit drawn into A
cell = "check_nmos"
kit = "sky130"
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w_um = 2
l_um = 0.5

[groups.A]
units = 3
drain = "da"
gate = "g"
source = "vss"

[groups.B]
units = 1
drain = "db"
gate = "g"
source = "vss"

[pattern]
rows = ["A A", "B A"]

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
