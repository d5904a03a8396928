* case special nfet, which is another device
.param sky130_fd_pr__special_nfet_01v8__toxe_slope = 0.0
.subckt sky130_fd_pr__special_nfet_01v8 d g s b
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
.ends
