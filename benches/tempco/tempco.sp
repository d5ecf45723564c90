FOUT against temperature, straight line through 25 and 65 degC, largest residual from 0 to 100 degC

* The core starts from a 10 us supply ramp at each temperature, as the start-up bench does;
* FOUT is read over its second and third whole periods
vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 fout sensor_core
cfout fout 0 1p

* Supply as a vector, for FOUT's mid level, and the circuit temperature, for kT/q
bsupply supply 0 v={vdd}
btemp temp_c 0 v=temper

* The toggle flip-flop's nodes hold a few fF; with ngspice's default tolerances a time step
* can pass over a clock edge and leave the latch in its other state. These tolerances and a
* charge tolerance of 1e-15 or less resolve every edge. The charge tolerance is the
* configuration's oscillator_chgtol, set in the control block before each run because reset
* clears it.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1

let celsius_all = vector(6)
let fout_all = vector(6)
let celsius_all[0] = 0
let celsius_all[1] = 25
let celsius_all[2] = 45
let celsius_all[3] = 65
let celsius_all[4] = 85
let celsius_all[5] = 100
set plot_const = $curplot
let index = 0
let clean = 1
foreach celsius 0 25 45 65 85 100
  option temp=$celsius
  option chgtol=$&oscillator_chgtol

  * Once a temperature has failed, the later ones get a 40 us look at the loop alone: no
  * residual will be printed, and a core that does not regulate takes many minutes of small
  * steps for each 240 us run
  let going = {$plot_const}.clean
  if going
    tran 0.5u 240u
  else
    tran 0.5u 40u
  end
  let half = v(supply)[0]/2

  * The loop must regulate: V(R1) within 0.8 to 1.2 times (kT/q) ln 8 and swinging by less
  * than 5 % over the last 20 us. A core that does not regulate has no residual.
  let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
  let t_end = time[length(time) - 1]
  let swing_from = t_end - 20u
  meas tran vr1_mean avg vr1 from=$&swing_from to=$&t_end
  meas tran vr1_top max vr1 from=$&swing_from to=$&t_end
  meas tran vr1_bottom min vr1 from=$&swing_from to=$&t_end
  meas tran temp_now avg v(temp_c) from=$&swing_from to=$&t_end
  let level = vr1_mean/(boltz*(temp_now + 273.15)/echarge*ln(8))
  let swing_pct = 100*(vr1_top - vr1_bottom)/abs(vr1_mean)
  echo "level_at_$celsius = $&level"
  if level < 0.8 | level > 1.2 | swing_pct >= 5
    echo "tempco: at $celsius degC V(R1) is $&level of (kT/q) ln 8 and swings by $&swing_pct %, so the loop does not regulate; no residual figure"
    let {$plot_const}.clean = 0
    continue
  end
  if going = 0
    continue
  end

  * Count the rising edges on the samples, so that no meas below misses its edge
  let high = v(fout) gt half
  let n = length(high)
  let steps = high[1, n - 1] - high[0, n - 2]
  let rises = nint(mean(steps gt 0.5)*(n - 1))
  let fout_hz = 0
  if rises < 4
    echo "tempco: FOUT at $celsius degC rose $&rises times, too few for two whole periods; no residual figure"
    let {$plot_const}.clean = 0
  else
    meas tran rise2 when v(fout)=$&half rise=2
    meas tran fall2 when v(fout)=$&half fall=2
    meas tran rise3 when v(fout)=$&half rise=3
    meas tran rise4 when v(fout)=$&half rise=4
    let period_a = rise3 - rise2
    let period_b = rise4 - rise3
    let duty = (fall2 - rise2)/period_a
    let fout_hz = 2/(rise4 - rise2)
    echo "fout_hz_at_$celsius = $&fout_hz"
    echo "duty_at_$celsius = $&duty"

    * A stray toggle of the flip-flop shows as unequal periods or a duty cycle away from half
    if abs(period_a - period_b) > 1e-3*period_a | abs(duty - 0.5) > 0.02
      echo "tempco: FOUT at $celsius degC is not an even divide by two; no residual figure"
      let {$plot_const}.clean = 0
    end
  end
  let {$plot_const}.fout_all[{$plot_const}.index] = fout_hz
  let {$plot_const}.index = {$plot_const}.index + 1
end
setplot $plot_const

* Straight line through 25 and 65 degC, read back as temperature, where every temperature
* gave a frequency
if clean
  let slope = (fout_all[3] - fout_all[1])/(celsius_all[3] - celsius_all[1])
  let residual = celsius_all[1] + (fout_all - fout_all[1])/slope - celsius_all
  let worst = maximum(abs(residual))
  let k = 0
  while k < 6
    let r = residual[k]
    let c = celsius_all[k]
    echo "residual_at_$&c = $&r"
    let k = k + 1
  end
  echo "residual_c = $&worst"
end
.endc
.end
