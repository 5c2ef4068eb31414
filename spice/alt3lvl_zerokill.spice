* ----------------------------------------------------------------------------
* alt3lvl_zerokill.spice  zero-state kill beside the current sensor
* ----------------------------------------------------------------------------
* ZERO follows the sensor's ZIN, or rises once LX has sat near VSS for the
* delay, the sensor has settled and SIGN still reads no positive current.
* Both hold until EN falls.

.subckt alt3lvl_zerokill VDD VSS LX EN ISNS SIGN ZIN ZERO

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMEN1 enb   EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum
XMEN2 enb   EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum

* ----------------------------------------------------------------------------
* LX low sense
* ----------------------------------------------------------------------------
* LX reaches VBAT/2 plus its overshoot, so the pass device is thick oxide. It
* passes LX up to about 0.9 V, which is all the sense needs.
XMLP  lxs   VDD   LX   VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ thick oxide, minimum LX load
XMLN  lxlo  lxs   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ low threshold, wide, so lxlo rises only within about 0.1 V of VSS
XMLU  lxlo  enb   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak pull-up, sets the trip against XMLN
XMLR  lxlo  enb   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ clear while disabled

* ----------------------------------------------------------------------------
* Delay from LX low
* ----------------------------------------------------------------------------
* Current-starved on the arming edge only, so LX rising again or EN falling
* clears it within a nanosecond. It covers the sensor's recovery from the
* on-time level of LX.
XMD1  dlyb  lxlo  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ fast clear
XMD2  dlyb  lxlo  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.12 as=0.12 pd=1.42  ps=1.42  $ starved, sets the delay
XMDC  VSS   dlyb  VSS  VSS sky130_fd_pr__nfet_01v8 w=2    l=2    ad=0.58 as=0.58 pd=4.58  ps=4.58  $ gate capacitor, about 40 fF
XMD3  lxdly dlyb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter
XMD4  lxdly dlyb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter

* ----------------------------------------------------------------------------
* Sensor settling
* ----------------------------------------------------------------------------
* SIGN is valid only once the sensor's blanking has ended and its stages have
* settled from the bias switched on at EN. With 15 mA in the coil it rises
* 25 ns (ff_cold) to 33 ns (tt) after EN, limited by the blanking at ss_cold
* and by the settling elsewhere. The blanking is copied device for device,
* with the NOR that releases SIGN, and the settling is timed by a copy of the
* sensor's own bias current, which follows its start-up transient at EN.
XMW1  waitb EN    VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as in the sensor
XMW2  waitb EN    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10   ad=0.12 as=0.12 pd=1.42  ps=1.42  $ as in the sensor
XMW3  VSS   waitb VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=4    ad=1.16 as=1.16 pd=8.58  ps=8.58  $ as in the sensor
XMW4  xw    waitb VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ the sensor's NOR with SIGN's other input low
XMW5  nor   VSS   xw   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ the sensor's NOR
XMW6  nor   waitb VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ the sensor's NOR
XMW7  norb  nor   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26  ps=2.26  $ long, loads nor as SIGN is loaded and delays free past SIGN
XMW8  norb  nor   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26  ps=2.26  $ long, as XMW7
XMW9  free  norb  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter
XMW10 free  norb  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter

XMT1  tmr   ISNS  VDD  VDD sky130_fd_pr__pfet_01v8 w=1    l=1.5  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ a third of the sensor's diode, small load on ISNS
XMT2  tmr   enb   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ clear while disabled
XCT   tmr   VSS   sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8 $ about 75 fF, mid-rail 36 ns (tt) after EN, past SIGN at every corner
XMT3  tmrb  tmr   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter
XMT4  tmrb  tmr   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter
XMT5  settled tmrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter
XMT6  settled tmrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ inverter

* ----------------------------------------------------------------------------
* Sign
* ----------------------------------------------------------------------------
XMS1  signb SIGN  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum load on SIGN
XMS2  signb SIGN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ minimum load on SIGN

* ----------------------------------------------------------------------------
* Zero latch
* ----------------------------------------------------------------------------
* ZERO = EN and (ZIN or ZERO or (lxdly and free and settled and not SIGN))
XMZ1  zerob EN      VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ reset
XMZ2  xz1   ZIN     VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ series pull-up
XMZ3  xz2   ZERO    xz1  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ series pull-up
XMZ4  zerob lxdly   xz2  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parallel pull-up
XMZ5  zerob free    xz2  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parallel pull-up
XMZ6  zerob settled xz2  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parallel pull-up
XMZ7  zerob signb   xz2  VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parallel pull-up
XMZ8  zerob EN      xz3  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ series pull-down
XMZ9  xz3   ZIN     VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ sensor zero, the fast path
XMZ10 xz3   ZERO    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58  $ hold
XMZ11 xz3   lxdly   xz4  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ kill path
XMZ12 xz4   free    xz5  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ kill path
XMZ13 xz5   settled xz6  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ kill path
XMZ14 xz6   signb   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ kill path
XMZ15 ZERO  zerob   VDD  VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ drives the M2 and damper gates and a buffer
XMZ16 ZERO  zerob   VSS  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives the M2 and damper gates and a buffer

* The latch is held by minimum gates, so it gets the same charge as the
* sensor's latches (design note 8) to keep every flip visible to the step
* control.
XCzb  zerob VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF

.ends alt3lvl_zerokill
