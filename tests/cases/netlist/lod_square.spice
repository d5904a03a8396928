* a square nfet whose channel runs along y, drawn 0.42 um by 0.42 um
.subckt lod_square A VNB a b
X0 a A b VNB sky130_fd_pr__nfet_01v8 ad=0.21 pd=1.84 as=0.1386 ps=1.5 w=0.42 l=0.42
.ends
