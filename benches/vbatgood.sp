alt3lvl fccomp battery-good reading over the battery ramp and a dip
* ----------------------------------------------------------------------------
* vbatgood.sp  battery-good decisions from a battery ramped from 0 V
* ----------------------------------------------------------------------------

.param vbat=2.5 vdd=1.8

* ----------------------------------------------------------------------------
* Battery schedule
* ----------------------------------------------------------------------------
* The source ramps at 11 V/ms, but the 10 ohm and 10 uF lag it by 100 us, so
* VBAT settles slowly after the ramp ends. The dip starts once VBAT is within
* 35 mV of the battery voltage or at 2.7 V, whichever comes first. The source
* then drops to 1.0 V until VBAT reaches 2.2 V, which brings VBAT down at
* about 12 V/ms, and holds 2.2 V for 20 us.
.param slope=11e3 tau=100u
.param t_ramp=5u
.param t_full={t_ramp + vbat / slope}
.param v_full={vbat - slope * tau * (1 - exp(-vbat / slope / tau))}
.param v_hold={min(vbat - 0.035, 2.7)}
.param t_dip={t_full + tau * ln((vbat - v_full) / (vbat - v_hold))}
.param t_floor={t_dip + 1u + tau * ln((v_hold - 1.0) / 1.2)}
.param t_back={t_floor + 21u}
.param t_stop={t_back + 51u}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1
Vidd     vdd      vdd_dut  0

Vbat     bat      0        pwl(0 0 {t_ramp} 0 {t_full} {vbat} {t_dip} {vbat} {t_dip + 1u} 1.0 {t_floor} 1.0 {t_floor + 1u} 2.2 {t_back} 2.2 {t_back + 1u} {vbat})
Rbat     bat      vbat     10
Cin      vbat     cin_esr  10u
Rin_esr  cin_esr  0        20m
Vibat    vbat     vbat_dut 0

* The 2 pF stands for the MIM capacitor of regcomp on the shared reference.
Vref     vref_src 0        1.0
Rref     vref_src vref     10k
Cref     vref     0        2p

* ----------------------------------------------------------------------------
* Flying capacitor
* ----------------------------------------------------------------------------
* TOP follows VBAT/2 through the 300 ohm of the precharge divider.
Etop     top_src  0        vbat 0 0.5
Rtop     top_src  top      300
Cfly     top      0        100n
Vitop    top      top_dut  0

* ----------------------------------------------------------------------------
* Strobe and its level shifter
* ----------------------------------------------------------------------------
* PRECHARGE strobes fccomp at every rising clock edge, for half a period.
Vclk     clk_src  0        pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk     clk_src  clk      1k
Xstrobe  clk      0 0 vdd vdd strobe   sky130_fd_sc_hd__buf_2
Xls      vdd 0 strobe vbat 0 samph samphb 0 alt3lvl_lvlshift
* ----------------------------------------------------------------------------
* Device under test and its loads
* ----------------------------------------------------------------------------
Xdut     vbat_dut 0 vdd_dut top_dut vref strobe samph samphb fchigh vbgood alt3lvl_fccomp
Xload_fc fchigh   0 0 vdd vdd fchigh_buf sky130_fd_sc_hd__buf_2
Xload_vb vbgood   0 0 vdd vdd vbgood_buf sky130_fd_sc_hd__buf_2

* The battery-good latch starts high, a stale decision at power-up, so the
* bench shows that the first strobe clears it with the battery at 0 V.
.ic v(vbgood)={vdd}

.save v(bat) v(vbat) v(vdd) v(top) v(vref) v(strobe) v(samph) v(samphb) v(vbgood) v(vbgood_buf)
.save v(xdut.vb_div) v(xdut.vb_plate) v(xdut.vo) v(xdut.vn) v(xdut.eval) v(xdut.pass)
* Gear integration and the tight tolerance of the fccomp bench keep the latch
* decisions clean at the long idle steps.
.options reltol=1e-4 method=gear klu
.tran 10n {t_stop} 0 5n

* Strobe k runs from 0.5 us + k us to 1.0 us + k us, so measure.py takes
* VBAT as the latch closes at 1.0 us + k us.
.control
run
write vbatgood.raw
rusage time
.endc

.end
