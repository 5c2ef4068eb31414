* ----------------------------------------------------------------------------
* alt3lvl_drivers.spice  gate drivers, interlocks and VBM hold
* ----------------------------------------------------------------------------
* Break-before-make is made here, never in the sequencer: M0 waits for M3 off
* and M2 on, M1 waits for the damper off and M2 off, M2 waits for M1 off.
* M2 and M3 turn on while their drain node is still falling, sensed about
* 0.8 V above its rail, because the chain into their gates is slower than
* the last 0.8 V of the fall. A node falls only once the outgoing switch
* carries less than the coil current, so the sensed turn-on does not wait
* for M1 off. The delayed turn-on, for a current too small to move the node,
* does.

.subckt alt3lvl_drivers VBAT VSS VDD TOP BOT VBM LX G0C G1C G2C G3C DAMPC ZERO
+ R0 R1 R2 F0 F1 F2 G0 G1 G2 G3 DN DP

* ----------------------------------------------------------------------------
* VDD domain: M3
* ----------------------------------------------------------------------------
* BOT low sense
XMBL1 botlo BOT VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ trips at 0.85 V to 1.0 V, below BOT in S2 at 2.5 V (1.1 V), fast enough for BOT at ss and 3.3 V
XMBL2 botlo BOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, which limits the current drawn in S2 at 2.5 V

* Fallback delay, a starved pull-down into a gate capacitor. The only devices
* on d3 with a switching gate are minimum size, so G3C cannot kick d3 past a rail.
XMD31 d3  G3C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast reset while M3 is off
XMD32 d3  G3C xd3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMD35 xd3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ current limit, 22 ns to 44 ns, behind the slow M0 turn-off (10 ns to 24 ns)
XMD36 VSS d3  VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 300 fF
XMD33 g3d d3  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMD34 g3d d3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* enable: G3C, and BOT low or the delay elapsed
XMA31 en3b G3C   VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-off of M3
XMA32 xa31 botlo VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMA33 en3b g3d   xa31 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XMA34 en3b G3C   xa32 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, wide for the sensed turn-on
XMA35 xa32 botlo VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sensed turn-on
XMA36 xa32 g3d   VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fallback, not timing critical

* taper into 2.5 pF
XMT31 a3 en3b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper 1
XMT32 a3 en3b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1
XMT33 b3 a3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper 4
XMT34 b3 a3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 4
XMT35 G3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=34.32 ps=34.32 $ 1 ns into M3's gate
XMT36 G3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=17.16 ps=17.16 $ 1 ns out of M3's gate

* M3 off sense
XMS31 m3off G3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so m3off rises only below about 0.4 V
XMS32 m3off G3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down

* ----------------------------------------------------------------------------
* VDD domain: M2 sense, requests and damper
* ----------------------------------------------------------------------------
* M2 on sense, thick oxide because G2 reaches VBAT in S2
XMS21 m2onb G2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide gate
XMS22 m2onb G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thick oxide gate
XMS23 m2on m2onb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMS24 m2on m2onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter

* M0 request: G0C, M3 off and M2 on
XMR01 r0b G0C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3 pull-up
XMR02 r0b m3off VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3 pull-up
XMR03 r0b m2on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND3 pull-up
XMR04 r0b G0C xr01 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down
XMR05 xr01 m3off xr02 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down
XMR06 xr02 m2on VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pull-down
XMR07 R0 r0b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter
XMR08 R0 r0b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level shifter

* Damper on for DAMPC or ZERO, once b2, the last stage before M2's gate, has
* risen. The damper then follows M2's own shifter and taper, and closes again
* as b2 falls for the next M2 turn-on. b2 reaches VBAT in S2, so its devices
* are thick oxide.
XMDA1 xda  DAMPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMDA2 dcb  ZERO  xda VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
XMDA9 dcb  b2    VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the damper off while M2 is on
XMDA3 xdb  DAMPC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ request
XMDA4 xdb  ZERO  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ request
XMDA10 dcb b2    xdb VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, b2 rises only to TOP (1.19 V at 2.5 V); on top of the stack, so the kick of b2's fall on the stack node lands across thick oxide
XMDA5 DN   dcb   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ damper nfet gate
XMDA6 DN   dcb   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ damper nfet gate
XMDA7 DP   DN    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ damper pfet gate
XMDA8 DP   DN    VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ damper pfet gate, fast turn-on

* M1 request: G1C and damper off
XMR11 r1b G1C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMR12 r1b DP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMR13 r1b G1C xr11 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMR14 xr11 DP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMR15 R1 r1b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter
XMR16 R1 r1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level shifter

