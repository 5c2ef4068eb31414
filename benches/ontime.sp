alt3lvl ontime block testbench
* ----------------------------------------------------------------------------
* ontime.sp  on-time, soft-start on-time and energy of ontime
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1
Vsdd     vdd      vdd_dut  0

Vbat     vbat_src 0        {vbat}
Vsbat    vbat_src vbat_dut 0

* VREF drops to 0.1 V before the fourth pulse, so its ramp would end at once
* and DONE shows the minimum on-time.
Vref     vref_src 0        pwl(0 1.0 5.8u 1.0 5.9u 0.1)
Rref     vref_src vref     10k
Cref     vref     0        2p

* ----------------------------------------------------------------------------
* Start and soft start
* ----------------------------------------------------------------------------
* Four pulses of 1 us, 1 us apart. The first wakes the cell, the second is
* the normal on-time, SOFT is raised before the third, and the fourth runs
* with VREF at 0.1 V.
Vstart   start_src 0       pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
Rstart   start_src start_in 1k
Xstart   start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

Vsoft    soft_src 0        pwl(0 0 4u 0 4.002u {vdd})
Rsoft    soft_src soft_in  1k
Xsoft    soft_in  0 0 vdd vdd soft  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Comparator bias
* ----------------------------------------------------------------------------
* The bias cell sinks 500 nA from ITON while START is high. Its sensor output
* is disabled and parked on VDD.
Ibias    vdd      ibias    100n
Xbias    vdd 0 ibias 0 start vdd iton alt3lvl_bias

* ----------------------------------------------------------------------------
* Device under test and its load
* ----------------------------------------------------------------------------
Xdut     vbat_dut 0 vdd_dut vref start soft iton done alt3lvl_ontime
Xload    done     0 0 vdd vdd done_buf sky130_fd_sc_hd__buf_2

.save v(start) v(soft) v(done) v(vdd_src) v(vbat_src) i(Vsdd) i(Vsbat)
.tran 1n 8.5u 0 2n

.control
run

let half = v(vdd_src)[0] / 2
let battery = v(vbat_src)[0]
let supply = v(vdd_src)[0]

* normal pulse
meas tran s_norm when v(start)=$&half rise=2
meas tran d_norm when v(done)=$&half rise=2
let ton_ns = (d_norm - s_norm) * 1e9
echo ton_ns = $&ton_ns

* soft-start pulse
meas tran s_soft when v(start)=$&half rise=3
meas tran d_soft when v(done)=$&half rise=3
let ton_soft_ns = (d_soft - s_soft) * 1e9
echo ton_soft_ns = $&ton_soft_ns

* minimum on-time
meas tran s_min when v(start)=$&half rise=4
meas tran d_min when v(done)=$&half rise=4
let ton_min_ns = (d_min - s_min) * 1e9
echo ton_min_ns = $&ton_min_ns
* energy over the whole period of the normal pulse
meas tran q_bat integ i(Vsbat) from=2u to=4u
meas tran q_dd  integ i(Vsdd)  from=2u to=4u
let ontime_energy_pj = (q_bat * battery + q_dd * supply) * 1e12
echo ontime_energy_pj = $&ontime_energy_pj
.endc

.end
