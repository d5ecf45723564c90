# CI time on 2 cores

`.ci/run` ran on a fresh clone of commit 03aefee with a read-only copy of the shared folder beside it, under `taskset -c 2,3`, with an empty HOME and CI=true:

```
env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=EMPTY_FOLDER PDK_ROOT=/opt/pdk PDK=sky130A CI=true taskset -c 2,3 bash .ci/run
```

It exited 0 with the verdict SIGNOFF OPEN (lock, rebuilt, drc, lvs, pex, lef and faults pass, spec open on listed rows only) in 852 s, or 14.2 minutes. The machine had 8 cores, of which the run was given two. The same kind of run was made at two earlier commits and at 9a2cca6, whose commits after 03aefee change docs only, on the same machine under `taskset -c 0,1`:

| Stage | 2620eac (s) | 75841e3 (s) | 03aefee (s) | 9a2cca6 (s) | 886681f (s) | 85076b1 (s) | 0efa7be (s) | aa987f1 (s) | 6157b43 (s) | Budget in the plan (min) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| install (tool checks) | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 6 for install and build |
| fetch crates | 2 | 1 | 1 | 1 | 1 | 1 | 1 | 3 | 2 | |
| build nil-drift (release; the whole workspace from 72e0c24 on) | 70 | 67 | 69 | 74 | 71 | 70 | 71 | 128 | 97 | |
| arrays, with the gm/ID tables, the sizing and the core calculator they need | 27 | 27 | 29 | 26 | 31 | 27 | 25 | 42 | 33 | 3 for tables, sizing, arrays and layout |
| gm/ID tables, sizing, core calculator, res_xhigh_po model (already built) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | |
| unit tests (cargo test, release) | 73 | 62 | 62 | 64 | 70 | 71 | 75 | 133 | 113 | 8 for tests and own checks, the card-view residual run included |
| own checks (check-array on twelve arrays, delta-VBE, table point, sizer, resistor views, core branches against ngspice) | 47 | 40 | 40 | 43 | 40 | 50 | 35 | 70 | 49 | |
| signoff | 1049 | 838 | 651 | 613 | 651 | 698 | 531 | 1081 | 1089 | 8 for DRC, LVS and extraction, 15 for benches, 10 for faults |
| loop reading against the sizer check and beta | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | |
| card-view residual run | 290 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | (in the 8 above) |
| layout of startup, bias_line and opamp_miller (KLayout Python; arrays already built) | | | | | 1 | 1 | 1 | 1 | 1 | (in the 3 above) |
| op-amp in unity gain, schematic against extraction, six runs | | | | | 27 | 27 | 20 | 37 | 49 | (in the 8 for own checks) |
| total | 1558 | 1035 | 852 | 821 | 894 | 945 | 759 | 1495 | 1433 | 50 |

Inside the signoff stage at 03aefee the sign-off printed 22 s for DRC, 43 s for LVS, 43 s for extraction and 1 s for LEF of the twelve arrays, 486 s for the spec check (the benches) and 165 s for its eight faults. At 886681f, with six more arrays, the three laid-out cells and the offset row on the extraction of the op-amp and the bias line, the whole signoff stage took 651 s. At 85076b1, after the read-through mends, it took 698 s. At 0efa7be, with the zero-current bench built in the transient and run to 420 us, it took 531 s, in a run of the same form under `taskset -c 0,1` on a clean clone that exited 0 with SIGNOFF OPEN in 759 s. At 9a2cca6 they took 8, 36, 36 and 1 s, 463 s and 149 s, at 75841e3 the spec check took 655 s and the faults 181 s, and at 2620eac 690 s and 359 s.

What changed between the three commits:

