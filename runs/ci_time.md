# CI time on 2 cores

`.ci/run` ran on a fresh clone of commit 43cf276 with a read-only copy of the shared folder beside it, under `taskset -c 0,1`, with an empty HOME and CI=true:

```
env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY_FOLDER PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 0,1 bash .ci/run
```

It exited 0 with the verdict SIGNOFF OPEN, and the sign-off's lock check passed.

| Stage | Time (s) | Budget in the plan (min) |
|---|---:|---|
| install (tool checks) | 0 | 6 for install and build |
| fetch crates | 1 | |
| build nil-drift (release) | 59 | |
| arrays, with the gm/ID tables, the sizing and the core calculator they need | 23 | 3 for tables, sizing, arrays and layout |
| gm/ID tables, sizing, core calculator and the res_xhigh_po model (already built) | 0 | |
| unit tests (cargo test, release) | 49 | 8 for tests and own checks, the card-view residual run included |
| own checks (check-array on twelve arrays, delta-VBE, table point, sizer, resistor views, core branches against ngspice) | 33 | |
| signoff (DRC, LVS, extraction and LEF of twelve arrays, rebuilt, the core's benches on its schematic, eight faults) | 1810 | 8 for DRC, LVS and extraction, 15 for benches, 10 for faults |
| loop reading against the sizer check and beta | 0 | |
| card-view residual run (tempco bench with the card's res_xhigh_po at three corners) | 283 | (in the 8 above) |
| total | 2258 | 50 |

The arrays stage now compiles the sizer's and the core calculator's arrays, so it builds the tables, the sizing and the core parts first; the stages after it find them built. Inside the signoff stage, the sign-off printed 10 s for DRC, 35 s for LVS, 35 s for extraction and 1 s for LEF of the twelve arrays, 542 s (9.0 min) for the spec check against the plan's 15 minutes for benches, and 1268 s (21.1 min) for its eight faults against 10 minutes. The faults are over their budget. The two faults with a 1:1 PNP array leave a core whose loop chatters, which ngspice follows with many small steps, and the four array faults each rebuild nil-drift (41 to 47 s) and every array in their copy before `make check-array` or LVS runs. The card-view residual run took 4.7 min, which puts the tests and own checks at 6.1 min against their 8. The whole run took 37.6 minutes, within the 50 of the plan's table and the 60 of the CI limit. The run at 050f195 took 1997 s, with 1057 s of faults.

## The oscillator's benches on 2 cores

The sign-off runs the corners of a bench two at a time. Each bench's runs at 050f195, from the sign-off's run folders (start of the deck to the end of its log):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup (400 us after a 10 us ramp, then 1.3 ms with a 1 ms ramp) | 89 s | 68 s | 308 s |
| supply, each of -40, 27 and 125 °C (200 us) | 14 to 18 s | 11 to 15 s | 17 to 27 s |
| tempco (six temperatures, 240 us each) | 106 s | 94 s | 152 s |

The benches that run the oscillator set `.option method=gear reltol=1e-4 trtol=1 chgtol=1e-16` (see the core page, section Oscillator), which costs about 2 s of simulation for each reset of C_T. The slow ramp at ff_hot is the longest single run, because FOUT is fastest there and runs through most of the 1 ms ramp. The slow-ramp bench has not been timed on the extracted core, which does not exist yet. No bench has a shorter form in CI than its own; every figure above is the full bench.
