# Two-stage Miller op-amp sizer

The PTAT loop of the sensor core is held by a two-stage Miller op-amp with a PMOS input pair. `nil-drift size` sizes it from a short spec file on the gm/ID tables of the 5 V devices and writes its netlist, its predicted figures and the array specs of its matched devices.

```
nil-drift size designs/sensor_core/opamp_miller.toml
```

## Circuit

| Device | Role | Drain | Gate | Source | Bulk |
|---|---|---|---|---|---|
| M1 | input pair, diode side | x1 | inn | tail | tail |
| M2 | input pair, output side | x | inp | tail | tail |
| M3 | mirror load, diode | x1 | x1 | vss | vss |
| M4 | mirror load, output | x | x1 | vss | vss |
| M5 | tail source | tail | bias_p | vdd | vdd |
| M6 | second stage | out | x | vss | vss |
| M7 | second-stage load | out | bias_p | vdd | vdd |
| Rz | nulling resistor, res_high_po_0p35 | out to mid | | | |
| Cc | Miller capacitor, cap_mim_m3_1 | top plate on x, bottom plate on mid | | | |

The tail and the second-stage load take their gate from bias_p, the bias line's PMOS diode, and no gate sits on out. bias_n is a port of the subcircuit but is not used by this topology, so that the folded-cascode variant keeps the same ports. The input pair sits in its own n-well on the tail node, so it works at VSB = 0 like the tables. Every finger is its own instance, and no instance carries m=.

| Port | Description |
|---|---|
| inp | non-inverting input, the top of R1 in the core |
| inn | inverting input, the emitter of Q1 |
| out | output, the mirror-gate net |
| bias_p | gate of the tail and of the second-stage load |
| bias_n | not used by the Miller topology |
| vdd, vss | supply |

## Spec file

Values carry their units, as a designer writes them. A value without a unit, a unit of the wrong kind, a missing key, an unknown key (named as unknown, with its line, before any value is read, so that `phase_margn` is not reported as a missing `phase_margin`), or a target that no sizing meets stops the sizer with the file, line and key, and nothing is written.

| Key | Example | Meaning |
|---|---|---|
| `cell`, `topology` | opamp_miller, miller | cell name and topology |
| `tables` | build/gmid | folder of the gm/ID tables, one CSV file for each process |
| `supply.min`, `supply.max` | 3.0 V, 3.6 V | supply range |
| `input.pair`, `input.cm_min`, `input.cm_max` | pmos, 0.4 V, 0.9 V | input pair and common-mode range |
| `output.min`, `output.max`, `output.load` | 1.6 V, 2.6 V, 1 pF | range and load of the mirror-gate net |
| `loop.beta_min`, `loop.beta_max` | 0.27, 0.6 | feedback factor of the PTAT loop |
| `loop.phase_margin` | 60 deg | phase margin at the worst grid point and beta |
| `loop.gain_min` | 75 dB | DC gain at the worst grid point |
| `bias.tail`, `bias.second_stage` | 0.25 uA, 0.5 uA | currents taken from the bias line |
| `bias.reference_p`, `bias.reference_n` | 0.5 uA | currents of the bias line's diodes |
| `sizing.processes`, `sizing.temperatures` | tt ss ff sf fs, -40 27 125 degC | worst-case grid |
| `sizing.matched_area_min` | 10 um2 | least gate area of each input and mirror device |
| `sizing.gate_area_max` | 600 um2 | most gate area of the op-amp with its two bias-line diodes |
| `[[corner]]` | tt, 3.3 V, 27 degC, 0.65 V | corners of the predictions and of the ngspice check |

## Method

The first corner is the nominal one. There the sizer picks gm/ID and length for the input pair, for the nfet group (M3, M4, M6 and the bias line's nfet diode) and for the pfet group (M5, M7 and the bias line's pfet diode) from candidate values, and computes widths from ID/W of the tables. Every finger is 5 um wide, the width the tables were swept at, so the gm/ID asked for lands at the nearest whole finger count and the report gives the gm/ID reached. A narrower finger has more gds per width than the tables say (fingers of 0.49 to 0.86 um gave a DC gain 27 to 37 % under the prediction in the ngspice check). The input pair and the mirror have an even number of fingers, so that they can be placed in two mirrored rows.

### Source currents

**Current tolerance: every current the sizing delivers at the nominal corner lies within ±5 % of the spec file's value.** This is the one place the tolerance is stated; the code holds it as `CURRENT_TOLERANCE`, and the sizing report, the sizer's summary and the ngspice check print it beside each current.

