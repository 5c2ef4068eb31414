alt3lvl idle balance of the flying capacitor at no load
* ----------------------------------------------------------------------------
* idle.sp  whole converter at no load with the refresh every 16 cycles
* ----------------------------------------------------------------------------
* The build asks for a refresh every 16 cycles instead of 4096, so that a
* 120 us run holds several. VFLY starts 3 % under VBAT/2, so the first leg
* must lift TOP.

.include board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/alt3lvl_seq_refresh.vvp"]

.param vbat=3.0 vdd=1.8

Vbat  bat     0 {vbat}
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
Iload load    0 0

* settled output, flying capacitor 3 % low
.ic v(vout)=0.995 v(top)={0.97*vbat/2} v(bot)=0 v(vbat)={vbat} v(vbat_in)={vbat} v(xdut.xpwr.vbm)={0.97*vbat/2}

.save v(xdut.preu) v(xdut.pred) v(xdut.fcstrobe) v(xdut.fchigh)

.option klu
.tran 10n 120u 0 10n

.control
run
write idle.raw v(vbat) v(vdd) v(vout) v(top) v(bot) v(lx) i(l1) v(xdut.preu) v(xdut.pred) v(xdut.fcstrobe) v(xdut.fchigh) v(xdut.tonstart)
rusage time
.endc

.end
