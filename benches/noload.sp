alt3lvl no-load run of the shipped refresh logic
* ----------------------------------------------------------------------------
* noload.sp  whole converter at no load from reset
* ----------------------------------------------------------------------------
* The settled build keeps the product's refresh counts and shortens only the
* precharge count and soft start. The run starts in regulation with VFLY at
* VBAT/2, so every leg and strobe in it is the refresh's own.

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alt3lvl_seq_settled.vvp"]

.param vbat=3.0 vdd=1.8

Vbat  bat     0 {vbat}
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
Rload load    0 100meg

* settled output and flying capacitor
.ic v(vout)=1.0 v(top)={vbat/2} v(bot)=0 v(vbat)={vbat} v(vbat_in)={vbat} v(xdut.xpwr.vbm)={vbat/2}

.save v(xdut.preu) v(xdut.pred) v(xdut.fcstrobe) v(xdut.fchigh)

.option klu
.tran 10n 400u 0 10n

.control
run
write noload.raw v(vbat) v(vdd) v(vout) v(top) v(bot) v(lx) i(l1) v(xdut.preu) v(xdut.pred) v(xdut.fcstrobe) v(xdut.fchigh) v(xdut.tonstart)
rusage time
.endc

.end
