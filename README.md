# nil-drift

nil-drift sizes low-power op-amps by gm/ID on sky130 and proves each sizing on a real block, the sensor core of a dual-oscillator temperature sensor (3.3 V, -40 to 125 °C). It is one Rust program, built from a Cargo workspace: the command line in `src/`, shared code in `crates/base`, the array compiler in `crates/array` and the tables, sizer and core calculator in `crates/analog`. Its array compiler turns finger counts into common-centroid arrays with dummies and guard rings, and writes GDS, LEF and the SPICE netlist that LVS compares against.

nil-drift builds gm/ID, gm/gds and fT tables of `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` with ngspice, one model load for each process corner. The first cell built is `pnp_1x8`, the 1:8 array of `sky130_fd_pr__pnp_05v5_W3p40L3p40` units that makes the core's delta-VBE.

## Getting started

You build every view from source with

```
make
```

and run the unit tests, the project's own checks and the sign-off with

```
make test
```

`make test` prints the open rows of `signoff/pending` at the end. `.ci/run` runs `make test SIGNOFF_VARS="-D tolerance=ci"`, which gives the oscillator benches a charge tolerance of 1e-15 in place of 1e-16 (see the core page, section Oscillator).

## What you need

| Tool | Used for |
|---|---|
| Rust (cargo) | building nil-drift |
| ngspice 45 | the own checks |
| Magic, Netgen, KLayout | called by `signoff` for DRC, LVS and extraction |
| `signoff` | the project's sign-off command |
| sky130A under `$PDK_ROOT` | models, rule decks and Magic's technology file |

The project needs the `signoff` command. It judges what the project builds and prints one verdict as its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so the design is not signed off yet.

The crates `gds21` and `lef21` are used at version 0.2.0, the newest release that crates.io serves. The only later version there is the pre-release 3.0.0-pre.2.

## gm/ID tables

```
nil-drift char designs/gmid/sweep.toml
```

runs one ngspice process for each corner of the sweep file (tt, ss, ff, sf and fs), side by side up to the number of cores, and writes `build/gmid/CORNER.csv`. Each process loads `libs.tech/combined/sky130.lib.spice` once and sweeps both devices at five lengths, three temperatures and seven VDS values. The table format, the lookup and the charts are described in [the gm/ID page](doc/gmid.md).

| Command | What it does |
|---|---|
| `make tables` | builds the five tables |
| `make charts` | draws the tt charts at 27 °C into `doc/charts/` |
| `make check-point` | compares one point of each table with a direct ngspice .op |
| `make bench-char` | times the sweep as planned against one process for each length and temperature |

## Op-amp sizer

```
nil-drift size designs/sensor_core/opamp_miller.toml
```

sizes the two-stage Miller op-amp of the PTAT loop on the gm/ID tables and writes its netlist, predictions, sizing report and array specs under `build/size/`. `make cells` copies the netlist to `cells/opamp_miller.spice`, which the sign-off holds equal to a fresh run. `make check-sizer` compares the predictions with ngspice. The spec file, the method and the outputs are described in [the sizer page](doc/sizer.md).

## Sensor core

```
nil-drift core designs/sensor_core/core.toml
```

computes the core's parts from its spec file: R1 and R2 with their resistor mix from ngspice .op sweeps of the PTAT and reference branches in both views of res_xhigh_po, the mirror unit for the op-amp's beta range, the bias line, and C_T for the oscillator. It writes `build/core/sensor_core_parts.spice`, which `make cells` copies to `cells/`, a report and the passives file. At f4ead6d it gives R1 = 108.9 kOhm and R2 = 798.4 kOhm, both of res_high_po, a worst predicted residual of 0.029 °C, V_REF = 1.061 V and C_T = 11.79 pF.

