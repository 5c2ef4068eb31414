alt3lvl zero-current turn-off testbench
* ----------------------------------------------------------------------------
* turnoff.sp  delay and residual current of the zero-current turn-off
* ----------------------------------------------------------------------------

.include ../spice/alt3lvl_power.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdd      0    {vdd}
Vsense  vdd      vdd_sns 0
Vbat    vbat     0    {vbat}
Vout    vout     0    1.0
Ibias   vdd      ibias 100n

* ----------------------------------------------------------------------------
* Commands in the zero state
* ----------------------------------------------------------------------------
Vhigh   high     0    {vdd}
Vlow    low      0    0
Xpwr    vbat 0 vdd top bot lx vout low low high high low low zero alt3lvl_power

* ----------------------------------------------------------------------------
* Coil and flying capacitor
* ----------------------------------------------------------------------------
* The far end of the coil is driven 1 V below ground for 70 ns to build about
* 15 mA out of LX, then returns to the output voltage as the sensor is enabled.
Vcoil   coil_end 0    pwl(0 0 1n -1.0 70n -1.0 71n 1.0)
L1      lx       lx_r 4.7u
Rcoil   lx_r     coil_end 1.48
Cfly    top      fly_esr 100n
Rfly    fly_esr  bot  20m

.ic v(top)={vbat/2} v(bot)=0 v(xpwr.vbm)={vbat/2}

* ----------------------------------------------------------------------------
* Bias and sensor
* ----------------------------------------------------------------------------
Ven     en_src   0    pwl(0 0 70n 0 71n {vdd})
Xen     en_src   0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbias   vdd 0 ibias en low isns iton alt3lvl_bias
Xsns    vdd_sns 0 lx en isns sign zero alt3lvl_sensor
Xbsign  sign     0 0 vdd vdd sign_b sky130_fd_sc_hd__buf_2
Xbzero  zero     0 0 vdd vdd zero_b sky130_fd_sc_hd__buf_2

.save v(vdd) v(vbat) v(lx) v(en) v(sign) v(zero) i(L1) v(xpwr.g2) v(bot)
.tran 0.1n 400n 0 0.2n

.control
run

let half = v(vdd)[0] / 2
let gate_half = v(vbat)[0] / 4

* current zero and M2 half off
meas tran t_en   when v(en)=$&half rise=1
meas tran t_sign when v(sign)=$&half rise=1
meas tran t_zero when i(L1)=0 fall=1 from=72n
meas tran t_off  when v(xpwr.g2)=$&gate_half fall=1 from=72n
let sign_delay_ns = (t_sign - t_en) * 1e9
echo sign_delay_ns = $&sign_delay_ns
let turnoff_delay_ns = (t_off - t_zero) * 1e9
echo turnoff_delay_ns = $&turnoff_delay_ns
meas tran i_off find i(L1) at=t_off
let residual_ma = i_off * 1e3
echo residual_ma = $&residual_ma

* LX after the damper takes over
meas tran lx_max max v(lx) from=t_off to=400n
let lx_max_v = lx_max
echo lx_max_v = $&lx_max_v
.endc

.end
