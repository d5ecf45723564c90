* Core stand-in for the start-up and supply benches
.subckt sensor_core VDD VSS FOUT
xloop VDD VSS gate gate vref bias_n bias_p ptat_loop
rfout FOUT VSS 1meg
.ends sensor_core

.subckt ptat_loop vdd vss amp_out gate vref bias_n bias_p

* Voltage across R1 in units of (kT/q) ln 8, the slow ramp's own level from 1 ms on
bvr1 ptat_b ptat_c v=(time < 1m ? {level_ratio} : {slow_level_ratio})*8.617333262e-5*(temper+273.15)*2.0794415417*(1+{supply_slope}*(v(vdd,vss)/{vdd}-1))
vptat_c ptat_c vss 0.55
bdvbe ptat_a ptat_c v=8.617333262e-5*(temper+273.15)*2.0794415417

* Supply current and loads on the other nets
rsupply vdd vss {supply_resistance}
rgate gate vss 1meg
rvref vref vss 1meg
rbias_n bias_n vss 1meg
rbias_p bias_p vdd 1meg
.ends ptat_loop
