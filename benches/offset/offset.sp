Op-amp input offset in unity gain at 0.65 V, one mismatch sample a run

vsup vdd 0 {vdd}
vin inp 0 0.65

* Bias line fed as in the core, with the PTAT current from a source
ibias vdd bias_n 0.5u
xbias bias_n bias_p vdd 0 bias_line

* Unity gain, output on the negative input
xamp inp out out bias_p bias_n vdd 0 opamp_miller

.control
set num_threads=1
op
let vos_mv = 1e3*(v(out) - v(inp))
echo "vos_mv = $&vos_mv"
.endc
.end
