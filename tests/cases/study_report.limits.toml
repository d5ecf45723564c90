# Study report test limits
kind = "analog"
kit = "sky130"

[[corner]]
name = "a_started"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "startup_zero_time"
figure = "zero_state.settle_us"
max = 200
unit = "us"

[[spec]]
name = "startup_zero_level"
figure = "zero_state.level_ratio"
min = 0.5

[[spec]]
name = "startup_zero_stretch"
figure = "zero_state.swing_pct"
max = 5
stretch = true
