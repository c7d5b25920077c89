* rc_near, a capacitor between internal nodes of A and B
* A.n0 lies 10 ohms from the pin and 30 ohms from the gate. B.n0 lies 10 ohms from the pin
* through B.n1, 50 ohms directly, and 20 ohms from the gate.
.subckt rc_near A B VGND VNB VPB VPWR Y
X0 Y A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y B.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 10
R1 A.n0 A.t0 30
R2 B B.n0 50
R3 B B.n1 5
R4 B.n1 B.n0 5
R5 B.n0 B.t0 20
C0 A.n0 B.n0 0.1f
.ends
