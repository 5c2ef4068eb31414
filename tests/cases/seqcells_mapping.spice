* SPICE netlist in the form of make seqmap

.SUBCKT alt3lvl_seq a b y VPWR VGND
X0 VGND VGND VPWR VPWR 1 _NC0 sky130_fd_sc_hd__conb_1
X1 a b VGND VGND VPWR VPWR y sky130_fd_sc_hd__nand2_1
X2 a 1 VGND VGND VPWR
+ VPWR _NC1 sky130_fd_sc_hd__nand2_1
.ENDS alt3lvl_seq
