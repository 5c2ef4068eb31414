alt3lvl single pulses of the power stage for the model
* ----------------------------------------------------------------------------
* pulse.sp  energy, charge and turn-off of one S1 and one S2 pulse
* ----------------------------------------------------------------------------
* The commands follow the sequencer's pulse: the half_period state for the on-time
* of the ontime run, then the zero state with the sensor enabled until the
* next clock edge_time, a half_period period after the start. The sensor and the
* zero-state kill end the zero state through the drivers. A second pass with
* a 1 H coil carries no current and leaves the gate and node charge alone.

.include ../spice/alt3lvl_power.spice

.param vb=3.0 on_time=250n coil_henry=4.7u
.param first_start=0.5u second_start=2u half_period=0.5u edge_time=0.5n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vbat    bat      0        {vb}
Rbat    bat      vbat_in  10
Cin     vbat_in  cin_esr  10u
Rin_esr cin_esr  0        20m
Vibat   vbat_in  vbat     0

Vdd     vdd_src  0        {vdd}
Rdd     vdd_src  vdd      1
Vidd    vdd      vdd_pwr  0
Visns   vdd      vdd_sns  0
Ibias   vdd      ibias    100n

* ----------------------------------------------------------------------------
* Commands
* ----------------------------------------------------------------------------
Vg0   g0_src   0 pwl(0 0 {second_start} 0 {second_start+edge_time} {vdd} {second_start+on_time} {vdd} {second_start+on_time+edge_time} 0)
Vg1   g1_src   0 pwl(0 0 {first_start} 0 {first_start+edge_time} {vdd} {first_start+on_time} {vdd} {first_start+on_time+edge_time} 0)
Vg2   g2_src   0 pwl(0 0 {first_start+on_time} 0 {first_start+on_time+edge_time} {vdd} {first_start+half_period} {vdd} {first_start+half_period+edge_time} 0
+                    {second_start} 0 {second_start+edge_time} {vdd} {second_start+half_period} {vdd} {second_start+half_period+edge_time} 0)
Vg3   g3_src   0 pwl(0 {vdd} {second_start} {vdd} {second_start+edge_time} 0 {second_start+on_time} 0 {second_start+on_time+edge_time} {vdd})
Vdamp damp_src 0 pwl(0 {vdd} {first_start} {vdd} {first_start+edge_time} 0 {first_start+half_period} 0 {first_start+half_period+edge_time} {vdd}
+                    {second_start} {vdd} {second_start+edge_time} 0 {second_start+half_period} 0 {second_start+half_period+edge_time} {vdd})
Vsen  sen_src  0 pwl(0 0 {first_start+on_time} 0 {first_start+on_time+edge_time} {vdd} {first_start+half_period} {vdd} {first_start+half_period+edge_time} 0
+                    {second_start+on_time} 0 {second_start+on_time+edge_time} {vdd} {second_start+half_period} {vdd} {second_start+half_period+edge_time} 0)
Vlow  low_src  0 0

Rg0   g0_src   g0_in   1k
Rg1   g1_src   g1_in   1k
Rg2   g2_src   g2_in   1k
Rg3   g3_src   g3_in   1k
Rdmp  damp_src damp_in 1k
Rsen  sen_src  sen_in  1k
Rlow  low_src  low_in  1k

Xbuf_g0   g0_in   0 0 vdd vdd g0c   sky130_fd_sc_hd__buf_2
Xbuf_g1   g1_in   0 0 vdd vdd g1c   sky130_fd_sc_hd__buf_2
Xbuf_g2   g2_in   0 0 vdd vdd g2c   sky130_fd_sc_hd__buf_2
Xbuf_g3   g3_in   0 0 vdd vdd g3c   sky130_fd_sc_hd__buf_2
Xbuf_damp damp_in 0 0 vdd vdd dampc sky130_fd_sc_hd__buf_2
Xbuf_sen  sen_in  0 0 vdd vdd snsen sky130_fd_sc_hd__buf_2
Xbuf_pre  low_in  0 0 vdd vdd prec  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Power stage, sensor and zero-state kill
* ----------------------------------------------------------------------------
Xpwr  vbat 0 vdd_pwr top bot lx vout g0c g1c g2c g3c dampc prec prec zero lost alt3lvl_power
Xbias vdd_sns 0 ibias snsen 0 isns iton alt3lvl_bias
Xsns  vdd_sns 0 lx snsen isns sign zsns alt3lvl_sensor
Xzk   vdd_sns 0 lx snsen isns sign zsns zero alt3lvl_zerokill
Xbsign sign 0 0 vdd vdd sign_b sky130_fd_sc_hd__buf_2
Xbzero zero 0 0 vdd vdd zero_b sky130_fd_sc_hd__buf_2
Rton  iton vdd 1meg

