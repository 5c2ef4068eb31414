alt3lvl zero-current turn-off testbench
* ----------------------------------------------------------------------------
* turnoff.sp  delay and residual current of the zero-current turn-off
* ----------------------------------------------------------------------------

.include ../spice/alt3lvl_power.spice

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* forced = 0 lets the sensor turn M2 off. forced = 1 takes ZERO from a source
* at t_force instead, set by the control section so that a chosen current is
* left in the coil as M2 turns off.
.param forced=0 t_force=120n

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
Xpwr    vbat 0 vdd top bot lx vout low low high high low low low zero lost alt3lvl_power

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
Xsns    vdd_sns 0 lx en isns sign zero_sns alt3lvl_sensor
Xbsign  sign     0 0 vdd vdd sign_b sky130_fd_sc_hd__buf_2
Xbzero  zero_sns 0 0 vdd vdd zero_b sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Forced turn-off
* ----------------------------------------------------------------------------
Vforce  force_src 0   pwl(0 0 {t_force} 0 {t_force + 0.5n} {vdd})
Rforce  force_src force_in 1k
Xforce  force_in 0 0 vdd vdd zero_set sky130_fd_sc_hd__buf_2

* ZERO comes from one of the two through 1 ohm, the other is left on 1 Gohm.
Rsel_sns zero_sns zero {forced > 0.5 ? 1e9 : 1}
Rsel_set zero_set zero {forced > 0.5 ? 1 : 1e9}

.save v(vdd) v(vbat) v(lx) v(en) v(sign) v(zero) i(L1) v(xpwr.g2) v(bot)
.save v(xpwr.dn) v(xpwr.dp)
.tran 0.1n 400n 0 0.2n

.control
* M2 conducts while G2 - BOT is above 0.45 V. The damper conducts while DN
* is above 0.45 V (LX and BOT near ground) or DP below VOUT - 0.45 V. Each
* run opens a plot of its own, so values pass between runs as variables.
set gate_on = 0.45
set dp_on = 0.55

run

let half = v(vdd)[0] / 2
let gate_half = v(vbat)[0] / 4
set half = "$&half"
set gate_half = "$&gate_half"

* ----------------------------------------------------------------------------
* Sensor case
* ----------------------------------------------------------------------------
* current zero and M2 half off
meas tran t_en   when v(en)=$half rise=1
meas tran t_sign when v(sign)=$half rise=1
meas tran t_zero when i(L1)=0 fall=1 from=72n
meas tran t_off  when v(xpwr.g2)=$gate_half fall=1 from=72n
let sign_delay_ns = (t_sign - t_en) * 1e9
echo sign_delay_ns = $&sign_delay_ns
let turnoff_delay_ns = (t_off - t_zero) * 1e9
echo turnoff_delay_ns = $&turnoff_delay_ns
meas tran i_off find i(L1) at=$&t_off
let residual_ma = i_off * 1e3
echo residual_ma = $&residual_ma

* fall rate of the coil current in the zero state
let t_early = t_zero - 20n
meas tran i_early find i(L1) at=$&t_early
let slope = i_early / 20n
set t_zero = "$&t_zero"
set slope = "$&slope"

* LX and the overlap of damper and M2, from the ZERO edge on
meas tran t_cmd   when v(zero)=$half rise=1 from=72n
meas tran t_m2off when v(xpwr.g2)=$gate_on fall=1 from=$&t_cmd
meas tran t_dn    when v(xpwr.dn)=$gate_on rise=1 from=$&t_cmd
meas tran t_dp    when v(xpwr.dp)=$dp_on fall=1 from=$&t_cmd
meas tran lx_low  min v(lx) from=$&t_cmd to=400n
meas tran lx_high max v(lx) from=$&t_cmd to=400n
let overlap = (t_m2off - t_dn) * 1e9
if t_dp < t_dn
  let overlap = (t_m2off - t_dp) * 1e9
end
set low0 = "$&lx_low"
set high0 = "$&lx_high"
set overlap0 = "$&overlap"
echo case sensor residual $&residual_ma mA lx $&lx_low V to $&lx_high V overlap $&overlap ns

* ----------------------------------------------------------------------------
* Forced cases
* ----------------------------------------------------------------------------
* ZERO is set where the coil current is about 3 ns short of the target, then
* moved once by the current measured as M2 turns off.
set targets = ( 3e-3 -3.6e-3 )
alterparam forced = 1
foreach k 1 2
  let t_set = $t_zero - ($targets[$k] + $slope * 3n) / $slope
  set t_set = "$&t_set"
  foreach pass 1 2
    alterparam t_force = $t_set
    reset
    run
    meas tran t_cmd when v(zero)=$half rise=1 from=72n
    meas tran t_cut when v(xpwr.g2)=$gate_half fall=1 from=$&t_cmd
    meas tran i_cut find i(L1) at=$&t_cut
    let t_set = $t_set + (i_cut - $targets[$k]) / $slope
    set t_set = "$&t_set"
  end

  meas tran t_m2off when v(xpwr.g2)=$gate_on fall=1 from=$&t_cmd
  meas tran t_dn    when v(xpwr.dn)=$gate_on rise=1 from=$&t_cmd
  meas tran t_dp    when v(xpwr.dp)=$dp_on fall=1 from=$&t_cmd
  meas tran lx_low  min v(lx) from=$&t_cmd to=400n
  meas tran lx_high max v(lx) from=$&t_cmd to=400n
  let overlap = (t_m2off - t_dn) * 1e9
  if t_dp < t_dn
    let overlap = (t_m2off - t_dp) * 1e9
  end
  let residual = i_cut * 1e3
  set residual$k = "$&residual"
  set low$k = "$&lx_low"
  set high$k = "$&lx_high"
  set overlap$k = "$&overlap"
  echo case forced $k residual $&residual mA lx $&lx_low V to $&lx_high V overlap $&overlap ns
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
compose lows     values $low0 $low1 $low2
compose highs    values $high0 $high1 $high2
compose overlaps values $overlap0 $overlap1 $overlap2
let lx_min_v = vecmin(lows)
let lx_max_v = vecmax(highs)
let damper_overlap_ns = vecmax(overlaps)
echo residual_pos_ma = $residual1
echo residual_neg_ma = $residual2
echo lx_min_v = $&lx_min_v
echo lx_max_v = $&lx_max_v
echo damper_overlap_ns = $&damper_overlap_ns
.endc

.end
