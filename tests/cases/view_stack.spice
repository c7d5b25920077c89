* view_stack, an output Z with two NMOS fingers into one node a_1, an enable NMOS from a_1 to
* VGND and a PMOS pull-up
.subckt view_stack A B EN VGND VNB VPB VPWR Z
X0 Z.t0 A.t0 a_1.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.088 ps=0.92 w=0.65 l=0.15
X1 a_1.t1 A.t1 Z.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X2 a_1.t2 EN.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Z.t2 B.t0 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 Z Z.n0 50
R1 Z.n0 Z.t0 30
R2 Z.n0 Z.t1 30
R3 Z Z.t2 80
R4 A A.t0 100
R5 A A.t1 100
R6 a_1.t0 a_1.n0 20
R7 a_1.n0 a_1.t1 20
R8 a_1.n0 a_1.t2 40
R9 EN EN.t0 60
R10 B B.t0 60
R11 VGND VGND.t0 5
R12 VPWR VPWR.t0 5
C0 Z.n0 VNB 0.3f
C1 Z VGND 0.2f
C2 Z A 0.05f
C3 Z a_1.t0 0.02f
C4 a_1.n0 VNB 0.1f
C5 A.t0 VNB 0.1f
C6 Z.t2 VPB 0.05f
C7 VGND VNB 1f
.ends
