* Start-up stand-in for the threshold bench
.subckt startup gate sense vdd vss

* Sense diode as a 1 Mohm resistor
rsense sense vss 1meg

* Kick falls from vdd to 0 between 0.8 and 1.2 times the threshold current
bkick kick vss v=v(vdd,vss)*max(0, min(1, (1.2*{sense_threshold}*1meg - v(sense,vss))/(0.4*{sense_threshold}*1meg)))

* Pull-down of the mirror gates in proportion to kick
bpulldown gate vss i={pulldown_current}*v(kick,vss)/v(vdd,vss)
.ends startup
