# CI time on 2 cores

`.ci/run` ran on a fresh clone of commit 770148c with a read-only copy of the shared folder beside it, under `taskset -c 0,1`, with an empty HOME and CI=true:

```
env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY_FOLDER PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run
```

It exited 0 with the verdict SIGNOFF OPEN, and the sign-off's lock check passed. The machine had 8 cores, of which the run was given two.

| Stage | Time (s) | Budget in the plan (min) |
|---|---:|---|
| install (tool checks) | 0 | 6 for install and build |
| fetch crates | 1 | |
| build nil-drift (release) | 70 | |
| arrays, with the gm/ID tables, the sizing and the core calculator they need | 27 | 3 for tables, sizing, arrays and layout |
| gm/ID tables, sizing, core calculator and the res_xhigh_po model (already built) | 0 | |
| unit tests (cargo test, release) | 68 | 8 for tests and own checks, the card-view residual run included |
| own checks (check-array on twelve arrays, delta-VBE, table point, sizer, resistor views, core branches against ngspice) | 45 | |
| signoff (DRC, LVS, extraction and LEF of twelve arrays, rebuilt, the core's benches on its schematic, eight faults) | 951 | 8 for DRC, LVS and extraction, 15 for benches, 10 for faults |
| loop reading against the sizer check and beta | 0 | |
| card-view residual run (tempco bench with the card's res_xhigh_po at three corners) | 275 | (in the 8 above) |
| total | 1438 | 50 |

Inside the signoff stage, the sign-off printed 27 s for DRC, 59 s for LVS, 59 s for extraction and 1 s for LEF of the twelve arrays, 608 s for the spec check against the plan's 15 minutes for benches, and 342 s for its eight faults against 10 minutes. The whole run took 24.0 minutes.

At 43cf276 the faults took 1268 s. The two faults with a 1:1 PNP array then left a core whose loop chattered between the first start-up and the op-amp, which ngspice followed with many small steps (4 to 8 minutes a corner). The mended start-up of 770148c pulls the gate net down with at most a quarter of its pull-up current, so the 1:1 core settles at a few per cent of its current without chatter. The fault startup_pulldown_open now runs the 400 us zero-current bench instead of both ramps of the start-up bench. Each fault's run folder, from its first file to its last, spans:

| Fault | Span (s) |
|---|---:|
| array_unit_in_wrong_group | 98 |
| array_unit_in_wrong_group_check | 99 |
| array_without_dummies | 92 |
| array_without_guard_ring | 94 |
| miller_cap_tenth | 40 |
| pnp_ratio_one_startup | 93 |
| pnp_ratio_one_residual | 58 |
| startup_pulldown_open | 40 |

The sign-off runs two faults at a time, so the spans overlap. The four array faults each rebuild nil-drift and every array in their copy before `make check-array` or LVS runs, and are now the longest.

## The benches on 2 cores

Each bench's folder at 770148c, from its first file to its last (the sign-off runs the corners of a bench two at a time):

| Bench | Span (s) | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---:|---:|---:|---:|
| startup (400 us after a 10 us ramp, then 1.3 ms with a 1 ms ramp) | 255 | 92 | 61 | 194 |
| zero_state (400 us from the zero-current state) | 99 | 30 | 20 | 48 |
| tempco (six temperatures, 240 us each) | 296 | | | |
| supply (-40, 27 and 125 °C, 200 us each) | 110 | | | |
| loop (nine operating points) | 28 | | | |
| psrr | 28 | | | |
| offset (30 samples) | 8 | | | |

The per-corner times of the start-up and zero-current benches run from the deck's file to its log's last write. The benches that run the oscillator set `.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16` (see the core page, section Oscillator). The slow-ramp bench has not been timed on the extracted core, which does not exist yet. No bench has a shorter form in CI than its own; every figure above is the full bench.

At 4e6b537 a clean clone on a slower 2-core machine took 71.2 minutes, with the build and the unit tests about twice as long as on this one (the plan, section Verification > CI). Doubled, the run above would take about 48 minutes, which is an estimate and not a run.
