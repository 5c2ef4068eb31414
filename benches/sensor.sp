alt3lvl current-direction sensor testbench
* ----------------------------------------------------------------------------
* sensor.sp  sign threshold of the sensor across M2 and M3
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdd      0    {vdd}
Vsense  vdd      vdd_sns 0
Vbat    vbat     0    {vbat}
Vtop    top      0    {vbat/2}
Vout    vout     0    1.0
Ibias   vdd      ibias 100n

* ----------------------------------------------------------------------------
* Power switches in the zero state
* ----------------------------------------------------------------------------
* M2 and M3 on, M0, M1 and the damper off
Vg0     g0       0    {vbat}
Vg1     g1       top  0
Vg2     g2       top  0
Vg3     g3       0    {vdd}
Vdn     dn       0    0
Vdp     dp       0    {vdd}
Xsw     vbat 0 vdd top bot lx vout g0 g1 g2 g3 dn dp alt3lvl_switches

* ----------------------------------------------------------------------------
* Coil current
* ----------------------------------------------------------------------------
* Positive current leaves LX, as in the zero state, and pulls LX below VSS.
Vil     lx       lx_i 0
Iil     lx_i     0    pwl(0 -10m 20u 10m 40u -10m)

* ----------------------------------------------------------------------------
* Bias and sensor
* ----------------------------------------------------------------------------
Ven     en_src   0    pwl(0 0 100n 0 101n {vdd})
Xen     en_src   0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbias   vdd 0 ibias en 0 isns iton alt3lvl_bias
Xsns    vdd_sns 0 lx en isns sign zero alt3lvl_sensor
Xbsign  sign     0 0 vdd vdd sign_b sky130_fd_sc_hd__buf_2
Xbzero  zero     0 0 vdd vdd zero_b sky130_fd_sc_hd__buf_2

.save v(vdd) v(lx) v(sign_b) v(zero_b) i(Vsense) i(Vil)
.tran 10n 40u 0 20n

* The sensor's supply current is taken from 1 us to 9 us, before the first
* crossing. Near a crossing the slow sweep holds the output stage near
* mid-rail for a long time, which a real zero state passes in nanoseconds.
.control
run
write sensor.raw
.endc

.end
