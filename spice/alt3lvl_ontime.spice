* ----------------------------------------------------------------------------
* alt3lvl_ontime.spice  on-time ramp, inversely proportional to VBAT
* ----------------------------------------------------------------------------

.subckt alt3lvl_ontime VBAT VSS VDD VREF START SOFT ITON DONE

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
* start inverter
XMsip start_b START VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsin start_b START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* charge enable, START high and DONE low
XMep1 enable_p start_b VDD      VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice minimum
XMep2 enable   DONE    enable_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, twice minimum
XMen1 enable   start_b VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMen2 enable   DONE    VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, stops the ramp at DONE
XMeip enable_b enable  VDD      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMein enable_b enable  VSS      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* level shift to the battery
XMlpa  switch_g shift_b VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to the pull-down at VDD 1.71 V
XMlpb  shift_b  switch_g VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, matches XMlpa
XMlna  switch_g enable   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the latch within a few ns
XMlnb  shift_b  enable_b VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMlna

* ----------------------------------------------------------------------------
* Ramp current from VBAT
* ----------------------------------------------------------------------------
* The resistors end on a low-threshold diode near 0.45 V, so the current is
* about (VBAT - 0.45 V) / R. The fixed delay of the level shifter, the mirrors
* and the comparator is part of the calibration and restores the 1/VBAT law
* between 2.5 V and 3.3 V.
* The switch sits on the battery side because a switch at the diode end would
* dump the resistor's parasitic charge into the mirror at every start.
XMsw   res_top  switch_g VBAT   VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drop below 10 mV at 3 uA
XRnorm res_top  idiode   VSS    sky130_fd_pr__res_high_po w=0.35 l=1157 $ sets the normal on-time
XRsoft res_top  soft_bot VSS    sky130_fd_pr__res_high_po w=0.35 l=915  $ raises the current in soft start
XMsws  soft_bot SOFT     idiode VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ blocks VBAT while SOFT is low
XMcl   idiode   enable_b VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, stops the mirror at DONE

* ----------------------------------------------------------------------------
* Ramp mirrors and capacitor
* ----------------------------------------------------------------------------
XMnd   idiode idiode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion for a low diode voltage
XMnm   pdiode idiode VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMnd
XMpd   pdiode pdiode VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive, saturated up to a 1.1 V ramp at VDD 1.71 V
XMpm   ramp   pdiode VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMpd

XMph   pdiode enable VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, stops the ramp current at DONE

XCramp ramp VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.48 pF, sets the on-time with the resistors
XMrst  ramp start_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the ramp within 10 ns

* ----------------------------------------------------------------------------
* Threshold comparator
* ----------------------------------------------------------------------------
* bias from ITON
XMpb   ITON   ITON   VDD VDD sky130_fd_pr__pfet_01v8 w=2   l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 500 nA from the bias cell
XMpc   nbias  ITON   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 nA
XMnb   nbias  nbias  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 nA reference
XMnt   tail   nbias  VSS VSS sky130_fd_pr__nfet_01v8 w=2   l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 500 nA tail
XMns   DONE   nbias  VSS VSS sky130_fd_pr__nfet_01v8 w=1   l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 250 nA, slow edge only at reset

* input pair and load
XMir   first  ramp   tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 for a few mV of offset
XMiv   loadd  VREF   tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMir
XMld   loadd  loadd  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMlm   first  loadd  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMld

* output stage, DONE pulled up hard when the ramp passes VREF
XMo    DONE   first  ready_s VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rising edge into one buffer
XMob   ready_s hold  VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with XMo, open during the blanking

* ----------------------------------------------------------------------------
* Minimum on-time
* ----------------------------------------------------------------------------
* DONE is blanked for 70 ns to 140 ns after START (ontime bench), just under
* the soft-start on-time, so a half state always conducts and the zero state
* starts with a few milliamperes. The delay is a weak pull-up into a gate
* capacitor, cleared at once when START falls.
XMbp   delay  start_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak charge, sets the blanking
XMbn   delay  start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fast clear
XMbc   VSS    delay   VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate capacitor, about 260 fF
XMhp   hold   delay   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
XMhn   hold   delay   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter

* defined state while the bias is off
XMih   ITON   START  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, shuts the mirrors off at once
XMnl   nbias  start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, stops the tail and sink
XMfh   first  START  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds XMo off
XMdl   DONE   start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, clears DONE

.ends alt3lvl_ontime
