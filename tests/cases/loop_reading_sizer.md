# Sizer check of opamp_miller

Test input of check-loop-reading, in the layout that make check-sizer writes, with its figure table cut to the gain and gbw rows.

| Item | Value |
| --- | --- |
| Predictions | `build/size/opamp_miller.predictions.toml` |
| Commit | `08ccbbb` |

| Corner | Process | Temperature (°C) | VDD (V) | Input common mode (V) | Output (V) |
| --- | --- | ---: | ---: | ---: | ---: |
| tt | tt | 27 | 3.3 | 0.65 | 2.1 |
| ss_cold | ss | -40 | 3 | 0.82 | 2.1 |
| ff_hot | ff | 125 | 3.6 | 0.45 | 2.1 |

| Corner | Figure | Unit | Expected | Simulated | Error (%) | Limit (%) | Verdict |
| --- | --- | --- | ---: | ---: | ---: | ---: | --- |
| ss_cold | gain | V/V | 3.7358e4 | 3.9020e4 | +4.45 | ±25 | pass |
| tt | gbw | Hz | 8.4865e5 | 8.0622e5 | -5.00 | ±25 | pass |
| tt | gain | V/V | 2.4755e4 | 2.5498e4 | +3.00 | ±25 | pass |
| ff_hot | gain | V/V | 1.1689e4 | 1.3019e4 | +11.38 | ±25 | pass |
| ff_hot | gbw | Hz | 6.5645e5 | 6.1981e5 | -5.58 | ±25 | pass |

The line with the largest error against its limit is gain in corner ff_hot, at +11.38 % of ±25 %, so the check passes.

| corner | v(out) (V) | f3dB (Hz) | gbw (Hz) | unity gain (Hz) | phase margin (°) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 2.1000 | 3.1619e1 | 8.0622e5 | 6.7067e5 | 45.8 |
