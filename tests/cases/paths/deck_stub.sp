* omber timed path of 3 stages at tt_150C_1v80 on nokit models, section tt_mm
* The lines of a path deck that omber check paths compare reads, for the cases
* path a21oi_1:A1:A2&!B1 a21oi_1:B1:!A1&A2 inv_1:A:-, input slew 0.055, load 0.0125 in the library's units
* netlists nokit__a21oi_1.spice, nokit__inv_1.spice
option temp=150
