* reduce_nand, a nand2 whose A and Y are RC trees, B a single node and a_1 two terminals
* A.n0 lies 100 ohms from the gate A.t0, Y.n0 30 ohms from the drain Y.t0, each its net's nearest
* port. C10 to C12 couple those internal nodes to other signal nets.
.subckt reduce_nand A B VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 a_1.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.0878 ps=0.92 w=0.65 l=0.15
X1 a_1.t1 B VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.0878 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X2 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.135 ps=1.27 w=1 l=0.15
X3 VPWR B Y.t1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.27 ps=2.54 w=1 l=0.15
R0 A A.n0 150
R1 A.n0 A.t0 100
R2 A.n0 A.t1 120
R3 Y Y.n0 40
R4 Y.n0 Y.t0 30
R5 Y.n0 Y.t1 35
R6 a_1.t0 a_1.t1 20
R7 VGND VGND.t0 5
C0 A VGND 0.1f
C1 A.n0 VNB 0.3f
C2 A.t0 VNB 0.15f
C3 A.t1 VPB 0.2f
C4 Y VNB 0.25f
C5 Y.n0 VNB 0.2f
C6 Y.t0 VNB 0.1f
C7 Y.t1 VPB 0.15f
C8 B VNB 0.2f
C9 a_1.t0 VNB 0.05f
C10 A.n0 Y.n0 0.05f
C11 B Y.n0 0.03f
C12 A.n0 B 0.02f
C13 A Y 0.04f
C14 VGND VNB 1f
C15 VPWR VPB 0.5f
C16 VGND.t0 VNB 0.02f
.ends
