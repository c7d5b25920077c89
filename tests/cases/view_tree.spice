* view_tree, an inverter whose input A is a three-node tree: the pin and one gate on each branch
.subckt view_tree A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 150
R1 A A.t1 250
R2 Y Y.t0 40
R3 Y Y.t1 40
R4 VGND VGND.t0 5
R5 VPWR VPWR.t0 5
C0 A VGND 0.1f
C1 A.t0 VNB 0.2f
C2 A.t1 VPB 0.3f
C3 A Y 0.05f
C4 Y VNB 0.4f
C5 VGND VNB 1f
.ends
