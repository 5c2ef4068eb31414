alt3lvl commutation at the end of both half states
* ----------------------------------------------------------------------------
* commutation.sp  LX and BOT undershoot at the on-time end
* ----------------------------------------------------------------------------
* Each case is a run of its own from a preloaded coil, because at 2.5 V a
* half state cannot build 50 mA. The sensor is left out and ZERO held low, so
* the zero state outlasts the run.

.include ../spice/alt3lvl_power.spice

.param vbat=3.0 vdd=1.8

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* half 1 is S1 (M1 and M3 on), half 2 is S2 (M0 and M2 on). ipk is the coil
* current at the on-time end and fly_error the flying-capacitor error.
.param half=1 ipk=50m fly_error=0
.param s2={half - 1}
.param vfly={vbat / 2 * (1 + fly_error)}
.param vlx={s2 > 0.5 ? vbat - vfly : vfly}
.param t_end=20n

* The preload is set so that the current reaches ipk at t_end, with about
* 4.5 ohm in the path.
.param i_start={ipk - (vlx - 1.0 - 4.5 * ipk) / 4.7u * t_end}

* ----------------------------------------------------------------------------
* Battery and controller rail
* ----------------------------------------------------------------------------
Vbat    bat      0        {vbat}
Rbat    bat      vbat_in  10
Cin     vbat_in  cin_esr  10u
Rin_esr cin_esr  0        20m
Vibat   vbat_in  vbat     0

Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd_in   1
Vidd    vdd_in   vdd      0

* ----------------------------------------------------------------------------
* Commands
* ----------------------------------------------------------------------------
* On-time to zero state as the sequencer orders it, 0.5 ns edges as from its
* output bridge. The damper command stays low, since IDLE is not reached.
Vg0   g0_src   0 pwl(0 {s2 * vdd}       {t_end} {s2 * vdd}       {t_end + 0.5n} 0)
Vg1   g1_src   0 pwl(0 {(1 - s2) * vdd} {t_end} {(1 - s2) * vdd} {t_end + 0.5n} 0)
Vg2   g2_src   0 pwl(0 {s2 * vdd}       {t_end} {s2 * vdd}       {t_end + 0.5n} {vdd})
Vg3   g3_src   0 pwl(0 {(1 - s2) * vdd} {t_end} {(1 - s2) * vdd} {t_end + 0.5n} {vdd})
Vlow  low_src  0 0

Rg0   g0_src   g0_in   1k
Rg1   g1_src   g1_in   1k
Rg2   g2_src   g2_in   1k
Rg3   g3_src   g3_in   1k
Rlow  low_src  low_in  1k

Xbuf_g0   g0_in  0 0 vdd vdd g0c   sky130_fd_sc_hd__buf_2
Xbuf_g1   g1_in  0 0 vdd vdd g1c   sky130_fd_sc_hd__buf_2
Xbuf_g2   g2_in  0 0 vdd vdd g2c   sky130_fd_sc_hd__buf_2
Xbuf_g3   g3_in  0 0 vdd vdd g3c   sky130_fd_sc_hd__buf_2
Xbuf_damp low_in 0 0 vdd vdd dampc sky130_fd_sc_hd__buf_2
Xbuf_pre  low_in 0 0 vdd vdd prec  sky130_fd_sc_hd__buf_2
Xbuf_zero low_in 0 0 vdd vdd zero  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Power stage, coil and flying capacitor
* ----------------------------------------------------------------------------
Xpwr vbat 0 vdd top bot lx vout g0c g1c g2c g3c dampc prec zero alt3lvl_power

L1       lx      lx_r     4.7u
Rcoil    lx_r    vout     1.48
Vout     vout    0        1.0
Cfly     top     fly_esr  100n
Rfly_esr fly_esr bot      20m

* Holding LX at the right voltage during the operating point sets the coil
* current, which ngspice keeps when the hold is released at the start.
.ic v(top)={vfly + s2 * (vbat - vfly)} v(bot)={s2 * (vbat - vfly)}
+   v(lx)={1.0 + 1.48 * i_start} v(xpwr.vbm)={vfly} v(vbat)={vbat} v(vbat_in)={vbat}

.save v(vbat) v(vdd) v(vout) v(top) v(bot) v(lx) i(l1)
.save v(xpwr.g0) v(xpwr.g1) v(xpwr.g2) v(xpwr.g3) v(xpwr.dn) v(xpwr.dp)

.option klu
.tran 10p 60n 0 20p

