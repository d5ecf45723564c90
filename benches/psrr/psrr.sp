PTAT current against supply, the corner's VDD -5 % then +5 %, from a cold start

* The supply ramps from 0 V and steps up by 10 % of VDD at 200 us. Two plateaus of one
* transient replace two .op runs, which can land on res_xhigh_po's negative branch.
vsup vdd 0 pwl(0 0 10u {0.95*vdd} 200u {0.95*vdd} 210u {1.05*vdd} 400u {1.05*vdd})
xdut vdd 0 fout sensor_core

* Circuit temperature as a voltage, for kT/q
btemp temp_c 0 v=temper

.control
set num_threads=1
tran 0.1u 400u

* Voltage across R1 at the end of each plateau
let vr1 = v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c)
meas tran vr1_low avg vr1 from=180u to=200u
meas tran vr1_high avg vr1 from=380u to=400u
meas tran temp_end find v(temp_c) at=400u
let dvbe_ideal = boltz*(temp_end + 273.15)/echarge*ln(8)
let level = (vr1_low + vr1_high)/(2*dvbe_ideal)

* Relative change of the current over relative change of the supply
let current_change = (vr1_high - vr1_low)/((vr1_high + vr1_low)/2)
let current_change_ppm = 1e6*current_change
let vr1_low_mv = 1e3*vr1_low
let vr1_high_mv = 1e3*vr1_high
echo "vr1_low_mv = $&vr1_low_mv"
echo "vr1_high_mv = $&vr1_high_mv"
echo "current_change_ppm = $&current_change_ppm"
if level < 0.8 | level > 1.2
  echo "psrr: the voltage across R1 is $&level of (kT/q) ln 8, so the core is not running; no figure"
else
  let dc_db = 20*log10(0.1/abs(current_change))
  echo "dc_db = $&dc_db"
end
.endc
.end
