alt3lvl on-time against battery voltage for the model
* ----------------------------------------------------------------------------
* ontime.sp  on-time, soft-start on-time, energy and idle power of ontime
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
.param vb=3.0

Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1
Vsdd     vdd      vdd_dut  0

Vbat     vbat_src 0        {vb}
Vsbat    vbat_src vbat_dut 0

Vref     vref_src 0        1.0
Rref     vref_src vref     10k
Cref     vref     0        2p

* ----------------------------------------------------------------------------
* Start and soft start
* ----------------------------------------------------------------------------
* Three pulses of a half period, as the sequencer holds START for a pulse. The
* first wakes the cell, the second is the normal on-time, and SOFT is raised
* before the third.
Vstart   start_src 0       pulse(0 {vdd} 0.5u 2n 2n 498n 1u 3)
Rstart   start_src start_in 1k
Xstart   start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

Vsoft    soft_src 0        pwl(0 0 2.2u 0 2.202u {vdd})
Rsoft    soft_src soft_in  1k
Xsoft    soft_in  0 0 vdd vdd soft  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias cell and device under test
* ----------------------------------------------------------------------------
* IBIAS and the bias cell share the sensed rail, so their idle draw counts
* here once. The sensor output of the bias cell is parked on VDD.
Ibias    vdd_dut  ibias    100n
Xbias    vdd_dut 0 ibias 0 start vdd iton alt3lvl_bias
Xdut     vbat_dut 0 vdd_dut vref start soft iton done alt3lvl_ontime
Xload    done     0 0 vdd vdd done_buf sky130_fd_sc_hd__buf_2

.save v(start) v(done) v(vdd_src) v(vbat_src) i(Vsdd) i(Vsbat)
.tran 1n 4u 0 2n

.control
set num_threads=1
set batteries = ( 2.5 3.0 3.3 )
foreach k 1 2 3
  alterparam vb = $batteries[$k]
  reset
  run

  let half = v(vdd_src)[0] / 2
  let supply = v(vdd_src)[0]

  meas tran s_norm when v(start)=$&half rise=2
  meas tran d_norm when v(done)=$&half rise=2
  meas tran s_soft when v(start)=$&half rise=3
  meas tran d_soft when v(done)=$&half rise=3
  let ton_ns = (d_norm - s_norm) * 1e9
  let ton_soft_ns = (d_soft - s_soft) * 1e9

  * power after the last pulse, then energy of the normal pulse's period
  meas tran q_bat_idle integ i(Vsbat) from=3.2u to=4u
  meas tran q_dd_idle  integ i(Vsdd)  from=3.2u to=4u
  let idle_uw = (q_bat_idle * $batteries[$k] + q_dd_idle * supply) / 0.8u * 1e6
  meas tran q_bat integ i(Vsbat) from=1.4u to=2.4u
  meas tran q_dd  integ i(Vsdd)  from=1.4u to=2.4u
  let energy_pj = (q_bat * $batteries[$k] + q_dd * supply) * 1e12 - idle_uw * 1

  echo ton_ns_$k = $&ton_ns
  echo ton_soft_ns_$k = $&ton_soft_ns
  echo ontime_energy_pj_$k = $&energy_pj
  echo ontime_idle_uw_$k = $&idle_uw
end
.endc

.end
