alt3lvl fccomp block testbench
* ----------------------------------------------------------------------------
* fccomp.sp  threshold, battery-good level and energy of fccomp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1
Vidd     vdd      vdd_dut  0

* Battery held at {vbat} for the TOP window, then swept 2.3 V to 2.5 V and back
* at 5 mV per strobe for the battery-good window.
Vbat     bat      0        pwl(0 {vbat} 82u {vbat} 84u 2.3 85u 2.3 125u 2.5 165u 2.3)
Rbat     bat      vbat     1
Cin      vbat     cin_esr  1u
Rin_esr  cin_esr  0        20m
Vibat    vbat     vbat_dut 0

* The 2 pF stands for the MIM capacitor of regcomp on the shared reference.
Vref     vref_src 0        1.0
Rref     vref_src vref     10k
Cref     vref     0        2p

* ----------------------------------------------------------------------------
* Flying capacitor
* ----------------------------------------------------------------------------
* A triangle of 1 mV per strobe across {vbat}/2. The flip going up and the flip
* going down bracket the threshold, so their mean cancels the step.
Vtop     top_src  0        pwl(0 {vbat/2 - 0.02} 1u {vbat/2 - 0.02} 41u {vbat/2 + 0.02} 81u {vbat/2 - 0.02} 82u 1.1)
Rtop     top_src  top      1
Cfly     top      0        100n
Vitop    top      top_dut  0

* ----------------------------------------------------------------------------
* Strobe and its level shifter
* ----------------------------------------------------------------------------
Vclk     clk_src  0        pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk     clk_src  clk      1k
Xstrobe  clk      0 0 vdd vdd strobe   sky130_fd_sc_hd__buf_2
Xls      vdd 0 strobe vbat 0 samph samphb 0 alt3lvl_lvlshift
* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
Xdut     vbat_dut 0 vdd_dut top_dut vref strobe samph samphb fchigh vbgood alt3lvl_fccomp
Xload_fc fchigh   0 0 vdd vdd fchigh_buf sky130_fd_sc_hd__buf_2
Xload_vb vbgood   0 0 vdd vdd vbgood_buf sky130_fd_sc_hd__buf_2

.save v(top) v(vbat) v(vdd) v(strobe) v(fchigh) v(vbgood) i(Vidd) i(Vibat) i(Vitop)
* The threshold rests on a fraction of a millivolt, so the tolerance is tightened.
* Gear integration avoids false flips of the output latches at the long steps.
.options reltol=1e-4 method=gear
.tran 1n 166u 0 5n

.control
run

let half = v(vdd)[0] / 2

* TOP threshold from the two flips
meas tran t_up   when v(fchigh)=$&half rise=1 from=2u  to=81u
meas tran t_down when v(fchigh)=$&half fall=1 from=41u to=82u
meas tran top_up   find v(top)  at=t_up
meas tran top_down find v(top)  at=t_down
meas tran bat_up   find v(vbat) at=t_up
meas tran bat_down find v(vbat) at=t_down
let fccomp_error_pct = ((top_up + top_down) / (bat_up + bat_down) - 0.5) / 0.5 * 100
echo fccomp_error_pct = $&fccomp_error_pct

* battery-good level from the two flips
meas tran g_up   when v(vbgood)=$&half rise=1 from=85u  to=125u
meas tran g_down when v(vbgood)=$&half fall=1 from=125u to=166u
meas tran vb_up   find v(vbat) at=g_up
meas tran vb_down find v(vbat) at=g_down
let vbgood_threshold_v = (vb_up + vb_down) / 2
echo vbgood_threshold_v = $&vbgood_threshold_v

* energy over 80 whole strobe periods
let p_dut = v(vdd) * i(Vidd) + v(vbat) * i(Vibat) + v(top) * i(Vitop)
meas tran e_dut integ p_dut from=1u to=81u
let fccomp_energy_pj = e_dut / 80 * 1e12
echo fccomp_energy_pj = $&fccomp_energy_pj
.endc

.end
