# Timing capacitor: one group of 16 units of 19 um with a ring of dummies
cell = "mim_ct16"
kit = "sky130"
device = "sky130_fd_pr__cap_mim_m3_1"
unit_um = 19.0

[groups.CT]
units = 16
top = "ct"
bottom = "vss"

[pattern]
rows = ["CT CT CT CT", "CT CT CT CT", "CT CT CT CT", "CT CT CT CT"]

[dummies]
rings = 1
port = "vss"
