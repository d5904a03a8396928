* cells for the CDL import tests

.SUBCKT nokit__inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265
+ sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS nokit__inv_2

.SUBCKT nokit__narrow A VGND VNB Y
MMN0 Y A n1 VNB nfet_01v8 m=1 w=0.41 l=0.15 mult=1
MMN1 n1 A VGND VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1
.ENDS

.SUBCKT nokit__diode_2 DIODE VGND VNB VPB VPWR
dI7 VNB DIODE ndiode m=1 area=0.4347 pj=2.64
.ENDS nokit__diode_2

.SUBCKT nokit__mult_2 A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=2
.ENDS nokit__mult_2

.SUBCKT nokit__unknown_param A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 nf=2
.ENDS nokit__unknown_param

.SUBCKT nokit__garbled_w A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.6.5 l=0.15 mult=1
.ENDS nokit__garbled_w

.SUBCKT nokit__bare_sa A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa
.ENDS nokit__bare_sa

.SUBCKT nokit__garbled_sd A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sd=0.2x8
.ENDS nokit__garbled_sd

.SUBCKT nokit__no_l A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 mult=1
.ENDS nokit__no_l

.SUBCKT nokit__no_m A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 w=0.65 l=0.15 mult=1
.ENDS nokit__no_m

.SUBCKT nokit__m_zero A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=0 w=0.65 l=0.15 mult=1
.ENDS nokit__m_zero

.SUBCKT nokit__m_fraction A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1.5 w=0.65 l=0.15 mult=1
.ENDS nokit__m_fraction

.SUBCKT nokit__unknown_model A VGND VNB Y
MMN0 Y A VGND VNB nfet_g5v0d10v5 m=1 w=0.65 l=0.5 mult=1
.ENDS nokit__unknown_model

.SUBCKT nokit__resistor A Y
rI1 A Y short
.ENDS nokit__resistor

.SUBCKT nokit__topography A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 topography=flat
.ENDS nokit__topography
