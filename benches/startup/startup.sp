PTAT core start-up from 0 V, 10 us and 1 ms supply ramps, no initial conditions

* Supply ramp, its length set per run
.param tramp=10u
vsup vdd 0 pwl(0 0 {tramp} {vdd})

xdut vdd 0 fout sensor_core

* Circuit temperature as a voltage, for kT/q
btemp temp_c 0 v=temper

* A level figure is printed only where the loop regulates. Above 1.5 times (kT/q) ln 8 the
* core has latched into a high-current state, which the row's lower limit alone would pass.
.control
set num_threads=1

* 10 us ramp, 300 us in all
tran 0.1u 300u
let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
meas tran vr1_end avg vr1 from=290u to=300u
meas tran temp_end find v(temp_c) at=300u
meas tran idd_end avg i(vsup) from=290u to=300u
let dvbe_ideal = boltz*(temp_end + 273.15)/echarge*ln(8)
let level_ratio = vr1_end/dvbe_ideal
let vr1_mv = 1e3*vr1_end
let half_core_idd_ua = -1e6*idd_end
echo "vr1_mv = $&vr1_mv"
echo "half_core_idd_ua = $&half_core_idd_ua"
if level_ratio > 1.5
  echo "startup: the voltage across R1 is $&level_ratio of (kT/q) ln 8, so the loop does not regulate; no level figure"
else
  echo "level_ratio = $&level_ratio"
end

* 1 ms ramp, 300 us after its end
alterparam tramp=1m
reset
tran 0.5u 1.3m
let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
meas tran vr1_slow_end avg vr1 from=1.29m to=1.3m
meas tran temp_slow find v(temp_c) at=1.3m
meas tran vdd_mid find v(vdd) at=0.5m
let dvbe_ideal = boltz*(temp_slow + 273.15)/echarge*ln(8)
let slow_level_ratio = vr1_slow_end/dvbe_ideal
let vr1_slow_mv = 1e3*vr1_slow_end
echo "slow_vdd_at_500us = $&vdd_mid"
echo "slow_vr1_mv = $&vr1_slow_mv"
if slow_level_ratio > 1.5
  echo "startup: after the slow ramp the voltage across R1 is $&slow_level_ratio of (kT/q) ln 8, so the loop does not regulate; no level figure"
else
  echo "slow_level_ratio = $&slow_level_ratio"
end
.endc
.end
