* rc_mesh, an inverter whose output wire closes a loop
.subckt rc_mesh A VGND VNB VPB VPWR Y
X0 Y.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 Y Y.n0 40
R1 Y.n0 Y.t0 25
R2 Y.n0 Y.n1 15
R3 Y.n1 Y.t1 30
R4 Y.t0 Y.t1 90
C0 Y.n0 VNB 0.2f
.ends
