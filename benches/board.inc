* ----------------------------------------------------------------------------
* board.inc  bench components around the converter
* ----------------------------------------------------------------------------
* The deck supplies the battery source (bat), the reset source (rst_src), the
* load on node load, and the sequencer model.

* battery and input capacitor
Rbat    bat      vbat_in  10
Cin     vbat_in  cin_esr  10u
Rin_esr cin_esr  0        20m
Vibat   vbat_in  vbat     0

* controller rail and bias
Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd_in   1
Vidd    vdd_in   vdd      0
Ibias   vdd      ibias    100n

* reference, clock and reset
Vref    ref_src  0        1.0
Rref    ref_src  vref     10k
Vclk    clk_src  0        pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk    clk_src  clk      1k
Rrst    rst_src  resetn   1k

* converter
Xdut vbat 0 vdd lx top bot vout vref ibias clk resetn alt3lvl

* coil, flying and output capacitors
L1       lx      lx_r     4.7u
Rcoil    lx_r    vout     1.48
Cfly     top     fly_esr  100n
Rfly_esr fly_esr bot      20m
Cout     vout    out_esr  470n
Rout_esr out_esr 0        20m
Viload   vout    load     0

.save v(vbat) i(vibat) v(vdd) i(vidd) v(vout) i(viload) v(top) v(bot) v(lx) i(l1)
.save v(xdut.xpwr.g0) v(xdut.xpwr.g1) v(xdut.xpwr.g2) v(xdut.xpwr.g3) v(xdut.tonstart) v(xdut.ztimeout)
.include stress_xdut.inc
