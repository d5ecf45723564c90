# The row of check_array_row.toml with its dummy drawn as a third unit of A
cell = "check_row"
kit = "sky130"
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

[groups.A]
units = 3
port = "EA"

[groups.B]
units = 2
port = "EB"

[pattern]
rows = ["A A A B B"]

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "VSS"
