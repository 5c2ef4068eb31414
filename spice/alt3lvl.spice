* ----------------------------------------------------------------------------
* alt3lvl.spice  converter top level with the co-simulated sequencer
* ----------------------------------------------------------------------------
* The sequencer model alt3lvl_seq (d_cosim) is defined by each bench, which
* picks the full or the settled-start build.

.include alt3lvl_power.spice

.subckt alt3lvl VBAT VSS VDD LX TOP BOT VOUT VREF IBIAS CLK RESETN

* ----------------------------------------------------------------------------
* Sequencer inputs
* ----------------------------------------------------------------------------
Xbuf_clk     CLK     VSS VSS VDD VDD clk_b     sky130_fd_sc_hd__buf_2
Xbuf_rst     RESETN  VSS VSS VDD VDD rst_b     sky130_fd_sc_hd__buf_2
Xbuf_reglow  reglow  VSS VSS VDD VDD reglow_b  sky130_fd_sc_hd__buf_2
Xbuf_fchigh  fchigh  VSS VSS VDD VDD fchigh_b  sky130_fd_sc_hd__buf_2
Xbuf_vbgood  vbgood  VSS VSS VDD VDD vbgood_b  sky130_fd_sc_hd__buf_2
Xbuf_sign    sign    VSS VSS VDD VDD sign_b    sky130_fd_sc_hd__buf_2
Xbuf_tondone tondone VSS VSS VDD VDD tondone_b sky130_fd_sc_hd__buf_2
Xbuf_zero    zero    VSS VSS VDD VDD zero_b    sky130_fd_sc_hd__buf_2

* One threshold only. An input sampled between two thresholds reads as
* unknown, and Icarus takes 0 to x and x to 1 as two edges, so a clock edge
* with a time point inside that band ran the dual-edge sequencer twice.
Aadc [clk_b rst_b reglow_b fchigh_b vbgood_b sign_b tondone_b zero_b]
+ [d_clk d_rst d_reglow d_fchigh d_vbgood d_sign d_tondone d_zero] seq_in
.model seq_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
Aseq [d_clk d_rst d_reglow d_fchigh d_vbgood d_sign d_tondone d_zero]
+ [d_g0 d_g1 d_g2 d_g3 d_damp d_preu d_pred d_soft d_snsen d_tonstart d_regstrobe d_fcstrobe d_ztimeout] alt3lvl_seq

* ztimeout is high for a half period after each zero state that the sequencer
* ended at its edge bound, and is read by the benches only.
Adac [d_g0 d_g1 d_g2 d_g3 d_damp d_preu d_pred d_soft d_snsen d_tonstart d_regstrobe d_fcstrobe d_ztimeout]
+ [a_g0 a_g1 a_g2 a_g3 a_damp a_preu a_pred a_soft a_snsen a_tonstart a_regstrobe a_fcstrobe ztimeout] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.5n t_fall=0.5n)

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------
Xbuf_g0       a_g0        VSS VSS VDD VDD g0c       sky130_fd_sc_hd__buf_2
Xbuf_g1       a_g1        VSS VSS VDD VDD g1c       sky130_fd_sc_hd__buf_2
Xbuf_g2       a_g2        VSS VSS VDD VDD g2c       sky130_fd_sc_hd__buf_2
Xbuf_g3       a_g3        VSS VSS VDD VDD g3c       sky130_fd_sc_hd__buf_2
Xbuf_damp     a_damp      VSS VSS VDD VDD dampc     sky130_fd_sc_hd__buf_2
Xbuf_preu     a_preu      VSS VSS VDD VDD preu      sky130_fd_sc_hd__buf_2
Xbuf_pred     a_pred      VSS VSS VDD VDD pred      sky130_fd_sc_hd__buf_2
Xbuf_soft     a_soft      VSS VSS VDD VDD soft      sky130_fd_sc_hd__buf_2
Xbuf_snsen    a_snsen     VSS VSS VDD VDD snsen     sky130_fd_sc_hd__buf_2
Xbuf_tonstart a_tonstart  VSS VSS VDD VDD tonstart  sky130_fd_sc_hd__buf_2
Xbuf_regstrb  a_regstrobe VSS VSS VDD VDD regstrobe sky130_fd_sc_hd__buf_2
Xbuf_fcstrb   a_fcstrobe  VSS VSS VDD VDD fcstrobe  sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Power stage
* ----------------------------------------------------------------------------
Xpwr VBAT VSS VDD TOP BOT LX VOUT g0c g1c g2c g3c dampc preu pred zero lost alt3lvl_power

* ----------------------------------------------------------------------------
* Sensing and timing
* ----------------------------------------------------------------------------
Xbias VDD VSS IBIAS snsen tonstart isns iton alt3lvl_bias
Xsns  VDD VSS LX snsen isns sign zsns alt3lvl_sensor
Xzk   VDD VSS LX snsen isns sign zsns zero alt3lvl_zerokill
Xlsfc VDD VSS fcstrobe VBAT VSS samph samphb lost alt3lvl_lvlshift
Xfc   VBAT VSS VDD TOP VREF fcstrobe samph samphb fchigh vbgood alt3lvl_fccomp
Xreg  VDD VSS VOUT VREF regstrobe reglow alt3lvl_regcomp
Xton  VBAT VSS VDD VREF tonstart soft iton tondone alt3lvl_ontime

.ends alt3lvl
