# CI time on 2 cores

`.ci/run` ran on a fresh clone of commit c02effa with a read-only copy of the shared folder beside it, under `taskset -c 0,1`, with an empty HOME and CI=true:

```
env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY_FOLDER PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run
```

It exited 0 with the verdict SIGNOFF OPEN, and the sign-off's lock check passed.

| Stage | Time (s) | Budget in the plan (min) |
|---|---:|---|
| install (tool checks) | 0 | 6 for install and build |
| fetch crates | 1 | |
| build nil-drift (release) | 54 | |
| arrays | 0 | 3 for tables, sizing, arrays and layout |
| gm/ID tables, five corners | 18 | |
| sizing of opamp_miller | 4 | |
| core calculator and the res_xhigh_po model | 3 | |
| unit tests (cargo test, release) | 40 | 8 for tests and own checks |
| own checks (delta-VBE, table point, sizer, resistor views, core branches against ngspice) | 38 | |
| signoff (DRC, LVS, extraction, LEF, rebuilt, the core's benches on its schematic, four faults) | 91 | 8 for DRC, LVS and extraction |
| loop reading against the sizer check and beta | 0 | |
| total | 249 | 50 |

CARGO_HOME was a new folder inside the clone, so `cargo fetch` downloaded every crate from crates.io in that 1 s.

Inside the signoff stage, the sign-off printed 19 s for the spec check (the loop, start-up, PSRR and offset benches on the core's schematic at three corners, 30 offset samples), against the plan's 15 minutes for benches, and 72 s for its faults (miller_cap_tenth, pnp_ratio_one_startup, startup_pulldown_open and array_unit_in_wrong_group), against 10 minutes. The oscillator's benches are not in CI yet.
