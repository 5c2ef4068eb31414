* ----------------------------------------------------------------------------
* alt3lvl_sensor.spice  current-direction comparator and zero-current latch
* ----------------------------------------------------------------------------
* A common-gate pair compares LX with VSS across M2 and M3, and two
* pseudo-differential stages follow. Each stage copies its reference side from
* the previous one, so the threshold rests on device matching and a bias still
* settling after EN rises shifts speed, not the threshold.

.subckt alt3lvl_sensor VDD VSS LX EN ISNS SIGN ZERO

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMEN1 enb   EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum
XMEN2 enb   EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
XMP0  ISNS  ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=3    l=1.5  ad=0.87 as=0.87 pd=6.58  ps=6.58  $ 2 uA from the bias bank

* ----------------------------------------------------------------------------
* Input switches
* ----------------------------------------------------------------------------
* LX swings to VBAT/2 and below VSS outside the zero state. The switch opens
* and the clamp holds the pair source at VSS, so the pair never sees it.
XMSA  srca  EN    LX   VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ about 300 ohm, 1 mV at 4 uA
XMSB  srcb  EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matches XMSA, so the drops cancel
XMCA  srca  enb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ clamp while disabled
XMCB  srcb  enb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ matches XMCA

* ----------------------------------------------------------------------------
* Common-gate pair
* ----------------------------------------------------------------------------
* XMA is 2% narrower than XMB, so the sensor trips about 0.7 mV before LX
* crosses VSS. This cancels part of the chain delay at the falling current of
* the zero state, at the cost of 0.7 mV of the offset budget.
XMA   outa  gate  srca VSS sky130_fd_pr__nfet_01v8 w=9.8  l=3    ad=2.84 as=2.84 pd=20.18 ps=20.18 $ 30 um2, long for matching, narrowed for the early trip
XMB   gate  gate  srcb VSS sky130_fd_pr__nfet_01v8 w=10   l=3    ad=2.9  as=2.9  pd=20.58 ps=20.58 $ matches XMA
XMLA  outa  ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=6    l=1.5  ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 uA in strong inversion, 9 um2 as a compromise of matching and ISNS settling
XMLB  gate  ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=6    l=1.5  ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMLA

* No current flows in XRA or XRB at balance, so neither sets an offset. They
* hold each stage within about 0.2 V of balance while the input is far past
* zero, so the chain recovers within a few nanoseconds of the crossing.
XRA   outa  gate  VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kohm, gain of about 8

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* XMN2R copies the pair current from gate, so out2 crosses mir2 where outa
* crosses gate, and the stage adds only its own mismatch over the first gain.
XMN2R mir2  gate  VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ reference side, 8 um2 for matching
XMN2  out2  outa  VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ matches XMN2R
XMP2R mir2  mir2  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ mirror diode
XMP2  out2  mir2  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ matches XMP2R
XRB   out2  mir2  VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, gain of about 7

* ----------------------------------------------------------------------------
* Third stage
* ----------------------------------------------------------------------------
XMP3R mir3  mir2  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ reference side, 2 um2 as a compromise of matching and speed
XMP3  out3  out2  VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ matches XMP3R
XMN3R mir3  mir3  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ mirror diode
XMN3  out3  mir3  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ out3 falls for current out of LX

* ----------------------------------------------------------------------------
* Sign output
* ----------------------------------------------------------------------------
* The gate line rises from its idle level during the first nanoseconds after
* EN rises, and out3 is not valid meanwhile. SIGN is blanked until waitb has
* fallen, so no early pulse can arm the zero latch. EN low sets waitb at once.
XMW1  waitb EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ fast set
XMW2  waitb EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10   ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak discharge, about 25 ns of blanking
XMW3  VSS   waitb VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ gate capacitor, about 130 fF

XMG1  xg    waitb VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ NOR series pull-up
XMG2  SIGN  out3  xg   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ NOR series pull-up
XMG3  SIGN  out3  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ NOR pull-down
XMG4  SIGN  waitb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ NOR pull-down
XMG5  signb SIGN  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ inverter
XMG6  signb SIGN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ inverter
XMG7  signd signb VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter, arms only after signb has fallen
XMG8  signd signb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter

* ----------------------------------------------------------------------------
* Arm latch
* ----------------------------------------------------------------------------
* arm = EN and (signd or arm). The arm is taken from signd, after signb, so
* the zero set path (arm and signb) is already blocked when the arm sets.
XMA1  armb  EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ reset
XMA2  armb  signd xa1  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-up
XMA3  xa1   arm   VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-up
XMA4  armb  EN    xa2  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-down
XMA5  xa2   signd VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ set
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

* Latch node capacitors
* The arm and zero latches are held by minimum gates. Without some charge on
* their inner nodes, a long simulator step over the sign edge could land on
* the wrong state of the latch, and ZERO then rose with 13 mA still in the
* coil. Real capacitance on armb and zerob makes every such flip visible to
* the step control; it adds about 0.3 ns to the turn-off.
XCab  armb  VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF
XCzb  zerob VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF

.ends alt3lvl_sensor
