* ----------------------------------------------------------------------------
* alt3lvl_regcomp.spice  clocked comparator of VOUT against VREF
* ----------------------------------------------------------------------------

.subckt alt3lvl_regcomp VDD VSS VOUT VREF STROBE REGLOW

* ----------------------------------------------------------------------------
* Reference hold
* ----------------------------------------------------------------------------
* The kickback of the input pair would pull the 10 kohm reference down by more
* than 100 mV. The MIM capacitor absorbs the charge and keeps it near 1 mV.
XCref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pF

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* tail and input pair
XMtail tail    STROBE VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the tail within 1 ns
XMinv  sense_v VOUT   tail VSS sky130_fd_pr__nfet_01v8 w=4 l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2 for 1.3 mV pair sigma
XMinr  sense_r VREF   tail VSS sky130_fd_pr__nfet_01v8 w=4 l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMinv

* cross-coupled latch
XMlnv  decide_v decide_r sense_v VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching, gain ahead of the pair
XMlnr  decide_r decide_v sense_r VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMlnv
XMlpv  decide_v decide_r VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMlpr  decide_r decide_v VDD     VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMlpv

* reset to VDD while STROBE is low
XMrdv  decide_v STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 500 ns to reset
XMrdr  decide_r STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMrsv  sense_v  STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears the last decision
XMrsr  sense_r  STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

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
