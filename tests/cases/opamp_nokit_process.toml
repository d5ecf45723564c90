# Test input: a process the tables lack
cell = "opamp_miller"
topology = "miller"
tables = "build/gmid"

[supply]
min = "3.0 V"
max = "3.6 V"

# The input common mode follows VBE of Q1 over temperature
[input]
pair = "pmos"
cm_min = "0.4 V"
cm_max = "0.9 V"

# The output drives the mirror-gate net and its gate load
[output]
min = "1.6 V"
max = "2.6 V"
load = "1 pF"

[loop]
beta_min = 0.27
beta_max = 0.6
phase_margin = "60 deg"
gain_min = "75 dB"

# Currents taken from the bias line, and the line's own diodes
[bias]
tail = "0.25 uA"
second_stage = "0.5 uA"
reference_p = "0.5 uA"
reference_n = "0.5 uA"

# Worst-case grid of gain and phase margin, at both supply and common-mode ends
[sizing]
processes = ["tt", "nokit"]
temperatures = ["-40 degC", "27 degC", "125 degC"]
matched_area_min = "10 um2"
gate_area_max = "600 um2"

# Corners of the predictions and of the ngspice check
[[corner]]
name = "tt"
process = "tt"
supply = "3.3 V"
temperature = "27 degC"
input_cm = "0.65 V"

[[corner]]
name = "ss_cold"
process = "ss"
supply = "3.0 V"
temperature = "-40 degC"
input_cm = "0.82 V"

[[corner]]
name = "ff_hot"
process = "ff"
supply = "3.6 V"
temperature = "125 degC"
input_cm = "0.45 V"
