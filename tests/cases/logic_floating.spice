* logic_floating, an output that always floats
* Y sits on the drains of two transistors whose gates are tied off, so it floats in every vector.
* A drives an inverter whose output n1 goes nowhere else.
.subckt logic_floating A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y VGND VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y VPWR VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
