* sensor_core: PTAT loop and relaxation oscillator of the temperature sensor core
* The PTAT loop with its bias line and start-up, and the relaxation oscillator that turns
* I_PTAT into FOUT; the mirror, R1, R2, the bias line and C_T come from the core calculator.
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

* Kick diode: takes what the comparator device leaves of the pull-up current
XMKD_1 kick kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMKD_2 kick kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMKD_3 kick kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XMKD_4 kick kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4

* Pull-down of the mirror gates, a quarter of the kick diode's current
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

* Bias line of the oscillator: copies of bias_n set the PMOS bias (bp) and a weak PMOS diode
* (bpc) that holds the PMOS cascodes just off the rail; cascoded PMOS copies set the NMOS bias
* (bn) and its cascode (bnw) the same way. Each bias device sits under its cascode as in the
* copies, so bottom devices see one drain voltage; every branch carries half of I_PTAT.
.subckt osc_bias bias_n bp bpc bn bnw vdd vss
* Eight of the bias line's sixteen RN units into bp, eight into bpc
XMI_1 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMI_2 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMI_3 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMI_4 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMI_5 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMI_6 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMI_7 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMI_8 bp bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_1 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_2 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_3 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_4 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_5 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_6 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_7 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMJ_8 bpc bias_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMPD pd bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMPDC bp bpc pd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMPW bpc bpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
* Cascoded PMOS copies into bn (under its cascode) and into the weak NMOS diode bnw
XMPB pb bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMPBC bn bpc pb vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMNDC bn bnw nd vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMND nd bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMPW2 pw bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMPWC bnw bpc pw vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMNW bnw bnw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
* Bypass of each bias net, which takes the charge that the switching stages couple in
XCBP bp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCBPC bpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCBN bn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCBNW bnw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends osc_bias

* Relaxation oscillator: the cascoded charge source ramps C_T from 0 V to V_REF; the comparator
* then holds the reset switch on, the one-shot stretches the reset, and the toggle flip-flop
* turns every reset into one half period of FOUT
.subckt relax_osc vref bias_n fout vdd vss
XB bias_n bp bpc bn bnw vdd vss osc_bias
* Bypass of V_REF at the comparator, which takes the charge of the comparator's switching
XCVR vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Charge source, two cascoded PMOS units: I_PTAT into C_T
XMCH_1 ch bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMCH_2 ch bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMCC_1 ramp bpc ch vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMCC_2 ramp bpc ch vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XCT ramp vss timing_cap

* Reset switch across C_T
XMRS ramp rst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* Comparator: NMOS pair with a cascoded tail, PMOS mirror load; o1 rises when ramp passes vref
XMCP d1 ramp ct vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMCM o1 vref ct vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XMLD d1 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XMLM o1 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XMCTC ct bnw ct1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMCT ct1 bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
* Second stage, starved by a cascoded sink: o2 falls when o1 rises
XMS2 o2 o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XMS2C o2 bnw s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMS2B s2 bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMCOP comp o2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMCON comp o2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* One-shot: comp empties C_OS at once, a cascoded PMOS unit refills it. The detector's pfet
* raises stretch as soon as C_OS is empty, before comp can fall, and lets it fall through a
* cascoded sink once C_OS passes VDD less a pfet threshold, so its crossing current is starved.
XMOP os comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMOC os1 bp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XMOCC os bpc os1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2
XCOS os vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMTP stretch os vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMTC stretch bnw st1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XMTB st1 bn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2

* Level-sensitive reset: rst = comp or stretch
XMR1P rn1 comp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMR2P rstb stretch rn1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMR1N rstb comp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMR2N rstb stretch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMRIP rst rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMRIN rst rstb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* Toggle flip-flop on the rising edge of rst
XTFF rst q vdd vss toggle_ff

* Output buffer into FOUT
XMB1P qb q vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMB1N qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMB2P fout qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMB2N fout qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends relax_osc

* Gates of the flip-flop
.subckt nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPB y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMNA y a n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XMNB n1 b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
.ends nand2
.subckt nand3 a b c y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPB y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMPC y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMNA y a n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5
XMNB n1 b n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5
XMNC n2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5
.ends nand3

* Toggle flip-flop: the positive-edge D flip-flop of six NAND gates, with D taken from qb, so
* q changes on every rising edge of clk. One clock phase, so no two latches are ever open together.
.subckt toggle_ff clk q vdd vss
* Two inverters sharpen the clock, whose falling edge follows the one-shot's slow ramp; the
* latches of this flip-flop want a fast edge on both sides
XMK1P ckb clk vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMK1N ckb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMK2P ck ckb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5
XMK2N ck ckb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
XG1 n4 n2 n1 vdd vss nand2
XG2 n1 ck n2 vdd vss nand2
XG3 n2 ck n4 n3 vdd vss nand3
XG4 n3 d n4 vdd vss nand2
XG5 n2 qb q vdd vss nand2
XG6 q n3 qb vdd vss nand2
* D follows qb through two inverters, so that it changes only after n3 has settled low
* (the flip-flop's hold time)
XMD1P dd qb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMD1N dd qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMD2P d dd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
XMD2N d dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends toggle_ff

.subckt sensor_core VDD VSS FOUT
XLOOP VDD VSS gate gate vref bias_n bias_p ptat_loop
XOSC vref bias_n FOUT VDD VSS relax_osc
.ends sensor_core
