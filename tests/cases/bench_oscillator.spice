* Core stand-in with a behavioural FOUT, for the start-up, supply and tempco benches
.subckt sensor_core VDD VSS FOUT
xloop VDD VSS gate gate vref bias_n bias_p ptat_loop
xosc vref bias_n FOUT VDD VSS relax_osc
.ends sensor_core

* FOUT as a smoothed square wave of phase 2 pi (u + fout_chirp u^2/2), where u counts cycles at
* f = fout_hz*(1 + tc1*x + tc2*x^2 + tc3*x^3), x = temper - 25, from t_zero on. Without a chirp its
* rising edges sit at t_zero + (n + 1/4 - fout_duty_offset/2)/f and its falling edges at
* t_zero + (n + 3/4 + fout_duty_offset/2)/f, so the duty cycle is 0.5 + fout_duty_offset. A chirp
* shortens each period by about fout_chirp of the one before. Before t_zero it runs backwards.
.subckt relax_osc vref bias_n fout vdd vss
bcycles cycles vss v={fout_hz}*(1 + {fout_tc1}*(temper-25) + {fout_tc2}*(temper-25)*(temper-25) + {fout_tc3}*(temper-25)*(temper-25)*(temper-25))*(time-{t_zero})
bfout fout vss v={vdd/2}*(1 + tanh(3*(sin(6.283185307179586*(v(cycles) + 0.5*{fout_chirp}*v(cycles)*v(cycles)) - 1.5707963267948966) + {sin(3.141592653589793*fout_duty_offset)})))
rvref vref vss 1meg
rbias_n bias_n vss 1meg
.ends relax_osc

.subckt ptat_loop vdd vss amp_out gate vref bias_n bias_p

* Voltage across R1 in units of (kT/q) ln 8, the slow ramp's own level from 1 ms on, scaled by
* 1 + level_tc (T - 25). It follows the supply, carries vr1_step before vr1_step_until, a tail of
* vr1_tail that decays with time constant vr1_tau, and a ripple of vr1_ripple locked to FOUT, all
* timed from t_zero. Up to t_zero it is vr1_start of that.
bcycles cycles vss v={fout_hz}*(1 + {fout_tc1}*(temper-25) + {fout_tc2}*(temper-25)*(temper-25) + {fout_tc3}*(temper-25)*(temper-25)*(temper-25))*(time-{t_zero})
bvr1 ptat_b ptat_c v=(time > {t_zero} ? 1 : {vr1_start})*(time-{t_zero} < 1m ? {level_ratio} : {slow_level_ratio})*(1 + {level_tc}*(temper-25))*8.617333262e-5*(temper+273.15)*2.0794415417*(1+{supply_slope}*(v(vdd,vss)/{vdd}-1))*(time-{t_zero} < {vr1_step_until} ? 1+{vr1_step} : 1)*(1 + {vr1_tail}*exp(-(time-{t_zero})/{vr1_tau}))*(1 + {vr1_ripple}*sin(6.283185307179586*(v(cycles) + 0.5*{fout_chirp}*v(cycles)*v(cycles)) - 1.5707963267948966))
vptat_c ptat_c vss 0.55
bdvbe ptat_a ptat_c v=8.617333262e-5*(temper+273.15)*2.0794415417

* Mirror gates kept at VDD through 1 Gohm and 1 pF, the capacitor to VDD so that a supply ramp
* draws nothing through the keeper, and loaded by gate_draw until 1 ns before t_zero, where the
* zero-current bench's hold lets go; the core's gate net carries the pull-down's and M6's
* currents there
rkeep gate vdd 1g
cgate gate vdd 1p
igate gate vss pwl(0 {gate_draw} {max(t_zero - 1n, 1p)} {gate_draw} {max(t_zero, 2p)} 0)

* The op-amp's second stage
xamp vss opamp_stage

* Start-up with its pull-down device where the core has it
xsu vss startup

* Supply current and loads on the other nets
rsupply vdd vss {supply_resistance}
rbias_p bias_p vdd 1meg
.ends ptat_loop

* The pull-down, an nfet of the square-law model below with pulldown_vov of overdrive, draws
* 1e-5 vov^2 A from a rail of its own, so that its current stays out of the supply current. The
* device runs at the model's own 27 degC at every circuit temperature.
.subckt startup vss
vrail rail vss 1
vkick kick vss {0.5 + pulldown_vov}
XMPD rail kick vss vss sky130_fd_pr__nfet_g5v0d10v5
.ends startup

* The second stage's gate x, into which x_inject flows until 1 ns before t_zero, and M6 as 15
* fingers of the square-law model with m6_vov of overdrive at x = 0, each drawing 1e-5 m6_vov^2 A
* from a rail of its own
.subckt opamp_stage vss
ix vss x pwl(0 {x_inject} {max(t_zero - 1n, 1p)} {x_inject} {max(t_zero, 2p)} 0)
rx x vss 1meg
cx x vss 1p
vrail rail vss 1
vsource source vss {-0.5 - m6_vov}
XM6_1 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_2 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_3 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_4 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_5 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_6 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_7 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_8 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_9 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_10 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_11 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_12 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_13 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_14 rail x source source sky130_fd_pr__nfet_g5v0d10v5
XM6_15 rail x source source sky130_fd_pr__nfet_g5v0d10v5
.ends opamp_stage

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
Msky130_fd_pr__nfet_g5v0d10v5 d g s b standin_nmos w=1u l=1u temp=27
.ends sky130_fd_pr__nfet_g5v0d10v5
.model standin_nmos nmos level=1 vto=0.5 kp=2e-5