.control
* S1 cases at the corner's largest and at a small current, then S1 with the
* capacitor 5 % high (worst for M1). S2 likewise, with the capacitor 5 % low
* (worst for M0, which then blocks VBAT - VFLY plus the undershoot).
set halves   = ( 1   1  1    2   2  2     )
set currents = ( 50m 5m 50m  50m 5m 50m   )
set errors   = ( 0   0  0.05 0   0  -0.05 )

foreach k 1 2 3 4 5 6
  alterparam half = $halves[$k]
  alterparam ipk = $currents[$k]
  alterparam fly_error = $errors[$k]
  reset
  run

  * peak coil current
  let peak = vecmax(i(l1))
  set peak$k = "$&peak"

  * undershoot of the falling node below its new rail, after t_end
  let after_end = time ge 20e-9
  if $halves[$k] eq 1
    let under = vecmax((v(bot) - v(lx)) * after_end)
  else
    let under = vecmax(-v(bot) * after_end)
  end
  set under$k = "$&under"

  * Terminal pairs of M0 to M3 and of both damper devices. The first 5 ns are
  * left out, because the operating point holds LX at the preload voltage.
  let settled = time ge 5e-9

  let m0 = vector(3)
  let m0[0] = vecmax(abs(v(vbat) - v(top)) * settled)
  let m0[1] = vecmax(abs(v(vbat) - v(xpwr.g0)) * settled)
  let m0[2] = vecmax(abs(v(top) - v(xpwr.g0)) * settled)

  let m1 = vector(3)
  let m1[0] = vecmax(abs(v(top) - v(lx)) * settled)
  let m1[1] = vecmax(abs(v(top) - v(xpwr.g1)) * settled)
  let m1[2] = vecmax(abs(v(lx) - v(xpwr.g1)) * settled)

  let m2 = vector(3)
  let m2[0] = vecmax(abs(v(lx) - v(bot)) * settled)
  let m2[1] = vecmax(abs(v(lx) - v(xpwr.g2)) * settled)
  let m2[2] = vecmax(abs(v(bot) - v(xpwr.g2)) * settled)

  let m3 = vector(3)
  let m3[0] = vecmax(abs(v(bot)) * settled)
  let m3[1] = vecmax(abs(v(xpwr.g3)) * settled)
  let m3[2] = vecmax(abs(v(bot) - v(xpwr.g3)) * settled)

  let dn = vector(6)
  let dn[0] = vecmax(abs(v(lx) - v(xpwr.dn)) * settled)
  let dn[1] = vecmax(abs(v(lx) - v(vout)) * settled)
  let dn[2] = vecmax(abs(v(lx)) * settled)
  let dn[3] = vecmax(abs(v(xpwr.dn) - v(vout)) * settled)
  let dn[4] = vecmax(abs(v(xpwr.dn)) * settled)
  let dn[5] = vecmax(abs(v(vout)) * settled)

  let dp = vector(6)
  let dp[0] = vecmax(abs(v(lx) - v(xpwr.dp)) * settled)
  let dp[1] = vecmax(abs(v(lx) - v(vout)) * settled)
  let dp[2] = vecmax(abs(v(lx) - v(vdd)) * settled)
  let dp[3] = vecmax(abs(v(xpwr.dp) - v(vout)) * settled)
  let dp[4] = vecmax(abs(v(xpwr.dp) - v(vdd)) * settled)
  let dp[5] = vecmax(abs(v(vout) - v(vdd)) * settled)

  let devices = vector(6)
  let devices[0] = vecmax(m0)
  let devices[1] = vecmax(m1)
  let devices[2] = vecmax(m2)
  let devices[3] = vecmax(m3)
  let devices[4] = vecmax(dn)
  let devices[5] = vecmax(dp)
  let stress = vecmax(devices)
  set stress$k = "$&stress"
  echo case $k half $halves[$k] ipk $currents[$k] fly_error $errors[$k] peak $&peak under $&under
  echo case $k stress M0 M1 M2 M3 damper nfet and pfet $&devices
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The smallest peak of the 50 mA cases checks the preload.
compose lx_all    values $under1 $under2 $under3
compose bot_all   values $under4 $under5 $under6
compose small_all values $under2 $under5
compose vsw_all   values $stress1 $stress2 $stress3 $stress4 $stress5 $stress6
compose peak_all  values $peak1 $peak3 $peak4 $peak6

let lx_under_v = vecmax(lx_all)
let bot_under_v = vecmax(bot_all)
let small_under_v = vecmax(small_all)
let vsw_max_v = vecmax(vsw_all)
let peak_min_ma = vecmin(peak_all) * 1e3
echo lx_under_v = $&lx_under_v
echo bot_under_v = $&bot_under_v
echo small_under_v = $&small_under_v
echo vsw_max_v = $&vsw_max_v
echo peak_min_ma = $&peak_min_ma
.endc

.end
