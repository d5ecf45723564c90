PTAT loop probe, Tian and Middlebrook in the amp_out-to-gate wire

* Supply
vsup vdd 0 {vdd}

* PTAT loop with its op-amp output and mirror gates brought out apart, and the relaxation
* oscillator on V_REF and bias_n as the core connects it; its bias copies load bias_n, which
* feeds the op-amp's bias
xcore vdd 0 amp_out gate vref bias_n bias_p ptat_loop
xosc vref bias_n fout vdd 0 relax_osc

* Circuit temperature as a voltage, for kT/q
btemp temp_c 0 v=temper

* Start the operating point near the loop's own. res_xhigh_po's voltage coefficient turns
* its resistance negative beyond some hundred volts, and from a cold start the solver can
* land on that branch, with R1 holding 1e8 V. Without bias_p the solver fell back to its
* transient operating point, which stopped short of the loop's own (0.08 mV more delta-VBE,
* 0.65 dB less loop gain at tt).
.nodeset v(gate)={vdd-1.2} v(amp_out)={vdd-1.2} v(bias_p)={vdd-1.1} v(xcore.ptat_a)=0.6 v(xcore.ptat_b)=0.6 v(xcore.ptat_c)=0.55 v(vref)=1.1

* Tian probe, amp_out to gate
* The current source injects into the + node of its 0 V source, the node the combination reads
vtian tian amp_out 0 ac 0
itian 0 tian 0 ac 0

* Middlebrook's separate voltage and current injection, same wire
vmb_v mb_v tian 0 ac 0
vmb_ret mb_v mb_i 0
imb 0 mb_i 0 ac 0
vmb_fwd mb_i gate 0

.control
set num_threads=1
define deg(x) 180/pi*x
echo "loop: sub-cells as the core connects them; the core's wiring is not in this bench"

* Operating point
op
let dvbe_mv = 1e3*(v(xcore.ptat_a) - v(xcore.ptat_c))
let gate_v = v(gate)
let dvbe_ideal_mv = 1e3*boltz*(v(temp_c) + 273.15)/echarge*ln(8)
let dvbe_ratio = dvbe_mv/dvbe_ideal_mv
print dvbe_mv dvbe_ideal_mv gate_v
set plot_op = $curplot

* Tian, voltage then current injection
alter @vtian[acmag] = 1
ac dec 20 1 100meg
set plot_tv = $curplot
alter @vtian[acmag] = 0
alter @itian[acmag] = 1
ac dec 20 1 100meg
set plot_ti = $curplot
alter @itian[acmag] = 0

* Middlebrook, voltage then current injection
alter @vmb_v[acmag] = 1
ac dec 20 1 100meg
set plot_mv = $curplot
alter @vmb_v[acmag] = 0
alter @imb[acmag] = 1
ac dec 20 1 100meg
set plot_mi = $curplot
alter @imb[acmag] = 0

* Combine both readings in the last plot, which holds the frequency scale
let v1 = {$plot_tv}.v(tian)
let i1 = {$plot_tv}.i(vtian)
let v2 = {$plot_ti}.v(tian)
let i2 = {$plot_ti}.i(vtian)
let k = 2*(i1*v2 - v1*i2) + v1 + i2
let t_tian = -1/(1 - 1/k)
let tv = -{$plot_mv}.v(tian)/{$plot_mv}.v(mb_v)
let ti = -{$plot_mi}.i(vmb_ret)/{$plot_mi}.i(vmb_fwd)
let t_mb = (tv*ti - 1)/(tv + ti + 2)
let tian_db = db(t_tian)
let tian_ph = deg(cph(t_tian))
let mb_db = db(t_mb)
let mb_ph = deg(cph(t_mb))

* Gain at 1 Hz and phase margin at the crossover, both readings
meas ac tian_gain_1hz find tian_db at=1
meas ac mb_gain_1hz find mb_db at=1
meas ac f_cross when tian_db=0 fall=1
meas ac mb_f_cross when mb_db=0 fall=1
meas ac phase_cross find tian_ph at=f_cross
meas ac mb_phase_cross find mb_ph at=mb_f_cross
let pm_deg = 180 + phase_cross
let mb_pm_deg = 180 + mb_phase_cross
let gain_diff_db = tian_gain_1hz - mb_gain_1hz
let pm_diff_deg = pm_deg - mb_pm_deg
let f_cross_khz = f_cross/1e3
let dvbe_ratio = {$plot_op}.dvbe_ratio

* Print the loop's figures only where the operating point is sound and both readings
* agree within 3 dB and 3 deg
echo "tian_gain_db = $&tian_gain_1hz"
echo "middlebrook_gain_db = $&mb_gain_1hz"
echo "tian_pm_deg = $&pm_deg"
echo "middlebrook_pm_deg = $&mb_pm_deg"
echo "gain_difference_db = $&gain_diff_db"
echo "pm_difference_deg = $&pm_diff_deg"
echo "crossover_khz = $&f_cross_khz"
if dvbe_ratio < 0.8 | dvbe_ratio > 1.2
  echo "loop: delta-VBE at the operating point is $&dvbe_ratio of (kT/q) ln 8; no loop figure"
else
if abs(gain_diff_db) <= 3 & abs(pm_diff_deg) <= 3
  echo "gain_db = $&tian_gain_1hz"
  echo "pm_deg = $&pm_deg"
else
  echo "loop: the Tian and Middlebrook readings differ by more than 3 dB or 3 deg; no loop figure"
end
end
.endc
.end
