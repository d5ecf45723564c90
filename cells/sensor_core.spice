* sensor_core: PTAT loop of the temperature sensor core
* The PTAT loop, its bias line and its start-up are drawn here; the relaxation oscillator
* takes the place marked in sensor_core, on ports ramp, vref, bias_n and FOUT.
.include opamp_miller.spice
.include sensor_core_parts.spice
.include ../build/arrays/pnp_1x8.spice
.include ../build/arrays/pnp_ref.spice

* Start-up: pulls the mirror gates down while the sense copy is below about a fifth of nominal
.subckt startup gate sense vdd vss

* Sense diode and its comparator device, 1 to 2
XMSN sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XMSO_1 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8
XMSO_2 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8

* Weak pull-up of kick, eight long devices in series, always on
XMKU_1 vdd vss ku1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMKU_2 ku1 vss ku2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMKU_3 ku2 vss ku3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMKU_4 ku3 vss ku4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMKU_5 ku4 vss ku5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMKU_6 ku5 vss ku6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMKU_7 ku6 vss ku7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XMKU_8 ku7 vss kick vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20

* Pull-down of the mirror gates
XMPD gate kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
.ends startup

* PTAT loop with the op-amp output (amp_out) and the mirror gates (gate) as two ports,
* so that a loop bench can open the wire between them
.subckt ptat_loop vdd vss amp_out gate vref bias_n bias_p

* 1:8 PNP pair and the reference branch's Q3
XPNP ptat_a ptat_c vss pnp_1x8
XQ3 ref_e vss pnp_ref

* R1 from ptat_b to ptat_c, R2 from vref to ref_e
XRES ptat_b ptat_c vref ref_e vss ptat_resistors

* Mirror copies into Q1, Q8 with R1, the reference branch, the bias line and the start-up sense
XMIR gate vdd ptat_a ptat_b vref bias_n sense ptat_mirror

* Bias line of the op-amp and, later, of the oscillator
XBIAS bias_n bias_p vdd vss bias_line

* Op-amp: positive input on the top of R1, negative input on Q1's emitter
XAMP ptat_b ptat_a amp_out bias_p bias_n vdd vss opamp_miller

XSU gate sense vdd vss startup
.ends ptat_loop

.subckt sensor_core VDD VSS FOUT
XLOOP VDD VSS gate gate vref bias_n bias_p ptat_loop

* relax_osc: C_T, charge source, comparator, reset, one-shot and toggle flip-flop, driving FOUT
.ends sensor_core
