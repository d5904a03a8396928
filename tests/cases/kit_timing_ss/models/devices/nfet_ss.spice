* case nfet cards
.param sky130_fd_pr__nfet_01v8__toxe_slope = 0.0
.subckt sky130_fd_pr__nfet_01v8 d g s b
+ vth0 = {0.4 + sky130_fd_pr__nfet_01v8__toxe_slope}
.ends
