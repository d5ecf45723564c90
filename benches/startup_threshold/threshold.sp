Start-up alone: its pull-down current against the op-amp's pull-up, swept up and back down

* Mirror gates held where the mirror starts to conduct
vsup vdd 0 {vdd}
vgate gate 0 {vdd - 1}

* Sense current swept into the sense diode; the bias line takes an equal copy, as the mirror
* gives it one of the same size
isense vdd sense_in 0
vsense sense_in sense 0
fbias vdd bias_n vsense 1
xsu gate sense vdd 0 startup
xbias bias_n bias_p vdd 0 bias_line

* Op-amp on that bias, its output held at the gate voltage and its positive input 0.1 V above
* the negative one, so that the second-stage source M7 gives all it can
vinp inp 0 0.7
vinn inn 0 0.6
vout out 0 {vdd - 1}
xamp inp inn out bias_p bias_n vdd 0 opamp_miller

.control
set num_threads=1
let pulldown_limit = 0.01

* Up from zero sense current
dc isense 0 300n 1n
let pulldown = -i(vgate)
let pullup = i(vout)
let pulldown_max = pulldown[0]
let release_level = pulldown_limit*pulldown_max
meas dc release when pulldown=$&release_level fall=1
meas dc pullup_at_release find pullup at=$&release
let win = pullup - pulldown
meas dc opamp_wins when win=0 rise=1
let pulldown_max_na = 1e9*pulldown_max
let release_na = 1e9*release
let pullup_at_release_na = 1e9*pullup_at_release
let opamp_wins_na = 1e9*opamp_wins
let released_na = 1e9*pulldown[length(pulldown) - 1]
echo "pulldown_max_na = $&pulldown_max_na"
echo "release_na = $&release_na"
echo "pullup_at_release_na = $&pullup_at_release_na"
echo "opamp_wins_na = $&opamp_wins_na"
echo "released_na = $&released_na"

* Carry the release level into the next sweep's plot as a variable
set release_level = $&release_level

* Back down to zero, from the released state: a start-up that kept any state of its own would
* let go at another current or stay released at zero
dc isense 300n 0 -1n
let pulldown = -i(vgate)
meas dc release_down when pulldown=$release_level rise=1
let release_down_na = 1e9*release_down
let rearmed_na = 1e9*pulldown[length(pulldown) - 1]
echo "release_down_na = $&release_down_na"
echo "rearmed_na = $&rearmed_na"
.endc
.end
