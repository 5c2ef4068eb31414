alt3lvl switch resistance per power-stage state for the model
* ----------------------------------------------------------------------------
* switches.sp  on-resistance of M0 to M3 through their own drivers
* ----------------------------------------------------------------------------
* Each state is held for 500 ns from IDLE, and a test current is drawn out of
* LX once the drivers have settled. The drops across the switches give their
* resistance at the state's own gate drive.

.include ../spice/alt3lvl_power.spice

.param vb=3.0 itest=15m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vbat    bat      0        {vb}
Rbat    bat      vbat_in  10
Cin     vbat_in  cin_esr  10u
Rin_esr cin_esr  0        20m
Vibat   vbat_in  vbat     0

Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd      1

* ----------------------------------------------------------------------------
* Commands
* ----------------------------------------------------------------------------
* S1 from 0.1 us, S2 from 1.1 us and the zero state from 2.1 us, each for
* 500 ns, with IDLE between them.
Vg0   g0_src   0 pwl(0 0 1.1u 0 1.1005u {vdd} 1.6u {vdd} 1.6005u 0)
Vg1   g1_src   0 pwl(0 0 0.1u 0 0.1005u {vdd} 0.6u {vdd} 0.6005u 0)
Vg2   g2_src   0 pwl(0 0 1.1u 0 1.1005u {vdd} 1.6u {vdd} 1.6005u 0 2.1u 0 2.1005u {vdd} 2.6u {vdd} 2.6005u 0)
Vg3   g3_src   0 pwl(0 {vdd} 1.1u {vdd} 1.1005u 0 1.6u 0 1.6005u {vdd})
Vdamp damp_src 0 pwl(0 {vdd} 0.1u {vdd} 0.1005u 0 0.6u 0 0.6005u {vdd} 1.1u {vdd} 1.1005u 0 1.6u 0 1.6005u {vdd}
+                    2.1u {vdd} 2.1005u 0 2.6u 0 2.6005u {vdd})
Vlow  low_src  0 0

Rg0   g0_src   g0_in   1k
Rg1   g1_src   g1_in   1k
Rg2   g2_src   g2_in   1k
Rg3   g3_src   g3_in   1k
Rdmp  damp_src damp_in 1k
Rlow  low_src  low_in  1k

Xbuf_g0   g0_in   0 0 vdd vdd g0c   sky130_fd_sc_hd__buf_2
Xbuf_g1   g1_in   0 0 vdd vdd g1c   sky130_fd_sc_hd__buf_2
Xbuf_g2   g2_in   0 0 vdd vdd g2c   sky130_fd_sc_hd__buf_2
Xbuf_g3   g3_in   0 0 vdd vdd g3c   sky130_fd_sc_hd__buf_2
Xbuf_damp damp_in 0 0 vdd vdd dampc sky130_fd_sc_hd__buf_2
Xbuf_pre  low_in  0 0 vdd vdd prec  sky130_fd_sc_hd__buf_2
Xbuf_zero low_in  0 0 vdd vdd zero  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Power stage and test current
* ----------------------------------------------------------------------------
Xpwr vbat 0 vdd top bot lx vout g0c g1c g2c g3c dampc prec prec zero lost alt3lvl_power

Vout     vout    0        1.0
Cfly     top     bot      1u
Itest    lx      0        pwl(0 0 0.3u 0 0.32u {itest} 0.5u {itest} 0.52u 0 1.3u 0 1.32u {itest} 1.5u {itest} 1.52u 0
+                             2.3u 0 2.32u {itest} 2.5u {itest} 2.52u 0)

.ic v(top)={vb/2} v(bot)=0 v(xpwr.vbm)={vb/2} v(vbat)={vb} v(vbat_in)={vb} v(lx)=1.0

.save v(vbat) v(top) v(bot) v(lx)
.option klu
.tran 1n 2.8u 0 2n

.control
set num_threads=1
set batteries = ( 2.5 3.0 3.3 )
foreach k 1 2 3
  alterparam vb = $batteries[$k]
  reset
  run

  let drop_m1 = v(top) - v(lx)
  let drop_m0 = v(vbat) - v(top)
  let drop_m2 = v(bot) - v(lx)
  let drop_m3 = -v(bot)

  * S1: M1 from TOP to LX, M3 from ground to BOT
  meas tran s1_m1 find drop_m1 at=0.45u
  meas tran s1_m3 find drop_m3 at=0.45u
  * S2: M0 from VBAT to TOP, M2 from BOT to LX
  meas tran s2_m0 find drop_m0 at=1.45u
  meas tran s2_m2 find drop_m2 at=1.45u
  * zero state: M3 from ground to BOT, M2 from BOT to LX
  meas tran s3_m3 find drop_m3 at=2.45u
  meas tran s3_m2 find drop_m2 at=2.45u

  let r_m1 = s1_m1 / 15m
  let r_m3_s1 = s1_m3 / 15m
  let r_m0 = s2_m0 / 15m
  let r_m2_s2 = s2_m2 / 15m
  let r_m3 = s3_m3 / 15m
  let r_m2 = s3_m2 / 15m
  echo r_m1_ohm_$k = $&r_m1
  echo r_m3_s1_ohm_$k = $&r_m3_s1
  echo r_m0_ohm_$k = $&r_m0
  echo r_m2_s2_ohm_$k = $&r_m2_s2
  echo r_m3_zero_ohm_$k = $&r_m3
  echo r_m2_zero_ohm_$k = $&r_m2
end
.endc

.end
