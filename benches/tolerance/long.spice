* Charge tolerance of the oscillator benches, long form
.param oscillator_chgtol=1e-16
.csparam oscillator_chgtol={oscillator_chgtol}
