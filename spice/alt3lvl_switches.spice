* ----------------------------------------------------------------------------
* alt3lvl_switches.spice  power switches M0 to M3 and the damper
* ----------------------------------------------------------------------------
* Each switch is one kit device of many fingers. Widths hold each switch near
* 1.5 ohm at ss_hot with 1.19 V of drive (M0 and M1 about 1.8 ohm), which is
* as far as the 60 pJ gate-charge budget per pulse allows.

.subckt alt3lvl_switches VBAT VSS VDD TOP BOT LX VOUT G0 G1 G2 G3 DN DP

* high side
XM0 TOP G0 VBAT VBAT sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=240 ad=698.9 as=698.9 pd=4939.2 ps=4939.2 $ 77 ohm um/100 at ss_hot, 1.19 V drive, gives 1.6 ohm
XM1 LX G1 TOP TOP sky130_fd_pr__pfet_01v8 w=4800 l=0.15 nf=240 ad=698.9 as=698.9 pd=4939.2 ps=4939.2 $ same as M0, body on its own well at TOP

* low side
XM2 LX G2 BOT BOT sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=60 ad=176.9 as=176.9 pd=1234.8 ps=1234.8 $ 17 ohm um/100 at ss_hot, 1.19 V drive, gives 1.4 ohm; p-well at BOT in deep n-well tied to TOP
XM3 BOT G3 VSS VSS sky130_fd_pr__nfet_01v8 w=1200 l=0.15 nf=60 ad=176.9 as=176.9 pd=1234.8 ps=1234.8 $ driven by VDD, so below 1.4 ohm

* damper
XMDN LX DN VOUT VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=21.16 ps=21.16 $ conducts below VOUT
XMDP LX DP VOUT VDD sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=18 ad=29.58 as=29.58 pd=186.4 ps=186.4 $ about 25 ohm above VOUT, so a -3.6 mA residual holds LX within 0.3 V of VOUT; the nfet has no overdrive there and the well at VDD raises the pfet threshold

.ends alt3lvl_switches
