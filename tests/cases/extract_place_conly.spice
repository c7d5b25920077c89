* buf_1 with C alone, written by hand for the placement of capacitors on RC nodes
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
C0 A VNB 0.4f
C1 A VPWR 0.2f
C2 A a_27_47# 0.3f
C3 X a_27_47# 0.1f
C4 a_27_47# VNB 0.6f
C5 VGND VNB 0.5f
C6 X VGND 0
.ends