The schematic `cells/sensor_core.spice` holds the PTAT loop, its bias line, the reference branch, the start-up and the relaxation oscillator that drives FOUT. The sign-off runs the loop, start-up, zero-current, supply, tempco, PSRR and offset benches of `benches/` on it at tt, ss_cold and ff_hot. In the sign-off inside `.ci/run` at 770148c every binding row but the area is met on the schematic: supply current at most 8.96 uA (limit 12 uA), loop gain at least 76.8 dB, phase margin at least 100.1 deg, settle time at most 90.2 us after the 10 us ramp and 0 us past the 1 ms ramp, FOUT running at every corner, a residual of at most 0.237 °C after a two-point fit taken at the supply the core runs from (limit 1.5 °C), and the three zero-current rows below. The core's layout is not built yet. The calculator, the schematic, the benches and their figures are described in [the core page](doc/core.md).

The zero-current rows start the core from the stuck state: the mirror gates are held at the supply and the op-amp's second-stage gate x at VSS, each through a switch, while the supply rises from 0 V over 10 us and settles, and both switches open at 20 us, from which the settle time counts. The bench withholds its figures unless the run really started at zero current: V(R1), the gate net and x just before the opening, and the gate hold's current against the pull-down's and M6's (the core page, section Zero-current start). In the sign-off inside `.ci/run` at 0efa7be every corner started at zero current, with the gate hold carrying 0.1 to 0.4 nA more than the pull-down and M6 together.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---:|---:|---:|
| startup_zero_time | zero_state.settle_us | at most 200 us | 116.24 | 191.17 | 59.19 |
| startup_zero_level | zero_state.level_ratio | at least 0.5 | 1.0124 | 1.0137 | 1.0136 |
| startup_zero_swing | zero_state.swing_pct | at most 5 % | 0.144 | 0.115 | 0.181 |

| Command | What it does |
|---|---|
| `make core` | runs the calculator |
| `make check-core-branches` | compares .op sweeps of the generated R1 and R2 with the calculator's predicted residual |
| `make check-res-views` | shows res_xhigh_po flat as the kit is simulated and with the card's coefficients in the project's model |
| `make check-loop-reading` | compares the loop bench's gain at tt and 27 °C with the op-amp's DC gain times beta |
| `make check-residual-card` | runs the tempco bench with the card's res_xhigh_po at every corner against the residual limit |
| `make offset-long` | runs the offset bench with 300 mismatch samples |
| `make startup-threshold` | sweeps the start-up's sense current up and back down and prints its pull-down current against the op-amp's pull-up |
| `make startup-crossings` | runs the zero-current bench at the three corners and 18 corner crossings, judged against the locked rows, and writes `runs/startup_crossings.md` |
| `make startup-grid` | runs the zero-current and start-up benches at the three corners, the 18 crossings and a grid of 60 points over process, resistors and capacitors, temperature and supply, judged against the locked rows, and writes `runs/startup_grid.md` |
| `make disturbance` | runs a supply step, a dip and a brown-out from the regulating state at the three corners, judged against the zero-current limits, then the threshold bench, and writes `runs/disturbance.md` |
| `make core-charts` | draws the start-up waveform at tt and f_OUT against temperature from the last `make signoff` into `doc/charts/` |

Every own ngspice run writes the kit's start-up file (`set ngbehavior=hsa`, the compatibility mode that the kit's `libs.tech/ngspice/spinit` and the sign-off set) into its run folder, so a `.spiceinit` in your HOME never reaches it.

## The array compiler

```
nil-drift array designs/sensor_core/arrays/pnp_1x8.toml
```

writes four files under `build/arrays/`:

| File | Contents |
|---|---|
| `pnp_1x8.gds` | the layout, one cell |
| `pnp_1x8.lef` | the abstract, with a pin for every port |
| `pnp_1x8.spice` | the LVS reference, one instance for each unit and no m=, written from the spec's group counts |
| `pnp_1x8.map` | the placement map, top row first, D for a dummy |