Each group shares one reference: the bias_p diode for the pfet group, M3 for the nfet group. The sizer searches the reference's finger count, nearest to the count that the candidate's gm/ID gives first (even counts only for M3), up to the gate area of `sizing.gate_area_max`. For each reference count it takes the gate voltage that the reference sets with its own current (`bias.reference_p` through the pfet diode, half of `bias.tail` through M3), reads from the tables the drain-terminal current that one finger of each copy carries at that gate voltage and at its own drain voltage, and rounds each copy to the whole fingers nearest its asked current:

| Copy | Reference | Drain voltage of one finger at the nominal corner |
|---|---|---|
| M5, `bias.tail` | bias_p diode | VSD = VDD - CM - VSG1 |
| M7, `bias.second_stage` | bias_p diode | VSD = VDD - out, out at the middle of the output range |
| M6, `bias.second_stage` | M3 | VDS = out, so that M6 carries the second-stage current at VGS3 and the first stage balances |
| nfet diode, `bias.reference_n` | M3 | VDS = VGS3 |

The first reference count whose copies all land within the tolerance, with the group inside the gate area, is kept. No ratio of finger counts is taken from the tail, so a tail of twice the diode's current gets twice its fingers less the drain-voltage difference. The candidate is then evaluated at the nominal point, and a candidate whose M5 or M7 terminal current there misses the tolerance is dropped. Where no candidate reaches the tolerance, the sizer stops with the file, line and key of the current that came closest, the current it would reach, the device and the difference, and writes nothing; where no candidate fits the gate area, it stops on `sizing.gate_area_max` with the least area a candidate needed.

The sizing report has a table of every spec current: its key, the device, how the current is taken, the value asked for, the value reached and the difference. M5 and M7 are the drain currents of the nominal evaluation. M6 is the table's drain current at VGS3 with M3 carrying half the asked tail, and the nfet diode is its finger ratio to M3 times that half; neither is re-simulated by the ngspice check, where M6 carries M7's current and the testbench feeds the diodes, but the table lookup both use (the drain-terminal current at a given VGS and VDS) is the one that `make check-point` compares with ngspice at one point. The bias_p diode's row is the asked current, which the bias line feeds it.

### Gain and phase margin

Each candidate is then evaluated with its widths fixed at every point of the grid: each process and temperature, both supply ends, both ends of the input common-mode range and both ends of the output range (120 points for the spec above). At each point the tables give every device's operating point from its current density and its VDS, and the mirror currents from the bias line's VGS. Output conductances and the currents that the sources deliver are those of the drain terminal, which include the substrate current. The sizer keeps the candidate with the least gate area whose currents meet the tolerance and whose DC gain meets the target at every point.

Rz is set to 1/gm6 at the nominal corner, which moves the zero of the Miller branch to infinity there. Rz is drawn on res_high_po. The kit's res_xhigh_po turns its body resistance negative at some tens of volts, and on the Miller node, which only Cc and Rz hold, one bad transient step put it there at ss_cold on the 1 ms supply ramp of the core's start-up bench, after which the node ran away to megavolts. Cc is then the least value that gives the phase-margin target at every grid point for both ends of the beta range (one value where `loop.beta_min` equals `loop.beta_max`, and then one phase-margin column in the report). The phase margin comes from the full transfer function of the Miller stage with Rz (three poles and the zero) and the mirror's pole-zero pair, with the load on the output and Cgg of M6 on the first-stage output. Junction capacitances are not in the tables and not in the model.

The predicted GBW is the DC gain times the -3 dB frequency, A0 / (2π a), where a is the first-order coefficient of the denominator. The report also gives the hand formula gm1 / (2π Cc) beside it.

## Outputs

| File | Contents |
|---|---|
| `build/size/opamp_miller.spice` | the subcircuit, committed as `cells/opamp_miller.spice` by `make cells` |
| `build/size/opamp_miller.predictions.toml` | sizes and predicted figures at each `[[corner]]`, read by the ngspice check, and the `[unity]` table of the follower, read by the extraction comparison |
| `build/size/opamp_miller.md` | the sizing report: each device's W, fingers, L, gm/ID, ID, gm and gds; every spec current asked and reached; at each corner the DC gain, GBW, poles, zero, phase margin and branch currents; the same op-amp as a follower; then the worst case over the grid beside the gain and margin asked for |
| `build/size/arrays/*.toml` | array specs of the input pair, the nfet group, the pfet sources and the Miller capacitor, which `make arrays` compiles |

