alt3lvl precharge with the battery before VDD
* ----------------------------------------------------------------------------
* precharge_first.sp  battery ramp with VDD absent, then VDD rising
* ----------------------------------------------------------------------------
* VDD stays at 0 V through the whole battery ramp, so the commands, whose
* buffers run from VDD, are all low until it rises. Only the power stage's
* own VDD-absent defaults hold it until then.

.include ../spice/alt3lvl_power.spice

.param vbat=3.0 vdd=1.8

* ----------------------------------------------------------------------------
* Battery and controller rail
* ----------------------------------------------------------------------------
Vbat    bat      0        pwl(0 0 20u 0 {20u + vbat/11e3} {vbat})
Rbat    bat      vbat_in  10
Cin     vbat_in  cin_esr  10u
Rin_esr cin_esr  0        20m
Vibat   vbat_in  vbat     0

Vdd     vdd_src  0        pwl(0 0 360u 0 380u {vdd})
Rdd     vdd_src  vdd_in   1
Vidd    vdd_in   vdd      0

* ----------------------------------------------------------------------------
* PRECHARGE commands
* ----------------------------------------------------------------------------
* M3, the damper and the precharge legs on; M0, M1, M2 and ZERO low
Vcmd_hi cmd_hi_src 0      pwl(0 0 360u 0 380u {vdd})
Rcmd_hi cmd_hi_src cmd_hi 1k
Vcmd_lo cmd_lo_src 0      0
Rcmd_lo cmd_lo_src cmd_lo 1k

Xbuf_g0   cmd_lo 0 0 vdd vdd g0c   sky130_fd_sc_hd__buf_2
Xbuf_g1   cmd_lo 0 0 vdd vdd g1c   sky130_fd_sc_hd__buf_2
Xbuf_g2   cmd_lo 0 0 vdd vdd g2c   sky130_fd_sc_hd__buf_2
Xbuf_g3   cmd_hi 0 0 vdd vdd g3c   sky130_fd_sc_hd__buf_2
Xbuf_damp cmd_hi 0 0 vdd vdd dampc sky130_fd_sc_hd__buf_2
Xbuf_pre  cmd_hi 0 0 vdd vdd prec  sky130_fd_sc_hd__buf_2
Xbuf_zero cmd_lo 0 0 vdd vdd zero  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Power stage, coil and capacitors
* ----------------------------------------------------------------------------
Xpwr vbat 0 vdd top bot lx vout g0c g1c g2c g3c dampc prec prec zero lost alt3lvl_power

L1       lx      lx_r     4.7u
Rcoil    lx_r    vout     1.48
Cfly     top     fly_esr  100n
Rfly_esr fly_esr bot      20m
Cout     vout    out_esr  470n
Rout_esr out_esr 0        20m
Rload    vout    0        1k

.save v(vbat) v(vdd) v(vout) v(top) v(bot) v(lx) i(l1)
.save v(xpwr.g0) v(xpwr.g1) v(xpwr.g2) v(xpwr.g3) v(xpwr.dn) v(xpwr.dp) v(xpwr.vbm) v(lost) i(vidd)
.include stress_xpwr.inc

.tran 1u 800u 0 1u

.control
run
write precharge_first.raw
rusage time
.endc

.end
