Start-up alone: the sense current at which it lets go of the mirror gates

* Sense current swept into the sense diode; the mirror gates held at 1 V
vsup vdd 0 {vdd}
vgate gate 0 1
isense vdd sense 0
xsu gate sense vdd 0 startup

.control
set num_threads=1
dc isense 0 300n 1n
let half = v(vdd)/2
meas dc threshold when v(xsu.kick)=half fall=1
meas dc pulldown find i(vgate) at=0
let threshold_na = 1e9*threshold
let pulldown_ua = -1e6*pulldown
echo "threshold_na = $&threshold_na"
echo "pulldown_ua = $&pulldown_ua"
.endc
.end
