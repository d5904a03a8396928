* omber leakage sky130_fd_sc_hdll__a21oi_2 tt 1.8 V on sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak)
* made-up run folder for the twin report tests, never simulated
