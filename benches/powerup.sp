alt3lvl power-up from reset into 1 kohm
* ----------------------------------------------------------------------------
* powerup.sp  reset, battery ramp, precharge, soft start, regulation
* ----------------------------------------------------------------------------
* The controller rail is up and reset is released 1 ms before the battery
* ramps from 0 V at 11 V/ms. The full sequencer build counts 500 VBAT-good
* cycles of precharge before the soft start.

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alt3lvl_seq.vvp"]

.param vbat=3.3 vdd=1.8
.param t_ramp=1m

Vbat  bat     0 pwl(0 0 {t_ramp} 0 {t_ramp + vbat / 11k} {vbat})
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
Rload load    0 1k

.ic v(vout)=0 v(top)=0 v(bot)=0 v(vbat)=0 v(vbat_in)=0 v(xdut.xpwr.vbm)=0

.option klu
.tran 10n 2.2m 0 10n

.control
run
write powerup.raw
rusage time
.endc

.end
