* ----------------------------------------------------------------------------
* alt3lvl_sensor.spice  current-direction comparator and zero-current latch
* ----------------------------------------------------------------------------
* A common-gate pair compares LX with VSS across M2 and M3. Both branches
* carry the same current from one gate line, so the offset rests on device
* matching alone, and a current still settling after EN rises shifts speed,
* not the threshold.

.subckt alt3lvl_sensor VDD VSS LX EN ISNS SIGN ZERO

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMEN1 enb   EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum
XMEN2 enb   EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
XMP0  ISNS  ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 2 uA from the bias bank

* ----------------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------------
* LX swings to VBAT/2 and below VSS outside the zero state. The switch opens
* and the clamp holds the pair source at VSS, so the pair never sees it.
XMSA  srca  EN    LX   VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ about 300 ohm, 1 mV at 4 uA
XMSB  srcb  EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matches XMSA, so the drops cancel
XMCL  srca  enb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ clamp while disabled

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------
XMA   outa  gate  srca VSS sky130_fd_pr__nfet_01v8 w=10   l=3    ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 30 um2, 0.9 mV sigma
XMB   gate  gate  srcb VSS sky130_fd_pr__nfet_01v8 w=10   l=3    ad=2.9  as=2.9  pd=20.58 ps=20.58 $ matches XMA
XMLA  outa  ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 4 uA, strong inversion so its mismatch is small at the input
XMLB  gate  ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matches XMLA
XMRA  outa  EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ reset high while disabled

* No current flows in XRAB at balance, so it sets no offset. It limits the
* swing of outa to about 0.2 V for 10 mV at the input, so the stage recovers
* within a few nanoseconds after the input has been far past zero.
XRAB  outa  gate  VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ 60 kohm, gain of about 6 with 2 ns at outa

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
XMN2  out2  outa  VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=1.2  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ same density as XMB, so it balances near the pair
XMP2  out2  ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 4 uA
XMR2  out2  enb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ reset low while disabled

* ----------------------------------------------------------------------------
* Sign output
* ----------------------------------------------------------------------------
XMG1  signb out2  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ NAND with EN
XMG2  signb EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ NAND with EN
XMG3  signb out2  xg   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-down
XMG4  xg    EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-down
XMG5  SIGN  signb VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives one buffer
XMG6  SIGN  signb VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives one buffer

* ----------------------------------------------------------------------------
* Arm latch
* ----------------------------------------------------------------------------
* arm = EN and (SIGN or arm)
XMA1  armb  EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ reset
XMA2  armb  SIGN  xa1  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-up
XMA3  xa1   arm   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-up
XMA4  armb  EN    xa2  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-down
XMA5  xa2   SIGN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ set
XMA6  xa2   arm   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ hold
XMA7  arm   armb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter
XMA8  arm   armb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter

* ----------------------------------------------------------------------------
* Zero latch
* ----------------------------------------------------------------------------
* zero = EN and ((arm and not SIGN) or zero)
XMZ1  zerob EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ reset
XMZ2  xz1   arm   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parallel pull-up
XMZ3  xz1   signb VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parallel pull-up
XMZ4  zerob ZERO  xz1  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-up
XMZ5  zerob EN    xz2  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-down
XMZ6  xz2   arm   xz3  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ set path
XMZ7  xz3   signb VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ set path
XMZ8  xz2   ZERO  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ hold
XMZ9  ZERO  zerob VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives the M2 and damper gates and a buffer
XMZ10 ZERO  zerob VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives the M2 and damper gates and a buffer

.ends alt3lvl_sensor
