alt3lvl regcomp block testbench
* ----------------------------------------------------------------------------
* regcomp.sp  offset, delay, energy and reference kick of regcomp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1
Vsense   vdd      vdd_dut  0

Vref     vref_src 0        1.0
Rref     vref_src vref     10k

* ----------------------------------------------------------------------------
* Output node
* ----------------------------------------------------------------------------
* A triangle of 0.5 mV per strobe across VREF. The flip going up and the flip
* going down bracket the threshold from both sides, so their mean cancels the
* step of the ramp.
Vramp    vout_src 0        pwl(0 0.985 1u 0.985 61u 1.015 121u 0.985)
Rramp    vout_src vout     1
Cout     vout     vout_esr 470n
Resr     vout_esr 0        20m

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
Vclk     clk_src  0        pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk     clk_src  clk      1k
Xstrobe  clk      0 0 vdd vdd strobe   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xdut     vdd_dut  0 vout vref strobe reglow alt3lvl_regcomp
Xload    reglow   0 0 vdd vdd reglow_buf sky130_fd_sc_hd__buf_2

.save v(vout) v(vref) v(strobe) v(reglow) v(vdd_src) i(Vsense)
* The decision rests on a few millivolts, so the tolerance is tightened.
.options reltol=1e-4
.tran 0.05n 122u 0 5n

.control
run

let half = v(vdd_src)[0] / 2
let supply = v(vdd_src)[0]

* threshold from the two flips
meas tran t_up   when v(reglow)=$&half fall=1 from=2u
meas tran t_down when v(reglow)=$&half rise=1 from=61u
meas tran v_up   find v(vout) at=t_up
meas tran v_down find v(vout) at=t_down
let regcomp_offset_mv = ((v_up + v_down) / 2 - 1.0) * 1000
echo regcomp_offset_mv = $&regcomp_offset_mv

* delay from the strobe edge that made each flip
let n_up   = floor((t_up - 0.5u) / 1u) + 1
let n_down = floor((t_down - 0.5u) / 1u) + 1
meas tran s_up   when v(strobe)=$&half rise=$&n_up
meas tran s_down when v(strobe)=$&half rise=$&n_down
let regcomp_delay_ns = max(t_up - s_up, t_down - s_down) * 1e9
echo regcomp_delay_ns = $&regcomp_delay_ns

* energy over 100 whole strobe periods
meas tran charge integ i(Vsense) from=2u to=102u
let regcomp_energy_pj = charge * supply / 100 * 1e12
echo regcomp_energy_pj = $&regcomp_energy_pj

* reference disturbance after it has settled
meas tran vref_low  min v(vref) from=1u to=122u
meas tran vref_high max v(vref) from=1u to=122u
let vref_kick_mv = max(1.0 - vref_low, vref_high - 1.0) * 1000
echo vref_kick_mv = $&vref_kick_mv

* reference error at the two decisions that flipped the output
meas tran r_up   find v(vref) at=t_up
meas tran r_down find v(vref) at=t_down
let vref_decision_mv = (1.0 - (r_up + r_down) / 2) * 1000
echo vref_decision_mv = $&vref_decision_mv
.endc

.end
