* rc_tree, an inverter whose input is a three-node tree with capacitance to VNB
.subckt rc_tree A VGND VNB VPB VPWR Y
X0 Y A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A.t0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.n0 120.5
R1 A.n0 A.t0 60.25
C0 A.n0 VNB 0.5f
C1 A.n0 VGND 0.25f
C2 A.t0 VNB 0.125f
C3 A Y 0.0625f
C4 VGND VNB 1f
.ends
