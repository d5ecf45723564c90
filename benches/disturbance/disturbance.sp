PTAT core through a supply step, a dip and a brown-out, from the regulating state

* Events: 1 steps from 3.6 V to 3.0 V in 0.1 us, 2 dips to 2.0 V and 3 browns out to 0.5 V,
* each dip held 10 us between 1 us edges. The supply holds its level from t = 0 to t_event.
.param event=1
.param t_event=40u
.param v_before={event == 1 ? 3.6 : vdd}
.param v_low={event == 1 ? 3.0 : event == 2 ? 2.0 : 0.5}
.param v_after={event == 1 ? 3.0 : vdd}
.param t_edge={event == 1 ? 0.1u : 1u}
.param t_hold=10u
.param t_over={event == 1 ? t_event + t_edge : t_event + 2*t_edge + t_hold}
vsup vdd 0 pwl(0 {v_before} {t_event} {v_before} {t_event + t_edge} {v_low} {t_event + t_edge + t_hold} {v_low} {t_event + 2*t_edge + t_hold} {v_after})

xdut vdd 0 fout sensor_core
cfout fout 0 1p

* Temperature, the corner's supply, the final supply and the end of the event as voltages, for
* the control block
btemp temp_c 0 v=temper
bsupply supply 0 v={vdd}
bafter supply_after 0 v={v_after}
bover event_over 0 v={t_over}

* Start from the regulating state: the mirror gates and the op-amp's bias near their working
* points, so that the operating point does not settle at another solution
.nodeset v(xdut.gate)={v_before - 1.2} v(xdut.bias_p)={v_before - 1.1}

* The toggle flip-flop's nodes hold a few fF; these tolerances and a charge tolerance of 1e-15
* or less (oscillator_chgtol, set before each run because reset clears it) resolve every edge
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1

* At least 400 us after the end of every event, as long as the zero-current run
foreach event 1 2 3
  if $event = 1
    set name = step
  end
  if $event = 2
    set name = dip
  end
  if $event = 3
    set name = brownout
  end
  alterparam event=$event
  reset
  option chgtol=$&oscillator_chgtol
  save all @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
  tran 0.5u 460u

  let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
  let pulldown = @m.xdut.xloop.xsu.xmpd.msky130_fd_pr__nfet_g5v0d10v5[id]
  let t_end = time[length(time) - 1]
  let t_over = v(event_over)[0]
  let t_start = 40u
  let after_us = 1e6*(t_end - t_over)
  let half = v(supply_after)[0]/2
  let dvbe_ideal = boltz*(v(temp_c)[0] + 273.15)/echarge*ln(8)

  * Start state: the level at t = 0 and over the 10 us before the event
  let before_level = vr1[0]/dvbe_ideal
  let before_from = t_start - 10u
  meas tran vr1_before avg vr1 from=$&before_from to=$&t_start
  let before_level_late = vr1_before/dvbe_ideal
  echo "{$name}_before_level = $&before_level_late"
  let regulating = 1
  if abs(before_level - 1) > 0.1
    echo "disturbance: $name starts at $&before_level of (kT/q) ln 8, not within 10 % of its level, so it did not start from the regulating state; no figures"
    let regulating = 0
  end

  * How far the core fell, and the start-up's largest pull-down after the event began
  meas tran vr1_low min vr1 from=$&t_start to=$&t_end
  meas tran vdd_low min v(vdd) from=$&t_start to=$&t_end
  meas tran pulldown_peak max pulldown from=$&t_start to=$&t_end
  let vr1_low_mv = 1e3*vr1_low
  let pulldown_peak_na = 1e9*pulldown_peak
  echo "{$name}_vdd_low_v = $&vdd_low"
  echo "{$name}_vr1_low_mv = $&vr1_low_mv"
  echo "{$name}_pulldown_peak_na = $&pulldown_peak_na"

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

  * Edges after the end of the event; the first of them is edges[first]
  let first = 0
  let k = 0
  while k < rises
    if edges[k] <= t_over
      let first = k + 1
    end
    let k = k + 1
  end
  let rises_after = rises - first
  echo "{$name}_fout_rises = $&rises_after"

  * Final window: the last whole FOUT period, or the last 20 us where FOUT rose fewer than
  * twice after the event
  if rises_after >= 2
    let final_from = edges[rises - 2]
    let final_to = edges[rises - 1]
  else
    let final_from = t_end - 20u
    let final_to = t_end
    echo "disturbance: after the $name FOUT rose $&rises_after times, too few for a whole period; level and swing over the last 20 us"
  end
  meas tran vr1_final avg vr1 from=$&final_from to=$&final_to
  meas tran vr1_top max vr1 from=$&final_from to=$&final_to
  meas tran vr1_bottom min vr1 from=$&final_from to=$&final_to
  let level = vr1_final/dvbe_ideal
  let pulldown_na = 1e9*pulldown[length(pulldown) - 1]
  echo "{$name}_pulldown_na = $&pulldown_na"

  * Settling over FOUT periods from the end of the event: the first window runs from there to
  * the first rising edge after it, and the settle time is the end of the last window whose
  * mean lies outside +/-1 % of the final one. A core below half its level, or whose FOUT
  * rose fewer than twice, reports the whole time after the event.
  if level < 0.5
    let settle_us = after_us
    echo "disturbance: after the $name the final level is $&level of (kT/q) ln 8, below 0.5, so the settle time is the whole run after the event"
  else
    if rises_after >= 2
      let first_to = edges[first]
      meas tran vr1_window avg vr1 from=$&t_over to=$&first_to
      let settle = t_over
      if abs(vr1_window - vr1_final) > 0.01*abs(vr1_final)
        let settle = first_to
      end
      let k = first
      while k < rises - 1
        let from = edges[k]
        let to = edges[k + 1]
        meas tran vr1_window avg vr1 from=$&from to=$&to
        if abs(vr1_window - vr1_final) > 0.01*abs(vr1_final)
          let settle = to
        end
        let k = k + 1
      end
      let settle_us = 1e6*(settle - t_over)
    else
      let settle_us = after_us
      echo "disturbance: after the $name FOUT rose $&rises_after times, too few for a period mean, so the settle time is the whole run after the event"
    end
  end

  * Swing of V(R1) over the final window against its mean there
  let has_swing = 0
  if abs(vr1_final) > 1e-6
    let swing_pct = 100*(vr1_top - vr1_bottom)/abs(vr1_final)
    let has_swing = 1
  else
    echo "disturbance: after the $name the final mean of V(R1) is too near zero for a swing; no swing figure"
  end

  * Figures, only from a run that started regulating
  if regulating
    echo "{$name}_settle_us = $&settle_us"
    if level > 1.5
      echo "disturbance: after the $name the voltage across R1 is $&level of (kT/q) ln 8, so the core has latched high; no level figure"
    else
      echo "{$name}_level_ratio = $&level"
    end
    if has_swing
      echo "{$name}_swing_pct = $&swing_pct"
    end
  end
end
.endc
.end
