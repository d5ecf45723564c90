Op-amp loop gain in unity gain, output on the negative input

* Supply and input common mode
* The specification's corners carry no common mode, and the sign-off lets this project add
* none to them, so make opamp-extracted gives each corner the sizer's with --at vcm=...;
* the default is tt's.
.param vcm=0.65
vsup vdd 0 {vdd}
vin inp 0 {vcm}

* Bias line fed as in the core, with the PTAT current from a source
ibias vdd bias_n 0.5u
xbias bias_n bias_p vdd 0 bias_line

* Op-amp with the sizer's load on its output
xamp inp inn out bias_p bias_n vdd 0 opamp_miller
cload out 0 1p

* Tian probe in the out-to-inn wire
* Its 0 V source closes the loop at DC in place of an inductor, and keeps inn's gate on out.
vtian inn out 0 ac 0
itian 0 inn 0 ac 0

.control
set num_threads=1
define deg(x) 180/pi*x

* Operating point
op
let out_level = v(out)
let cm_level = v(inp)
echo "out_v = $&out_level"
echo "input_cm_v = $&cm_level"

* Voltage, then current injection
alter @vtian[acmag] = 1
ac dec 50 1m 1g
set plot_voltage = $curplot
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 50 1m 1g
set plot_current = $curplot
alter @itian[acmag] = 0

* Combine both injections into the loop gain
let v1 = {$plot_voltage}.v(inn)
let i1 = {$plot_voltage}.i(vtian)
let v2 = {$plot_current}.v(inn)
let i2 = {$plot_current}.i(vtian)
let k = 2*(i1*v2 - v1*i2) + v1 + i2
let loop = -1/(1 - 1/k)
let loop_db = db(loop)
let loop_phase = deg(cph(loop))

* Read the gain at 1 mHz, far below the dominant pole
let dc_gain = loop_db[0]
let dc_phase = loop_phase[0]

* Crossing and margin
meas ac crossing when loop_db=0 fall=1
meas ac crossing_phase find loop_phase at=crossing
let margin = 180 + crossing_phase

echo "dc_phase_deg = $&dc_phase"
echo "gain_db = $&dc_gain"
echo "gbw_hz = $&crossing"
echo "pm_deg = $&margin"
.endc
.end
