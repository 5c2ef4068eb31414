* ----------------------------------------------------------------------------
* alt3lvl_regcomp.spice  clocked comparator of VOUT against VREF
* ----------------------------------------------------------------------------

.subckt alt3lvl_regcomp VDD VSS VOUT VREF STROBE REGLOW

* ----------------------------------------------------------------------------
* Input filters
* ----------------------------------------------------------------------------
* The input pair is large for offset, and its kickback (about 20 mV on 2 pF)
* would disturb the shared reference. Both inputs therefore pass identical RC
* filters, so the kick is common mode at the decision and reaches the VREF pin
* only through 200 kohm.
XCref  VREF    VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pF, absorbs what passes the filter
XRfr   VREF    ref_in  VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ 200 kohm, 400 ns with XCfr
XRfv   VOUT    out_in  VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ matches XRfr
XCfr   ref_in  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pF, takes the kick of XMinr
XCfv   out_in  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches XCfr

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* tail and input pair
XMtail tail    tail_g VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, its gate ramp sets the turn-on
XMinv  sense_v out_in tail VSS sky130_fd_pr__nfet_01v8 w=4 l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for 1.3 mV pair sigma
XMinr  sense_r ref_in tail VSS sky130_fd_pr__nfet_01v8 w=4 l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMinv

* cross-coupled latch
XMlnv  decide_v decide_r sense_v VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, gain ahead of the pair
XMlnr  decide_r decide_v sense_r VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMlnv
XMlpv  decide_v decide_r VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMlpr  decide_r decide_v VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMlpv

* reset to VDD while STROBE is low
* The tail turns on over about 1 ns and the reset is released after it. The
* channel of the large pair forms meanwhile, and the share of its charge that
* leaves the drains flows into VDD through the reset devices instead of lifting
* the sense nodes far above VDD.
XMdp1  strobe_b STROBE   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMdn1  strobe_b STROBE   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMdp2  tail_g   strobe_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, slows the tail turn-on
XMdn2  tail_g   strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, turns the tail off at once
XMdp3  tail_b   tail_g   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMdn3  tail_b   tail_g   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMdp4  release  tail_b   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, releases the reset after the tail
XMdn4  release  tail_b   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets at once

XMrdv  decide_v release VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 500 ns to reset
XMrdr  decide_r release VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMrsv  sense_v  release VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears the last decision
XMrsr  sense_r  release VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

Cw_decide_v decide_v VSS 2f $ wire estimate
Cw_decide_r decide_r VSS 2f $ wire estimate

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* Two NAND gates, set by decide_r and reset by decide_v. Both inputs are high
* during the reset phase, so the last decision is held until the next one.
XMqp1  REGLOW   decide_r VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one kit buffer
XMqp2  REGLOW   reg_high VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMqn1  REGLOW   decide_r q_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMqn2  q_stack  reg_high VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

XMbp1  reg_high decide_v VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbp2  reg_high REGLOW   VDD     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbn1  reg_high decide_v b_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMbn2  b_stack  REGLOW   VSS     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends alt3lvl_regcomp
