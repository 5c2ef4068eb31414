* ----------------------------------------------------------------------------
* alt3lvl_fccomp.spice  flying-capacitor and battery-good comparators
* ----------------------------------------------------------------------------

.subckt alt3lvl_fccomp VBAT VSS VDD TOP VREF STROBE SAMPH SAMPHB FCHIGH VBGOOD

* ----------------------------------------------------------------------------
* Strobe and evaluation delay
* ----------------------------------------------------------------------------
* strobe inverter
XMsp  strobe_b STROBE   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives five gates
XMsn  strobe_b STROBE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* RC ramp
* The ramp is cleared through its own nfet while STROBE is low, so every delay
* starts from 0 V however short the previous strobe was.
XMrp  ramp_top strobe_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ in series with 390 kohm
XRramp ramp_top ramp VSS sky130_fd_pr__res_high_po w=0.35 l=400 $ about 390 kohm, RC about 390 ns
XCramp ramp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XMrn  ramp     strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ clears 1 pF within 10 ns

* evaluation buffer
XMd1p ramp_b   ramp     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42 $ long, limits the current of the slow crossing
XMd1n ramp_b   ramp     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42 $ long, limits the current of the slow crossing
XMd2p eval     ramp_b   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ sharpens the edge
XMd2n eval     ramp_b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
XMd3p eval_b   eval     VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives the tail and four reset gates
XMd3n eval_b   eval     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the pfet

* ----------------------------------------------------------------------------
* Sampling dividers
* ----------------------------------------------------------------------------
* Each plate is switched by an inverter on SAMPHB supplied from its own source.
* SAMPH is not needed inside the cell.
* The TOP switch sits in an n-well tied to TOP, so it keeps 1.19 V of gate drive
* at VBAT = 2.5 V without body effect.
XMst  top_plate SAMPHB  TOP  TOP  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 2 kohm at ss_cold, 1.19 V of drive
XMrt  top_plate SAMPHB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ clears the plate within the low phase
XMsb  bat_plate SAMPHB  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ plate time constant near that of XMst
XMrb  bat_plate SAMPHB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same as XMrt
XMsv  vb_plate  SAMPHB  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 0.25 pF load
XMrv  vb_plate  SAMPHB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same as XMrt

* TOP/2, two units over two
* Both dividers hold four equal units and load the same comparator input, so
* gate and junction capacitance on the taps cancel from the ratio. Every unit
* is its own instance, for independent matching.
XCt1  half_top    top_plate sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 0.11% unit matching
XCt2  half_top    top_plate sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XCt3  half_top    VSS       sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XCt4  half_top    VSS       sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

* VBAT/4, one unit over three
XCb1  quarter_bat bat_plate sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XCb2  quarter_bat VSS       sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XCb3  quarter_bat VSS       sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
XCb4  quarter_bat VSS       sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

* 5/12 VBAT for the battery-good test
* VBAT/4 against 0.6 VREF is tested as 5/12 VBAT against VREF itself, so no
* switch or divider loads the reference.
XCv1  vb_div      vb_plate  sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=5 $ five units of about 75 fF
XCv2  vb_div      VSS       sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=6 $ six units
XCv3  vb_div      VSS       sky130_fd_pr__cap_mim_m3_1 w=6 l=5.2   $ seventh unit, short by the comparator gate

* tap reset
XMzh  half_top    strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, equal injection on both taps
XMzq  quarter_bat strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMzh
XMzv  vb_div      strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ----------------------------------------------------------------------------
* Flying-capacitor comparator
* ----------------------------------------------------------------------------
* PMOS StrongARM, because the taps sit between 0.6 V and 0.85 V.
XMft  ftail     eval_b      VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ slow start, so the plates follow the kick
XMfh  fsense_h  half_top    ftail VDD sky130_fd_pr__pfet_01v8 w=20 l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 40 um2 of gate for matching, 2 um long for speed at ss_cold
XMfq  fsense_q  quarter_bat ftail VDD sky130_fd_pr__pfet_01v8 w=20 l=2    ad=5.8  as=5.8  pd=40.58 ps=40.58 $ matches XMfh

XMfph fdecide_h fdecide_q fsense_h VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerates within 100 ns at ss_cold
XMfpq fdecide_q fdecide_h fsense_q VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMfph
XMfnh fdecide_h fdecide_q VSS      VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regenerates within 100 ns at ss_cold
XMfnq fdecide_q fdecide_h VSS      VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMfnh

Cw_fdecide_h fdecide_h VSS 2f $ wire estimate
Cw_fdecide_q fdecide_q VSS 2f $ wire estimate

* reset to VSS
XMfrh fdecide_h eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMfrq fdecide_q eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMfsh fsense_h  eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMfsq fsense_q  eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output latch
* Two NOR gates. A rising fdecide_q (TOP/2 above VBAT/4) sets FCHIGH, and both
* inputs are low during reset, so the decision is held until the next one.
* Both decide nodes rise by up to 0.7 V before the latch regenerates. The long
* pull-downs keep the gate threshold above that, to avoid a glitch on FCHIGH.
XMop1 fo_stack  fdecide_h VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, drives one kit buffer
XMop2 FCHIGH    fc_low    fo_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
XMon1 FCHIGH    fdecide_h VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 1 V
XMon2 FCHIGH    fc_low    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 1 V

Cw_fchigh FCHIGH VSS 2f $ wire estimate
Cw_fc_low fc_low VSS 2f $ wire estimate

XMlp1 fl_stack  fdecide_q VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
XMlp2 fc_low    FCHIGH    fl_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
XMln1 fc_low    fdecide_q VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 1 V
XMln2 fc_low    FCHIGH    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 1 V

* ----------------------------------------------------------------------------
* Battery-good comparator
* ----------------------------------------------------------------------------
* NMOS StrongARM, because both inputs sit near 1.0 V.
XMvt  vtail     eval        VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch
XMvb  vsense_b  vb_div      vtail VSS sky130_fd_pr__nfet_01v8 w=2 l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, its gate loads the divider
XMvr  vsense_r  VREF        vtail VSS sky130_fd_pr__nfet_01v8 w=2 l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMvb

XMvnb vdecide_b vdecide_r vsense_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMvnr vdecide_r vdecide_b vsense_r VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMvnb
XMvpb vdecide_b vdecide_r VDD      VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMvpr vdecide_r vdecide_b VDD      VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMvpb

Cw_vdecide_b vdecide_b VSS 2f $ wire estimate
Cw_vdecide_r vdecide_r VSS 2f $ wire estimate

* reset to VDD
XMvrb vdecide_b eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvrr vdecide_r eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvsb vsense_b  eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvsr vsense_r  eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output latch
* Two NAND gates. A falling vdecide_b (5/12 VBAT above VREF) sets VBGOOD. Both
* decide nodes dip to about 1 V before the latch regenerates, so the pull-ups
* are long and keep the gate threshold well below that.
XMgp1 VBGOOD    vdecide_b VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 0.6 V
XMgp2 VBGOOD    vb_low    VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 0.6 V
XMgn1 VBGOOD    vdecide_b vg_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMgn2 vg_stack  vb_low    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

Cw_vbgood VBGOOD VSS 2f $ wire estimate
Cw_vb_low vb_low VSS 2f $ wire estimate

XMbp1 vb_low    vdecide_r VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 0.6 V
XMbp2 vb_low    VBGOOD    VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the input threshold near 0.6 V
XMbn1 vb_low    vdecide_r vb_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbn2 vb_stack  VBGOOD    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends alt3lvl_fccomp
