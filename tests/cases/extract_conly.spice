* inv_1 with C alone, written by hand for the capacitance comparison
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 A VNB 1.5f
C1 A VGND 0.45f
C2 Y A 0.05f
C3 Y VNB 0.2f
C4 Y VPWR 0.04f
C5 VGND VNB 0.3f
C6 VPWR Y 0
.ends
