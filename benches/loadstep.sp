alt3lvl load step from 0.1 mA to 2 mA and back
* ----------------------------------------------------------------------------
* loadstep.sp  whole converter over a load step
* ----------------------------------------------------------------------------

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alt3lvl_seq_settled.vvp"]

.param vbat=3.0 vdd=1.8

Vbat  bat     0 {vbat}
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
* The 2 mA phase lasts 100 us, so that the output has settled before it ends
Iload load    0 pwl(0 0.1m 30u 0.1m 30.1u 2m 130u 2m 130.1u 0.1m)

* settled start: output at the reference, flying capacitor at VBAT/2
.ic v(vout)=0.995 v(top)={vbat/2} v(bot)=0 v(vbat)={vbat} v(vbat_in)={vbat} v(xdut.xpwr.vbm)={vbat/2}

* KLU solves these matrices about a sixth faster than the default solver.
* The 10 ns step cap stays, because d_cosim cannot take back an event.
.option klu
.tran 10n 170u 0 10n

.control
run
write loadstep.raw
rusage time
.endc

.end
