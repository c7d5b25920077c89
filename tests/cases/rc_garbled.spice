* rc_garbled, an R card whose value is a node name
.subckt rc_garbled A VGND VNB VPB VPWR Y
X0 Y A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 12
R1 A.n0 A.t0 A.t1
.ends
