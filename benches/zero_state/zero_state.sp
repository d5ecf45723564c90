PTAT core start-up from its zero-current state, supply at VDD from the start

vsup vdd 0 {vdd}

xdut vdd 0 fout sensor_core
cfout fout 0 1p

* Circuit temperature and supply as voltages, for kT/q and FOUT's mid level
btemp temp_c 0 v=temper
bsupply supply 0 v={vdd}

* Hold the mirror gates at VDD in the initial operating point. Without uic every other node
* solves around them, so every branch starts at zero current, and the gates are let go at t = 0.
.ic v(xdut.gate)={vdd}

* The toggle flip-flop's nodes hold a few fF; these tolerances and a charge tolerance of 1e-15
* or less (oscillator_chgtol, set before each run because reset clears it) resolve every edge
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1

* One length in every form: 200 us and two FOUT periods at the slowest corner fit in 400 us,
* and a stuck core reports the whole run as its settle time
save all @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
option chgtol=$&oscillator_chgtol
tran 0.5u 400u
let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
let pulldown = @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
let t_end = time[length(time) - 1]
let run_us = 1e6*t_end
let half = v(supply)[0]/2
let dvbe_ideal = boltz*(v(temp_c)[0] + 273.15)/echarge*ln(8)

* Start state: V(R1) and the mirror gates at t = 0
let vr1_start_mv = 1e3*vr1[0]
let gate_start_v = v(xdut.gate)[0]
let gate_gap_mv = 1e3*abs(gate_start_v - v(supply)[0])
echo "vr1_start_mv = $&vr1_start_mv"
echo "gate_start_v = $&gate_start_v"
let zero_start = 1
if abs(vr1[0]) >= 0.01*dvbe_ideal
  echo "zero_state: V(R1) is $&vr1_start_mv mV at t = 0, not below 1 % of (kT/q) ln 8, so the run did not start at zero current; no figures"
  let zero_start = 0
end
if gate_gap_mv > 10
  echo "zero_state: the mirror gates are $&gate_gap_mv mV from VDD at t = 0, more than 10 mV, so the run did not start at zero current; no figures"
  let zero_start = 0
end

* Rising edges of FOUT, counted on the samples so that every meas below finds its edge
let high = v(fout) gt half
let n = length(high)
let steps = high[1, n - 1] - high[0, n - 2]
let rises = nint(mean(steps gt 0.5)*(n - 1))
let edges = 0*vector(rises + 1)
let k = 1
while k <= rises
  meas tran edge when v(fout)=$&half rise=$&k
  let edges[k - 1] = edge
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

* Settling over FOUT periods, as in the start-up bench: the first window runs from the start to
* the first rising edge, and the settle time is the end of the last window whose mean lies
* outside +/-1 % of the final one. A core below half its level, or whose FOUT rose fewer than
* twice, reports the whole run.
if level < 0.5
  let settle_us = run_us
  echo "zero_state: the final level is $&level of (kT/q) ln 8, below 0.5, so the settle time is the whole run"
else
  if rises >= 2
    let first_to = edges[0]
    meas tran vr1_window avg vr1 from=0 to=$&first_to
    let settle = 0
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
    let settle_us = 1e6*settle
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
