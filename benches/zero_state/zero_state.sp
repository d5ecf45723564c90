PTAT core start-up from its zero-current state, held while the supply rises and settles

xdut vdd 0 fout sensor_core
cfout fout 0 1p

* Circuit temperature and supply as voltages, for kT/q and FOUT's mid level
btemp temp_c 0 v=temper
bsupply supply 0 v={vdd}

* Start state: the mirror gates held at the supply and the op-amp's second-stage gate x at VSS,
* each by a source through a switch, so that every branch of the loop stays at zero current with
* M6 off. The state is built in the transient, because the operating point with the core at VDD
* fails at some points of the range, and ngspice's fallback then decides the start state. The
* supply and the gates' hold rise together from 0 V over 10 us, and both switches open together
* at 20 us (release falls from 19.999 to 20 us, through their threshold at 19.9995 us).
*
* Each switch is 1 kohm closed and 1e15 ohm open. Closed, it turns a current drawn from a held
* node into a voltage that the guard below reads (10 mV at the gates for 10 uA, 1 mV at x for
* 1 uA); open, it leaks a few fA into the released node.
.param t_ramp=10u t_open=20u
vhold_gate hold_gate 0 pwl(0 0 {t_ramp} {vdd})
vhold_x hold_x 0 0
vrelease release 0 pwl(0 1 {t_open - 1n} 1 {t_open} 0)
sgate xdut.gate hold_gate release 0 hold_switch
sx xdut.xloop.xamp.x hold_x release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1k roff=1e15

* Supply, rising with the gates' hold
vsup vdd 0 pwl(0 0 {t_ramp} {vdd})

* The opening time as a voltage, for the control block
bopen open_time 0 v={t_open}

* An open switch of the same model with VDD across it, whose current is the hold's off-state
* leakage into a released node
vopen open 0 0
sleak supply leak_meter open 0 hold_switch
vleak_meter leak_meter 0 0

* The toggle flip-flop's nodes hold a few fF; these tolerances and a charge tolerance of 1e-15
* or less (oscillator_chgtol, set before each run because reset clears it) resolve every edge
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1

* M6 of the sized op-amp, one instance a finger; the bench-deck tests hold the count to its netlist
let m6_fingers = 15

* Keep the pull-down's and every M6 finger's drain current
save all @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
let k = 1
while k <= m6_fingers
  set m6_finger = "@m.xdut.xloop.xamp.xm6_$&k"
  save {$m6_finger}.msky130_fd_pr__nfet_g5v0d10v5[id]
  let k = k + 1
end

* One length in every form: 400 us after the opening holds 200 us and two FOUT periods at the
* slowest corner, and a stuck core reports the whole of it as its settle time
option chgtol=$&oscillator_chgtol
tran 0.5u 420u
let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
let pulldown = @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
let t_open = v(open_time)[0]
let t_end = time[length(time) - 1]
let run_us = 1e6*(t_end - t_open)
let half = v(supply)[0]/2
let dvbe_ideal = boltz*(v(temp_c)[0] + 273.15)/echarge*ln(8)

* Sum M6's fingers
let m6 = 0*pulldown
let k = 1
while k <= m6_fingers
  set m6_finger = "@m.xdut.xloop.xamp.xm6_$&k"
  let m6 = m6 + {$m6_finger}.msky130_fd_pr__nfet_g5v0d10v5[id]
  let k = k + 1
end

* Start state at the last sample before the release starts to fall, 1 ns before the opening,
* where the release waveform's corner puts a time point
let t_hold = t_open - 1n
let at = nint(mean(time le t_hold*(1 + 1e-9))*length(time)) - 1
let hold_us = 1e6*time[at]
meas tran release_at when v(release)=0.5 fall=1
let release_us = 1e6*release_at
let vr1_start_mv = 1e3*vr1[at]
let gate_start_v = v(xdut.gate)[at]
let gate_gap_mv = 1e3*abs(gate_start_v - v(supply)[at])
let x_start_mv = 1e3*v(xdut.xloop.xamp.x)[at]
let gate_hold_na = -1e9*i(vhold_gate)[at]
let x_hold_na = 1e9*i(vhold_x)[at]
let pulldown_start_na = 1e9*pulldown[at]
let m6_start_na = 1e9*m6[at]
let hold_gap_na = gate_hold_na - pulldown_start_na - m6_start_na
let supply_start_ua = -1e6*i(vsup)[at]
let hold_leak_pa = 1e12*i(vleak_meter)[at]
echo "hold_us = $&hold_us"
echo "release_us = $&release_us"
echo "vr1_start_mv = $&vr1_start_mv"
echo "gate_start_v = $&gate_start_v"
echo "x_start_mv = $&x_start_mv"
echo "gate_hold_na = $&gate_hold_na"
echo "x_hold_na = $&x_hold_na"
echo "pulldown_start_na = $&pulldown_start_na"
echo "m6_start_na = $&m6_start_na"
echo "supply_start_ua = $&supply_start_ua"
echo "hold_leak_pa = $&hold_leak_pa"

