* ----------------------------------------------------------------------------
* alt3lvl_bias.spice  gated mirror bank from IBIAS
* ----------------------------------------------------------------------------
* The switches sit at the mirror drains, so the shared gate line never moves
* and an output settles within a few nanoseconds of its enable edge.

.subckt alt3lvl_bias VDD VSS IBIAS SNS_EN TON_EN ISNS ITON

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
XMD   IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=1  l=2 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 100 nA in weak inversion, long for matching

* ----------------------------------------------------------------------------
* Sensor bias, 2 uA
* ----------------------------------------------------------------------------
XMS   sns   IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.63 as=3.63 pd=22.32 ps=22.32 $ twenty units of XMD
XMSE  ISNS  SNS_EN sns  VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, drops a few mV

* ----------------------------------------------------------------------------
* On-time bias, 500 nA
* ----------------------------------------------------------------------------
XMT   ton   IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=5  l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ five units of XMD
XMTE  ITON  TON_EN ton  VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch

.ends alt3lvl_bias
