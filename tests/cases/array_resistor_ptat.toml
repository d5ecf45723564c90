# R1 and R2 of the sensor core's PTAT loop, res_high_po segments interleaved in one row, in the
# array spec format; nil-drift core of this commit still writes the one-port format
cell = "ptat_resistors_high"
kit = "sky130"
device = "sky130_fd_pr__res_high_po_0p35"
segment_w_um = 0.35
l_um = 17.27

[groups.R1]
units = 6
from = "ptat_b"
to = "ptat_c"

[groups.R2]
units = 44
from = "vref"
to = "ref_e"

[pattern]
rows = [
    "R2 R2 R2 R2 R1 R2 R2 R2 R2 R2 R2 R2 R1 R2 R2 R2 R2 R2 R2 R2 R1 R2 R2 R2 R2 R2 R2 R2 R2 R1 R2 R2 R2 R2 R2 R2 R2 R1 R2 R2 R2 R2 R2 R2 R2 R1 R2 R2 R2 R2",
]

[dummies]
rings = 1

[guard_ring]
kind = "ptap"
width_um = 1.5
port = "vss"
