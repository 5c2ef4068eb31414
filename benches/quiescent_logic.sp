alt3lvl mapped sequencer alone, idle in regulation
* ----------------------------------------------------------------------------
* quiescent_logic.sp  mapped sequencer at transistor level, no load
* ----------------------------------------------------------------------------
* benches/quiescent.py puts the corner's header, the kit cells and the mapped
* sequencer in front of this text, and fills in the input levels, the time
* marks and the stop time.

* Supplies
* Only VLOGIC feeds the sequencer. The clock buffer has its own rail, and a
* twin buffer with no load gives the part of that rail which the converter
* run already holds. The input buffers and output loads are on VEDGE, which
* is not counted.
Vlogic  vlogic  0 {vdd}
Vclkdrv vclkdrv 0 {vdd}
Vclkref vclkref 0 {vdd}
Vedge   vedge   0 {vdd}

* Clock and reset as in board.inc
Vclk  clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
Rclk  clk_src clk 1k
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
Rrst  rst_src resetn 1k

* A time point every 100 ps through the start of each clock edge
Vmark mark 0 pwl(@marks@)
Rmark mark 0 1k

Xbuf_clk    clk    0 0 vclkdrv vclkdrv clk_b   sky130_fd_sc_hd__buf_2
Xbuf_clkref clk    0 0 vclkref vclkref clk_ref sky130_fd_sc_hd__buf_2
Xbuf_rst    resetn 0 0 vedge   vedge   rst_b   sky130_fd_sc_hd__buf_2

* Idle inputs at the levels of the no-load converter
Vreglow  reglow  0 {@reg_low@ * vdd}
Vfchigh  fchigh  0 {@fc_high@ * vdd}
Vvbgood  vbgood  0 {@vbat_good@ * vdd}
Vsign    sign    0 {@il_pos@ * vdd}
Vtondone tondone 0 {@ton_done@ * vdd}
Vzero    zero    0 {@zero@ * vdd}

Xbuf_reglow  reglow  0 0 vedge vedge reglow_b  sky130_fd_sc_hd__buf_2
Xbuf_fchigh  fchigh  0 0 vedge vedge fchigh_b  sky130_fd_sc_hd__buf_2
Xbuf_vbgood  vbgood  0 0 vedge vedge vbgood_b  sky130_fd_sc_hd__buf_2
Xbuf_sign    sign    0 0 vedge vedge sign_b    sky130_fd_sc_hd__buf_2
Xbuf_tondone tondone 0 0 vedge vedge tondone_b sky130_fd_sc_hd__buf_2
Xbuf_zero    zero    0 0 vedge vedge zero_b    sky130_fd_sc_hd__buf_2

* Sequencer
Xseq clk_b rst_b reglow_b fchigh_b vbgood_b sign_b tondone_b zero_b
+ g0 g1 g2 g3 damp pre_en pre_up pre_dn soft_start sns_en ton_start reg_strobe fc_strobe zero_timeout
+ vlogic 0 alt3lvl_seq

* Output loads as in alt3lvl.spice
Xbuf_g0       g0         0 0 vedge vedge g0c       sky130_fd_sc_hd__buf_2
Xbuf_g1       g1         0 0 vedge vedge g1c       sky130_fd_sc_hd__buf_2
Xbuf_g2       g2         0 0 vedge vedge g2c       sky130_fd_sc_hd__buf_2
Xbuf_g3       g3         0 0 vedge vedge g3c       sky130_fd_sc_hd__buf_2
Xbuf_damp     damp       0 0 vedge vedge dampc     sky130_fd_sc_hd__buf_2
Xbuf_preu     pre_up     0 0 vedge vedge preu      sky130_fd_sc_hd__buf_2
Xbuf_pred     pre_dn     0 0 vedge vedge pred      sky130_fd_sc_hd__buf_2
Xbuf_soft     soft_start 0 0 vedge vedge soft      sky130_fd_sc_hd__buf_2
Xbuf_snsen    sns_en     0 0 vedge vedge snsen     sky130_fd_sc_hd__buf_2
Xbuf_tonstart ton_start  0 0 vedge vedge tonstart  sky130_fd_sc_hd__buf_2
Xbuf_regstrb  reg_strobe 0 0 vedge vedge regstrobe sky130_fd_sc_hd__buf_2
Xbuf_fcstrb   fc_strobe  0 0 vedge vedge fcstrobe  sky130_fd_sc_hd__buf_2

.save v(vlogic) i(vlogic) v(vclkdrv) i(vclkdrv) v(vclkref) i(vclkref) v(clk_b) v(rst_b)
.save v(g0) v(g1) v(g2) v(g3) v(damp) v(pre_en) v(pre_up) v(pre_dn) v(soft_start) v(sns_en) v(ton_start)
.save v(reg_strobe) v(fc_strobe) v(zero_timeout)

.option klu
.tran 5n @stop@ 0 50n

.control
run
write quiescent_logic.raw
rusage time
.endc

.end
