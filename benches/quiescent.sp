alt3lvl quiescent power at no load from a settled start
* ----------------------------------------------------------------------------
* quiescent.sp  whole converter at no load
* ----------------------------------------------------------------------------
* benches/quiescent.py puts the corner's header (vdd, vbat) and the cells in
* front of this text, links a settled-start build into the run folder and
* fills in its name, the run's name and the stop time. The shipped counts give
* the idle checks, and the short refresh counts a leg at every check.

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["./@build@"]

Vbat  bat     0 {vbat}
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
Iload load    0 0

* settled start: output at the reference, flying capacitor at VBAT/2
.ic v(vout)=0.995 v(top)={vbat/2} v(bot)=0 v(vbat)={vbat} v(vbat_in)={vbat} v(xdut.xpwr.vbm)={vbat/2}

* sequencer inputs, whose idle levels the mapped run repeats
.save v(xdut.reglow_b) v(xdut.fchigh_b) v(xdut.vbgood_b) v(xdut.sign_b) v(xdut.tondone_b) v(xdut.zero_b)

* fccomp strobes and refresh legs, which set the windows
.save v(xdut.fcstrobe) v(xdut.preu) v(xdut.pred)

* KLU solves these matrices about a sixth faster than the default solver.
* The 10 ns step cap stays, because d_cosim cannot take back an event.
.option klu
.tran 10n @stop@ 0 10n

.control
run
write @run@.raw v(vbat) i(vibat) v(vdd) i(vidd) v(vout) i(viload) v(top) v(bot) v(lx) i(l1) v(xdut.xpwr.g0) v(xdut.xpwr.g1) v(xdut.xpwr.g2) v(xdut.xpwr.g3) v(xdut.tonstart) v(xdut.fcstrobe) v(xdut.preu) v(xdut.pred) v(xdut.reglow_b) v(xdut.fchigh_b) v(xdut.vbgood_b) v(xdut.sign_b) v(xdut.tondone_b) v(xdut.zero_b)
rusage time
.endc

.end
