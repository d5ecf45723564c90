Resistor segments and PNP pair of the sensor core at {corner}, {temperature} degC

* Kit models
{models}

* One segment of each kind at the longest length and at half of it, each carrying I_PTAT
Ixl 0 xl DC {current}
XRxl xl 0 0 {xhigh} l={long}
Ixs 0 xs DC {current}
XRxs xs 0 0 {xhigh} l={short}
Ihl 0 hl DC {current}
XRhl hl 0 0 {high} l={long}
Ihs 0 hs DC {current}
XRhs hs 0 0 {high} l={short}

* Q1 and the Q8 units, each fed with I_PTAT
I1 0 e1 DC {current}
XQ1 0 0 e1 {pnp}
I8 0 e8 DC {current}
{q8_units}

.control
set num_threads=1
option numdgt=10
option temp={temperature}
op
print v(xl) v(xs) v(hl) v(hs) v(e1) v(e8)
.endc

.end
