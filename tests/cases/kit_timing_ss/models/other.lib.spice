* case library called from another
.lib shared
.include "devices/nfet_tt.spice"
.endl shared
