# The second case of the source-current repair in 100 um2 of gate area, where no whole finger counts bring M7 within the tolerance
cell = "opamp_current_area_limited"
topology = "miller"
tables = "build/gmid"

[supply]
min = "3.0 V"
max = "3.6 V"

[input]
pair = "pmos"
cm_min = "0.6 V"
cm_max = "1.4 V"

[output]
min = "0.6 V"
max = "1.4 V"
load = "5 pF"

[loop]
beta_min = 1.0
beta_max = 1.0
phase_margin = "60 deg"
gain_min = "60 dB"

[bias]
tail = "1 uA"
second_stage = "1.5 uA"
reference_p = "0.7 uA"
reference_n = "1 uA"

[sizing]
processes = ["tt", "ss", "ff", "sf", "fs"]
temperatures = ["-40 degC", "27 degC", "125 degC"]
matched_area_min = "10 um2"
gate_area_max = "100 um2"

[[corner]]
name = "tt"
process = "tt"
supply = "3.3 V"
temperature = "27 degC"
input_cm = "1.0 V"

[[corner]]
name = "ss_cold"
process = "ss"
supply = "3.0 V"
temperature = "-40 degC"
input_cm = "1.0 V"

[[corner]]
name = "ff_hot"
process = "ff"
supply = "3.6 V"
temperature = "125 degC"
input_cm = "1.0 V"
