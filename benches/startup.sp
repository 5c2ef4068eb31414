alt3lvl start-up from the battery ramp into 1 kohm
* ----------------------------------------------------------------------------
* startup.sp  whole converter from the battery ramp to regulation
* ----------------------------------------------------------------------------
* The battery rises at 11 V/ms. Reset is released before it, and the
* sequencer precharges the flying capacitor for 500 cycles of VBAT-good.

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alt3lvl_seq.vvp"]

.param vbat=3.0 vdd=1.8

Vbat  bat     0 pwl(0 0 {vbat/11e3} {vbat})
Vrst  rst_src 0 pwl(0 0 1u 0 1.002u {vdd})
Rload load    0 1k

.tran 10n 1.3m 0 10n

.control
run
write startup.raw v(vbat) i(vibat) v(vdd) i(vidd) v(vout) i(viload) v(top) v(bot) v(lx) i(l1) v(xdut.xpwr.g0) v(xdut.xpwr.g1) v(xdut.xpwr.g2) v(xdut.xpwr.g3) v(xdut.tonstart)
rusage time
.endc

.end
