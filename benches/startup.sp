alt3lvl start-up from the end of precharge into 1 kohm
* ----------------------------------------------------------------------------
* startup.sp  whole converter from precharge to regulation
* ----------------------------------------------------------------------------
* The run begins where the precharge bench ends: the battery at its value,
* the flying capacitor 5 % above VBAT/2 (the worse end of the precharge band,
* because the first soft-start pulse is then an S1 pulse) and the output
* empty. The sequencer build keeps the whole soft start.

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alt3lvl_seq_precharged.vvp"]

.param vbat=3.0 vdd=1.8

Vbat  bat     0 {vbat}
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
Rload load    0 1k

* end of precharge
.ic v(vout)=0 v(top)={1.05*vbat/2} v(bot)=0 v(vbat)={vbat} v(vbat_in)={vbat} v(xdut.xpwr.vbm)={1.05*vbat/2}

* KLU solves these matrices about a sixth faster than the default solver.
* The 10 ns step cap stays, because d_cosim cannot take back an event.
.option klu
.tran 10n 250u 0 10n

.control
run
write startup.raw
rusage time
.endc

.end
