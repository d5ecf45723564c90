PTAT core start-up from 0 V, 10 us and 1 ms supply ramps, no initial conditions

* Supply ramp, its length set per run
.param tramp=10u
vsup vdd 0 pwl(0 0 {tramp} {vdd})

xdut vdd 0 fout sensor_core
cfout fout 0 1p

* Circuit temperature and supply as voltages, for kT/q and FOUT's mid level
btemp temp_c 0 v=temper
bsupply supply 0 v={vdd}

* A level figure is printed only where the loop regulates. Above 1.5 times (kT/q) ln 8 the
* core has latched into a high-current state, and with V(R1) swinging by 5 % or more over the
* last 20 us it chatters; the row's lower limit alone would pass either.
*
* Settling is judged on V(R1) averaged over each FOUT period: the first window runs from the
* start of the ramp to the first rising edge of FOUT, the others from one rising edge to the
* next, and the final value is the last whole period's mean. The settle time is the end of
* the last window whose mean lies outside +/-1 % of the final value.
*
* The toggle flip-flop's nodes hold a few fF; with ngspice's default tolerances a time step
* can pass over a clock edge and leave the latch in its other state. These tolerances and a
* charge tolerance of 1e-15 or less resolve every edge. The charge tolerance is the
* configuration's oscillator_chgtol, set in the control block before each run because reset
* clears it.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1

