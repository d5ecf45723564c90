R1 and R2 of the sensor core in the PTAT and reference branches, {view} view at {corner}

* res_xhigh_po of this view, ahead of the kit models
{card_model}

* Kit models
{models}

* Generated parts under check
.include {parts}

* Q1 at ptat_a, the Q8 units at ptat_c, Q3 at ref_e
XQ1 0 0 ptat_a {pnp}
{q8_units}
XQ3 0 0 ref_e {pnp}

* R1 from ptat_b to ptat_c, R2 from vref to ref_e
XRES ptat_b ptat_c vref ref_e 0 ptat_resistors

* Ideal loop: ptat_a is held at ptat_b, and equal currents flow into ptat_a, ptat_b and vref.
* The feed has a floor, so that the zero-current state is no solution. imon reads 1 V per uA.
Vsense ptat_a ptat_b 0
Bfeed 0 ptat_a I=2*max(i(Vsense),{floor})
Bref 0 vref I=max(i(Vsense),{floor})
Hmon imon 0 Vsense 1e6

.control
set num_threads=1
option numdgt=10
foreach celsius {temperatures}
  destroy all
  option temp=$celsius
  op
  echo "temperature = $celsius"
  print v(imon) v(ptat_a) v(ptat_c) v(vref) v(ref_e)
end
.endc

.end