The compiler draws every unit itself from the layer and rule table `tech/sky130.toml`, which names each rule as the rule manual does. No cell of the PDK is copied. An array spec names the device, the unit size, each group's units and nets, the placement map (top row first, `D` for a dummy place inside the map), the rings of dummy units around it, an optional `[centroid]` table of groups whose centroids must coincide within `tolerance_um`, and the guard ring. A spec whose group counts differ from its placement map, whose listed centroids do not coincide in the map, or that names an unknown device or kit is refused with the file, line and key, and nothing is written.

| Device kind | Unit | Group nets | Guard ring |
|---|---|---|---|
| `pnp_05v5_W3p40L3p40` | 3.4 um emitter in its own n-well base | `port` (emitter) | ptap, also the bases and collectors |
| `nfet_g5v0d10v5`, `pfet_g5v0d10v5` | one finger of `finger_w_um` and `l_um` under hvi, with its diffusion contacts and a gate contact above | `drain`, `gate`, `source` | ptap for nfet, ntap in the n-well for pfet; the ring's net is the body |
| `res_high_po_0p35`, `res_xhigh_po_0p35` | a poly segment of `segment_w_um` and `l_um` with slotted contacts in its heads | `from`, `to`: the group's segments in series in map order | ptap, also the body |
| `cap_mim_m3_1` | a square capm plate of `unit_um` on its own met3 plate | `top`, `bottom` | none needed |

