* case nfet cards, a second time
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends
