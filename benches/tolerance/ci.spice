* Charge tolerance of the oscillator benches, CI form
.param oscillator_chgtol=1e-15
.csparam oscillator_chgtol={oscillator_chgtol}
