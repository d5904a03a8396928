* case nfet cards
.SUBCKT sky130_fd_pr__nfet_01v8 d g s b
.ends
