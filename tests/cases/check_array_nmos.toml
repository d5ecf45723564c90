# Two thick-oxide nfet groups crossed in a 2 x 2 map, sources on the ring's net
cell = "check_nmos"
kit = "sky130"
device = "sky130_fd_pr__nfet_g5v0d10v5"
finger_w_um = 2
l_um = 0.5

[groups.A]
units = 2
drain = "da"
gate = "g"
source = "vss"

[groups.B]
units = 2
drain = "db"
gate = "g"
source = "vss"

[pattern]
rows = ["A B", "B A"]

[centroid]
groups = ["A", "B"]
tolerance_um = 0.01

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
