Start-up waveform of the core after a 10 us supply ramp, written for the core page's chart

vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 fout sensor_core
cfout fout 0 1p

* Circuit temperature as a voltage, for kT/q
btemp temp_c 0 v=temper

* The toggle flip-flop's nodes hold a few fF; with ngspice's default tolerances a time step
* can pass over a clock edge and leave the latch in its other state. These tolerances and a
* charge tolerance of 1e-15 or less resolve every edge. The charge tolerance is the
* configuration's oscillator_chgtol, set in the control block before each run because reset
* clears it.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
option chgtol=$&oscillator_chgtol
tran 0.5u 300u

* V(R1) as a ratio of (kT/q) ln 8, beside the supply, C_T's ramp and FOUT
let level = (v(xdut.xloop.ptat_b) - v(xdut.xloop.ptat_c))/(boltz*(v(temp_c) + 273.15)/echarge*ln(8))
let supply = v(vdd)
let ramp = v(xdut.xosc.ramp)
let output = v(fout)
set wr_singlescale
set wr_vecnames
wrdata waveform.txt supply level ramp output
let points = length(time)
echo "waveform_points = $&points"
.endc
.end