* Judge the start state; any miss withholds the three figures
let zero_start = 1
if abs(time[at] - t_hold) > 1p
  echo "zero_state: the last sample before the opening is at $&hold_us us, not 1 ns before it, so the start state was not read; no figures"
  let zero_start = 0
end
if abs(vr1[at]) >= 0.01*dvbe_ideal
  echo "zero_state: V(R1) is $&vr1_start_mv mV before the opening, not below 1 % of (kT/q) ln 8, so the run did not start at zero current; no figures"
  let zero_start = 0
end
if gate_gap_mv > 10
  echo "zero_state: the mirror gates are $&gate_gap_mv mV from VDD before the opening, more than 10 mV, so the run did not start at zero current; no figures"
  let zero_start = 0
end
if abs(x_start_mv) > 1
  echo "zero_state: x is $&x_start_mv mV from VSS before the opening, more than 1 mV, so M6 may conduct; no figures"
  let zero_start = 0
end
if abs(hold_gap_na) > 5
  echo "zero_state: the gate hold's current differs from the pull-down's and M6's by $&hold_gap_na nA before the opening, more than 5 nA, so another branch draws on the held gate; no figures"
  let zero_start = 0
end
if abs(hold_leak_pa) >= 1
  echo "zero_state: an open hold switch leaks $&hold_leak_pa pA at VDD, not below 1 pA, so it loads the released nodes; no figures"
  let zero_start = 0
end

* Rising edges of FOUT after the opening, counted on the samples so that every meas below finds
* its edge; an edge while the supply rises is passed over
let high = v(fout) gt half
let n = length(high)
let steps = high[1, n - 1] - high[0, n - 2]
let all_rises = nint(mean(steps gt 0.5)*(n - 1))
let edges = 0*vector(all_rises + 1)
let rises = 0
let k = 1
while k <= all_rises
  meas tran edge when v(fout)=$&half rise=$&k
  if edge > t_open
    let edges[rises] = edge
    let rises = rises + 1
  end
  let k = k + 1
end
echo "fout_rises = $&rises"

* Final window: the last whole FOUT period, or the last 20 us where FOUT rose fewer than twice
if rises >= 2
  let final_from = edges[rises - 2]
  let final_to = edges[rises - 1]
else
  let final_from = t_end - 20u
  let final_to = t_end
  echo "zero_state: FOUT rose $&rises times, too few for a whole period; level and swing over the last 20 us"
end
meas tran vr1_final avg vr1 from=$&final_from to=$&final_to
meas tran vr1_top max vr1 from=$&final_from to=$&final_to
meas tran vr1_bottom min vr1 from=$&final_from to=$&final_to
let vr1_mv = 1e3*vr1_final
let level = vr1_final/dvbe_ideal
let pulldown_na = 1e9*pulldown[length(pulldown) - 1]
echo "vr1_mv = $&vr1_mv"
echo "pulldown_na = $&pulldown_na"

* Settling over FOUT periods, as in the start-up bench but from the opening: the first window
* runs from the opening to the first rising edge, and the settle time is the end of the last
* window whose mean lies outside +/-1 % of the final one, less the opening. A core below half its
* level, or whose FOUT rose fewer than twice, reports the whole run after the opening.
if level < 0.5
  let settle_us = run_us
  echo "zero_state: the final level is $&level of (kT/q) ln 8, below 0.5, so the settle time is the whole run"
else
  if rises >= 2
    let first_to = edges[0]
    meas tran vr1_window avg vr1 from=$&t_open to=$&first_to
    let settle = t_open
    if abs(vr1_window - vr1_final) > 0.01*abs(vr1_final)
      let settle = first_to
    end
    let k = 0
    while k < rises - 1
      let from = edges[k]
      let to = edges[k + 1]
      meas tran vr1_window avg vr1 from=$&from to=$&to
      if abs(vr1_window - vr1_final) > 0.01*abs(vr1_final)
        let settle = to
      end
      let k = k + 1
    end
    let settle_us = 1e6*(settle - t_open)
  else
    let settle_us = run_us
    echo "zero_state: FOUT rose $&rises times, too few for a period mean, so the settle time is the whole run"
  end
end

* Swing of V(R1) over the final window against its mean there
let has_swing = 0
if abs(vr1_final) > 1e-6
  let swing_pct = 100*(vr1_top - vr1_bottom)/abs(vr1_final)
  let has_swing = 1
else
  echo "zero_state: the final mean of V(R1) is $&vr1_mv mV, too near zero for a swing; no swing figure"
end

* Figures, only from a run that started at zero current
if zero_start
  echo "settle_us = $&settle_us"
  if level > 1.5
    echo "zero_state: the voltage across R1 is $&level of (kT/q) ln 8, so the core has latched high; no level figure"
  else
    echo "level_ratio = $&level"
  end
  if has_swing
    echo "swing_pct = $&swing_pct"
  end
end
.endc
.end
