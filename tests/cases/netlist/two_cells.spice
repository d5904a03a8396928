* two cells for the import tests
.subckt nokit__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends
.subckt nokit__other_1 A B
R0 A B 100
.ends
