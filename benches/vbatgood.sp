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

.control
run
write vbatgood.raw

* ----------------------------------------------------------------------------
* Decisions strobe by strobe
* ----------------------------------------------------------------------------
* Strobe k runs from 0.5 us + k us to 1.0 us + k us. VBAT is taken as the
* latch closes, and VBAT-good through its kit buffer 10 ns before the next
* rising edge, where the sequencer samples it.
linearize v(vdd) v(bat) v(vbat) v(vbgood_buf)
let half    = v(vdd)[0] / 2

let step    = time[1] - time[0]
let count   = floor((time[length(time) - 1] - 1.5u) / 1u)
let k       = 0
let low     = 1e3
let rise    = 0
let found   = 0
let dip_low = 0
let dip_min = 1e3
let peak    = 0
let in_dip  = 0
while k < count
  let at_decide = nint((1.0u + k * 1u) / step)
  let at_read   = nint((1.49u + k * 1u) / step)
  let vb        = v(vbat)[at_decide]
  let good      = v(vbgood_buf)[at_read] gt half
  if v(bat)[at_decide] gt peak
    let peak = v(bat)[at_decide]
  end
  if good
    if vb lt low
      let low = vb
    end
    if found eq 0
      let rise  = vb
      let found = 1
    end
  end
  if v(bat)[at_decide] lt (peak - 0.1)
    let in_dip = 1
  end
  if in_dip
    if vb lt dip_min
      let dip_min = vb
    end
    if good eq 0
      let dip_low = 1
    end
  end
  let k = k + 1
end

* No figure is printed when no strobe reads good, so the row fails.
if found
  let vbatgood_low_v  = low
  let vbatgood_rise_v = rise
  echo vbatgood_low_v = $&vbatgood_low_v
  echo vbatgood_rise_v = $&vbatgood_rise_v
end
let vbatgood_dip_low = dip_low
let vbatgood_dip_min_v = dip_min
echo vbatgood_dip_low = $&vbatgood_dip_low
echo vbatgood_dip_min_v = $&vbatgood_dip_min_v
rusage time
.endc

.end
