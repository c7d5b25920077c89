* rc_tie, internal nodes at equal resistance from two ports
* a_1's ports are a_1.t1 then a_1.t0, in the order of the device cards.
.subckt rc_tie A VGND VNB VPB VPWR Y
X0 a_1.t1 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A.t1 a_1.t0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 20
R1 A.n0 A.t0 20
R2 A.n0 A.t1 20
R3 a_1.t0 a_1.n0 35
R4 a_1.n0 a_1.t1 35
C0 A.n0 a_1.n0 0.1f
.ends
