* logic_fight, two inverters fighting on Y
* Y fights whenever A and B differ, which the logic stage must report as X.
* The PMOS are 2.5 um wide so that the fight settles near mid-rail. With the kit's inv_1 sizes
* (1 um PMOS, 0.65 um NMOS) it settles at about 0.21 V, just above the 10% level.
.subckt logic_fight A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.5e+06u l=150000u
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.5e+06u l=150000u
.ends
