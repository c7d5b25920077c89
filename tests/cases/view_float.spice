* view_float, an input A on a three-high NMOS stack whose inner nets m1 and m2 float when the
* channels on either side are off, and on a PMOS pull-up of the output Y
.subckt view_float A B C VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 m1.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.088 ps=0.92 w=0.65 l=0.15
X1 m1.t1 B.t0 m2.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.088 ps=0.92 w=0.65 l=0.15
X2 m2.t1 C.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 100
R1 A A.t1 100
R2 m1.t0 m1.t1 20
R3 m2.t0 m2.t1 20
R4 Y Y.t0 40
R5 Y Y.t1 40
R6 B B.t0 60
R7 C C.t0 60
R8 VGND VGND.t0 5
R9 VPWR VPWR.t0 5
C0 A VGND 0.1f
C1 m1.t0 VNB 0.2f
C2 m2.t0 VNB 0.3f
C3 A m1.t0 0.05f
C4 m1.t1 m2.t0 0.04f
C5 Y VNB 0.5f
C6 A.t1 Y 0.03f
C7 VGND VNB 1f
.ends
