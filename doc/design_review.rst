Design review table
===================

This table holds the ten findings of "Design review of the sensor core plan", case R2-1 of the second review of the plan, cases R3-1 to R3-5 and R3-7 of the review of the zero-current start and the layout steps, and cases R4-1, R4-7 and R4-11 of the review of the fourth revision, with the fix, the test that covers each, and whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 25 13

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - ngspice 45 turns the voltage-dependent body of res_xhigh_po into a behavioural element and drops the card's TC1 and TC2, so sign-off always simulates a flat resistor. A design tuned to either view misses the residual limit in the other.
     - high
     - The residual is met in both views. Sign-off simulates the kit unchanged, and the project's own residual run includes a copy of the kit's subcircuit with the card's coefficients applied through ``temper``. The sizer chooses the res_xhigh_po share of R1 and the slope of V_REF together for the worst of four views (the plan, section Sensor core > Linearity).
     - A three-temperature resistor deck that shows the flat resistor as simulated and the card's TC in the project's model, and the residual in both views at every corner.
     - Partly. ``make check-res-views`` shows res_xhigh_po flat as the kit is simulated (+0.043 % from -40 to 125 °C) and the card's coefficients in the project's model within -0.023 % (run report "Resistor views"). The core calculator sweeps both views at every corner and chooses no res_xhigh_po in R1 and R2, so the two views give the same predicted residual (run report "Sensor core parts"). On the schematic the sign-off's tempco bench gives a residual of 0.202, 0.086 and 0.241 °C at tt, ss_cold and ff_hot, and ``make check-residual-card`` runs the same bench with the card's coefficients at each corner's sheet resistance and gets the same figures, against the 1.5 °C limit (``.ci/run`` at 050f195, run report "Residual with the card's coefficients of res_xhigh_po"). The run on the extracted core waits for the layout and is held by ``release1:core_layout`` and ``sensor_core:spec:residual``.
   * - 2
     - At ss_cold with high resistors, a fixed R2/R1 lets V_REF fall by about 160 ppm/K. That alone leaves about 0.9 °C of residual at 100 °C, on top of up to 0.73 °C from the resistors.
     - high
     - V_REF is a design variable. The sizer computes R2 together with the resistor mix from .op sweeps of the PTAT and reference branches at the six residual temperatures and the three resistor corners.
     - An own check that compares the fitted residual of .op sweeps of the schematic's PTAT and reference branches with the sizer's prediction, then the residual row at ss_cold.
     - Partly. ``nil-drift core`` computes R1, R2 and the mix from the branch sweeps, with a worst predicted residual of 0.029 °C at ss_cold, and ``make check-core-branches`` finds the generated R1 and R2 in the real reference branch within 1e-4 °C of the prediction in every view and corner (run reports "Sensor core parts" and "R1 and R2 in the PTAT and reference branches"). The residual row at ss_cold reads 0.086 °C on the schematic (``.ci/run`` at 050f195); the extracted core is held by ``sensor_core:spec:residual``.
   * - 3
     - The sizer re-derives what the named faults change. A 1:1 PNP ratio gives R1 = 0 or a refused spec, and a sizer that holds the crossover cuts gm1 together with Cc, so the phase margin stays.
     - high
     - Both faults are planted below the sizer. miller_cap_tenth patches the generated op-amp netlist and its MIM array spec, and pnp_ratio_one patches the PNP array spec to one Q8 unit with R1 unchanged. Each fault's build reruns only the array compiler, the layout assembly and the extraction.
     - In each fault's copy, an own check shows that the extracted netlist holds Cc/10, or one Q8 unit with the old R1, before sign-off simulates the row.
     - Partly. The faults miller_cap_tenth, pnp_ratio_one_startup and pnp_ratio_one_residual of the sign-off configuration patch the generated op-amp netlist and the PNP array spec, below the sizer and the core calculator, and all three are caught on the schematic (``.ci/run`` at 050f195). The 1:1 core does not regulate, and the start-up and tempco benches withhold their figures where V(R1) swings by 5 % or more. The level of 0.31 to 0.42 that caught pnp_ratio_one_startup at f4ead6d came from ngspice's default tolerances; scratch runs with reltol = 1e-4 gave 0.63 to 0.69 at tt. The compiler refuses one Q8 unit beside one Q1 unit, so the 1:1 array is 24 units against 24. The own check in each fault's copy needs the extracted layout and is not built.
   * - 4
     - With a 2 pF Miller capacitor the loop has 86 to 88° of phase margin, and Cc/10 brings it only to 51 to 74°, which still passes the 50° limit.
     - high
     - The sizer sizes Cc and its nulling resistor for 60° at the worst corner and temperature, which puts Cc near 0.3 to 0.5 pF. The design is not weakened to catch the fault, and a fault that still passes stays a listed miss.
     - The loop bench at tt and ff_hot with Cc and with Cc/10, on the schematic and then on the extracted layout.
     - Partly. The sizer gives Cc = 0.47 pF for 60 deg at the worst grid point (the sizing report of ``make size`` at 08ccbbb). On the schematic the loop bench, now with the oscillator on bias_n, reads 100.4 to 106.9 deg at every corner and temperature, and with Cc/10 (fault miller_cap_tenth) 28.5 to 35.8 deg, which fails the 50 deg limit (``.ci/run`` at 050f195). The extracted layout is held by ``sensor_core:spec:phase_margin``.
   * - 5
     - At ss_cold the loop regulates before the end of the 1 ms ramp, so a settle time counted from the end of the ramp is negative. Clamped at zero, it also passes a core stuck near zero current, because no level is checked after the slow ramp.
     - high
     - startup.slow_settle_us is max(0, settle time - end of the ramp). The binding row startup_slow_level requires the final voltage across R1 after the slow ramp to be at least 0.5 (kT/q) ln 8.
     - The slow-ramp bench on the clean core (figure 0 or more, passes), and a deliberate-test-bug patch that disconnects the start-up pull-down, which must fail startup_slow_level.
     - Partly. After the 1 ms ramp the start-up bench prints a level of 1.012 to 1.014 and a settle time of 501.8 to 967.4 us from the start of the ramp, so slow_settle_us is 0 at the three corners (``.ci/run`` at 050f195). The patch that disconnects the pull-down does not fail startup_slow_level, because on a ramp from 0 V the gate net lags the supply and the loop starts without the pull-down. The fault startup_pulldown_open now names startup_zero_time, which starts the core from the zero-current state, and is caught there (case R3-1).
   * - 6
     - A starved stage's current source with its gate on the mirror-gate net kicks that net through its Cgd at every oscillator edge and moves a copy current by 0.6 to 3.7 %. A ±1 % settling window then reads the last edge of the run on a healthy core.
     - high
     - The oscillator's starved sources and charge mirror are cascoded and fed from their own bias line, so no switching drain sits on the gate net. Settling is judged on the voltage across R1 averaged over each FOUT period.
     - The typical start-up run prints the peak-to-peak deviation of V(R1) over the last five periods, which must stay under 1 %, and the settle time on both definitions.
     - Yes, on the schematic. The oscillator's charge source and every starved source are cascoded and fed from its own bias line, which takes its current from bias_n. The typical start-up run prints a ripple of V(R1) of 0.144 % over the last five FOUT periods, and the bench withholds the settle time where the ripple is 1 % or more. It prints the settle time on both definitions, 56.9 us over FOUT periods and 11.8 us on V(R1) itself at tt (``.ci/run`` at 050f195). The extracted core is held by ``sensor_core:spec:startup_time*``.
   * - 7
     - A second-stage load whose gate sits on the mirror-gate net is diode-connected in closed loop, so the PTAT loop has only about 48 dB. A probe between amp_out and gate breaks the load's local loop and reads about 95 dB.
     - medium
     - The op-amp takes its tail and load bias from the bias line, never from the gate net, and every device whose gate is the op-amp output stays on the amp_out side of the probe. The second probe at the op-amp's positive input is replaced by the cross-check of R2-1.
     - The probe between amp_out and gate and its cross-check of R2-1 at the three corners and at -40 and 125 °C, printed side by side, agreeing within 3 dB.
     - Yes, on the schematic. The generated netlist takes the tail and load gates from bias_p, which a cargo test of the sizer holds. The loop bench prints the Tian probe between amp_out and gate and Middlebrook's separate injection in the same wire at tt, ss_cold and ff_hot, each at -40, 27 and 125 °C, and they agree within 1e-4 deg (``make signoff`` at f4ead6d). The extracted layout is held by ``sensor_core:spec:loop_gain``.
   * - 8
     - From the operating point the reset switch is off, C_T charges to about 3.0 V with the comparator output high, and an edge-triggered one-shot never fires. Every start-up row watches V(R1) only, so a dead FOUT passes.
     - medium
     - The reset is level-sensitive and the one-shot only stretches it. FOUT comes from a toggle flip-flop at half the ramp frequency with a 50 % duty cycle. The binding row oscillator_running counts FOUT rising edges in the last 200 us of the start-up run.
     - The start-up bench without .ic prints the FOUT edge count at every corner.
     - Yes, on the schematic. The reset is rst = comp or stretch, and FOUT comes from a toggle flip-flop. The start-up bench without .ic counts 5, 3 and 7 FOUT rising edges in the last 200 us at tt, ss_cold and ff_hot (``.ci/run`` at 050f195), and the tempco bench withholds its figure where FOUT is not an even divide by two. The extracted core is held by ``sensor_core:spec:oscillator_running*``.
   * - 9
     - A tiler bug that draws one Q8 unit as a dummy gives 1:7. The GDS and the netlist come from one placement map, so LVS matches, check-array passes and every row still passes.
     - medium
     - The LVS reference netlist is written from the spec's group counts, not from the placement map. check-array counts the units of each group in the GDS and checks that the group centroids coincide.
     - Cargo tests of the array compiler show that the netlist is written from the group counts and that a spec whose counts differ from its placement map is refused. A deliberate-test-bug patch that draws a Q8 unit as a dummy must fail LVS or check-array.
     - Yes. The cargo tests exist for every kind of unit the compiler draws (PNP, thick-oxide nfet and pfet fingers, res_high_po and res_xhigh_po segments, cap_mim_m3_1 plates), and every netlist is written from the group counts with one instance for each unit and no m=. The fault array_unit_in_wrong_group applies the patch to a copy, where lvs of pnp_1x8 fails with 8 Q8 units in the schematic and 7 in the layout, and the fault array_unit_in_wrong_group_check plants the same patch and ``make check-array`` prints "group Q8: holds 7 units". check-array finds the units in the GDS by their layers and traces their terminals to the labelled ports, so it builds the expected map from the spec, not from the tiler. Its tests move one unit into another group of PNP, nfet, resistor and MIM arrays and fail on each (``.ci/run`` at 43cf276).
   * - 10
     - The oscillator time simulated on the extracted core adds up to about 40 ms in about 170 runs, or about 29 minutes on 2 cores before builds, DRC, LVS, extraction and fault rebuilds. CI had no time budget.
     - medium
     - The plan holds a CI time table of 50 minutes on 2 cores (the plan, section Verification > CI). The start-up rows run at each corner's own temperature, benches are bounded by counts of periods and of simulated time, and the slow-ramp bench is timed on the extracted core before it joins CI.
     - .ci/run under ``taskset -c 0,1`` with an empty HOME, printing each stage's time.
     - Partly. .ci/run prints each stage's time. Its run at 050f195 under ``taskset -c 0,1`` with an empty HOME took 1997 s, with 534 s for the benches and 1057 s for the faults, and the run report "CI time on 2 cores" gives the start-up, slow-ramp and tempco benches' times at each corner. At 050f195 the faults were over their 10 minute budget, because the two 1:1 PNP faults left a chattering core that ngspice followed in small steps. With the mended start-up of case R3-3 the run at 770148c took 1438 s, with 608 s for the benches and 342 s for the faults, and with the cuts of case R3-7 the run at 03aefee took 852 s, with 486 s for the benches and 165 s for the faults (run report "CI time on 2 cores"). The slow-ramp bench is not timed on the extracted core, which does not exist yet.
   * - R2-1
     - The second probe of the loop bench sits at the op-amp's positive input, where the path from the mirror through Q1's emitter to the negative input stays closed as positive feedback. The probe then reads about -(R1 + re)/re, near 9.8 dB with inverted sign, whatever the op-amp's gain, so a sound core fails the 3 dB agreement and the check says nothing about loop_gain or phase_margin (the plan, section Verification > Sign-off, loop bench paragraph).
     - high
     - The probe at the positive input is dropped. The cross-check is an independent method in the same amp_out-to-gate wire, which carries the whole loop, namely Middlebrook's separate voltage and current injection. The 3 dB limit stays, and every device whose gate is the op-amp output stays on the amp_out side of the probe.
     - The loop probe study at tt, 27 °C and 3.3 V, with a behavioural op-amp and an ideal R1 (run report "Loop probe study"). For A = 60, 80 and 100 dB it read 9.77 to 9.81 dB at -180° at the positive input, and the Middlebrook cross-check equal to the Tian probe between amp_out and gate. On the core, the loop bench prints the Tian probe and the cross-check side by side.
     - Yes, on the schematic. The study exists, and the core's loop bench prints both readings side by side at nine points, with a loop gain of 76.8 to 84.6 dB and differences under 1e-4 dB and 1e-4 deg (``make signoff`` at f4ead6d). The bench prints no loop figure where they differ by more than 3 dB or 3 deg.
   * - R3-1
     - A supply ramp from 0 V does not test the stuck state. The mirror-gate net lags the supply, so the mirror conducts while the supply rises and the loop starts by itself. The fault startup_pulldown_open passes every start-up row, and the requirement of no stuck zero-current state is never exercised.
     - high
     - Two binding rows, startup_zero_time and startup_zero_level, start the core with the supply at VDD and the mirror gates held at VDD in the initial operating point (first by an .ic without uic, now by a switch hold that also holds x at VSS, cases R4-1 and R4-7), so that every branch starts at zero current. A run whose final level is below 0.5 reports its whole length as its settle time. The fault names startup_zero_time.
     - The zero_state bench at the three corners, with and without the pull-down.
     - Yes, on the schematic. ``benches/zero_state/zero_state.sp`` runs at tt, ss_cold and ff_hot in the sign-off, and the fault startup_pulldown_open is caught on startup_zero_time: 400, 400 and 211.4 us at tt, ss_cold and ff_hot, against 58.1, 75.0 and 40.2 us with the pull-down (``.ci/run`` at 770148c). Bench-deck tests on a stand-in core check the settle time, level and swing against hand values, a final level of 0.49 and 0.51 (the whole run against a settle time), and FOUT rising zero, one and two times. The extracted core is held by ``sensor_core:spec:startup_zero_time`` and ``sensor_core:spec:startup_zero_level``.
   * - R3-2
     - Started from the zero-current state, the loop does not regulate at tt and ss_cold. V(R1) swings from -9 to 198 mV at about 2.1 MHz for as long as the run lasts, with the start-up's kick node high, while its mean over each FOUT period is steady, so the time and level rows pass a core that never regulates.
     - high
     - A third binding row, startup_zero_swing, holds the peak-to-peak of V(R1) over the last FOUT period to at most 5 % of its mean. The start-up is mended (case R3-3), never the bench.
     - The zero_state bench at the three corners prints the swing, against the figures of this case.
     - Yes, on the schematic. On the schematic of 4e6b537 the bench reads a swing of 419.8 % at tt and 458.4 % at ss_cold (a scratch copy of the work tree). With the mended start-up it reads 0.144, 0.115 and 0.181 % at tt, ss_cold and ff_hot (``.ci/run`` at 770148c). Bench-deck tests compare the swing over the last period with a hand ripple of 4.9 % and 5.1 %. The extracted core is held by ``sensor_core:spec:startup_zero_swing``.
   * - R3-3
     - With kick high, the pull-down sank 16 to 18 uA at a gate of 1 V, while the op-amp can lift its output only through M7, which supplies about 0.1 uA at the start-up's threshold. The start-up won until kick was near ground, the current overshot, the sense copy fell and kick rose again. The threshold bench called the start-up released when kick crossed VDD/2.
     - high
     - The pull-down is one unit beside a kick diode of four, which takes what the comparator leaves of the pull-up chain's current, so it sinks at most a quarter of that current (41 to 54 nA) and nothing above the release. Release is judged by the pull-down's current, which the start-up, zero-current and threshold benches print. The start-up keeps no state but its present sense current.
     - The zero-current bench at the three corners and at the corner crossings, with the pull-down's current printed, and the threshold bench's sweep of the sense current up and back down against M7's pull-up.
     - Yes, on the schematic. The threshold bench gives a pull-down of 41.4 to 54.2 nA at zero sense current against M7's 85.7 to 118.5 nA at the release (81.3 to 107.5 nA of sense current), the same release on the way back down, and the same pull-down back at zero sense current (``make startup-threshold`` at 80c8ec5, and again in ``make disturbance`` at a2a86d9). The zero-current and start-up benches print the pull-down's current at the end of each run. A bench-deck test checks the threshold bench's figures on a stand-in start-up against hand values, both up and down. ``make startup-crossings`` runs the zero-current bench at the three corners and 18 crossings (ss and ff at both supply ends, ff against high and ss against low resistors and capacitors, sf and fs, each at -40 and 125 °C), judged against the locked rows: every run meets the three limits, with settle times of 37.1 to 98.3 us, levels of 1.0116 to 1.0142 and swings of at most 0.181 % (run report "Zero-current start at the corner crossings", at a2a86d9). A test holds the crossings within the supply and temperature span of the locked corners and the configuration on the locked limits file. The extracted core is held by ``release1:core_layout``, and the other benches at the crossings by ``release1:corner_crossings``.
   * - R3-4
     - If the .ic misses the gate net (in the top cell gate and amp_out are one net, and the extractor keeps one name for it), the run starts at the regulating point and every zero-current row passes with any start-up.
     - medium
     - The bench prints V(R1) and V(gate) at t = 0 and withholds its three figures unless V(R1) is below 1 % of (kT/q) ln 8 and the gate net is within 10 mV of VDD. The top cell labels the joined net gate only.
     - The bench's t = 0 figures at every corner, on the schematic and on the extraction.
     - Partly. On the schematic the bench printed V(R1) of 0.31 to 0.38 uV and the gate net at VDD at t = 0 at every corner (``.ci/run`` at 770148c). It now reads the start state 1 ns before its holds open, with the guard of cases R4-7 and R4-11 added. Bench-deck tests withhold the three figures with V(R1) at 1.01 % of (kT/q) ln 8 and the gate net 10.1 mV below VDD at t = 0, and print them at 0.99 % and 9.9 mV. The extraction and the top cell's label wait for the layout (``release1:core_layout``).
   * - R3-5
     - A step from 3.6 to 3.0 V, or a dip to 2.0 V or 0.5 V for 10 us, leaves the gate net's charge behind while the bias collapses, and the start-up re-arms against a partly biased op-amp. A start-up with hysteresis or a latch can stay released at near-zero current. No bench builds this state.
     - high
     - A disturbance bench starts the core from the regulating state and applies the step (3.6 to 3.0 V in 0.1 us), the dip to 2.0 V and the brown-out to 0.5 V (10 us, 1 us edges), each at the three corners and judged against the three zero-current limits, with settling counted from the end of the event. It runs by a make target outside CI. The start-up keeps no state but its present sense current, shown by a DC sweep of the sense current up and back down.
     - The disturbance bench's run report, and the threshold bench's sweep in both directions.
     - Yes, on the schematic. ``benches/disturbance/disturbance.sp`` runs under ``signoff/disturbance.toml``, whose nine rows carry the bounds of the locked zero-current rows (a test holds them equal, and fails at 0.001 past each bound either way). Every event takes the core to near zero current (V(R1) down to 0.18 mV after the step at ss_cold), the pull-down brings it back, and every row is met: settle times of at most 104.9, 27.3 and 39.8 us after the step, dip and brown-out, levels of 1.0122 to 1.0137 and swings of at most 0.181 % (``make disturbance`` at a2a86d9, run report "Supply disturbances from the regulating state"). In the same run the threshold bench gives the same release and pull-down up and down. Bench-deck tests on a stand-in core check each event's figures against hand values, settling counted from 40.1 us and from 52 us, a start at 0.899 and 0.901 of the level, final levels of 0.49, 0.51, 1.49 and 1.51, swings of 4.9 and 5.1 %, and one and two FOUT edges after the event. The extracted core is not run yet (``release1:core_layout``).
   * - R3-7
     - A clean clone at 4e6b537 took 71.2 minutes on a slower 2-core machine (sign-off 3,264 s, of which faults 2,194 s, and the card-view residual run 693 s), the fault stage alone two to four times its 10 minute budget, and every transient will move onto the extraction. Shortening the zero-current run would pass a stuck core, because a stuck run reports its whole length.
     - high
     - The zero-current run keeps one length, 400 us (since case R4-1, 400 us after its holds open), in every form. The card-view residual run reads the sign-off's own tempco runs where no netlist of the core holds res_xhigh_po, says so and names the netlists. The array compiler is a crate of its own, so a patch to it rebuilds and reruns only the arrays. The oscillator's chgtol is 1e-15 in CI and 1e-16 in the long form, where the long form gave the same f_OUT and FOUT edge counts. The mended start-up ends the chatter of the 1:1 faults. One extracted transient is timed in the PTAT loop step, and the run report "CI time on 2 cores" holds the forecast for the layout steps.
     - .ci/run on a clean clone under ``taskset`` on 2 cores with an empty HOME, every stage timed, within 60 minutes.
     - Yes, on the schematic. ``.ci/run`` at 03aefee took 852 s on 2 cores of this machine, against 1558 s at 2620eac: the card-view residual run 0 s instead of 290 s (it read the sign-off's runs), each array fault's build 17 to 22 s instead of 103 to 109 s, and the benches 486 s instead of 655 s in the CI form (run report "CI time on 2 cores", which gives every stage, each fault's steps, each bench's corners and the forecast). Unit tests give the card-view check a netlist with res_xhigh_po in an included file, a sign-off run whose netlist holds one and a missing run, each of which makes it simulate. A bench-deck test stops each oscillator bench that runs without the configuration's charge tolerance. Scratch runs of both forms gave the same FOUT edge counts, f_OUT within 8 ppm and residuals within 0.0013 °C (the core page, section Oscillator). The forecast puts the layout steps at 29 to 53 minutes on this machine, an estimate until the extracted transient is timed.
   * - R4-1
     - Where ngspice's operating point with ``.ic v(xdut.gate)={vdd}`` fails (dynamic and true gmin stepping and source stepping all give up), the transient falls back to ngspice's transient operating point, which ignores the .ic, and the run starts at the regulating point. Over 53 points of the range on the schematic at 0e02f8b, 6 did not start at zero current (ff at 27 °C and 3.3 V with low resistors and capacitors: V(R1) 54.4 mV and the gate net 2.11 V at t = 0). The t = 0 guard withheld the figures, but the zero-current state was never tested there.
     - high
     - The .ic goes. The gate net is held by a source through a switch (1 kohm closed, 1e15 ohm open). With the switches closed in the operating point, the operating point still failed at 10 of the 81 points of the grid, so the state is built in the transient: the supply and the gates' hold rise together from 0 V over 10 us, the switches open at 20 us, and the settle time counts from the opening, with 400 us after it in every form. The guard reads the state 1 ns before the opening. ``make startup-grid`` runs the zero-current and start-up benches over the range.
     - A bench-deck test on a small deck of its own whose operating point fails, and the grid run's report with every point started at zero current, on the schematic and later on the extraction.
     - Partly, on the schematic. ``hold_builds_the_state_where_the_operating_point_fails`` in tests/bench_decks.rs runs a deck with no operating point: with the .ic, gmin and source stepping fail, the transient operating point starts, and the gate net sits at 0 V at t = 0 and at 20 us, while the bench's own hold element, spliced from the bench, brings it to 1.79982 V of 1.8 V by the opening, as the switch's 1 kohm against the deck's 10 Mohm gives by hand. The reproducer point (ff, 27 °C, 3.3 V, low resistors and capacitors) starts at zero current (V(R1) -2.6 uV before the opening) and settles in 89.3 us, where the .ic bench started at 54.4 mV (scratch ``signoff sim`` runs of both forms of the bench on the work tree of 0efa7be). ``make startup-grid`` at 0efa7be built the held state at all 81 points with no fallback of the operating point, started every one at zero current and met the three limits, with settle times of 57.2 to 191.2 us (run report "Start-up over the specification's grid"). The extraction waits for the layout (``release1:core_layout``).
   * - R4-7
     - With the gate net held at VDD, the operating point puts the op-amp's second-stage gate x at 0.80 V at tt, 1.25 V at ss_cold and 0.29 V at ff_hot, so M6 conducts, draws up to 676.5 uA from a held gate, and once released starts the core without the start-up. The row at ss_cold read twice the margin that the core has, and the supply drew 38 to 61 uA at t = 0.
     - high
     - The bench holds x at VSS through a second switch of the same model and releases both together. It withholds its figures unless x is within 1 mV of VSS and the gate hold's current is within 5 nA of the pull-down's plus M6's, prints the opening, both hold currents, the pull-down's and M6's currents and the supply current before the opening, and the core page (section Zero-current start) names what draws the supply current. The fault startup_pulldown_open must still be caught from the new state.
     - The grid run with every point's hold currents, the three corners in the sign-off, and startup_pulldown_open at every corner.
     - Yes, on the schematic. Before the opening at tt, ss_cold and ff_hot x sits at 0.10, 0.001 and 1.72 uV, the gate hold carries 49.36, 41.84 and 58.20 nA against the pull-down's 49.15, 41.72 and 54.47 nA plus M6's 0.013, 0.00002 and 3.35 nA, and the rows read 116.24, 191.17 and 59.19 us, 1.0124 to 1.0137 and at most 0.181 % (``.ci/run`` at 0efa7be). The supply draws 0.16 to 0.23 uA before the opening. With both nodes held in the operating point instead, it drew 42 to 61 uA, through the oscillator's logic, whose inputs o2 and stretch sat part-way between the rails while its bias was off; built in the transient, they follow the supply to the rail. With the pull-down cut, the core stays stuck for the whole 400 us after the opening at all three corners (levels of 4.8e-6, 8.8e-6 and 0.0087), so the fault is caught. Over the grid the gate hold carried 29.0 to 87.4 nA, 0.02 to 0.66 nA more than the pull-down and M6 together, x sat within 2.4 uV of VSS, and the supply drew 0.12 to 0.34 uA before the opening (``make startup-grid`` at 0efa7be). Bench-deck tests withhold the figures with x at 1.01 mV on either side of VSS and print them at 0.99 mV, do the same for a gate hold 5.1 nA and 4.9 nA above and below the pull-down's current and for an open switch leaking 1.01 pA and 0.99 pA (deliberate test bugs applied to a copy of the deck), and check the opening, the hold currents and the supply current against hand values.
   * - R4-11
     - At ff, 3.6 V and 125 °C with both holds closed, the gate hold carries 58.26 nA, the pull-down 54.48 nA and M6 (15 fingers at VGS = 0) 3.35 nA, so a guard of the pull-down's current alone within 5 nA has 1.2 nA to spare, and an M6 of 21 fingers or more would withhold the figures of a sound start.
     - medium
     - The guard adds M6's drain current to the pull-down's, summed finger by finger, and requires x within 1 mV of VSS.
     - The bench's figures before the opening at ff_hot with today's M6 and with the re-sized one.
     - Partly. At ff_hot the bench reads 58.20 nA in the gate hold against 54.47 nA plus 3.35 nA, 0.37 nA apart (the run of case R4-7). A bench-deck test gives M6 30 nA of leakage over 15 fingers: counted, the figures are printed, and with the gate net drawing 30 nA less the guard withholds them with the difference printed. A second test holds the bench's finger count to the op-amp's netlist and to the stand-in. The re-sized M6 waits for the offset sizing, and the extracted core, whose devices signoff renumbers so that the bench cannot read the pull-down and M6 there, waits for the layout.