The sign-off's rebuilt check holds `cells/opamp_miller.spice` equal to a fresh run. Cc is written as four equal plates, as its array `opamp_miller_cc` draws them, each of the side that gives a quarter of Cc (7.48 um for 465.1 fF in `make size` at 1b52c82).

## Checking the predictions

`make check-sizer` runs ngspice .op and .ac of the generated netlist in an open-loop testbench with the spec's load at each `[[corner]]`, and compares each device's gm, the DC gain, the GBW and every branch current with the predictions. Each must agree within 25 %. It also compares the simulated drain currents of M5 and M7 at the first corner with `bias.tail` and `bias.second_stage` of the spec file, within the current tolerance, so that a netlist whose sources miss the spec fails even where it matches its own predictions. The check also prints, for information, the phase margin of the open-loop response at unity gain. The report's column "PM open loop (beta 1)" is the model's value of the same figure, so the two can be set side by side. For the committed netlist, `make size` at 08ccbbb gives 50.0, 53.0 and 47.9 deg at tt, ss_cold and ff_hot, and the sizer check at 08ccbbb (the same netlist, with Rz on res_high_po) printed 45.8, 47.8 and 44.9 deg, so the model's phase margins are 3 to 5 deg too high.

At 08ccbbb the core's op-amp delivers 254.7 nA for a `bias.tail` of 250 nA (+1.87 %) and 501.6 nA for a `bias.second_stage` of 500 nA (+0.32 %) in the sizing report of `make size`, and the sizer check's ngspice run at tt gives 254.6 nA (+1.85 %) and 501.6 nA (+0.33 %). Its gate area is 315 um2 of 600 um2: M3 and M4 have 4 fingers and M6 has 15, where the fingers counted from the tail had given 2 and 8, because M6 at the output's drain voltage carries more per finger than M3 at its diode voltage. The first-stage output holds only Cgg of M6 in the model, because the tables carry no drain capacitances.

## Unity gain and the extraction

Once the op-amp is laid out, its extraction must hold its loop: it may lose at most 5 deg of phase margin against the schematic at any corner of the sign-off. You compare the two in a unity-gain bench with `make opamp-extracted`. The comparison runs on the schematic now, and the same target compares the extraction as soon as the layout lands.

### The bench

The bench `opamp_unity` closes the op-amp as a follower. The bias line is fed with 0.5 uA into bias_n, as in the offset bench, and the output carries the spec's load of 1 pF. A Tian probe sits in the wire from out to inn: its 0 V source closes the loop at DC in place of a large inductor, and inn's own gate stays on out, so the loop gain read is the follower's with the real input capacitance. The bench combines a voltage and a current injection into the loop gain and prints:

| Figure | Meaning |
|---|---|
| `gain_db` | loop gain at 1 mHz, far below the dominant pole |
| `gbw_hz` | unity-gain frequency of the loop gain |
| `pm_deg` | phase margin at that frequency |
| `out_v` | output level at the operating point |
| `input_cm_v` | common mode that the run used |
| `dc_phase_deg` | loop phase at 1 mHz; near 0, so that the margin is not a turn off |

The input common mode follows each corner of the spec file: 0.65 V at tt, 0.82 V at ss_cold and 0.45 V at ff_hot. The sign-off's corners carry the same names, temperatures and supplies, but no common mode, and the sign-off lets a configuration add only `lib`, `extra_lib` and `rcx` to a corner of the locked specification that it includes, not `params`. The deck therefore takes the common mode as the parameter `vcm`, and `make opamp-extracted` gives each corner its value from the sizer's predictions with `--at vcm=...`. The deck's default is tt's, so that you can run it by hand at tt:

```
signoff sim signoff/sensor_core.toml opamp_unity --schematic --corner tt
```

At ss_cold and ff_hot, add `--at vcm=` with the corner's common mode. A follower's output sits at its input, so M6 works at a drain voltage equal to the common mode, below the output range of the PTAT loop; the DC gain of the follower is that of this bias point.

### The sizer's prediction

The sizer writes the same loop from its model into the `[unity]` table of its predictions and into the sizing report's table "Predictions in unity gain": the DC gain, the unity-gain frequency and the phase margin at beta = 1 with the spec's load, each corner with its output at the common mode. The ngspice check of the sizer does not read this table.

### The comparison

`make opamp-extracted` runs the bench at the three corners twice, each run in its own folder under `build/runs/opamp_extracted`: in `schematic/CORNER` with `--schematic`, and in `extraction/CORNER` on the sign-off's netlists, which are the extraction of every cell that has a layout. signoff's output and exit status go to `CORNER.txt` beside each folder. Then `nil-drift check-opamp-extracted` reads the six runs and the sizer's predictions and writes `build/runs/opamp_extracted/report.md`: the netlist of each cell in each run, read from the cells.spice that signoff leaves in the run's folder, and for each corner a table of the sizer's, the schematic's and the extraction's figures with the extraction's difference from the schematic.

