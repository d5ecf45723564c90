PTAT and reference branches of the sensor core, {view} view at {corner}

* res_xhigh_po of this view, ahead of the kit models
{card_model}

* Kit models
{models}

* Q1 at a, the Q8 units at c and Q3 at e3, with an ideal loop: a is held at the top of R1 (b),
* and equal currents flow into Q1, R1 and Q3. The feed has a floor, so that the zero-current
* state is no solution. imon reads the current at 1 V per uA.
.subckt ptat_branch a b c e3 imon vss
XQ1 vss vss a {pnp}
{q8_units}
XQ3 vss vss e3 {pnp}
Vsense a b 0
Bfeed vss a I=2*max(i(Vsense),{floor})
Bref vss e3 I=max(i(Vsense),{floor})
Hmon imon vss Vsense 1e6
.ends ptat_branch

* Candidates for R1 from b to c, mid at the joint of res_xhigh_po and res_high_po
{candidates}

.control
set num_threads=1
option numdgt=10
foreach celsius {temperatures}
  destroy all
  option temp=$celsius
  op
  echo "temperature = $celsius"
  print {vectors}
end
.endc

.end
