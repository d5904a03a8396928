* case corner file
.include "../devices/nfet_ss.spice"
.param
+ sw_vth0_sky130_fd_pr__nfet_01v8 = 0.015
+ sw_vth0_sky130_fd_pr__nfet_01v8_lvt = 0.02
.include "./../devices/special.spice"
