* omber leakage sky130_fd_sc_hdll__xnor2_1 ss 1.44 V on sky130A/libs.tech/ngspice/corners/leak.spice (leak)
* made-up run folder for the twin report tests, never simulated
