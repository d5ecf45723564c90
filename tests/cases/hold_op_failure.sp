Operating point that fails, for the zero-current bench's hold

* The test puts in the supply parameter and the start state (an .ic, or the bench's hold element)
* before the control block

vsup vdd 0 {vdd}
xdut vdd 0 core

* A node whose B source sinks 2 mA above VDD/2 and sources 1 mA below it, fed through 1 kohm, so
* that no operating point exists: gmin and source stepping give up, and ngspice falls back to its
* transient operating point. The node's 1 uF keeps it far below VDD/2 through the 10 us of that
* fallback, to avoid a chattering source and a run of minutes. The gate net is pulled to VSS and
* x to VDD, so neither sits at its held value by itself.
.subckt core vdd vss
bhard hard vss i=(v(hard) > {vdd/2} ? 2m : -1m)
rhard vdd hard 1k
chard hard vss 1u
rgate gate vss 10meg
xloop vdd vss loop
.ends core

.subckt loop vdd vss
xamp vdd vss amp
.ends loop

.subckt amp vdd vss
rx x vdd 10meg
.ends amp

* The gate net and x at t = 0 and 1 ns before the bench's holds open at 20 us
.control
set num_threads=1
tran 0.1u 21u
let gate_start_v = v(xdut.gate)[0]
echo "gate_start_v = $&gate_start_v"
meas tran gate_open_v find v(xdut.gate) at=19.999u
meas tran x_open_v find v(xdut.xloop.xamp.x) at=19.999u
.endc
.end
