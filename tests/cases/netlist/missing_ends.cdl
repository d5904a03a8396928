* a subcircuit that is never closed
.SUBCKT nokit__inv_2 A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
