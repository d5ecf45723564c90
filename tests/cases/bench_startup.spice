* Start-up stand-in for the threshold bench, with the bias line and the op-amp's pull-up
.subckt startup gate sense vdd vss

* Sense diode as a 1 Mohm resistor
rsense sense vss 1meg

* Kick falls from vdd to 0 between 0.8 and 1.2 times the threshold current
bkick kick vss v=v(vdd,vss)*max(0, min(1, (1.2*{sense_threshold}*1meg - v(sense,vss))/(0.4*{sense_threshold}*1meg)))

* Pull-down of the mirror gates in proportion to kick
bpulldown gate vss i={pulldown_current}*v(kick,vss)/v(vdd,vss)
.ends startup

* Bias line: bias_n a 1 Mohm diode
.subckt bias_line bias_n bias_p vdd vss
rbias_n bias_n vss 1meg
rbias_p bias_p vss 1meg
.ends bias_line

* Op-amp: its output sources pullup_ratio times the bias current while inp is above inn
.subckt opamp_miller inp inn out bias_p bias_n vdd vss
bpullup vdd out i={pullup_ratio}*v(bias_n,vss)/1meg*(v(inp,inn) > 0 ? 1 : 0)
.ends opamp_miller