| Commit | Change | Time it saved |
|---|---|---|
| 72e0c24 (in 75841e3) | the program is a Cargo workspace, and the arrays, tables, sizer and core calculator depend on the sources of the crates that write them | each array fault's build from 103 to 109 s down to 17 to 21 s |
| a2a86d9 (in 75841e3) | the card-view residual run reads the sign-off's own tempco runs where no netlist of the core holds res_xhigh_po | 290 s |
| c6d2f85 (in 03aefee) | the oscillator benches run with a charge tolerance of 1e-15 in CI, 1e-16 in the long form | 169 s of benches, 16 s of faults |

The figures at 75841e3 and at 03aefee differ only by the charge tolerance. The supply current moved by at most 0.28 % (7.162 against 7.182 uA at ff_hot and 27 °C), the settle times by at most 0.002 us, the swings by at most 0.0001 %, the levels by at most 0.00001 and the residual by at most 0.0013 °C (0.2025 against 0.2038 °C at tt). Every FOUT edge count and every fault's result is the same. At ngspice's default chgtol of 1e-14 the tempco bench read FOUT toggling on both edges of rst at every corner, so 1e-15 is the loosest value kept (the core page, section Oscillator, with the scratch runs that compared the forms).

## Where the faults spend their time

Each fault's folder holds the patch, its build (where it has one), and either the sign-off run of its row or its own command. From each step's command file to its log's last write, in the run at 03aefee, and in the run at 2620eac before the workspace:

| Fault | Build at 2620eac (s) | Build at 03aefee (s) | Run or command at 03aefee (s) | Runs at tt / ss_cold / ff_hot at 03aefee (s) |
| --- | ---: | ---: | ---: | ---: | --- |
| array_unit_in_wrong_group | 109 | 21 | 7 (LVS of pnp_1x8) | |
| array_unit_in_wrong_group_check | 104 | 18 | 0 (`make check-array`) | |
| array_without_dummies | 105 | 17 | 1 (`make check-array`) | |
| array_without_guard_ring | 103 | 22 | 0 (`make check-array`) | |
| miller_cap_tenth | none | none | 44 | nine loop runs of 4 to 17 s |
| pnp_ratio_one_startup | 0 | 0 | 68 | 16 / 28 / 51 (start-up bench) |
| pnp_ratio_one_residual | 0 | 0 | 48 | 31 / 15 / 32 (tempco bench) |
| startup_pulldown_open | none | none | 35 | 10 / 8 / 27 (zero_state bench) |

The sign-off runs two faults at a time, and the fault folders spanned 354 s at 2620eac, 177 s at 75841e3 and 159 s at 03aefee. At 2620eac the four array faults spent most of it building. Each recompiled the whole single crate in its copy (52 to 66 s with two copies building at once) and then, because the tables, the sizer and the core calculator depended on the binary, reran the 105 gm/ID sweeps, the sizer and the calculator before the arrays. Now a patch to the array compiler recompiles the array crate and the binary only (17.5 to 21.0 s in the four build logs) and reruns the twelve array commands alone.

The fault stage now goes mostly to the simulated faults: the 1:1 PNP core's start-up run (68 s) and its tempco run (48 s), the nine loop runs of miller_cap_tenth (44 s) and the zero-current run without the pull-down (35 s).

At 43cf276 the two 1:1 PNP faults took 4 to 8 minutes a corner, because the first start-up and the op-amp fought over the gate net and V(R1) chattered between -6 and 177 mV, which ngspice followed with many small steps. The mended start-up of 770148c pulls the gate net down with at most a quarter of its pull-up current, so the 1:1 core settles at a few per cent of its current (levels of 0.061 to 0.074) without chatter, and its start-up run takes 16 to 51 s a corner.

## The benches on 2 cores

Each run's time from its deck to its log's last write, the sign-off running two corners at a time. The long form is the run at 75841e3 (chgtol = 1e-16), the CI form the run at 03aefee (chgtol = 1e-15):

