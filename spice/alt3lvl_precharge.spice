* ----------------------------------------------------------------------------
* alt3lvl_precharge.spice  switched divider that precharges TOP to VBAT/2
* ----------------------------------------------------------------------------

.subckt alt3lvl_precharge VBAT VSS TOP ENB EN

* upper leg
XMP hi ENB VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=42.32 ps=42.32 $ 20 ohm at 2.5 V of gate drive
XRH hi TOP VSS sky130_fd_pr__res_high_po w=5 l=9 $ 600 ohm, so the divider is 300 ohm (30 us with 100 nF)

* lower leg
XRL TOP lo VSS sky130_fd_pr__res_high_po w=5 l=9 $ matches XRH
XMN lo EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=21.16 ps=21.16 $ 20 ohm at 1.71 V of gate drive

.ends alt3lvl_precharge
