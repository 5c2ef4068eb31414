alt3lvl lvlshift block testbench
* ----------------------------------------------------------------------------
* lvlshift.sp  delay, static current and domain-step immunity of lvlshift
* ----------------------------------------------------------------------------

.param vlow  = {0.5 * 2.5 * 0.95}
.param vhigh = {3.3 * 1.05}
.param vstep = 1.6

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdd_src  0        {vdd}
Rdd      vdd_src  vdd      1

* one domain per instance: 1.19 V, 3.47 V, and two at 1.19 V that step
Vhi1     vhi1     0        {vlow}
Vhi2     vhi2     0        {vhigh}
Vlo3     vlo3_src 0        pwl(0 0 200n 0 201n {vstep} 300n {vstep} 301n 0)
Rlo3     vlo3_src vlo3     1
Ehi3     vhi3     vlo3     vhi1 0 1
Vlo4     vlo4_src 0        pwl(0 0 200n 0 201n {vstep} 300n {vstep} 301n 0)
Rlo4     vlo4_src vlo4     1
Ehi4     vhi4     vlo4     vhi1 0 1

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------
Vin      in_src   0        pulse(0 {vdd} 20n 2n 2n 48n 100n)
Rin      in_src   in_a     1k
Vlow_in  low_src  0        0
Rlow_in  low_src  in_b     1k
Vhigh_in high_src 0        {vdd}
Rhigh_in high_src in_c     1k
Xbuf1    in_a     0 0 vdd vdd in1  sky130_fd_sc_hd__buf_2
Xbuf2    in_a     0 0 vdd vdd in2  sky130_fd_sc_hd__buf_2
Xbuf3    in_b     0 0 vdd vdd in3  sky130_fd_sc_hd__buf_2
Xbuf4    in_c     0 0 vdd vdd in4  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Devices under test, supply current through their own ammeters
* ----------------------------------------------------------------------------
Vidd1    vdd      vdd1     0
Vidd2    vdd      vdd2     0
Vihi1    vhi1     vhi1_dut 0
Vihi2    vhi2     vhi2_dut 0
Xdut1    vdd1 0 in1 vhi1_dut 0    out1 outb1 0 alt3lvl_lvlshift
Xdut2    vdd2 0 in2 vhi2_dut 0    out2 outb2 0 alt3lvl_lvlshift
Xdut3    vdd  0 in3 vhi3     vlo3 out3 outb3 0 alt3lvl_lvlshift
Xdut4    vdd  0 in4 vhi4     vlo4 out4 outb4 0 alt3lvl_lvlshift
* Each output carries the gates that its shifter drives in the converter:
* the M2 request gates on F2 in the flying domain, the M0 taper and refresh
* NOR on F0 in the stepping domain, and fccomp's sampling switches on SAMPHB
* in the battery domain. The other outputs drive nothing there.
.subckt load_f2 a hi lo
XMA21 ya21 a hi hi sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD21 yd21 a hi hi sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA25 ya25 a lo lo sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD22 yd22 a lo lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLX3 ylx3 a lo lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends load_f2
.subckt load_f0 a hi lo
XMH1  yh1  a hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH9  yh9  a hi hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2  yh2  a lo lo sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH11 yh11 a lo lo sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends load_f0
.subckt load_samphb a hi lo
XMst yst a hi hi sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsb ysb a hi hi sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsv ysv a hi hi sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrt yrt a lo lo sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrb yrb a lo lo sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrv yrv a lo lo sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends load_samphb
Xl1      out1  vhi1 0    load_f2
Xl2b     outb2 vhi2 0    load_samphb
Xl3      out3  vhi3 vlo3 load_f0
Xl4      out4  vhi4 vlo4 load_f0

.save v(vdd) v(in1) v(in2) v(out1) v(outb1) v(out2) v(outb2) v(vhi1) v(vhi2)
.save v(out3) v(outb3) v(vlo3) v(vhi3) v(out4) v(outb4) v(vlo4) v(vhi4)
.save i(Vidd1) i(Vidd2) i(Vihi1) i(Vihi2)
.tran 10p 400n 0 0.2n

.control
run

let half_in = v(vdd)[0] / 2
let half1 = v(vhi1)[0] / 2
let half2 = v(vhi2)[0] / 2

* delays of both edges at both domains
meas tran d1r  trig v(in1) val=$&half_in rise=1 targ v(out1)  val=$&half1 rise=1
meas tran d1f  trig v(in1) val=$&half_in fall=1 targ v(out1)  val=$&half1 fall=1
meas tran d1br trig v(in1) val=$&half_in fall=1 targ v(outb1) val=$&half1 rise=1
meas tran d1bf trig v(in1) val=$&half_in rise=1 targ v(outb1) val=$&half1 fall=1
meas tran d2r  trig v(in2) val=$&half_in rise=1 targ v(out2)  val=$&half2 rise=1
meas tran d2f  trig v(in2) val=$&half_in fall=1 targ v(out2)  val=$&half2 fall=1
meas tran d2br trig v(in2) val=$&half_in fall=1 targ v(outb2) val=$&half2 rise=1
meas tran d2bf trig v(in2) val=$&half_in rise=1 targ v(outb2) val=$&half2 fall=1
let delays = vector(8)
let delays[0] = d1r
let delays[1] = d1f
let delays[2] = d1br
let delays[3] = d1bf
let delays[4] = d2r
let delays[5] = d2f
let delays[6] = d2br
let delays[7] = d2bf
let lvlshift_delay_ns = vecmax(delays) * 1e9
echo lvlshift_delay_ns = $&lvlshift_delay_ns

* supply current with the input high and low, settled
meas tran ih1 avg i(Vidd1) from=55n to=65n
meas tran il1 avg i(Vidd1) from=90n to=100n
meas tran hh1 avg i(Vihi1) from=55n to=65n
meas tran hl1 avg i(Vihi1) from=90n to=100n
meas tran ih2 avg i(Vidd2) from=55n to=65n
meas tran il2 avg i(Vidd2) from=90n to=100n
meas tran hh2 avg i(Vihi2) from=55n to=65n
meas tran hl2 avg i(Vihi2) from=90n to=100n
let static = vector(4)
let static[0] = abs(ih1 + hh1)
let static[1] = abs(il1 + hl1)
let static[2] = abs(ih2 + hh2)
let static[3] = abs(il2 + hl2)
let lvlshift_static_na = vecmax(static) * 1e9
echo lvlshift_static_na = $&lvlshift_static_na

* outputs held through the domain steps, input low (3) and high (4)
let half3 = (v(vhi3)[0] - v(vlo3)[0]) / 2
let r3  = v(out3) - v(vlo3)
let r3b = v(outb3) - v(vlo3)
let r4  = v(out4) - v(vlo4)
let r4b = v(outb4) - v(vlo4)
meas tran o3  max r3  from=150n to=400n
meas tran o3b min r3b from=150n to=400n
meas tran o4  min r4  from=150n to=400n
meas tran o4b max r4b from=150n to=400n
let lvlshift_flips = (o3 gt half3) + (o3b lt half3) + (o4 lt half3) + (o4b gt half3)
echo lvlshift_flips = $&lvlshift_flips
.endc

.end