| Bench | Span, long (s) | Span, CI (s) | tt, long / CI (s) | ss_cold, long / CI (s) | ff_hot, long / CI (s) |
| --- | ---: | ---: | --- | --- | ---: | --- |
| startup (400 us after a 10 us ramp, then 1.3 ms after a 1 ms ramp) | 300 | 223 | 119 / 85 | 78 / 55 | 219 / 168 |
| zero_state (400 us from the zero-current state) | 103 | 89 | 28 / 29 | 22 / 21 | 52 / 39 |
| tempco (six temperatures, 240 us each) | 300 | 216 | 128 / 99 | 107 / 79 | 172 / 117 |
| supply (-40, 27 and 125 °C, 200 us each, summed) | 122 | 82 | 82 / 48 | 55 / 43 | 83 / 58 |
| loop (nine operating points) | 34 | 29 | | | |
| psrr | 32 | 29 | 10 / 9 | 8 / 7 | 13 / 13 |

The offset bench's 30 samples take 0 to 1 s each. No bench has a shorter run in CI than in the long form, and the zero-current run is 400 us in both.

The zero-current bench took about 6 minutes a corner at 4e6b537, while the loop oscillated at 2.1 MHz from the zero-current state. On the mended core it takes 29, 21 and 39 s at tt, ss_cold and ff_hot in the CI form (28, 22 and 52 s in the long form). Without the pull-down (the fault startup_pulldown_open) it takes 10, 8 and 27 s in the CI form (2, 9 and 36 s in the long form at 75841e3). At tt the stuck core barely moves, so ngspice takes long steps, and at ff_hot it regulates late and then runs as fast as the clean core.

## A slower machine

At 4e6b537 a clean clone on a slower 2-core machine took 71.2 minutes, with the build and the unit tests about twice as long as on this one. Doubled, the run at 03aefee would take about 1700 s (28 minutes), which is an estimate and not a run.

At aa987f1, whose change from 367d58a is in the documents only, a run of the same form under `taskset -c 0,1` on a clean clone exited 0 with SIGNOFF OPEN in 1495 s (24.9 minutes), on a machine that again showed 8 cores. Every stage of more than 10 s took 1.7 to 2.0 times as long as at 0efa7be: the build 128 against 71 s, the unit tests 133 against 75 s, and inside the signoff stage 5 s for LEF, 50 s for DRC, 143 s for LVS, 153 s for extraction, 835 s for the spec check and 245 s for the faults. Between the two commits only documents, run reports, one comment in the op-amp's layout script, the study report script and two test files changed, so the signoff stage ran the same circuits, benches, limits and faults at both, and its doubling comes from the machine. At 6157b43, which adds only this record, a run of the same form took 1433 s, with the signoff stage at 1089 s. A machine of this speed is the slower case of the forecast below.

## Forecast for the layout steps

The next steps lay out the start-up, the bias line and the op-amp, then the PTAT loop, the oscillator and the top cell, and move every row and fault onto the extraction. This forecast is an estimate for this machine on 2 cores. No extracted transient of the core has been run yet, and the first one will be timed in the PTAT loop step before the oscillator is laid out.

| Part after the layout steps | Basis | Estimate of the part (s) |
|---|---|---:|
| DRC, LVS, extraction and LEF of six more cells, the top cell the largest | the twelve arrays take 109 s for all four checks, about 9 s each | 150 to 300 |
| layout assembly scripts in the build | KLayout Python placing built cells | 30 |
| benches on the extracted core | 486 s on the schematic today; an extracted core has several times as many nodes, and its transients are assumed to take 2 to 4 times as long | 970 to 1950 |
| faults on the extraction, and LVS of each rebuilt copy | 165 s today; the same factor on the simulated faults, and about 40 s of LVS for each layout fault | 400 to 700 |

With the benches and faults in place of today's 486 s and 165 s, the run would take about 1750 to 3200 s on this machine (29 to 53 minutes), and twice that on the slower one, which reaches or passes the 60 minute limit. The extracted transient's real factor decides which part of this holds, so it is measured first. The limit, the rows, the corners, the fault list and the zero-current run's length do not change with it.