The check fails when:

- a run is missing: no run folder, log, deck or signoff output;
- a run is garbled: a figure that does not read, is printed twice or is absent, or a loop phase at 1 mHz past ±1 deg;
- a run failed: signoff's exit status is not 0, or the log reports an error or a failed measure, an analysis at another temperature, or a common mode more than 1 mV from the sizer's corner;
- a run of the schematic column simulated an extracted cell, or a run of the extraction column the schematic of opamp_miller;
- the extraction loses more than 5 deg of phase margin against the schematic at any corner;
- the schematic's unity-gain frequency at tt lies more than 30 % from gm1 / (2π Cc) of the sizing, which a bench reading twice or half the crossing would.

`make test` runs the comparison through scripts/listed_miss.sh. The loss is past 5 deg today and is listed in tests/listed_misses.txt, so CI prints the miss and goes on, but only while every cause in the report is a phase-margin loss. A missing, garbled or failed run still fails CI, and so does a listed miss whose check passes, so that its line is dropped. The six runs take about 7 s on two cores.

### Figures

`make opamp-extracted` at the commit that adds the op-amp's layout, with the extraction of `opamp_miller` and `bias_line` in the extraction column:

| Corner | Figure | Sizer | Schematic | Extraction | Extraction - schematic |
|---|---|---:|---:|---:|---:|
| tt | DC gain (dB) | 85.40 | 85.70 | 85.70 | +0.00 |
| tt | Unity-gain frequency (kHz) | 710.9 | 723.7 | 664.5 | -59.2 |
| tt | Phase margin (deg) | 51.41 | 47.96 | 42.70 | -5.26 |
| ss_cold | DC gain (dB) | 89.71 | 90.22 | 90.23 | +0.01 |
| ss_cold | Unity-gain frequency (kHz) | 883.3 | 808.9 | 753.2 | -55.7 |
| ss_cold | Phase margin (deg) | 54.57 | 56.09 | 50.66 | -5.43 |
| ff_hot | DC gain (dB) | 75.12 | 77.45 | 77.45 | +0.00 |
| ff_hot | Unity-gain frequency (kHz) | 549.1 | 623.7 | 565.2 | -58.4 |
| ff_hot | Phase margin (deg) | 49.49 | 41.76 | 36.69 | -5.06 |

The output sits at the common mode in every run (0.65, 0.82 and 0.45 V). The model's margin lies 3.4 deg above the schematic's at tt and 7.7 deg above it at ff_hot, and 1.5 deg below it at ss_cold. At tt the schematic crosses 15.9 % under gm1 / (2π Cc) = 860.8 kHz, where the second pole takes its share. The follower's margin lies under the 60 deg of the spec file, which asks for it up to a beta of 0.6 only.

### Extraction

The extraction misses the 5 deg bound by 0.06 to 0.43 deg. Three layouts were extracted and compared, each with `make opamp-extracted` at the corners above:

| Layout | Largest loss (deg) |
|---|---:|
| The assembly as described in the README, the arrays as compiled before: every MOS track across every row, dummy rows included | 7.70 at ss_cold |
| Tracks only in the rows that hold their net, and the load's tracks in the order x1, x, vss, out | 6.87 at ss_cold |
| Tracks ending at their last finger, the mirror at the spine's end of the load's rows, and the order out, x, vss, x1 | 5.43 at ss_cold |

The remaining loss comes from the devices' own wiring inside the arrays. In the extraction of the last layout, x1 carries 16.9 fF to vss and x 32.6 fF, most of it in the load array's gate heads, stubs and tracks, and the pair's n-well puts 73.5 fF on tail. Removing the extracted capacitors of x1 alone from the ss_cold netlist gave back 2.7 deg, those of x 1.6 deg, those of out 0.9 deg and those of tail 0.7 deg (ngspice runs of that netlist with those capacitors deleted; the runs are not kept). Removing the coupling from x to out (15.2 fF) or from x to mid lowered the margin by 0.1 and 0.7 deg instead. Other track orders were compiled and compared on the way and kept none: x, vss, x1, out (6.92 deg), x1, out, vss, x (6.71 deg), and the pair's tracks as x1, tail, inn, x, inp (0.13 deg better, not worth the inputs' order). Narrower dummy borders on the pair's n-well and fewer, wider fingers in the load are the next steps; neither was tried.
