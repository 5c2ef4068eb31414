* ----------------------------------------------------------------------------
* alt3lvl_fccomp.spice  flying-capacitor and battery-good comparators
* ----------------------------------------------------------------------------

.subckt alt3lvl_fccomp VBAT VSS VDD TOP VREF STROBE SAMPH SAMPHB FCHIGH VBGOOD

* ----------------------------------------------------------------------------
* Strobe and evaluation delay
* ----------------------------------------------------------------------------
* strobe inverter
XMsp  strobe_b STROBE   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ drives five reset gates
XMsn  strobe_b STROBE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* RC ramp
* The ramp is cleared through its own nfet while STROBE is low, so every delay
* starts from 0 V however short the previous strobe was.
XMrp  ramp_top strobe_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ in series with 430 kohm
XRramp ramp_top ramp VSS sky130_fd_pr__res_high_po w=0.35 l=440 $ about 430 kohm, RC about 430 ns
XCramp ramp VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XMrn  ramp     strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42 $ clears 1 pF within 10 ns

* evaluation buffer
XMd1p ramp_b   ramp     VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42 $ long, limits the current of the slow crossing
XMd1n ramp_b   ramp     VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12  as=0.12  pd=1.42 ps=1.42 $ long, limits the current of the slow crossing
XMd2p eval     ramp_b   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ sharpens the edge
XMd2n eval     ramp_b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet
XMd3p eval_b   eval     VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ drives the tail and five reset gates
XMd3n eval_b   eval     VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ half the pfet

* ----------------------------------------------------------------------------
* Sampling dividers
* ----------------------------------------------------------------------------
* Each plate is switched by an inverter on SAMPHB supplied from its own source.
* The TOP switch sits in an n-well tied to TOP, so it keeps 1.19 V of gate drive
* at VBAT = 2.5 V without body effect.
XMst  top_plate SAMPHB  TOP  TOP  sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ settles 1.3 pF to 0.05% well within 200 ns at ss_cold
XMrt  top_plate SAMPHB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ clears the plate within the low phase
XMsb  bat_plate SAMPHB  VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as XMst, equal settling on both sides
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
XCv1  vb_div      vb_plate  sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=5 $ five units of 74 fF
XCv2  vb_div      VSS       sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=7 $ seven units

* tap reset
XMzh  half_top    strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, equal injection on both taps
XMzq  quarter_bat strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMzh
XMzv  vb_div      strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ----------------------------------------------------------------------------
* Flying-capacitor comparator
* ----------------------------------------------------------------------------
* PMOS StrongARM, because the taps sit between 0.6 V and 0.85 V.
XMft  ftail     eval_b      VDD   VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ tail switch
XMfh  fsense_h  half_top    ftail VDD sky130_fd_pr__pfet_01v8 w=10 l=4    ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 40 um2 for a pair sigma below 1 mV
XMfq  fsense_q  quarter_bat ftail VDD sky130_fd_pr__pfet_01v8 w=10 l=4    ad=2.9  as=2.9  pd=20.58 ps=20.58 $ matches XMfh

XMfph fdecide_h fdecide_q fsense_h VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMfpq fdecide_q fdecide_h fsense_q VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMfph
XMfnh fdecide_h fdecide_q VSS      VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMfnq fdecide_q fdecide_h VSS      VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMfnh

* reset to VSS
XMfrh fdecide_h eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMfrq fdecide_q eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMfsh fsense_h  eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMfsq fsense_q  eval_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output latch
* Two NOR gates. A rising fdecide_q (TOP/2 above VBAT/4) sets FCHIGH, and both
* inputs are low during reset, so the decision is held until the next one.
XMop1 fo_stack  fdecide_h VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair, drives one kit buffer
XMop2 FCHIGH    fc_low    fo_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
XMon1 FCHIGH    fdecide_h VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMon2 FCHIGH    fc_low    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

XMlp1 fl_stack  fdecide_q VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
XMlp2 fc_low    FCHIGH    fl_stack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stacked pair
XMln1 fc_low    fdecide_q VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMln2 fc_low    FCHIGH    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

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

* reset to VDD
XMvrb vdecide_b eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvrr vdecide_r eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvsb vsense_b  eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvsr vsense_r  eval VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output latch
* Two NAND gates. A falling vdecide_b (5/12 VBAT above VREF) sets VBGOOD.
XMgp1 VBGOOD    vdecide_b VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one kit buffer
XMgp2 VBGOOD    vb_low    VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMgn1 VBGOOD    vdecide_b vg_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMgn2 vg_stack  vb_low    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

XMbp1 vb_low    vdecide_r VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbp2 vb_low    VBGOOD    VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbn1 vb_low    vdecide_r vb_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbn2 vb_stack  VBGOOD    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends alt3lvl_fccomp
