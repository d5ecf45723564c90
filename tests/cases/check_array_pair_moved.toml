# The pair of check_array_pair.toml with the first unit of B drawn into A
cell = "check_pair"
kit = "sky130"
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

[groups.A]
units = 3
port = "EA"

[groups.B]
units = 1
port = "EB"

[pattern]
rows = ["A A A B"]

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "VSS"
