# CI time on 2 cores

`.ci/run` ran on a fresh clone of commit 740b0aa with a read-only copy of the shared folder beside it, under `taskset -c 0,1`, with an empty HOME and CI=true:

```
env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY_FOLDER PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run
```

It exited 0 with the verdict SIGNOFF OPEN, and the sign-off's lock check passed.

| Stage | Time (s) | Budget in the plan (min) |
|---|---:|---|
| install (tool checks) | 0 | 6 for install and build |
| fetch crates | 2 | |
| build nil-drift (release) | 60 | |
| arrays | 0 | 3 for tables, sizing, arrays and layout |
| gm/ID tables, five corners | 19 | |
| sizing of opamp_miller | 6 | |
| unit tests (cargo test, release) | 36 | 8 for tests and own checks |
| own checks (delta-VBE, table point, sizer against ngspice) | 32 | |
| signoff (DRC, LVS, extraction, LEF, rebuilt, fault of pnp_1x8) | 26 | 8 for DRC, LVS and extraction |
| total | 181 | 50 |

CARGO_HOME was a new folder inside the clone, so `cargo fetch` downloaded every crate from crates.io in those 2 s.
