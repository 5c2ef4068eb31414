* ----------------------------------------------------------------------------
* alt3lvl_lvlshift.spice  VDD logic into a floating or battery domain
* ----------------------------------------------------------------------------
* A thick-oxide cross-coupled latch between VSS and VHI, held statically by
* its input pair, so it draws no static current and does not flip when its
* domain moves. Its output stage swings VLO to VHI. At a 1.19 V domain the
* latch pfets have almost no overdrive, so each edge of IN also kicks the
* rising latch node up through a MIM capacitor. DFLT, from the battery
* domain, sets OUT low while VDD is absent and the input pair is off.

.subckt alt3lvl_lvlshift VDD VSS IN VHI VLO OUT OUTB DFLT

* input inverter
XMI1 inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives MN2 and the kick driver of x2
XMI2 inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet

* Kick drivers. They are thick oxide because the kick capacitors carry the
* 3.47 V swing of the latch nodes back onto ka and kb (-0.5 V to 2.4 V).
XMK1 ka IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges CK1 within a few hundred ps at ss_cold
XMK2 ka IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the falling kick only helps MN1
XMK3 kb inb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MK1
XMK4 kb inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MK2

* kick capacitors, latch node on the top plate
XCK1 x1 ka sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ about 30 fF, twice x1, lifts it about 1 V at a 1.19 V domain
XCK2 x2 kb sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ matches CK1

* pull-down pair
XMN1 x1 IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wins over MP1 at 3.47 V without the kick
XMN2 x2 inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches MN1

* default pull-down on x2, and its unused twin on x1 to keep the latch nodes alike
XMD2 x2 DFLT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ needs only to beat a latch pfet that has not switched
XMD1 x1 VSS  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ load twin of XMD2

* latch
XMP1 x1 x2 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds x1 and finishes its rise after the kick
XMP2 x2 x1 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MP1

* output stage in the domain
XMO1 OUT x1 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the first driver stage
XMO2 OUT x1 VLO VLO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ body on VLO
XMO3 OUTB x2 VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ complement
XMO4 OUTB x2 VLO VLO sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ complement

.ends alt3lvl_lvlshift
