* ----------------------------------------------------------------------------
* alt3lvl_regcomp.spice  clocked comparator of VOUT against VREF
* ----------------------------------------------------------------------------

.subckt alt3lvl_regcomp VDD VSS VOUT VREF STROBE REGLOW

* ----------------------------------------------------------------------------
* Input filters
* ----------------------------------------------------------------------------
* The input pair is large for offset, and its kickback would disturb the
* shared reference. Both inputs therefore pass identical RC filters, so the
* kick is common mode at the decision and reaches the VREF pin only through
* 200 kohm.
XCref  VREF    VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pF, absorbs what passes the filter
XRfr   VREF    ref_in  VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ 200 kohm, 400 ns with XCfr
XRfv   VOUT    out_in  VSS sky130_fd_pr__res_high_po w=0.35 l=220 $ matches XRfr
XCfr   ref_in  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2.07 pF, takes the kick of XMinr
XCfv   out_in  VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ matches XCfr

* ----------------------------------------------------------------------------
* Strobe phases
* ----------------------------------------------------------------------------
* The latch reset (strobe_b) switches one gate ahead of the preamplifier tail
* (strobe_d) at both edges. The drains are released (precharge_g) about 3 ns
* after the tail turns on, while the pair's common source settles, so most of
* the pair's channel charge is drawn from VDD and the drains stay within
* 50 mV of VDD instead of rising 0.3 V above it.
XMsp1  strobe_b    STROBE      VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsn1  strobe_b    STROBE      VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsp2  strobe_d    strobe_b    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsn2  strobe_d    strobe_b    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsp3  precharge_b strobe_d    VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsn3  precharge_b strobe_d    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsp4  precharge_g precharge_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, delays the release
XMsn4  precharge_g precharge_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, precharges at once

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* The tail is a long switch that limits the pair to about 12 uA, so the pair
* runs at a gm/Id near 20 and the drains integrate about 15 times the input
* before the latch takes it. Once either output has switched, its inverter
* opens the tail. The drains then stop near 0.35 V instead of running down
* to VSS, so the reset recharges less of the pair's channel.
XMtail source  strobe_d cut_top VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 12 uA at tt
XMcutl cut_top low_b    cut_mid VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
XMcuth cut_mid high_b   VSS     VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
XMinv  drain_v out_in   source  VSS sky130_fd_pr__nfet_01v8 w=16   l=2    ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 um2 for 0.84 mV pair sigma, W/L 8 for gm/Id
XMinr  drain_r ref_in   source  VSS sky130_fd_pr__nfet_01v8 w=16   l=2    ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMinv

XMpv   drain_v precharge_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 500 ns to precharge
XMpr   drain_r precharge_g VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMpv

Cw_drain_v drain_v VSS 2f $ wire estimate
Cw_drain_r drain_r VSS 2f $ wire estimate

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* The drains drive a pfet-input latch whose outputs rest at VSS. The drain
* that falls faster turns its input pfet on first, so low_out rises when VOUT
* is below VREF. The loser's path is opened by its cross-coupled pfet, so the
* latch draws no current once it has decided.
XMil   feed_l   drain_r  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, its threshold mismatch is divided by the preamplifier gain
XMih   feed_h   drain_v  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMil
XMxpl  low_out  high_out feed_l VDD sky130_fd_pr__pfet_01v8 w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMxph  high_out low_out  feed_h VDD sky130_fd_pr__pfet_01v8 w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMxpl
XMxnl  low_out  high_out VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for matching
XMxnh  high_out low_out  VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMxnl
XMrl   low_out  strobe_b VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, resets at once
XMrh   high_out strobe_b VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMrl

Cw_low_out  low_out  VSS 2f $ wire estimate
Cw_high_out high_out VSS 2f $ wire estimate

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* Both outputs rise together before the latch splits them (to about 0.7 V).
* Each output inverter therefore has its nfet source on the other output, so
* it switches on the difference of the two and never on their common rise.
* The inverter on high_out keeps the loads equal, and the two inverters open
* the preamplifier tail once either output has switched.
XMhl_p low_b     low_out  VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMhl_n low_b     low_out  high_out VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little charge into the losing output
XMhh_p high_b    high_out VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMhl_p
XMhh_n high_b    high_out low_out  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMhl_n

XMop   REGLOW    low_b    VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives one kit buffer
XMon   REGLOW    low_b    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends alt3lvl_regcomp
