* rc_noport, a wire a_9 that reaches neither a pin nor a device
.subckt rc_noport A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 a_9.n0 a_9.n1 12
C0 a_9.n1 VNB 0.1f
.ends
