alt3lvl zero-state kill from the on-time into the zero state
* ----------------------------------------------------------------------------
* zerokill.sp  M2 turn-off current with and without positive coil current
* ----------------------------------------------------------------------------
* Each case is a run of its own. The coil is preloaded so that it carries
* icmd when the on-time ends, and the sensor and the kill cell are enabled
* with the zero-state command, as the sequencer does.

.include ../spice/alt3lvl_power.spice

.param vbat=3.0 vdd=1.8

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* half 1 ends an S1 on-time (LX at VFLY), half 2 an S2 on-time (LX at
* VBAT - VFLY). The preload assumes about 4.5 ohm in the on-time path.
.param half=1 icmd=15m
.param s2={half - 1}
.param vfly={vbat / 2}
.param vlx={s2 > 0.5 ? vbat - vfly : vfly}
.param t_end=70n
.param i_start={icmd - (vlx - 1.0 - 4.5 * icmd) / 4.7u * t_end}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vbat    bat      0        {vbat}
Rbat    bat      vbat_in  10
Cin     vbat_in  cin_esr  10u
Rin_esr cin_esr  0        20m
Vibat   vbat_in  vbat     0

Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd      1
Ibias   vdd      ibias    100n

* ----------------------------------------------------------------------------
* Commands
* ----------------------------------------------------------------------------
* On-time to zero state with 0.5 ns edges, as from the sequencer's bridge.
* The on-time is the shortest one (70 ns).
* The damper command stays low, so only ZERO ends the zero state.
Vg0   g0_src   0 pwl(0 {s2 * vdd}       {t_end} {s2 * vdd}       {t_end + 0.5n} 0)
Vg1   g1_src   0 pwl(0 {(1 - s2) * vdd} {t_end} {(1 - s2) * vdd} {t_end + 0.5n} 0)
Vg2   g2_src   0 pwl(0 {s2 * vdd}       {t_end} {s2 * vdd}       {t_end + 0.5n} {vdd})
Vg3   g3_src   0 pwl(0 {(1 - s2) * vdd} {t_end} {(1 - s2) * vdd} {t_end + 0.5n} {vdd})
Ven   en_src   0 pwl(0 0                {t_end} 0                {t_end + 0.5n} {vdd})
Vlow  low_src  0 0

Rg0   g0_src   g0_in   1k
Rg1   g1_src   g1_in   1k
Rg2   g2_src   g2_in   1k
Rg3   g3_src   g3_in   1k
Ren   en_src   en_in   1k
Rlow  low_src  low_in  1k

Xbuf_g0   g0_in  0 0 vdd vdd g0c   sky130_fd_sc_hd__buf_2
Xbuf_g1   g1_in  0 0 vdd vdd g1c   sky130_fd_sc_hd__buf_2
Xbuf_g2   g2_in  0 0 vdd vdd g2c   sky130_fd_sc_hd__buf_2
Xbuf_g3   g3_in  0 0 vdd vdd g3c   sky130_fd_sc_hd__buf_2
Xbuf_en   en_in  0 0 vdd vdd en    sky130_fd_sc_hd__buf_2
Xbuf_damp low_in 0 0 vdd vdd dampc sky130_fd_sc_hd__buf_2
Xbuf_pre  low_in 0 0 vdd vdd prec  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Power stage, coil and flying capacitor
* ----------------------------------------------------------------------------
Xpwr vbat 0 vdd top bot lx vout g0c g1c g2c g3c dampc prec prec zero lost alt3lvl_power

L1       lx      lx_r     4.7u
Rcoil    lx_r    vout     1.48
Vout     vout    0        1.0
Cfly     top     fly_esr  100n
Rfly_esr fly_esr bot      20m

* LX held during the operating point sets the coil current (see commutation.sp)
.ic v(top)={vfly + s2 * (vbat - vfly)} v(bot)={s2 * (vbat - vfly)}
+   v(lx)={1.0 + 1.48 * i_start} v(xpwr.vbm)={vfly} v(vbat)={vbat} v(vbat_in)={vbat}

* ----------------------------------------------------------------------------
* Bias, sensor and kill
* ----------------------------------------------------------------------------
Xbias  vdd 0 ibias en low_in isns iton alt3lvl_bias
Xsns   vdd 0 lx en isns sign zsns alt3lvl_sensor
Xkill  vdd 0 lx en isns sign zsns zero alt3lvl_zerokill
Xbsign sign 0 0 vdd vdd sign_b sky130_fd_sc_hd__buf_2
Xbzero zero 0 0 vdd vdd zero_b sky130_fd_sc_hd__buf_2

.save v(vbat) v(lx) i(l1) v(xpwr.g2) v(xkill.lxs)

.option klu
.tran 10p 210n 0 20p

.control
set halves   = ( 1   1 2   2 )
set currents = ( 15m 0 15m 0 )
set missed = 0

foreach k 1 2 3 4
  alterparam half = $halves[$k]
  alterparam icmd = $currents[$k]
  reset
  run

  let gate_half = v(vbat)[0] / 4
  let command = 70.5e-9

  * coil current at the command and at M2 off
  let t_off = 0
  meas tran i_cmd find i(l1) at=command
  meas tran t_off when v(xpwr.g2)=$&gate_half fall=1 from=command
  if t_off < command
    echo case $k half $halves[$k]: M2 did not turn off
    set missed = 1
    continue
  end
  meas tran i_off find i(l1) at=t_off
  let cut_ma = i_off * 1e3
  let cmd_ma = i_cmd * 1e3
  let delay_ns = (t_off - command) * 1e9
  set cut$k = "$&cut_ma"
  set delay$k = "$&delay_ns"

  * gate of the kill cell's low-threshold sense device
  let lxs_top = vecmax(v(xkill.lxs))
  set lxs$k = "$&lxs_top"
  echo case $k half $halves[$k] current at the command $&cmd_ma mA, M2 off after $&delay_ns ns at $&cut_ma mA
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* normal_cut_ma is the one of the two ends farther from zero.
if $missed eq 1
  echo a case did not turn M2 off, so no figure is printed
  quit 1
end
let kill_cut_s1_ma = $cut2
let kill_cut_s2_ma = $cut4
let normal_cut_s1_ma = $cut1
let normal_cut_s2_ma = $cut3
let kill_cut_ma = kill_cut_s1_ma
if kill_cut_s2_ma < kill_cut_ma
  let kill_cut_ma = kill_cut_s2_ma
end
let kill_delay_ns = $delay2
if $delay4 > kill_delay_ns
  let kill_delay_ns = $delay4
end
let sense_gate_v = $lxs1
let normal_cut_ma = normal_cut_s2_ma
if abs(normal_cut_s1_ma) > abs(normal_cut_s2_ma)
  let normal_cut_ma = normal_cut_s1_ma
end
foreach top $lxs2 $lxs3 $lxs4
  if $top > sense_gate_v
    let sense_gate_v = $top
  end
end
echo kill_cut_s1_ma = $&kill_cut_s1_ma
echo kill_cut_s2_ma = $&kill_cut_s2_ma
echo normal_cut_s1_ma = $&normal_cut_s1_ma
echo normal_cut_s2_ma = $&normal_cut_s2_ma
echo kill_cut_ma = $&kill_cut_ma
echo normal_cut_ma = $&normal_cut_ma
echo kill_delay_ns = $&kill_delay_ns
echo sense_gate_v = $&sense_gate_v
.endc

.end