* M2 request: G2C unless ZERO, which turns M2 off without the sequencer
XMZ1 zb ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMZ2 zb ZERO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XMR21 r2b G2C VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMR22 r2b zb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMR23 r2b G2C xr21 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMR24 xr21 zb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMR25 R2 r2b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter
XMR26 R2 r2b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level shifter

* ----------------------------------------------------------------------------
* FLY domain (BOT to TOP): M1
* ----------------------------------------------------------------------------
XMF21 s2 G2 TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M2 off sense
XMF22 s2 G2 BOT BOT sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ M2 off sense

XMF11 n1b F1 TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMF12 n1b s2 TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up
XMF13 n1b F1 xf11 BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMF14 xf11 s2 BOT BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pull-down
XMF15 a1 n1b TOP TOP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper
XMF16 a1 n1b BOT BOT sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XMF17 G1 a1 TOP TOP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak turn-off, so LX slews over about 2 ns
XMF18 G1 a1 BOT BOT sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=4.35 as=4.35 pd=26.32 ps=26.32 $ fast turn-on of M1
XMF19 G1 b2 TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pulls M1 off hard once M2 turns on, which ends their shared conduction

* ----------------------------------------------------------------------------
* FLY domain: M2
* ----------------------------------------------------------------------------
* LX low sense, armed by F1 or F2
XMLX1 lxl LX TOP TOP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.74 as=1.74 pd=9.16 ps=9.16 $ low threshold, so lxl rises while LX is still 0.8 V to 1.2 V above BOT
XMLX2 lxl LX xlx BOT sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
XMLX3 xlx F2 BOT BOT sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ open in IDLE, so LX at VOUT draws no current
XMLX4 xlx F1 BOT BOT sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ armed through S1 as well, so lxl is low when F2 rises

* fallback delay, built as the M3 one
XMD21 d2  F2  TOP TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fast reset while M2 is off
XMD22 d2  F2  xd2 BOT sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMD25 xd2 TOP BOT BOT sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ current limit, 9 ns at a 1.73 V domain to 37 ns at 1.19 V
XMD26 BOT d2  BOT BOT sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 250 fF
XMD23 f2d d2  TOP TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XMD24 f2d d2  BOT BOT sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* enable: F2, and LX low or the delay elapsed with M1 off (G1 high)
XMA21 n2b  F2  TOP  TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-off of M2
XMA22 xa21 lxl TOP  TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with the fallback pair
XMA23 n2b  f2d xa21 TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fallback pair
XMA24 n2b  G1  xa21 TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fallback pair
XMA25 n2b  F2  xa22 BOT sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-down, wide for the sensed turn-on
XMA26 xa22 lxl BOT  BOT sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sensed turn-on
XMA27 xa22 f2d xa23 BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fallback
XMA28 xa23 G1  BOT  BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fallback only once M1 is off

* taper into 2.5 pF
XMF23 a2 n2b TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper 1
XMF24 a2 n2b BOT BOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1
XMF25 b2 a2 TOP TOP sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper 4
XMF26 b2 a2 BOT BOT sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 4
XMF27 G2 b2 TOP TOP sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=34.32 ps=34.32 $ 1 ns into M2's gate
XMF28 G2 b2 BOT BOT sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=17.16 ps=17.16 $ 1 ns out of M2's gate

* ----------------------------------------------------------------------------
* HI domain (VBM to VBAT): M0 and the VBM hold
* ----------------------------------------------------------------------------
XMH1 h1 F0 VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper 1
XMH2 h1 F0 VBM VBM sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper 1
XMH3 h2 h1 VBAT VBAT sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ taper 4
XMH4 h2 h1 VBM VBM sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ taper 4
XMH5 G0 h2 VBAT VBAT sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=7.16 ps=7.16 $ weak turn-off against M0's Miller charge, so BOT falls at 0.5 V/ns to 1.2 V/ns
XMH6 G0 h2 VBM VBM sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=34.32 ps=34.32 $ fast turn-on of M0

* M0 off sense, a low-threshold pfet against a weak nfet, so m0on falls only
* once G0 is within about 0.3 V of VBAT
XMH7 m0on G0 VBAT VBAT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold
XMH8 m0on G0 VBM  VBM  sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down

* refresh of VBM from TOP, only with M0 off and not requested
XMH9  xrf  F0   VBAT VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pair
XMH10 rf   m0on xrf  VBAT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR series pair
XMH11 rf   F0   VBM  VBM  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ closes the refresh a stage ahead of M0's turn-on
XMH12 rf   m0on VBM  VBM  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR pull-down
XMRF VBM rf TOP VBM sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=21.16 ps=21.16 $ deep n-well, p-well at VBM; settles VBM within one idle period
XCH VBM VBAT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=96 $ 173 pF, twenty times M0's gate

.ends alt3lvl_drivers
