* rc_split, net A in two pieces: the pin and the gate are not joined
.subckt rc_split A VGND VNB VPB VPWR Y
X0 Y A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 12
R1 A.n1 A.t0 15
C0 A.n0 VNB 0.1f
.ends