* ----------------------------------------------------------------------------
* Coil, flying capacitor and output
* ----------------------------------------------------------------------------
L1       lx      lx_r     {coil_henry}
Rcoil    lx_r    vout     1.48
Vout     vout    0        1.0
Cfly     top     fly_esr  100n
Rfly_esr fly_esr bot      20m

.ic v(top)={vb/2} v(bot)=0 v(xpwr.vbm)={vb/2} v(vbat)={vb} v(vbat_in)={vb} v(lx)=1.0

.save v(vbat) v(vdd) v(top) v(bot) v(fly_esr) v(lx) i(l1) v(xpwr.g2) v(zero)
.save i(Vibat) i(Vidd) i(Visns) i(Vout)
.option klu
.tran 1n 4u 0 2n

.control
set num_threads=1
set batteries = ( 2.5 3.0 3.3 )
set ontimes = ( @ontimes@ )
set coils = ( 4.7u 1 )
set passes = ( wet dry )
foreach pass 1 2
  alterparam coil_henry = $coils[$pass]
  foreach k 1 2 3
    alterparam vb = $batteries[$k]
    alterparam on_time = $ontimes[$k]
    reset
    run

    let fly = v(top) - v(fly_esr)
    let p_stage = v(vbat) * i(Vibat) + v(vdd) * i(Vidd) - 1.0 * i(Vout)
    let p_sensor = v(vdd) * i(Visns)
    let e_fly = 0.5 * 100n * fly * fly

    * idle power after both pulses
    meas tran e_idle integ p_stage from=3.4u to=4u
    meas tran e_sidle integ p_sensor from=3.4u to=4u
    meas tran fly_a find e_fly at=3.4u
    meas tran fly_b find e_fly at=4u
    let idle = (e_idle - (fly_b - fly_a)) / 0.6u
    let sensor_idle = e_sidle / 0.6u
    let stage_idle_uw = idle * 1e6
    let sensor_idle_uw = sensor_idle * 1e6
    echo $passes[$pass]_stage_idle_uw_$k = $&stage_idle_uw
    echo $passes[$pass]_sensor_idle_uw_$k = $&sensor_idle_uw

    * S1 from 0.4 us to 1.9 us, S2 from 1.9 us to 3.4 us
    set froms = ( 0.4u 1.9u )
    set tos = ( 1.9u 3.4u )
    foreach s 1 2
      meas tran e_stage integ p_stage from=$froms[$s] to=$tos[$s]
      meas tran e_sensor integ p_sensor from=$froms[$s] to=$tos[$s]
      meas tran q_out integ i(Vout) from=$froms[$s] to=$tos[$s]
      meas tran f_a find e_fly at=$froms[$s]
      meas tran f_b find e_fly at=$tos[$s]
      meas tran v_a find fly at=$froms[$s]
      meas tran v_b find fly at=$tos[$s]
      let loss_pj = (e_stage - (f_b - f_a) - idle * 1.5u) * 1e12
      let sensor_pj = (e_sensor - sensor_idle * 1.5u) * 1e12
      let q_out_nc = q_out * 1e9
      let q_fly_nc = 100n * (v_b - v_a) * 1e9
      echo $passes[$pass]_loss_pj_$s$k = $&loss_pj
      echo $passes[$pass]_sensor_pj_$s$k = $&sensor_pj
      echo $passes[$pass]_q_out_nc_$s$k = $&q_out_nc
      echo $passes[$pass]_q_fly_nc_$s$k = $&q_fly_nc
    end

    if $pass eq 1
      * peak current, zero crossing and M2 turn-off of each pulse
      let drive = v(xpwr.g2) - v(bot)
      let level = $batteries[$k] / 4
      set starts = ( 0.5u 2u )
      foreach s 1 2
        let after = $starts[$s] + $ontimes[$k]
        meas tran i_peak max i(l1) from=$starts[$s] to=$tos[$s]
        meas tran t_cross when i(l1)=0 fall=1 from=$&after to=$tos[$s]
        meas tran t_off when drive=$&level fall=1 from=$&after to=$tos[$s]
        meas tran i_off find i(l1) at=t_off
        let ipk_ma = i_peak * 1e3
        let delay_ns = (t_off - t_cross) * 1e9
        let residual_ma = i_off * 1e3
        let fall_ns = (t_cross - after) * 1e9
        echo wet_ipk_ma_$s$k = $&ipk_ma
        echo wet_turnoff_delay_ns_$s$k = $&delay_ns
        echo wet_residual_ma_$s$k = $&residual_ma
        echo wet_fall_ns_$s$k = $&fall_ns
      end
    end
  end
end
.endc

.end
