# Test input: a device the kit table lacks
cell = "pnp_1x8"
kit = "sky130"
device = "sky130_fd_pr__pnp_05v5_W9p99L9p99"

# Q3 of the reference branch is not in this array yet. It joins with the
# reference branch, as a group of its own with the port E3.

[groups.Q1]
units = 1
port = "E1"

[groups.Q8]
units = 8
port = "E8"

# Common centroid, top row first
[pattern]
rows = [
    "Q8 Q8 Q8",
    "Q8 Q1 Q8",
    "Q8 Q8 Q8",
]

# Q1 and Q8 share a centroid, as the ratio of the delta-VBE pair needs
[centroid]
groups = ["Q1", "Q8"]
tolerance_um = 0.01

# One ring of dummy units, emitters on VSS
[dummies]
rings = 1

# Substrate ring around the array; it also carries the bases and collectors
[guard_ring]
kind = "ptap"
width_um = 1.5
port = "VSS"