Each group is routed to its own pins whatever its units' places, so a cross-coupled map such as `M1 M2` over `M2 M1` is drawn. In MOS arrays every row has a channel above it with one met2 track for each net, the source, gate and drain of each finger rise on met1 to their nets' tracks, and a met1 spine for each net on the left joins its tracks; each net leaves on met2 through the ring's left side, and the ring's net is pinned on the ring's met1. A dummy has every terminal on the dummies' net (`dummies.port`, by default the ring's). The sizer writes the specs of the op-amp's arrays into `build/size/arrays/`, and the core calculator writes those of the PTAT mirror, R1 and R2, C_T and the bias line into `build/core/arrays/`, so the arrays are drawn with the sizes the schematic uses. C_T and Cc are split into equal plates in the schematic as in their arrays. Rz stays one device of its whole length in the op-amp's netlist, and its array draws it as equal series segments of at most 20 um, whose lengths add up to it; the sign-off's LVS merges series resistors. The start-up's specs are written by hand in `designs/sensor_core/arrays/`.

### Arrays of the core

Each array below is a cell of the sign-off configuration and passes DRC (the KLayout deck and Magic's full rules), LVS with ports and device sizes, extraction and LEF. The sizes are those of the LEF that `make arrays` wrote at 2969c77 (the R1 and R2 array at the commit after it, and the bias line, Rz and start-up arrays at the commit that adds them to this table), and the units count the dummies.

| Cell | Device | Groups | Ports | Units | Size (um) |
|---|---|---|---|---|---|
| `pnp_1x8` | pnp_05v5_W3p40L3p40 | Q1 1, Q8 8, common centroid | E1 E8 VSS | 25 | 34.19 x 34.19 |
| `pnp_ref` | pnp_05v5_W3p40L3p40 | Q3 1 | E3 VSS | 9 | 21.41 x 21.41 |
| `opamp_miller_pair` | pfet, W 5, L 1 | M1 2, M2 2, cross-coupled | x1 inn tail x inp | 16 | 14.18 x 41.54 |
| `opamp_miller_load` | nfet, W 5, L 1 | M3 4, M4 4 (common centroid at the spine's end of both rows), M6 15 | out x vss x1 | 56 | 32.11 x 39.16 |
| `opamp_miller_sources` | pfet, W 5, L 4 | M5 1, M7 2 | tail bias_p vdd out | 16 | 25.71 x 39.46 |
| `opamp_miller_cc` | cap_mim_m3_1, 7.48 um | CC 4 | x mid vss | 16 | 40.835 x 37.90 |
| `ptat_mirror` | pfet, W 5, L 8 | Q1, Q8, REF, BIAS, SENSE, 1 each, one column | d_bias gate vdd d_q1 d_q8 d_ref d_sense | 21 | 34.25 x 76.915 |
| `ptat_resistors_high` | res_high_po_0p35, l 17.27 | R1 6, R2 44, interleaved in one row | ptat_b ptat_c vref ref_e vss | 52 | 40.26 x 26.80 |
| `timing_cap` | cap_mim_m3_1, 9.45 um | CT 64 | top bot | 100 | 114.585 x 112.95 |
| `bias_line_n` | nfet, W 5, L 1 | RN 16, MNP 16, common centroid in four rows of eight | bias_p bias_n vss | 60 | 24.16 x 53.73 |
| `bias_line_p` | pfet, W 5, L 4 | RP 2 | bias_p vdd | 12 | 24.77 x 27.495 |
| `opamp_miller_rz` | res_high_po_0p35, l 19.055 | RZ 6 in series, a dummy segment at each end | out mid vss | 8 | 9.46 x 27.665 |
| `startup_sense` | nfet, W 1, L 8 | SN 1, SO 2, common centroid | sense vss kick | 15 | 49.81 x 16.755 |
| `startup_kick` | nfet, W 0.42, L 4 | KD 4, PD 1, common centroid, no dummies | kick vss gate | 5 | 29.81 x 7.525 |
| `startup_pull_up` | pfet, W 0.42, L 20 | KU1 to KU8, 1 each in series, four rows of two, no dummies | vdd vss ku1 ku2 ku3 ku4 ku5 ku6 ku7 kick | 8 | 50.79 x 33.62 |

A MOS array's met2 tracks run only through the rows that hold a finger of their net, and end at the last such finger, so that the dummy rows carry no signal track. Where an array holds both x and out (the op-amp's load), the sizer orders its tracks out, x, vss, x1, so that the body's track keeps the mirror node off the Miller node.

Three test arrays are signed off beside them: `res_pair` and `res_xhigh_pair` (two interleaved strings on high_po and xhigh_po) and `mim_cross` (two cross-coupled MIM groups).

The groups with an odd finger count (M5, M6 and every PTAT mirror copy) have no centroid shared with the others; their surplus place holds a dummy. SN and PD, of one finger each, sit in the middle of SO and KD and share their centroids. The rows of `bias_line_n` hold at most eight fingers, because two rows of sixteen put the middle fingers more than 15 um from the ptap ring, which Magic's LU.2 rule refuses. Fingers do not share diffusion.

### Cells laid out from the arrays

The start-up, the bias line and the op-amp are assembled from their arrays by KLayout Python scripts in scripts/layout, which `make layout` runs through `$PYTHON_EXE` (or `python3`) and which read tech/sky130.toml for layers and rules. Each script places the compiled arrays with their pins facing a channel of vertical met3 trunks, one a net, runs every met2 pin across to its trunk and ties each array's met1 ring to its net's trunk. The ports leave on met3 at the bottom edge, labelled in the cell. The GDS and LEF go to build/cells. A script stops with an error that names the file when an array's GDS is missing or unreadable, or holds no cell of the name placed, and before it writes anything it refuses routing of two nets closer than the metal's spacing.

| Cell | Arrays | Ports | Size (um) |
|---|---|---|---|
| `startup` | startup_kick, startup_sense, startup_pull_up | gate sense vdd vss | 57.79 x 66.90 |
| `bias_line` | bias_line_n, bias_line_p | bias_n bias_p vdd vss | 30.77 x 87.225 |
| `opamp_miller` | opamp_miller_pair, opamp_miller_load, opamp_miller_sources, opamp_miller_cc, opamp_miller_rz | inp inn out bias_p bias_n vdd vss | 85.34 x 87.00 |

In the op-amp, the pair and the sources sit left of the channel, mirrored so that their pins face it, and the load and Cc sit right of it, with Rz beside the load. The two input trunks are spaced like the pair's input pins, so that both input routes are equally long. x runs a few micrometres from the pair's pin to the load's and to Cc's top plate, with the vss trunk between it and out. The trunk of x carries the label x in the cell. It is a probe label, not a port, and lets the zero-current testbench hold x at VSS on the extraction too. bias_n is a port that the Miller topology leaves unconnected. Each cell is a cell of the sign-off with its layout, rc extraction and LEF, and passes DRC, LVS with ports and sizes, extraction and LEF. The sizes are those of the LEF that `make layout` wrote at the commit that adds this table.

### pnp_1x8

| Port | Description |
|---|---|
| E1 | emitter of Q1, the unit at the centre |
| E8 | emitters of Q8, the eight units around Q1 |
| VSS | bases, collectors, dummies and the guard ring |

The units sit on a 6.39 um pitch in a 5 x 5 grid. Each unit is a 3.4 um square p+ emitter (11.56 um2, which selects the W3p40L3p40 model) in its own n-well base with an n+ base ring. A p+ substrate mesh between the units carries the collectors and ends in a 1.5 um guard ring. The 16 dummy units of the outer ring have their emitters tied to VSS. The cell measures 34.19 um by 34.19 um (1,169 um2), as the sign-off's lef and lvs checks report in the run that `make test` makes.

### pnp_ref

| Port | Description |
|---|---|
| E3 | emitter of Q3, the reference branch's unit at the centre |
| VSS | base, collector, dummies and the guard ring |

Q3 sits in a 3 x 3 grid with a ring of eight dummy units and the same guard ring. The cell measures 21.41 um by 21.41 um (458.39 um2 in the sign-off's lvs figure of `make signoff` at f4ead6d).

### MIM arrays

A `sky130_fd_pr__cap_mim_m3_1` unit is a square capm plate of the spec's `unit_um` on its own met3 bottom plate. The bottom plate reaches 0.14 um past the capm on three sides and 0.405 um on the left, where one column of vias sits. Neighbouring bottom plates are 1.2 um apart, so the unit pitch is the side plus 1.745 um (20.745 um for a 19 um unit, 9.245 um for a 7.5 um unit).

| Net | Layer | How a unit reaches it |
|---|---|---|
| a group's top net | met4 track over the capm, one for each top net of the row | via3 inside the capm under the track |
| a group's bottom net | met2 track under the plate, one for each bottom net of the row | via2 in the plate's left margin |
| the dummies' net | met2 track | via2 as above; a dummy's top plate is tied to its own bottom plate by a met4 strap and a via3 in the margin |

Every net has its own met3 spine left of the array, which joins the row tracks and ends in a met3 pin above the cell. An optional guard ring (ptap or ntap) is drawn around the array and pinned on met1, and a spine on the ring's net drops onto the ring through a via stack. A track over a capm of another net adds a little coupling, which the extracted netlist carries.

## Own checks

`make check-dvbe` extracts the array with `signoff extract`, forces 1 uA into E1 and into E8 with ngspice at -40, 27 and 125 °C, and requires delta-VBE to lie within 3 % of (kT/q) ln 8 at each temperature. The figures of a run are kept in `runs/`.

`make check-array` reads every compiled array of `ARRAYS` back from its GDS and compares it with its spec. It finds the units by their drawn layers alone and traces their terminals through the conductors to the labelled ports, so it does not rely on the compiler's own placement. It fails on a guard ring that is missing, open anywhere (a gap of one 5 nm grid step is enough), of the wrong kind or not tied to its port, on a map position that holds no unit or the wrong one, on a group with the wrong number of units, and on centroids of the `[centroid]` groups further apart than `tolerance_um`. A file that it cannot read or a port that no label names stops it too. The report of each array is written to `build/runs/array_check/CELL.md`. You can run one array by hand:

```
nil-drift check-array build/arrays/pnp_1x8.gds designs/sensor_core/arrays/pnp_1x8.toml --report build/runs/array_check/pnp_1x8.md
```
