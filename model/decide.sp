alt3lvl decisions of regcomp and fccomp for the model
* ----------------------------------------------------------------------------
* decide.sp  energy, threshold and kick per decision of both comparators
* ----------------------------------------------------------------------------
* Both comparators are strobed at 1 MHz, as the sequencer strobes a decision
* every second clock edge. In the first run VOUT and TOP climb and fall across
* their thresholds in steps of 0.5 mV and 1 mV per strobe. The later runs are
* short and give energies only. The fccomp strobe stops 2 us before the end of
* each run, which leaves its idle draw.

.param vb=3.0 fc_strobes=17

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1
Vireg    vdd      vdd_reg  0
Vifc     vdd      vdd_fc   0
Vils     vdd      vdd_ls   0
Vibuf    vdd      vdd_buf  0

Vbat     bat      0        {vb}
Rbat     bat      vbat     1
Cin      vbat     cin_esr  1u
Rin_esr  cin_esr  0        20m
Vifcbat  vbat     vbat_fc  0
Vilsbat  vbat     vbat_ls  0

Vref     ref_src  0        1.0
Rref     ref_src  vref     10k

* ----------------------------------------------------------------------------
* Compared nodes
* ----------------------------------------------------------------------------
Vramp    vout_src 0        pwl(0 0.998 1u 0.998 9u 1.002 17u 0.998)
Rramp    vout_src vout     1
Cout     vout     vout_esr 470n
Resr     vout_esr 0        20m

Vtop     top_src  0        pwl(0 {vb/2 - 0.004} 1u {vb/2 - 0.004} 9u {vb/2 + 0.004} 17u {vb/2 - 0.004})
Rtop     top_src  top      1
Cfly     top      0        100n
Vitop    top      top_fc   0

* ----------------------------------------------------------------------------
* Clock, strobes and their buffers
* ----------------------------------------------------------------------------
* The clock input buffer and the regcomp strobe buffer stand for the
* sequencer boundary, which toggles with every decision.
Vclk     clk_src  0        pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk     clk_src  clk      1k
Xbclk    clk      0 0 vdd_buf vdd_buf clk_b    sky130_fd_sc_hd__buf_2
Vreg     reg_src  0        pulse(0 {vdd} 0.5u 0.5n 0.5n 499.5n 1u)
Rreg     reg_src  reg_in   1k
Xbreg    reg_in   0 0 vdd_buf vdd_buf strobe   sky130_fd_sc_hd__buf_2
Vfcs     fcs_src  0        pulse(0 {vdd} 0.5u 0.5n 0.5n 499.5n 1u {fc_strobes})
Rfcs     fcs_src  fcs_in   1k
Xbfcs    fcs_in   0 0 vdd vdd fcstrobe sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Devices under test and their loads
* ----------------------------------------------------------------------------
Xreg     vdd_reg 0 vout vref strobe reglow alt3lvl_regcomp
Xls      vdd_ls 0 fcstrobe vbat_ls 0 samph samphb 0 alt3lvl_lvlshift
Xfc      vbat_fc 0 vdd_fc top_fc vref fcstrobe samph samphb fchigh vbgood alt3lvl_fccomp
Xlreg    reglow   0 0 vdd vdd reglow_b sky130_fd_sc_hd__buf_2
Xlfc     fchigh   0 0 vdd vdd fchigh_b sky130_fd_sc_hd__buf_2
Xlvb     vbgood   0 0 vdd vdd vbgood_b sky130_fd_sc_hd__buf_2
Xlclk    clk_b    0 0 vdd vdd clk_bb   sky130_fd_sc_hd__buf_2

.save v(vdd) v(vbat) v(vout) v(vref) v(top) v(strobe) v(fcstrobe) v(reglow) v(fchigh)
.save i(Vireg) i(Vifc) i(Vils) i(Vibuf) i(Vifcbat) i(Vilsbat) i(Vitop)
* The decisions rest on a fraction of a millivolt, so the tolerance is tightened.
.options reltol=1e-4 method=gear
.tran 0.05n 20u 0 5n

.control
set num_threads=1
alterparam vb = 2.5
reset
run
write decide_1

set batteries = ( 2.5 3.0 3.3 )
foreach k 2 3
  alterparam vb = $batteries[$k]
  alterparam fc_strobes = 3
  reset
  tran 0.05n 6u 0 5n
  write decide_$k
end
.endc

.end
