* two cards
.model case__model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 4.2e-07 wmax = 5e-07
+ tnom = 30.0
+ lint = 1e-8
.model case__model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 5e-07 wmax = 1e-06
+ tnom = 30.0
+ lint = 2e-8
+ tnom = 31.0
