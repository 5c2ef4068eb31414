* ----------------------------------------------------------------------------
* alt3lvl_precharge.spice  switched divider that precharges TOP to VBAT/2
* ----------------------------------------------------------------------------
* Both switches are driven from the battery domain (ENB low, EN at VBAT), so
* the two legs see the same gate drive while VBAT ramps.

.subckt alt3lvl_precharge VBAT VSS TOP ENB EN

* upper leg
XMP hi ENB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=6 ad=20.3 as=20.3 pd=123.48 ps=123.48 $ about 45 ohm at 3.3 V of gate drive
XRH hi TOP VSS sky130_fd_pr__res_high_po w=5 l=8 $ about 530 ohm, so the divider is under 300 ohm (30 us with 100 nF)

* lower leg
XRL TOP lo VSS sky130_fd_pr__res_high_po w=5 l=8 $ matches XRH
XMN lo EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=4 ad=8.7 as=8.7 pd=50.32 ps=50.32 $ matches XMP at the same gate drive

.ends alt3lvl_precharge
