* Written for the tests in the form of ext2spice output for sky130_fd_sc_hd__nand2_1

.subckt sky130_fd_sc_hd__nand2_1 Y VPWR A VGND
+ B VPB VNB
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.06825 pd=0.86 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.06825 ps=0.86 w=0.65 l=0.15
C0 VPWR Y 0.2f
C1 A B 0.05f
C2 a_113_47# VPB 0
C3 Y VNB 0.1f $ **FLOATING
C4 VPB VNB 0.3f
.ends