* 400 us after a 10 us ramp, then 300 us after a 1 ms ramp. A core that does not regulate
* after the 10 us ramp gets no slow run: a chattering core took 4 to 8 minutes a corner for
* its 400 us run, so the 1.3 ms run would take far longer, and the slow figures are withheld.
foreach ramp 10u 1m
  let ramp_s = $ramp
  if ramp_s > 100u
    if fast_regulates = 0
      echo "startup: the loop does not regulate after the 10 us ramp, so the 1 ms ramp is not run; no slow level or settle figure"
      break
    end
  end
  alterparam tramp=$ramp
  reset
  option chgtol=$&oscillator_chgtol

  * Keep the start-up's pull-down current, printed at the end of each run; reset clears the list
  save all @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
  if ramp_s < 100u
    tran 0.5u 400u
  else
    tran 0.5u 1.3m
  end
  let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
  let t_end = time[length(time) - 1]
  let half = v(supply)[0]/2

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

  * Level at the end of the run
  let end_from = t_end - 10u
  meas tran vr1_end avg vr1 from=$&end_from to=$&t_end
  meas tran temp_end avg v(temp_c) from=$&end_from to=$&t_end
  let dvbe_ideal = boltz*(temp_end + 273.15)/echarge*ln(8)
  let level = vr1_end/dvbe_ideal
  let vr1_mv = 1e3*vr1_end
  let pulldown = @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
  let pulldown_na = 1e9*pulldown[length(pulldown) - 1]

  * Swing of V(R1) over the last 20 us. A loop that regulates holds it within a few per cent;
  * one that chatters can sit at a mean above 0.5 that the row's lower limit alone would pass.
  let swing_from = t_end - 20u
  meas tran vr1_top max vr1 from=$&swing_from to=$&t_end
  meas tran vr1_bottom min vr1 from=$&swing_from to=$&t_end
  meas tran vr1_swing_mean avg vr1 from=$&swing_from to=$&t_end
  let swing_pct = 100*(vr1_top - vr1_bottom)/abs(vr1_swing_mean)
  let regulates = 1
  if level > 1.5 | swing_pct >= 5
    let regulates = 0
  end

  * Settling over FOUT periods; it needs two rising edges at least
  let settled = 0
  if rises >= 2
    let last_from = edges[rises - 2]
    let last_to = edges[rises - 1]
    meas tran vr1_final avg vr1 from=$&last_from to=$&last_to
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
    let settled = 1
  end

  * FOUT rising edges in the last 200 us
  let cycles = 0
  let k = 0
  while k < rises
    if edges[k] > t_end - 200u
      let cycles = cycles + 1
    end
    let k = k + 1
  end

  * Peak-to-peak deviation of V(R1) over the last five FOUT periods, against its mean there,
  * where those periods all come after the settle time. The oscillator's edges must not move
  * V(R1) by 1 % or more, or a +/-1 % window would judge the kicks instead of the settling, so
  * the settle time is then withheld.
  let ripple_low = 1
  let has_ripple = 0
  let steady_periods = 0
  if rises >= 6 & settled
    if edges[rises - 6] >= settle
      let steady_periods = 1
    end
  end
  if steady_periods
    let from = edges[rises - 6]
    let to = edges[rises - 1]
    meas tran vr1_max max vr1 from=$&from to=$&to
    meas tran vr1_min min vr1 from=$&from to=$&to
    meas tran vr1_mean avg vr1 from=$&from to=$&to
    let ripple_pct = 100*(vr1_max - vr1_min)/abs(vr1_mean)
    let has_ripple = 1
    if ripple_pct >= 1
      let ripple_low = 0
    end
  end

  if ramp_s < 100u
    echo "vr1_mv = $&vr1_mv"
    echo "pulldown_na = $&pulldown_na"
    echo "fout_rises = $&rises"
    echo "fout_cycles = $&cycles"
    echo "vr1_swing_pct = $&swing_pct"
    let fast_regulates = regulates
    if level > 1.5
      echo "startup: the voltage across R1 is $&level of (kT/q) ln 8, so the loop does not regulate; no level figure"
    end
    if swing_pct >= 5
      echo "startup: V(R1) swings by $&swing_pct % over the last 20 us, so the loop does not regulate; no level figure"
    end
    if regulates
      echo "level_ratio = $&level"
    end
    if has_ripple
      echo "vr1_ripple_pct = $&ripple_pct"
      if ripple_low = 0
        echo "startup: V(R1) moves by $&ripple_pct % over the last five FOUT periods, 1 % or more; no settle time"
      end
    else
      echo "startup: fewer than five whole FOUT periods after the settle time; no ripple figure"
    end

    * Settle time on V(R1) itself, for the record: the last time it leaves +/-1 % of the final mean
    if settled
      let deviation = abs(vr1 - vr1_final)/abs(vr1_final)
      meas tran raw_settle when deviation=0.01 cross=last
      let raw_settle_us = 1e6*raw_settle
      echo "raw_settle_us = $&raw_settle_us"
    end
    if settled & ripple_low
      echo "settle_us = $&settle_us"
    end
    if settled = 0
      echo "startup: FOUT rose $&rises times, too few for a period mean; no settle time"
    end
  else
    echo "slow_vr1_mv = $&vr1_mv"
    echo "slow_pulldown_na = $&pulldown_na"
    echo "slow_fout_rises = $&rises"
    echo "slow_vr1_swing_pct = $&swing_pct"
    if level > 1.5
      echo "startup: after the slow ramp the voltage across R1 is $&level of (kT/q) ln 8, so the loop does not regulate; no level figure"
    end
    if swing_pct >= 5
      echo "startup: after the slow ramp V(R1) swings by $&swing_pct % over the last 20 us, so the loop does not regulate; no level figure"
    end
    if regulates
      echo "slow_level_ratio = $&level"
    end
    if has_ripple
      echo "slow_vr1_ripple_pct = $&ripple_pct"
      if ripple_low = 0
        echo "startup: after the slow ramp V(R1) moves by $&ripple_pct % over the last five FOUT periods, 1 % or more; no settle time"
      end
    end
    if settled
      let slow_settle_us = settle_us - 1000
      echo "slow_settle_from_start_us = $&settle_us"
      if slow_settle_us < 0
        let slow_settle_us = 0
      end
      if ripple_low
        echo "slow_settle_us = $&slow_settle_us"
      end
    else
      echo "startup: after the slow ramp FOUT rose $&rises times, too few for a period mean; no settle time"
    end
  end
end
.endc
.end
