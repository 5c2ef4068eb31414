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
Xpwr vbat 0 vdd top bot lx vout g0c g1c g2c g3c dampc prec prec zero lost alt3lvl_power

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
.save v(xpwr.xdrv.d3) v(xpwr.xdrv.d2) v(xpwr.xdrv.rf) v(xpwr.vbm)
.include stress_xpwr.inc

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

  * Every case is written for measure.py, which takes the terminal pairs of
  * every stressed device (benches/devices.py). The first 5 ns are left out
  * there and below, because the operating point holds LX at the preload.
  let settled = time ge 5e-9
  write commutation_{$k}.raw
  echo case $k half $halves[$k] ipk $currents[$k] fly_error $errors[$k] peak $&peak under $&under

  * Fallback-delay nodes against their rails, over the rising edges of G3C
  * and F2 that these cases hold. The VBM refresh conducts while rf is more
  * than 0.45 V above VBM, and M0 while VBAT - G0 is above 0.45 V.
  let outside = (1 - settled) * 10
  let d3_low = vecmin(v(xpwr.xdrv.d3) + outside)
  let d3_high = vecmax(v(xpwr.xdrv.d3) - v(vdd) - outside)
  let d2_low = vecmin(v(xpwr.xdrv.d2) - v(bot) + outside)
  let d2_high = vecmax(v(xpwr.xdrv.d2) - v(top) - outside)
  set d3_low$k = "$&d3_low"
  set d3_high$k = "$&d3_high"
  set d2_low$k = "$&d2_low"
  set d2_high$k = "$&d2_high"
  let m0_on = (v(vbat) - v(xpwr.g0)) gt 0.45
  let refresh_on = (v(xpwr.xdrv.rf) - v(xpwr.vbm)) gt 0.45
  let both_on = integ(m0_on * refresh_on * settled)
  let both_ns = both_on[length(both_on) - 1] * 1e9
  set refresh$k = "$&both_ns"
  echo case $k d3 $&d3_low to VDD $&d3_high d2 BOT $&d2_low to TOP $&d2_high refresh with M0 $&both_ns ns
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The smallest peak of the 50 mA cases checks the preload. Vectors are
* filled element by element, because compose reads a list of negative
* values as a subtraction.
let lx_all = vector(3)
let bot_all = vector(3)
let small_all = vector(2)
let peak_all = vector(4)
let lx_all[0] = $under1
let lx_all[1] = $under2
let lx_all[2] = $under3
let bot_all[0] = $under4
let bot_all[1] = $under5
let bot_all[2] = $under6
let small_all[0] = $under2
let small_all[1] = $under5
let peak_all[0] = $peak1
let peak_all[1] = $peak3
let peak_all[2] = $peak4
let peak_all[3] = $peak6

let lx_under_v = vecmax(lx_all)
let bot_under_v = vecmax(bot_all)
let small_under_v = vecmax(small_all)
let peak_min_ma = vecmin(peak_all) * 1e3
echo lx_under_v = $&lx_under_v
echo bot_under_v = $&bot_under_v
echo small_under_v = $&small_under_v
echo peak_min_ma = $&peak_min_ma

let d3_lows = vector(6)
let d3_highs = vector(6)
let d2_lows = vector(6)
let d2_highs = vector(6)
let refresh_all = vector(3)
let d3_lows[0] = $d3_low1
let d3_lows[1] = $d3_low2
let d3_lows[2] = $d3_low3
let d3_lows[3] = $d3_low4
let d3_lows[4] = $d3_low5
let d3_lows[5] = $d3_low6
let d3_highs[0] = $d3_high1
let d3_highs[1] = $d3_high2
let d3_highs[2] = $d3_high3
let d3_highs[3] = $d3_high4
let d3_highs[4] = $d3_high5
let d3_highs[5] = $d3_high6
let d2_lows[0] = $d2_low1
let d2_lows[1] = $d2_low2
let d2_lows[2] = $d2_low3
let d2_lows[3] = $d2_low4
let d2_lows[4] = $d2_low5
let d2_lows[5] = $d2_low6
let d2_highs[0] = $d2_high1
let d2_highs[1] = $d2_high2
let d2_highs[2] = $d2_high3
let d2_highs[3] = $d2_high4
let d2_highs[4] = $d2_high5
let d2_highs[5] = $d2_high6
let refresh_all[0] = $refresh4
let refresh_all[1] = $refresh5
let refresh_all[2] = $refresh6
let d3_min_v = vecmin(d3_lows)
let d3_max_v = vecmax(d3_highs)
let d2_min_v = vecmin(d2_lows)
let d2_max_v = vecmax(d2_highs)
let refresh_overlap_ns = vecmax(refresh_all)
echo d3_min_v = $&d3_min_v
echo d3_max_v = $&d3_max_v
echo d2_min_v = $&d2_min_v
echo d2_max_v = $&d2_max_v
echo refresh_overlap_ns = $&refresh_overlap_ns
.endc

.end
