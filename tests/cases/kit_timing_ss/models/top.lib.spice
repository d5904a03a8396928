* case model library
.lib ss
.param mc_mm_switch=0
.include "cards/ss.spice"
.endl ss

.lib tt
.lib "other.lib.spice" shared
.endl tt

.lib twice
.include "cards/ss.spice"
.include "devices/nfet_again.spice"
.endl twice

.lib missing
.include "cards/nokit.spice"
.endl missing
