* a subcircuit closed under another name
.SUBCKT nokit__ends_other A VGND VNB Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
.ENDS nokit__inv_2
