* ----------------------------------------------------------------------------
* stage_cells.inc  small power stage for the stress tests
* ----------------------------------------------------------------------------
* Four switches, the damper pfet and a thick-oxide device, with the sensor's
* input switch and a VDD-domain pfet one level up.

.subckt alt3lvl_power VBAT VSS VDD TOP BOT LX VOUT
XM0  TOP g0 VBAT VBAT sky130_fd_pr__pfet_01v8 w=1 l=0.15
XM1  LX  g1 TOP  TOP
+    sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ continued line
XM2  LX  g2 BOT  BOT  sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM3  BOT g3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMDP LX  dp VOUT VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMT  TOP g0 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends alt3lvl_power

.subckt alt3lvl VBAT VSS VDD TOP BOT LX VOUT
Xpwr VBAT VSS VDD TOP BOT LX VOUT alt3lvl_power
XMSA srca en  LX  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMQ  q    en  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends alt3lvl
