alt3lvl precharge of the flying capacitor during the battery ramp
* ----------------------------------------------------------------------------
* precharge.sp  reset released 1 ms before the battery ramp
* ----------------------------------------------------------------------------

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alt3lvl_seq.vvp"]

.param vbat=3.0 vdd=1.8

Vbat  bat     0 pwl(0 0 1m 0 {1m + vbat/11e3} {vbat})
Vrst  rst_src 0 pwl(0 0 1u 0 1.002u {vdd})
Iload load    0 0

* No pulse runs in this window, so the step may grow to 100 ns.
.tran 100n 1.6m 0 100n

.control
run
write precharge.raw v(vbat) i(vibat) v(vdd) i(vidd) v(vout) i(viload) v(top) v(bot) v(lx) i(l1) v(xdut.xpwr.g0) v(xdut.xpwr.g1) v(xdut.xpwr.g2) v(xdut.xpwr.g3) v(xdut.tonstart)
rusage time
.endc

.end
