* lod case
.subckt lod_cell A B C VNB a b c d
X0 b A a VNB sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.125 ps=1 w=0.5 l=0.15
X1 c B b VNB sky130_fd_pr__nfet_01v8 ad=0.075 pd=0.8 as=0.075 ps=0.8 w=0.5 l=0.15
X2 c C d VNB sky130_fd_pr__nfet_01v8 ad=0.125 pd=1 as=0.175 ps=1.2 w=0.5 l=0.15
.ends
