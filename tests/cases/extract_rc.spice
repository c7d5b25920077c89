* inv_1 with R and C, written by hand with the capacitance of extract_conly.spice spread over each net's nodes
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A.t0 100
R1 A A.t1 120
R2 Y Y.t0 80
R3 Y Y.t1 90
C0 A VNB 0.9f
C1 A.t0 VNB 0.3f
C2 A.t1 VNB 0.3f
C3 A VGND 0.45f
C4 A Y 0.05f
C5 Y VNB 0.1f
C6 Y.t0 VNB 0.05f
C7 Y.t1 VNB 0.05f
C8 Y VPWR 0.04f
C9 VGND VNB 0.3f
.ends
