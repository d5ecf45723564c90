# Sensor core

The sensor core makes a current proportional to absolute temperature (I_PTAT) from the delta-VBE of a 1:8 PNP pair, holds it with the sized two-stage Miller op-amp, and turns it into the frequency of FOUT with a current-starved relaxation oscillator. The PTAT loop, its bias line, the reference branch, the start-up and the oscillator are drawn as a schematic in `cells/sensor_core.spice`. The core has no layout yet.

## Circuit

| Block | Devices | Subcircuit |
|---|---|---|
| PNP pair | Q1 and eight Q8 units of pnp_05v5_W3p40L3p40, 16 dummies, guard ring | `pnp_1x8` (array compiler) |
| Reference PNP | Q3, one unit with 8 dummies and a guard ring | `pnp_ref` (array compiler) |
| R1, R2 | series segments of res_high_po_0p35 | `ptat_resistors` (core calculator) |
| Mirror | five equal pfet_g5v0d10v5 copies on the gate net, into Q1, into R1 and Q8, into R2 and Q3, into the bias line and into the start-up sense | `ptat_mirror` (core calculator) |
| Bias line | RN, an nfet diode on bias_n fed by the mirror, an nfet copy into RP, a pfet diode on bias_p | `bias_line` (core calculator, sizes from the op-amp's predictions) |
| Op-amp | two-stage Miller, positive input on the top of R1 (ptat_b), negative input on Q1's emitter (ptat_a), tail and second-stage load on bias_p | `opamp_miller` (sizer) |
| Start-up | sense diode, comparator device, weak pull-up, kick diode, pull-down of the gate net | `startup` (drawn in the schematic, not generated) |
| C_T | 64 equal square plates of cap_mim_m3_1, as the array `timing_cap` draws them | `timing_cap` (core calculator) |
| Oscillator bias line | nfet copies of bias_n into pfet bias and cascode diodes, cascoded pfet copies into nfet bias and cascode diodes, MIM bypass of each net | `osc_bias` (drawn in the schematic, not generated) |
| Oscillator | cascoded charge source, reset switch, comparator, one-shot, level-sensitive reset, toggle flip-flop, output buffer | `relax_osc`, `toggle_ff`, `nand2`, `nand3` (drawn in the schematic, not generated) |

`ptat_loop` holds the loop's blocks with the op-amp output (amp_out) and the mirror gates (gate) on two ports, so that the loop bench can open the wire between them. `sensor_core` joins the two ports into the net gate and hangs `relax_osc` on vref and bias_n. The probe nets are `xloop.ptat_a`, `xloop.ptat_b`, `xloop.ptat_c`, `gate`, `vref`, `bias_n`, `bias_p`, `xosc.ramp` and `xosc.rst`.

Every device is a kit device. The benches feed the core from an ideal supply, and the offset bench feeds the bias line from an ideal current source, but no ideal element sits inside a subcircuit of the core.

The op-amp's tail and second-stage load take their gate from bias_p, so no device of the core has its gate on the op-amp output except through the gate net, and the loop probe between amp_out and gate reads the whole loop.

### Start-up

The sense copy of the mirror flows into a long nfet diode (XMSN, W 1 um, L 8 um). A comparator nfet of twice the diode's size (XMSO) takes current from the node kick, which eight long pfets in series feed from VDD. Their gates sit on VSS, so they are always on and pass a small current, 193 nA at tt and 27 °C. What the comparator leaves of that current flows into the kick diode, four nfet units (W 0.42 um, L 4 um), and the pull-down, one unit of the same size with its drain on the gate net, copies a quarter of it. So the pull-down sinks at most a quarter of the pull-up current while the sense current is zero, less as the sense current rises, and nothing once twice the sense current exceeds the pull-up current.

The pull-down's current is a function of the present sense current alone. The start-up has no latch and no hysteresis, so a supply step or dip that takes the sense current away re-arms it.

The threshold bench (`make startup-threshold`) holds the gate net and the op-amp's output 1 V below VDD, sweeps the sense current up from zero to 300 nA and back down, and feeds the bias line an equal copy, as the mirror does in the core. It prints the pull-down's current at zero sense current, the sense current at which that falls to 1 % (the release), the current that the op-amp's second-stage source M7 supplies at the release, the sense current above which M7's current exceeds the pull-down's, and the release and the pull-down's current on the way back down. Release is judged by the pull-down's current, never by kick crossing a logic level.

| Corner | Pull-down at zero sense (nA) | Release (nA) | M7 at the release (nA) | Op-amp wins above (nA) | Pull-down at 300 nA (nA) | Release on the way down (nA) | Pull-down back at zero sense (nA) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 48.83 | 95.91 | 104.42 | 30.38 | 0.0023 | 95.91 | 48.83 |
| ss_cold | 41.37 | 81.25 | 85.73 | 26.38 | 0.0020 | 81.25 | 41.37 |
| ff_hot | 54.21 | 107.49 | 118.49 | 34.47 | 0.0069 | 107.49 | 54.21 |

The figures come from `make startup-threshold` at 80c8ec5, each at the corner's own temperature. The release and the pull-down's current come out the same on the way up and on the way down, to the printed digits. The sense currents in the running core are 500 nA, 363 nA and 710 nA (the calculator's I_PTAT at the three corners), so the start-up lets go at 15 to 22 % of the nominal copy. The pull-down's largest current is about half of what M7 supplies at the release, so a working op-amp always wins against the start-up.

The first start-up drove kick to VDD and switched a pull-down that sank 16 to 18 uA at a gate of 1 V. Started from the zero-current state, it dragged the gate net far down, the current overshot to about four times its value, and the op-amp, whose M7 supplies about 0.1 uA at the threshold, slewed the gate net back past its operating point to near zero current, where the start-up fired again. V(R1) swung from -9 to 198 mV at about 2.1 MHz at tt and ss_cold for as long as the run lasted (see Zero-current start below).

### Oscillator

C_T is charged from 0 V by a copy of I_PTAT. When the ramp passes V_REF, the comparator's output (comp) rises and the reset switch empties C_T. The reset is level-sensitive (rst = comp or stretch), so a C_T that starts near VDD is emptied at once and the oscillator cannot stop. The one-shot only stretches the reset. comp empties a small MIM capacitor (C_OS, 5 um square) at once, and a pfet detector raises stretch before comp can fall. A cascoded pfet unit refills C_OS, and stretch falls through a cascoded sink once C_OS passes VDD less a pfet threshold, about 0.5 us later. A toggle flip-flop turns every rising edge of rst into one half period of FOUT, so f_OUT is half the ramp frequency with a 50 % duty cycle. A buffer drives FOUT into 1 pF.

| Stage | Devices | Current at tt, 27 °C |
|---|---|---|
| Oscillator bias line | eight of the bias line's RN units copied into bp, eight into bpc; cascoded pfet copies into bn and bnw | 1.0 uA in four branches |
| Charge source | two cascoded pfet units (W 4 um, L 2 um) on bp and bpc | 0.5 uA into C_T |
| Comparator | nfet pair (W 4 um, L 1 um) with a cascoded tail on bn and bnw, pfet mirror load, a pfet second stage on a cascoded sink, an inverter | 0.25 uA tail, 0.25 uA second stage |
| One-shot | C_OS, refill unit, pfet detector with a cascoded sink | 0.25 uA each, while active |
| Reset, flip-flop, buffer | static CMOS gates of minimum size, W 4 um and 2 um devices in the buffer | switching current only |

The comparator and the one-shot see the slow ramps on C_T and C_OS, so each of their stages is starved by a cascoded source of the oscillator's own bias line. A plain inverter on the ramp would conduct tens of microamps while its input crosses mid-rail. Every pfet source has its cascode gate on bpc, which a weak pfet diode holds about a threshold below bp, and every nfet sink has its cascode gate on bnw, set the same way by a weak nfet diode. The diodes that set bp and bn each sit under a cascode, as the pfet and nfet units that copy them do, so those units and their diodes see one drain voltage. The nfet copies of bias_n into bp and bpc have no cascode, so their drains follow VDD. No switching drain sits on the mirror's gate net or on bias_n, and bp, bpc, bn, bnw and V_REF each carry a MIM bypass (22 um and 32 um squares) that takes the charge the switching stages couple in. The comparator's pair is nfet, because a pfet pair would need its tail above 2.2 V at ss_cold, where a cascoded tail source leaves no room under 3.0 V.

The flip-flop is the positive-edge D flip-flop of six NAND gates with D taken from qb through two inverters, which gives it the hold time against its own output. Two inverters sharpen its clock. It has one clock phase, so no two latches are ever open together.

The benches that run the oscillator set `.option method=gear reltol=1e-4 trtol=1` and a charge tolerance (chgtol) of 1e-16, or 1e-15 in CI. With ngspice's default tolerances a time step can pass over a clock edge of the flip-flop, and the latch then lands in its other state. The scratch runs that showed it gave FOUT edges on both edges of rst at every corner, and the flip-flop alone on an ideal clock toggled on both edges as well. These tolerances settle every edge, and the tempco bench withholds its figure where FOUT is not an even divide by two. They make each reset cost about 2 s of simulation.

The charge tolerance is the parameter oscillator_chgtol of `benches/tolerance/long.spice` (1e-16), which the sign-off configuration includes by default, or of `benches/tolerance/ci.spice` (1e-15), which `.ci/run` selects with `-D tolerance=ci`. Each oscillator bench sets it in its control block before each run, and a bench run without either file stops with an ngspice error. At the default chgtol of 1e-14 the tempco bench read f_OUT at twice its frequency at every corner (FOUT toggling on both edges of rst), so 1e-15 is the loosest value that was tried and kept. Scratch copies of the work tree at a2a86d9, each run on its own cores by `signoff sim ... --schematic`, compared the two forms:

| Bench | Figures at 1e-15 against 1e-16 | Time at tt / ss_cold / ff_hot, 1e-16 (s) | Same at 1e-15 (s) |
|---|---|---|---|
| tempco (one core) | f_OUT within 0.2 Hz (8 ppm) at all 18 points, residual within 0.0013 °C | 242 / 110 / 299 | 175 / 77 / 212 |
| startup (three cores) | every FOUT edge count the same, settle times within 0.001 us, levels the same, swings within 0.0002 % | 108 / 67 / 225 | 75 / 51 / 146 |
| zero_state (three cores) | FOUT edge counts the same, settle times within 0.002 us, swings within 0.0001 % | 40 / 24 / 61 | 26 / 16 / 37 |
| supply (three cores, three temperatures summed) | FOUT edge counts and f_OUT the same at all nine points, supply current within 0.28 % | 67 / 56 / 107 | 42 / 37 / 61 |

`make signoff` and every make target outside CI run the long form.

## Core calculator

```
nil-drift core designs/sensor_core/core.toml
```

reads the core spec file and the op-amp's spec and predictions, and writes under `build/core/`:

| File | Contents |
|---|---|
| `sensor_core_parts.spice` | the subcircuits ptat_mirror, ptat_resistors, bias_line and timing_cap; `make cells` copies it to `cells/`, and the sign-off holds the copy equal to a fresh run |
| `sensor_core.md` | the report, every figure beside the one asked for |
| `sensor_core.passives.toml` | C_T, R1, R2, the res_xhigh_po share, k = R2/R1, V_REF and I_PTAT, for the oscillator |
| `sensor_core.predictions.toml` | the predicted branch currents, V_REF and residuals of every view and corner |
| `arrays/*.toml` | array specs of the mirror and the resistors |

### Spec file

| Key | Meaning |
|---|---|
| `opamp.spec`, `opamp.predictions` | the op-amp's spec (for `loop.beta_min` and `loop.beta_max`) and the sizer's predictions (for the bias line's diodes) |
| `ptat.current`, `ptat.pnp_ratio` | I_PTAT at the nominal corner and the PNP ratio |
| `supply.min`, `supply.max`, `temperature.min`, `temperature.max` | the operating range |
| `oscillator.frequency` | the target f_OUT |
| `reference.voltage` | the target V_REF, printed beside the one reached |
| `mirror.gm_id_min`, `mirror.gm_id_max` | the mirror's gm/ID range at the nominal corner |
| `linearity.temperatures`, `linearity.fit`, `linearity.budget` | the residual temperatures, the two fit points and the budget for R1 and V_REF |
| `resistors.segment_width`, `resistors.segment_max`, `resistors.card_model` | segment width, longest segment, the project's model of res_xhigh_po |
| `[[corner]]` | name, process, resistor corner, supply and temperature |

An unknown key stops the calculator with the file, line and key.

### Method

R1 is delta-VBE / I_PTAT at the nominal corner. The calculator runs ngspice .op sweeps of the PTAT branch with an ideal loop at 0, 25, 45, 65, 85 and 100 °C, at the three resistor corners, once with res_xhigh_po as the kit is simulated and once with the project's model of it, for every share of res_xhigh_po in R1 from 0 to 0.5 in steps of 0.05. R2 has R1's mix, so V_REF = VBE(Q3) + k V(R1), and for each share the calculator searches k in whole segments for the least worst residual of I_PTAT / V_REF over the six views and corners. The mirror unit is the least gate area whose gm/ID at the nominal corner lies in the spec's range and whose beta = (gm/ID) delta-VBE lies inside the op-amp's range at tt, ss_cold and ff_hot, each at -40, 27 and 125 °C. A sizing that leaves the range is refused with the beta it reached and where. C_T = I_PTAT / (2 f_OUT V_REF).

### Figures

The calculator's report of `make core` at f4ead6d is kept in the run report "Sensor core parts".

| Figure | Asked | Reached |
|---|---:|---:|
| I_PTAT, tt 27 °C | 500 nA | 500.05 nA |
| R1 | delta-VBE / I_PTAT | 108.876 kOhm, 6 segments of res_high_po_0p35, 17.27 um each |
| res_xhigh_po share | the least worst residual | 0 |
| R2 | k R1 | 798.42 kOhm, 44 segments, k = 7.333 |
| V_REF, tt 27 °C | 1.2 V | 1.061 V |
| Worst residual of I_PTAT / V_REF | at most 0.7 °C | 0.029 °C (ss_cold) |
| Mirror unit | gm/ID 5 to 11 /V | 1 finger of W 5 um, L 8 um, gm/ID 8.92 /V |
| beta, 9 points | 0.27 to 0.6 | 0.451 to 0.524 |
| C_T | for 20 kHz | 11.797 pF, 64 plates of cap_mim_m3_1 9.45 um square, f_OUT 19.982 kHz (`make core` at 1b52c82) |

Each 0.05 of res_xhigh_po share costs about 0.1 °C of residual (0.092 °C at 0.05, 0.397 °C at 0.2, 1.232 °C at 0.5), so the calculator puts no res_xhigh_po in R1 or R2. Both views then give the same residual. V_REF falls short of 1.2 V because k is chosen for linearity alone. A k that gives 1.2 V would leave about 1.6 °C of residual, so C_T is sized for the V_REF that is reached.

The mirror is one finger for each copy. At 0.5 uA every two-finger unit at L of 8 um or less has gm/ID of 11.7 /V, above the range, so the mirror copies cannot form a two-row common centroid and their array spec places them in one row.

## Resistor views

ngspice 45 evaluates the body of `sky130_fd_pr__res_xhigh_po` as a behavioural element that ignores its temperature card, so as the kit is simulated res_xhigh_po is flat over temperature. The project's own runs include `models/res_xhigh_po_tc.spice` ahead of the kit library. It is generated from the kit by `models/make_res_xhigh_po_tc.py`: it copies the kit's subcircuit as `res_xhigh_po_tc`, puts the card's tc1 = -2.47e-3 /K and tc2 = 2.7e-6 /K2 (about 25 °C) on the body, and redefines the kit's width wrappers to call it. ngspice keeps the first definition of a wrapper. The kit's subcircuit itself cannot be redefined, because ngspice 45 stops on a second definition of a subcircuit that holds .param lines. The sign-off always simulates the kit as it is.

`make check-res-views` puts 1 V across res_xhigh_po_0p69 and res_high_po_0p69 (l = 20 um) in both views (run report "Resistor views"):

| Temperature (°C) | res_xhigh_po, kit (uA) | res_xhigh_po, project (uA) | Project resistance (kOhm) | From the card (kOhm) | res_high_po, both views (uA) |
| ---: | ---: | ---: | ---: | ---: | ---: |
| -40 | 15.85552 | 13.53474 | 73.884 | 73.901 | 103.37731 |
| 27 | 15.85431 | 15.93262 | 62.764 | 62.779 | 100.55087 |
| 125 | 15.86229 | 20.32241 | 49.207 | 49.218 | 94.95467 |

The kit's current moves by +0.043 % from -40 to 125 °C. The project's model follows the card within -0.023 %, which is the body's voltage coefficient at 1 V.

The kit's res_xhigh_po has a second hazard. Its body resistance falls with the voltage across it and turns negative at some tens of volts. In a transient, a node that only the resistor and a capacitor hold can step onto that branch and run away, which the op-amp's Miller node did at ss_cold on the 1 ms supply ramp while its nulling resistor was res_xhigh_po. The nulling resistor is now res_high_po, and the core holds no res_xhigh_po.

## Benches

The benches are plain ngspice decks that the sign-off runs at tt, ss_cold and ff_hot. The core has no layout yet, so each row is judged on the schematic (the item ROW/schematic). Unless a figure says otherwise, it comes from the sign-off inside `.ci/run` at 050f195, on a fresh clone under `taskset -c 0,1`.

Since 1b52c82, C_T is 64 equal plates and Cc four, as their arrays draw them. The sign-off inside `.ci/run` at 43cf276 then gave a supply current of 4.43 to 8.95 uA, a loop gain of 76.8 to 84.6 dB, a phase margin of 100.1 to 107.1 deg, settle times of 56.9, 89.2 and 31.5 us at tt, ss_cold and ff_hot, levels of 1.012 to 1.014, 3 to 7 FOUT edges, residuals of 0.203, 0.085 and 0.238 °C and a PSRR of 50.3 to 53.8 dB. The tables below are the run at 050f195, which differ from these by less than 2 %.

| Bench | Deck | Prints |
|---|---|---|
| loop | `benches/loop/loop.sp` | loop gain at 1 Hz and phase margin at the crossover, Tian probe between amp_out and gate, with Middlebrook's separate voltage and current injection in the same wire beside it |
| startup | `benches/startup/startup.sp` | after a 10 us and after a 1 ms supply ramp from 0 V, no .ic: V(R1) over (kT/q) ln 8, the settle time, the FOUT edges of the last 200 us, the ripple of V(R1), the pull-down's current at the end of each run |
| zero_state | `benches/zero_state/zero_state.sp` | with the mirror gates held at the supply and x at VSS while the supply rises over 10 us, both let go at 20 us: the start state just before the opening (V(R1), the gate net, x, the hold's, pull-down's, M6's and supply currents), the settle time, the final level and the swing of V(R1) over the last FOUT period, the pull-down's current at the end |
| supply | `benches/supply/supply.sp` | the mean supply current over the last whole FOUT period of a 200 us run from a 10 us ramp, and f_OUT |
| tempco | `benches/tempco/tempco.sp` | f_OUT at 0, 25, 45, 65, 85 and 100 °C, the residual of the line through 25 and 65 °C at each, and the largest |
| psrr | `benches/psrr/psrr.sp` | relative change of I_PTAT over relative change of VDD, the corner's VDD -5 % and +5 % |
| offset | `benches/offset/offset.sp` | op-amp offset in unity gain at 0.65 V, one mismatch sample a run |
| startup_threshold | `benches/startup_threshold/threshold.sp` | the start-up's pull-down current against M7's pull-up, with the sense current swept up and back down; no row reads it, so it runs by `make startup-threshold` only |
| waveform | `benches/waveform/waveform.sp` | the start-up waveform for the chart below; no row reads it, so it runs by `make core-charts` only |
| disturbance | `benches/disturbance/disturbance.sp` | from the regulating state, a supply step, a dip and a brown-out, each followed by the zero-current bench's settle time, level and swing; it runs by `make disturbance` only, under `signoff/disturbance.toml` |

### Loop

The loop bench holds `ptat_loop` and `relax_osc`, connected as the core connects them, because the oscillator's bias copies load bias_n, which feeds the op-amp's bias. It prints its figures only where delta-VBE at the operating point lies within 0.8 to 1.2 times (kT/q) ln 8 and the two readings agree within 3 dB and 3 deg. It starts the operating point near the loop's own with .nodeset, because from a cold start ngspice found a point with 1e8 V across R1 before the resistors were res_high_po. The .nodeset also holds bias_p. With the mended start-up and without bias_p in the .nodeset, ngspice fell back to its transient operating point, which stopped short of the loop's own (54.52 mV of delta-VBE against 54.44 mV, and 81.35 dB of loop gain against 82.00 dB at tt and 27 °C, `make signoff` in the work tree before 770148c). The top cell's wiring is not in the bench.

| Corner | Temperature (°C) | Loop gain (dB) | Phase margin (deg) | Crossover (kHz) |
|---|---:|---:|---:|---:|
| tt | -40 | 84.02 | 103.8 | 523 |
| tt | 27 | 82.00 | 103.7 | 541 |
| tt | 125 | 78.06 | 103.9 | 552 |
| ss_cold | -40 | 84.63 | 106.6 | 426 |
| ss_cold | 27 | 82.71 | 106.6 | 445 |
| ss_cold | 125 | 78.99 | 106.9 | 458 |
| ff_hot | -40 | 83.16 | 100.6 | 652 |
| ff_hot | 27 | 81.01 | 100.4 | 667 |
| ff_hot | 125 | 76.81 | 100.5 | 674 |

The Tian and Middlebrook readings differ by less than 1e-4 dB and 1e-4 deg at every point. The limits are at least 60 dB and 50 deg. The phase at the crossover is about -76 deg at tt, so the loop has phase lead there that the sizer's model of the op-amp alone does not hold. Its source has not been traced yet. With the Miller capacitor cut to a tenth (the fault miller_cap_tenth), the phase margin falls to 28.5 to 35.8 deg, and the sign-off's fault check catches it.

`make check-loop-reading` compares the loop gain at tt and 27 °C with the op-amp's simulated DC gain from the sizer check times the calculator's beta, within 3 dB (run report "Loop gain reading of sensor_core").

### Start-up

The settle time runs from the start of the ramp to the end of the last FOUT period whose mean of V(R1) lies outside ±1 % of the last whole period's mean. The first window runs from the start of the ramp to FOUT's first rising edge, so the figure falls on an edge of FOUT. For the record the bench also prints the last time V(R1) itself leaves ±1 % of that mean (raw settle). After the 1 ms ramp the row takes max(0, settle time - 1000 us).

| Corner | Level after 10 us ramp | Settle time (us) | Raw settle (us) | FOUT edges in the last 200 us | Level after 1 ms ramp | Settle after the 1 ms ramp, from its start (us) | slow_settle_us |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.0124 | 56.9 | 11.8 | 5 | 1.0124 | 967.4 | 0 |
| ss_cold | 1.0137 | 87.9 | 12.4 | 3 | 1.0137 | 965.6 | 0 |
| ff_hot | 1.0136 | 31.9 | 11.4 | 7 | 1.0136 | 501.8 | 0 |

The limits are at least 0.5 for both levels, at most 200 us for both settle figures and at least 2 FOUT edges. With the mended start-up the sign-off inside `.ci/run` at 770148c reads settle times of 56.9, 90.2 and 31.5 us, levels of 1.0124 to 1.0137 after both ramps, and a pull-down current below 0.003 nA at the end of every run. The loop itself settles about 12 us after the start of the ramp. The settle time is longer because the period windows are as long as FOUT's period, and at ss_cold FOUT's second rising edge comes at 88 us.

The bench prints no level where the ratio is above 1.5, because a core latched into a high-current state would pass the lower limit, and none where V(R1) swings by 5 % or more over the last 20 us, because a core that chatters can sit at a mean above 0.5. Where the 10 us ramp leaves the loop unregulated, the 1 ms ramp is not run and its figures are withheld, because a chattering core already takes 4 to 8 minutes a corner for the 400 us run.

The peak-to-peak ripple of V(R1) over the last five FOUT periods is 0.144 % at tt and 0.181 % at ff_hot. At ss_cold the 400 us run holds fewer than five periods after the settle time, so there is no ripple figure there. The bench withholds the settle time where the ripple is 1 % or more, because a ±1 % window would then judge the oscillator's kicks and not the settling.

The start-up waveform at tt (chart of `make core-charts`; V(R1) as a ratio of (kT/q) ln 8, C_T's ramp and FOUT beside the supply):

![Start-up of sensor_core at tt](charts/core_startup_tt.svg)

### Zero-current start

A supply ramp from 0 V does not test the stuck state. The gate net lags the supply, so the mirror conducts while the supply rises and the core starts even without its pull-down. The zero_state bench starts the core from the stuck state itself. The mirror gates are held at the supply and the op-amp's second-stage gate x at VSS while the supply rises from 0 V to VDD over 10 us and settles, so every branch of the loop stays at zero current with M6 off. At 20 us both nodes are let go together, and the settle time counts from that opening.

Each node is held by a voltage source through a switch (1 kohm closed, 1e15 ohm open), and the gates' source rises with the supply. The state is built in the transient rather than in the operating point, because the operating point with the core at VDD fails at some points of the range. An earlier form of the bench held the gates by `.ic v(xdut.gate)={vdd}` in the operating point. Where that operating point failed, ngspice fell back to its transient operating point, which ignores an .ic, and 6 of 53 points of the specification's range started at the regulating point. With the same two switches closed in the operating point in place of the .ic, the operating point still failed at 10 of the 81 points of `make startup-grid` (a run on the work tree before the transient build), where the fallback kept the switches closed but chose the start state itself. Built in the transient, the operating point at t = 0 has the supply at 0 V. A bench-deck test shows on a small deck of its own, whose operating point fails, that an .ic leaves the gate net at VSS, while the bench's own hold element builds the held state by the opening.

Holding x matters as much as holding the gates. With the gates alone held, x settles anywhere from 0.29 to 1.25 V, so M6 sinks up to 676 uA from the held gates, and once they are released the op-amp's own output starts the core without the start-up.

The bench reads the start state at 19.999 us, the last time point before the release begins, and withholds all three figures unless every condition below holds. The run is 420 us long in every form, so 400 us follow the opening, which holds 200 us and two FOUT periods at the slowest corner (73 us at ss_cold and -40 °C), because a shorter run would pass a stuck core.

| Figure before the opening | Condition |
|---|---|
| vr1_start_mv | V(R1) below 1 % of (kT/q) ln 8 |
| gate_start_v | the gate net within 10 mV of VDD |
| x_start_mv | x within 1 mV of VSS, so that M6 is off |
| gate_hold_na, pulldown_start_na, m6_start_na | the gate hold's current within 5 nA of the pull-down's drain current plus M6's, so that nothing else draws from the held gates |
| hold_leak_pa | an open switch of the hold's model with VDD across it leaks below 1 pA, so that the released nodes are not loaded |
| hold_us | the time point read, exactly 1 ns before the opening |
| release_us, x_hold_na, supply_start_ua | printed only |

M6's leakage is added to the pull-down's current rather than left in the 5 nA, because at ff_hot its 15 fingers leak 3.35 nA at VGS = 0 against the pull-down's 54.47 nA, and a larger M6 would trip a guard on the pull-down alone. The bench sums M6 finger by finger, and a bench-deck test holds its finger count to the op-amp's netlist.

| Figure | How it is read |
|---|---|
| settle_us | as in the start-up bench, on V(R1) averaged over each FOUT period from the opening, less the opening; the whole 400 us where the final level is below 0.5 or FOUT rose fewer than twice after the opening |
| level_ratio | mean of V(R1) over the last whole FOUT period over (kT/q) ln 8, withheld above 1.5 (a core latched high) |
| swing_pct | peak-to-peak of V(R1) over the last whole FOUT period over its mean |
| pulldown_na | the start-up pull-down's drain current at the end of the run |

FOUT edges while the supply rises are passed over. Where FOUT rose fewer than twice after the opening, the level and the swing are read over the last 20 us. The start-up bench prints the pull-down's current at the end of each ramp run too. Both read the pull-down and M6 from the devices of the schematic, so on an extracted core, whose devices signoff renumbers, these probes do not resolve. The hold itself reaches x on the extraction, because x carries a label in the op-amp's layout.

The core regulates from this state at every corner. The figures below are those of the sign-off inside `.ci/run` at 0efa7be, in the CI form of the benches:

| Corner | Gate hold (nA) | Pull-down (nA) | M6 (nA) | x (uV) | Supply (uA) | Settle time (us) | Level | Swing (%) | Pull-down at the end (nA) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 49.36 | 49.15 | 0.013 | 0.10 | 0.197 | 116.24 | 1.0124 | 0.144 | 1.6e-6 |
| ss_cold | 41.84 | 41.72 | 0.00002 | 0.001 | 0.164 | 191.17 | 1.0137 | 0.115 | 1.5e-10 |
| ff_hot | 58.20 | 54.47 | 3.35 | 1.72 | 0.233 | 59.19 | 1.0136 | 0.181 | 0.0026 |

The gate hold, the pull-down, M6, x and the supply are read before the opening, and the hold carries 0.1 to 0.4 nA more than the pull-down and M6 together. V(R1) was below 0.05 mV and the gate net within 0.1 mV of VDD there at every corner, and an open switch leaked 3.0 to 3.6 fA. The limits are at most 200 us, at least 0.5 and at most 5 %, so ss_cold keeps 8.8 us of margin.

This start is slower than the earlier forms of the bench. With the gates alone held by an .ic, the rows read 58.1, 75.0 and 40.2 us (`.ci/run` at 770148c), because M6, still conducting, helped the start-up. With both nodes held in the operating point they read 80.46, 124.17 and 43.42 us, in the same CI form on the work tree before the transient build. Built in the transient, the nodes that only leakage moves are still where the rising supply left them at the opening. At tt the op-amp's tail sits at 0.66 V and bias_p at 2.51 V, against 0.74 V and 2.67 V in the operating point, and at ss_cold the tail sits at 0.31 V (scratch runs of the bench up to the opening, at 0efa7be). The first stage then needs longer to charge its tail before the loop can take over from the start-up.

The supply current before the opening is 0.16 to 0.23 uA at the three corners, the leakage of the stopped core. Where both nodes were held in the operating point instead, it was 42 to 61 uA at the three corners, and up to 324.5 uA over the grid (`make startup-grid` with that form of the bench). With bias_n at zero the oscillator's bias is off, so the comparator's second stage (o2) and the one-shot's detector (stretch) have no sink current, and the operating point left their outputs part-way between the rails. The logic gates that they drive then conducted from VDD to VSS: at tt, with o2 at 1.94 V, stretch at 1.37 V and rstb at 1.75 V, the comparator's output inverter drew 12.6 uA, the reset gate's series pfets and its stretch nfet 21.9 uA, and the inverter into rst 20.5 uA, which add up to the 55.2 uA that the bench printed (an operating point of that form of the bench). When the supply rises from 0 V, o2 and stretch follow it to the rail, and that current is gone. It flows through logic devices alone, so in neither case does it reach the gate net or change the zero-current state of the loop. A stuck core whose o2 and stretch have drifted part-way would draw it for as long as it stays stuck.

In a scratch run of the bench at tt with the waveform kept, at 770148c with the .ic start, the pull-down brought the gate net from 3.3 V to 2.3 V within 5 us, where the mirror conducts. The current then held at a few per cent of its value for about 35 us, with the pull-down and the op-amp's M7 in balance, while the op-amp's first stage, whose tail runs on the same few per cent, brought its Miller node up. From about 45 us the loop regulated without overshoot. The settle time falls on a FOUT edge, as in the start-up bench.

The same bench on the schematic of 4e6b537, with the first start-up (a scratch copy of the work tree run by `signoff sim ... zero_state --schematic`), gives:

| Corner | Settle time (us) | Level | Swing (%) | V(R1) over the last FOUT period (mV) | Pull-down at the end (nA) |
|---|---:|---:|---:|---|---:|
| tt | 1.53 | 0.919 | 419.8 | -9.33 to 198.1 | 4931.5 |
| ss_cold | 2.53 | 1.062 | 458.4 | -9.17 to 194.3 | below 0.001 |
| ff_hot | 28.76 | 1.0136 | 0.181 | 72.27 to 72.40 | 0.0026 |

At tt and ss_cold the period means of V(R1) are steady, so the settle time and the level pass a core that never regulates. The swing row catches it.

### Corner crossings and supply disturbances

The sign-off judges the zero-current start at tt, ss_cold and ff_hot only. Two studies outside CI hold it where the specification's ranges cross and where the supply moves while the core runs. Each is run by a make target that writes its run report under `runs/`.

| Target | Configuration | What runs | Run report |
|---|---|---|---|
| `make startup-crossings` | `signoff/crossings.toml` | the zero_state bench at the three sign-off corners and 18 crossings, judged against the rows of the locked limits file, which the configuration includes | "Zero-current start at the corner crossings" |
| `make startup-grid` | `signoff/startup_grid.toml`, written by `signoff/make_startup_grid.py` | the zero_state and startup benches at the three sign-off corners, the 18 crossings and 60 points over every process, resistors and capacitors both low or both high, 0, 27 and 85 °C and 3.0 and 3.6 V, judged against the locked rows | "Start-up over the specification's grid" |
| `make disturbance` | `signoff/disturbance.toml` | the disturbance bench at the three sign-off corners, judged by nine rows with the bounds of the three zero-current rows, then the threshold bench | "Supply disturbances from the regulating state" |

The crossings are ss with high resistors and capacitors at -40 °C and 3.6 V, ff with low ones at 125 °C and 3.0 V, ff with high resistors and capacitors and ss with low ones at -40 and 125 °C and at 3.0 and 3.6 V each, and the kit's sf and fs sections with typical resistors and capacitors at the same four points. `make startup-crossings` at a2a86d9 met the three limits at all 21 corners. The longest settle time was 98.3 us (fs at -40 °C and 3.0 V), the levels lay between 1.0116 and 1.0142 and the largest swing was 0.181 % (ff_hot). Every run started at zero current, with V(R1) below 0.51 uV at t = 0. That run used the earlier .ic form of the zero-current bench.

`make startup-grid` at 0efa7be ran both benches at all 81 corners, four to six at once, each in its own folder with one ngspice thread. Every zero-current run started at zero current and met the three limits. The settle times lay between 57.2 and 191.2 us, the slowest at ss_cold itself and the next at ss with high resistors and capacitors at 0 °C and 3.0 V (179.3 us). The levels lay between 1.0108 and 1.0142 and the largest swing was 0.181 %. Before the opening the gate hold carried 29.0 to 87.4 nA, within 0.66 nA of the pull-down and M6 together, and the supply drew 0.12 to 0.34 uA. On the start-up bench every row was met at every point but one. The settle time after the 10 us ramp was at most 96.8 us (ff with high resistors and capacitors at -40 °C and 3.0 V), and FOUT rose at least twice in the last 200 us, exactly twice at ff with high resistors and capacitors at -40 °C. After the 1 ms ramp the bench gave no settle figure at 10 points (ff, fs, sf, ss and tt, each with high resistors and capacitors or cold, listed in the run report), so startup_slow_ramp is missed there. At those points V(R1) moved by 1.39 to 1.72 % over the last five FOUT periods, 1 % or more, and the bench withholds its settle time then. A scratch run of the bench at fs, -40 °C and 3.0 V with V(R1) printed shows the cause. While the supply rises at 3 V/ms, V(R1) sits 1.3 % above its final value (42.875 mV at 1000 us against 42.327 mV from 1050 us on), and it steps down when the ramp ends. There the last five FOUT periods of the run (62.6 us each, from 961.3 to 1274.2 us) span more than the 300 us that follow the ramp, so the bench's ripple window reaches 39 us back into the ramp and reads its offset as a ripple. The other nine points were not probed. signoff/pending lists the miss with these figures, and the bench is not changed.

The disturbance bench starts the core at the regulating point (a .nodeset on the gate net and bias_p, and no .ic), checks that V(R1) at t = 0 lies within 10 % of (kT/q) ln 8 and withholds its figures otherwise, and applies one event at 40 us in each of three runs of 460 us:

| Event | Supply | End of the event |
|---|---|---|
| step | 3.6 V, then 3.0 V in 0.1 us | 40.1 us |
| dip | the corner's VDD, 2.0 V for 10 us between 1 us edges, the corner's VDD | 52 us |
| brown-out | the corner's VDD, 0.5 V for 10 us between 1 us edges, the corner's VDD | 52 us |

After each event it reads the zero-current bench's three figures, with settling counted from the end of the event over the FOUT periods that follow it, and prints the lowest V(R1) and the pull-down's largest current after the event began. `make disturbance` at a2a86d9 met every row at every corner:

| Event | Settle time after the event, tt / ss_cold / ff_hot (us) | Level | Swing (%) | Lowest V(R1) (mV) | Largest pull-down (nA) |
|---|---|---|---|---|---|
| step | 67.4 / 104.9 / 20.8 | 1.0122 to 1.0137 | 0.115 to 0.176 | 0.18 to 1.01 | 29.5 to 42.3 |
| dip | 24.2 / 0 / 27.3 | 1.0124 to 1.0137 | 0.115 to 0.181 | -0.34 to -0.06 | 23.9 to 29.1 |
| brown-out | 24.5 / 39.8 / 26.4 | 1.0124 to 1.0137 | 0.115 to 0.181 | -2.58 to -1.80 | 20.9 to 27.6 |

Every event takes the core to near zero current. On the step the gate net keeps its charge while VDD falls by 0.6 V, so the mirror's pfets lose their overdrive and V(R1) falls to 0.18 mV at ss_cold, and the start-up's pull-down (42.3 nA at its largest) brings the loop back. At ss_cold after the dip the means of V(R1) over every FOUT period after the dip lie within 1 % of the final one, so the settle time is 0, although V(R1) fell to -0.30 mV during the dip itself. The same target runs the threshold bench, whose sweep of the sense current up to 300 nA and back down gives the same release and the same pull-down at zero sense current in both directions (48.83, 41.37 and 54.21 nA), so the start-up keeps no state but its present sense current.

### Supply current

| Corner | -40 °C (uA) | 27 °C (uA) | 125 °C (uA) | f_OUT at -40, 27, 125 °C (kHz) |
|---|---:|---:|---:|---|
| tt | 5.00 | 6.15 | 7.70 | 16.24, 20.91, 27.83 |
| ss_cold | 4.43 | 5.49 | 6.88 | 13.68, 17.59, 23.27 |
| ff_hot | 5.85 | 7.17 | 8.94 | 21.15, 27.15, 36.06 |

The limit is 12 uA. The current follows I_PTAT, so it rises with temperature and is largest at ff_hot and 125 °C.

### Residual

The tempco bench starts the core from a 10 us supply ramp at each temperature and reads f_OUT over FOUT's second and third whole periods. It withholds the residual where the loop does not regulate (V(R1) outside 0.8 to 1.2 times (kT/q) ln 8, or a swing of 5 % or more over the last 20 us), where FOUT rises fewer than four times in the 240 us run, or where FOUT is not an even divide by two (its two periods more than 1e-3 apart, or its duty cycle more than 2 % from half). After a temperature that fails, the later ones get only a 40 us look at the loop.

| Corner | 0 °C | 25 °C | 45 °C | 65 °C | 85 °C | 100 °C | Residual (°C) |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt, f_OUT (kHz) | 19.024 | 20.772 | 22.174 | 23.581 | 24.991 | 26.052 | |
| tt, residual (°C) | +0.104 | 0 | -0.027 | 0 | +0.088 | +0.202 | 0.202 |
| ss_cold, f_OUT (kHz) | 16.016 | 17.471 | 18.633 | 19.793 | 20.951 | 21.820 | |
| ss_cold, residual (°C) | -0.086 | 0 | +0.019 | 0 | -0.041 | -0.074 | 0.086 |
| ff_hot, f_OUT (kHz) | 24.724 | 26.972 | 28.776 | 30.586 | 32.403 | 33.770 | |
| ff_hot, residual (°C) | +0.123 | 0 | -0.032 | 0 | +0.106 | +0.241 | 0.241 |

The limit is 1.5 °C. Each corner is fitted and read at its own supply. f_OUT moves with the supply, because the nfet copies of bias_n into bp and bpc have no cascode, so the fit holds only at the supply at which it was taken. Calibrate the core at the supply it runs from. The core calculator predicts 0.016, 0.029 and 0.015 °C for R1 and V_REF alone with an ideal loop and mirror; the rest comes from the oscillator's delays and from the charge current's path through the bias line. f_OUT at tt and 25 °C is 20.77 kHz against the 20 kHz the calculator sized C_T for, because the charge current runs through the bias line's copies at other drain voltages than the mirror's.

![f_OUT against temperature](charts/core_fout_temperature.svg)

The card view of res_xhigh_po is judged by `make check-residual-card` (see Own checks). The core holds no res_xhigh_po, so the card view is the circuit that the sign-off simulates, and the check reads the sign-off's own tempco runs.

### PSRR and offset

Both rows are stretch rows. The PSRR bench does not compare two .op runs, because a cold .op can land on a wrong point. It ramps the supply from 0 V to VDD -5 %, steps it to VDD +5 % at 200 us and reads V(R1) at the end of each plateau. It gives 53.0, 53.8 and 50.4 dB at tt, ss_cold and ff_hot (at least 40 dB). The offset of the op-amp in unity gain at 0.65 V has a sigma of 6.70 mV over 30 mismatch samples, which misses the 1.5 mV stretch limit. The input pair is 10 um2 and the mirror load 20 um2 of gate at L = 1 um. `make offset-long` runs 300 samples.

## Faults

| Fault | Planted by | Must fail | Result |
|---|---|---|---|
| miller_cap_tenth | `tests/faults/miller_cap_tenth.patch`, Cc's four plates from 7.48 to 2.26 um square in the generated op-amp netlist | phase_margin on the schematic | caught, 27.7 to 36.7 deg |
| pnp_ratio_one_startup | `tests/faults/pnp_ratio_one_startup.patch`, a 1:1 PNP array with R1 unchanged | startup_level on the schematic | caught, levels of 0.063, 0.074 and 0.061 at tt, ss_cold and ff_hot |
| pnp_ratio_one_residual | `tests/faults/pnp_ratio_one_residual.patch`, the same array | residual on the schematic | caught, V(R1) at 0.089 of (kT/q) ln 8 at 0 °C at tt, so the loop does not regulate and no residual is printed at any corner |
| startup_pulldown_open | `tests/faults/startup_pulldown_open.patch`, the pull-down's drain cut from the gate net | startup_zero_time on the schematic | caught, 400 us (the whole run after the opening) at tt, ss_cold and ff_hot (`.ci/run` at 0efa7be) |
| array_unit_in_wrong_group | `tests/faults/array_unit_in_wrong_group.patch`, the tiler draws one Q8 unit of pnp_1x8 as a dummy | lvs of pnp_1x8 | caught |
| array_unit_in_wrong_group_check | the same patch | `make check-array` | caught, "group Q8: holds 7 units, the spec asks for 8" |
| array_without_guard_ring | `tests/faults/array_without_guard_ring.patch`, the tiler draws no guard ring around PNP, MOS and resistor arrays | `make check-array` | caught, "guard ring: missing" in each of the four MOS arrays (`.ci/run` at 43cf276, when the patch left out the MOS rings alone) |
| array_without_dummies | `tests/faults/array_without_dummies.patch`, the MOS tiler leaves every dummy place empty | `make check-array` | caught, empty dummy places in each of the four MOS arrays |

The results of the fault rows are those of the sign-off inside `.ci/run` at 770148c, and the CI form of the benches at 03aefee gave the same ones.

The array compiler refuses one Q8 unit beside one Q1 unit, because their centroids cannot coincide, and joins only units that touch. The 1:1 array of the fault is therefore 24 Q1 units inside a ring of 24 Q8 units.

With the 1:1 array the loop has no operating point of its own, because equal PNPs give no delta-VBE, V(R1) exceeds it at any current, and the op-amp drives the current towards zero. With the first start-up, V(R1) swung from about -6 mV to 177 mV in a scratch run of the faulty core at tt while the start-up and the op-amp fought over the gate net, and the start-up bench withheld the level because V(R1) swung by 381 to 464 % (`.ci/run` at 43cf276). With the mended start-up the faulty core settles where the pull-down's current and M7's balance, at a few per cent of the nominal current, and the level itself fails. The start-up bench still withholds the level of a loop whose V(R1) swings by 5 % or more, because a chattering core can sit at a mean that the level's lower limit alone would pass.

The first start-up made the two 1:1 faults the slowest part of CI, because a chattering core needs many small steps (4 to 8 minutes a corner for the start-up fault's 400 us run). The mended start-up ends the chatter. In the sign-off inside `.ci/run` at 770148c on 2 cores, the start-up fault's folder spans 93 s and the residual fault's 58 s, and the whole fault stage took 342 s against 1268 s at 43cf276. At 03aefee it took 165 s, because the array faults no longer rebuild the whole program (run report "CI time on 2 cores").

startup_pulldown_open is judged on startup_zero_time. From the zero-current state without its pull-down the core leaves the stuck state only through leakage. With the gates and x held until the opening, V(R1) is still below 0.4 uV 400 us after it at tt and ss_cold (levels of 4.8e-6 and 8.8e-6) and 0.62 mV at ff_hot (a level of 0.0087), so FOUT never rises after the opening and the settle time is the whole run at all three corners (a copy of the work tree with the patch, run by `signoff sim ... zero_state --schematic -D tolerance=ci` at the commit that adds the transient hold). With the gates alone held by an .ic, M6 still conducted from the start, the loop regulated late at ss_cold and settled at 211.4 us at ff_hot. With the first start-up the same copy passed every ramp row at every corner (`.ci/run` at 43cf276), because on a ramp the gate net lags the supply.

## Own checks

| Command | Compares | Run report |
|---|---|---|
| `make check-res-views` | res_xhigh_po in both views with the card's coefficients by hand, and the kit view's flatness | "Resistor views" |
| `make check-core-branches` | .op sweeps of the generated R1 and R2 with the real reference branch against the calculator's predicted residual in every view and corner, within 0.01 °C plus 10 % | "R1 and R2 in the PTAT and reference branches" |
| `make check-loop-reading` | the loop gain at tt and 27 °C against the sizer check's DC gain times beta, within 3 dB | "Loop gain reading of sensor_core" |
| `make check-residual-card` | the tempco bench with the card's coefficients of res_xhigh_po at every corner, each with its own sheet resistance, against the residual row's limit read from the limits file, beside the calculator's prediction and sign-off's figure; where no netlist of the core holds res_xhigh_po, the sign-off's own tempco runs stand for the card view | "Residual with the card's coefficients of res_xhigh_po" |

At 050f195 (inside `.ci/run`) the card view gives the sign-off's own figures exactly, as it must with no res_xhigh_po in the core:

| Corner | Sheet resistance | Card view (°C) | As simulated, sign-off (°C) | Predicted by the calculator, either view (°C) |
|---|---|---:|---:|---:|
| tt | nominal | 0.2023 | 0.2023 | 0.0164 |
| ss_cold | high | 0.0857 | 0.0857 | 0.0289 |
| ff_hot | low | 0.2407 | 0.2407 | 0.0153 |

The run reads the residual row's limit from `signoff/sensor_core.limits.toml` and fails at a corner whose figure is over it, missing, or not the largest of the six residuals the bench printed. The kit's models, with the card's model included ahead of them, are filled into `benches/tempco/card_run.sp` together with the sign-off's own tempco deck below its title line, so the two runs share one bench.

The card's model replaces only res_xhigh_po, so on a core without it the card view is the same circuit as the sign-off's and a second simulation adds nothing. Before it simulates, the check therefore reads the core's netlist (`cells/sensor_core.spice` and the files it includes, comments left out) and the netlist of each corner's sign-off tempco run (`build/signoff/sensor_core/spec/tempco/CORNER/cells.spice`). Where none holds a res_xhigh_po instance and every corner's run is there, it says so, names the netlists, and judges the residuals of the sign-off's own tempco logs. Where any netlist holds one, or a corner's sign-off run is missing, it simulates the card view as above and names the reason. Unit tests give it a netlist with a res_xhigh_po instance on a continuation line in an included file, netlists with the name only in comments and parameters, a sign-off run whose netlist holds one, a missing run, and netlists that cannot be followed (a missing include, a .lib line, a file that includes itself). In `make test` the check runs after the sign-off, and in CI at 75841e3 it took the sign-off's figures.

Every own ngspice run writes the kit's start-up file (`set ngbehavior=hsa`, as the kit's `libs.tech/ngspice/spinit` and the sign-off set it) into its run folder and points ngspice's user start-up folder there. Runs before 3ab11bf had no start-up file. At tt the tables and branch sweeps came out the same within 0.35 %, but at ss and ff the gm/ID tables moved by up to 7 % in drain current, and a tempco run at ss_cold read f_OUT 5 % lower than the sign-off's. The sizer's and the calculator's outputs did not change.

The residual fit is compared in a unit test with a known quadratic, whose residual is c (T - 25)(T - 65) / (b + 90 c). The tempco bench's own fit is compared in a bench-deck test on a stand-in whose f_OUT is f0 (1 + a x + b x^2), x = T - 25: for a = 3.3e-3 /K and b = 1e-5 /K2 the hand residual at 100 °C is 2625 b / (a + 40 b) = 7.0946 °C, and the deck reads 7.0955 °C.
