* ----------------------------------------------------------------------------
* alt3lvl_lvlshift.spice  VDD logic into a floating or battery domain
* ----------------------------------------------------------------------------
* A thick-oxide cross-coupled latch between VSS and VHI, held statically by
* its input pair, so it draws no static current and does not flip when its
* domain moves. Its output stage swings VLO to VHI.

.subckt alt3lvl_lvlshift VDD VSS IN VHI VLO OUT OUTB

* input inverter
XMI1 inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two thick-oxide gates
XMI2 inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* pull-down pair
XMN1 x1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the latch pfet at 1.71 V of gate drive
XMN2 x2 inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MN1

* latch
XMP1 x1 x2 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts x1 within 3 ns at VHI = 1.3 V, still lost to the pull-down at 3.47 V
XMP2 x2 x1 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MP1

* output stage in the domain
XMO1 OUT x1 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
XMO2 OUT x1 VLO VLO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ body on VLO
XMO3 OUTB x2 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement
XMO4 OUTB x2 VLO VLO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement

.ends alt3lvl_lvlshift
