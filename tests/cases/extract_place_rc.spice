* buf_1 with R and C as extresist writes it, by hand: each coupling is in the nodes' capacitance to VNB, and a_27_47 is renamed
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a_27_47.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X a_27_47.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
R0 A A.t0 100
R1 a_27_47.t0 a_27_47.n0 50
R2 a_27_47.n0 a_27_47.t1 50
C0 A VNB 0.6f
C1 A.t0 VNB 0.3f
C2 a_27_47.t0 VNB 0.2f
C3 a_27_47.n0 VNB 0.5f
C4 a_27_47.t1 VNB 0.3f
C5 A VPWR 0.2f
C6 VGND VNB 0.5f
.ends
