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
* Comparator bias
* ----------------------------------------------------------------------------
* Both comparators are continuous-time and biased only while STROBE or eval is
* high. Their outputs settle to a logic level before eval rises, so the output
* latches take a level, not a race between two balanced nodes.
XMb1  pbias   pbias   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias diode
XMb2  pbias   STROBE  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 8 uA while sampling; the l=20 bin fails the model check at ss
XMb3  pbias   eval    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the bias until eval falls after STROBE
XMb4  nbias   pbias   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy for the nfet tail
XMb5  nbias   nbias   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail diode

* latch enable
* The latches are transparent only while both eval and STROBE are high. They
* close one gate after STROBE falls, before the level shifter resets the
* plates and moves the taps.
XMe1  hold    eval    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up
XMe2  hold    STROBE  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up
XMe3  hold    eval    xe   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-down
XMe4  xe      STROBE  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pull-down
XMe5  pass    hold    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ inverter
XMe6  pass    hold    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter

* ----------------------------------------------------------------------------
* Flying-capacitor comparator
* ----------------------------------------------------------------------------
* PMOS pair, because the taps sit between 0.6 V and 0.85 V.
XMft  ftail   pbias       VDD   VDD sky130_fd_pr__pfet_01v8 w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ twice the bias
XMfh  fa      half_top    ftail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ 40 um2 of gate, 0.87 % of VBAT/2 at 3 sigma over mismatch with the mirror; low threshold for headroom at ss_cold and 3.3 V
XMfq  fb      quarter_bat ftail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58 $ matches XMfh
XMfma fa      fa          VSS   VSS sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ mirror, 16 um2 for matching
XMfmb fb      fa          VSS   VSS sky130_fd_pr__nfet_01v8 w=4  l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matches XMfma
* second stage, fo low for TOP/2 above VBAT/4
XMfs  fo      fb          VSS   VSS sky130_fd_pr__nfet_01v8 w=1  l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ gain stage
XMfl  fo      pbias       VDD   VDD sky130_fd_pr__pfet_01v8 w=1  l=2 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ bias load

* output latch
XMft1 fn      pass        fo    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMft2 fn      hold        fo    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMfi1 FCHIGH  fn          VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one kit buffer
XMfi2 FCHIGH  fn          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one kit buffer
XMfi3 fq      FCHIGH      VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback inverter
XMfi4 fq      FCHIGH      VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback inverter
XMfh1 fn      hold        fq    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold
XMfh2 fn      pass        fq    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold

* ----------------------------------------------------------------------------
* Battery-good comparator
* ----------------------------------------------------------------------------
* NMOS pair, because both inputs sit near 1.0 V.
XMvt  vtail   nbias       VSS   VSS sky130_fd_pr__nfet_01v8 w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ twice the bias
XMvb  va      vb_div      vtail VSS sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ small, its gate loads the divider
XMvr  vc      VREF        vtail VSS sky130_fd_pr__nfet_01v8 w=2  l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ matches XMvb
XMvma va      va          VDD   VDD sky130_fd_pr__pfet_01v8 w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ mirror
XMvmb vc      va          VDD   VDD sky130_fd_pr__pfet_01v8 w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ matches XMvma
* second stage, vo low for 5/12 VBAT above VREF
XMvs  vo      vc          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ gain stage
XMvl  vo      pbias       VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=2 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ bias load

* output latch
XMvt1 vn      pass        vo    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvt2 vn      hold        vo    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvi1 VBGOOD  vn          VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one kit buffer
XMvi2 VBGOOD  vn          VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives one kit buffer
XMvi3 vq      VBGOOD      VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback inverter
XMvi4 vq      VBGOOD      VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback inverter
XMvh1 vn      hold        vq    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold
XMvh2 vn      pass        vq    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold

.ends alt3lvl_fccomp
