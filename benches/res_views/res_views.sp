Resistor views of res_xhigh_po and res_high_po at three temperatures

* Models
* The check puts the project's model include on the next line, or a comment for the kit as simulated.
{models}
.lib "{library}" tt

* Resistors under test
* The sub terminal and r1 share ground, so the body's substrate term stays at its 0 V value.
Vxhigh xhigh 0 {volts}
Xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}
Vhigh high 0 {volts}
Xhigh high 0 0 sky130_fd_pr__res_high_po_0p69 l={length}

.control
set num_threads=1
option numdgt=10

* Destroy the last plot before each .op, so a failed .op leaves its vectors unprinted
* instead of repeating the last temperature's currents.

* Cold
destroy all
option temp={cold}
op
let xhigh_cold = -i(vxhigh)
let high_cold = -i(vhigh)
print xhigh_cold
print high_cold

* Room
destroy all
option temp={room}
op
let xhigh_room = -i(vxhigh)
let high_room = -i(vhigh)
print xhigh_room
print high_room

* Hot
destroy all
option temp={hot}
op
let xhigh_hot = -i(vxhigh)
let high_hot = -i(vhigh)
print xhigh_hot
print high_hot
.endc

.end
