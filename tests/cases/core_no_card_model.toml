# Test input: the core spec naming a card model that does not exist
cell = "sensor_core"
kit = "sky130"
pdk = "$PDK_ROOT/sky130A"
library = "libs.tech/combined/sky130.lib.spice"
tables = "build/gmid"

# The op-amp's beta range, and the bias line's diodes as the sizer chose them
[opamp]
spec = "designs/sensor_core/opamp_miller.toml"
predictions = "build/size/opamp_miller.predictions.toml"

[ptat]
current = "0.5 uA"
pnp_ratio = 8

[supply]
min = "3.0 V"
max = "3.6 V"

[temperature]
min = "-40 degC"
max = "125 degC"

[oscillator]
frequency = "20 kHz"

[reference]
voltage = "1.2 V"

[mirror]
gm_id_min = "5 /V"
gm_id_max = "11 /V"

# Two-point fit of f_OUT and the temperatures its residual is read at
[linearity]
temperatures = ["0 degC", "25 degC", "45 degC", "65 degC", "85 degC", "100 degC"]
fit = ["25 degC", "65 degC"]
budget = "0.7 degC"

# R1 and R2 as series segments of one width; the card view's res_xhigh_po goes ahead of the kit
[resistors]
segment_width = "0.35 um"
segment_max = "20 um"
card_model = "tests/cases/core_no_such_model.spice"

[[corner]]
name = "tt"
process = "tt"
resistors = "nominal"
supply = "3.3 V"
temperature = "27 degC"

[[corner]]
name = "ss_cold"
process = "ss"
resistors = "high"
supply = "3.0 V"
temperature = "-40 degC"

[[corner]]
name = "ff_hot"
process = "ff"
resistors = "low"
supply = "3.6 V"
temperature = "125 degC"
