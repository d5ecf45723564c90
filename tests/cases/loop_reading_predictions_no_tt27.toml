# Test input of check-loop-reading, in the layout that nil-drift core writes, with one branch prediction and no beta entry at tt and 27 degC
generator = "nil-drift core"
spec = "designs/sensor_core/core.toml"
parts = "build/core/sensor_core_parts.spice"
temperatures_c = [0.0, 25.0, 45.0, 65.0, 85.0, 100.0]
fit_c = [25.0, 65.0]

[[prediction]]
view = "flat"
corner = "tt"
residual_c = [0.0093, 0.0, 0.0008, 0.0, -0.0069, -0.0164]
current_a = [4.6076e-7, 4.9720e-7, 5.2526e-7, 5.5230e-7, 5.7825e-7, 5.9699e-7]
vref_v = [1.0756, 1.0618, 1.0502, 1.0379, 1.0252, 1.0154]

[[beta]]
corner = "tt"
temperature_c = -40.0
current_a = 3.995844e-7
delta_vbe_v = 0.04231
gm_id_per_v = 11.15
beta = 0.472

[[beta]]
corner = "tt"
temperature_c = 125.0
current_a = 6.267950e-7
delta_vbe_v = 0.07227
gm_id_per_v = 7.01
beta = 0.507

[[beta]]
corner = "ss_cold"
temperature_c = 27.0
current_a = 4.543583e-7
delta_vbe_v = 0.05448
gm_id_per_v = 9.22
beta = 0.502

[[beta]]
corner = "ff_hot"
temperature_c = 27.0
current_a = 5.662169e-7
delta_vbe_v = 0.05441
gm_id_per_v = 8.53
beta = 0.464
