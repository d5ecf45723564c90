FOUT residual with the card's coefficients of res_xhigh_po at {corner}, a deck that nil-drift check-residual-card fills

* res_xhigh_po with the card's temperature coefficients, ahead of the kit models, because
* ngspice keeps the first definition of a subcircuit
{card_model}

* Kit models of the corner, with its resistor and capacitor corner swapped in
{models}

* Charge tolerance of the oscillator benches, long form
.include {tolerance}

.temp {temperature}
.param vdd={vdd}

* The core's schematic
.include {cells}

* The tempco bench of sign-off, from the line after its title
{bench}
