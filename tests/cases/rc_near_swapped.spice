* rc_near_swapped, rc_near with the two resistors of A swapped
* A.n0 now lies 30 ohms from the pin and 10 ohms from the gate.
.subckt rc_near_swapped A B VGND VNB VPB VPWR Y
X0 Y A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y B.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 30
R1 A.n0 A.t0 10
R2 B B.n0 50
R3 B B.n1 5
R4 B.n1 B.n0 5
R5 B.n0 B.t0 20
C0 A.n0 B.n0 0.1f
.ends
