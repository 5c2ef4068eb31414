* ----------------------------------------------------------------------------
* alt3lvl_precharge.spice  switched divider that precharges TOP to VBAT/2
* ----------------------------------------------------------------------------
* Both switches are driven from the battery domain (ENB low, EN at VBAT), so
* the two legs see the same gate drive while VBAT ramps. While VDD is absent
* the cell holds both legs and a BOT pull-down on by itself, from VBAT, and
* raises LOST for the level shifters, so the battery can come first.

.subckt alt3lvl_precharge VBAT VSS VDD TOP BOT ENB EN LOST

* upper leg
XMP hi ENB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=20.3 as=20.3 pd=123.48 ps=123.48 $ about 45 ohm at 3.3 V of gate drive
XRH hi TOP VSS sky130_fd_pr__res_high_po w=5.73 l=8 $ 526 ohm at tt, so the divider is 285 ohm with XMP (29 us with 100 nF)

* lower leg
XRL TOP lo VSS sky130_fd_pr__res_high_po w=5.73 l=8 $ matches XRH
XMN lo EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=50.32 ps=50.32 $ matches XMP at the same gate drive

* VDD-absent sense. The pull-up's source sits a threshold below VBAT, so with
* VDD up its gate is within a few hundred millivolts of its source and it
* passes well under a nanoampere.
XMSD vs vs VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one threshold off the pull-up's source
XMSP raw VDD vs VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, on once VDD is under a threshold
XMSN raw VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds raw low from about 0.8 V of VDD

* full-swing LOST and its complement
XMI1 lostb raw VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ raw high is a threshold under VBAT, so this pfet is weak
XMI2 lostb raw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins over XMI1 at raw high
XMI3 LOST lostb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the leg and pull-down gates
XMI4 LOST lostb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the leg and pull-down gates

* legs and BOT pull-down while VDD is absent
XMPA hi lostb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=6.96 as=6.96 pd=42.32 ps=42.32 $ about 140 ohm beside XMP, tracks a 11 V/ms ramp within 0.2 V
XMNA lo LOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32 $ matches XMPA
XMB BOT LOST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ about 70 ohm, holds BOT within 0.1 V against the ramp current into the flying capacitor

.ends alt3lvl_precharge
