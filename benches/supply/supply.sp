Mean supply current of the core over one whole FOUT period, after a 10 us supply ramp

vsup vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 fout sensor_core
cfout fout 0 1p

* Supply as a vector, for FOUT's mid level
bsupply supply 0 v={vdd}

* The toggle flip-flop's nodes hold a few fF; with ngspice's default tolerances a time step
* can pass over a clock edge and leave the latch in its other state. These tolerances and a
* charge tolerance of 1e-15 or less resolve every edge. The charge tolerance is the
* configuration's oscillator_chgtol, set in the control block before each run because reset
* clears it.
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
* FOUT's third rising edge comes at about 170 us at ss_cold and -40 degC, the slowest case
option chgtol=$&oscillator_chgtol
tran 0.5u 200u
let half = v(supply)[0]/2

* Count the rising edges on the samples, so that no meas below misses its edge
let high = v(fout) gt half
let n = length(high)
let steps = high[1, n - 1] - high[0, n - 2]
let rises = nint(mean(steps gt 0.5)*(n - 1))
echo "fout_rises = $&rises"

* The current over the last whole FOUT period of the run; it needs three rising edges, since
* the first can come from the flip-flop's power-up state
if rises >= 3
  let last = rises
  let before = rises - 1
  meas tran from_edge when v(fout)=$&half rise=$&before
  meas tran to_edge when v(fout)=$&half rise=$&last
  meas tran idd_mean avg i(vsup) from=$&from_edge to=$&to_edge
  let idd_ua = -1e6*idd_mean
  let fout_khz = 1e-3/(to_edge - from_edge)
  echo "fout_khz = $&fout_khz"
  echo "idd_ua = $&idd_ua"
else
  echo "supply: FOUT rose $&rises times in 200 us, too few for a whole period; no supply figure"
end
.endc
.end
