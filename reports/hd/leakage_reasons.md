## Measured reasons

`make reasons` generated this section with the probe driver probes/leakage_reasons/run at commit 40b8e91. It made 252 ngspice runs, at most 5 at once and one thread each, which took 3957 s of ngspice time and 861 s in all. Each probe changes one thing against the baseline and runs the same states at the same corners. The baseline is omber's own kit deck (`omber deck kit`, leakage corner `tt_leak` at tt and `leak` at ss and ff) with its netlist include swapped to a fresh Magic C-only extraction made by extract/magic_extract.tcl. Only the supply blocks of the probed corners are kept, and the whole decks, run at all 16 shipped corners, gave the same value to 1e-5 in every probed state. An error is ours less the kit's, over the kit's, with the power drawn from VPWR and VPB as omber counts it. Each entry gives the cell's median signed error over its states, then its worst state's error, in percent.

| probe | cell | tt_025C_1v80 | tt_100C_1v80 | ss_100C_1v60 | ss_n40C_1v60 | ff_100C_1v95 |
|---|---|---|---|---|---|---|
| baseline: omber's kit deck on the Magic extraction | a21oi_2 | -20.0 / -25.1 | -12.5 / -17.0 | -13.6 / -17.8 | -0.3 / -9.9 | -13.0 / -16.9 |
|  | xnor2_1 | -16.9 / +58.9 | -15.3 / +35.0 | -9.3 / +49.8 | +0.5 / +3.0 | -9.9 / +49.5 |
|  | mux2i_1 | -61.2 / +98.4 | -51.4 / -77.3 | -44.4 / +79.8 | -0.3 / +67.1 | -44.8 / +78.6 |
|  | einvp_8 | -19.4 / -67.5 | -9.1 / -73.0 | -5.4 / -43.1 | -2.0 / +18.4 | -3.0 / -44.5 |
|  | nand4_4 | -1.8 / -99.6 | -5.6 / +26.1 | -1.0 / +27.2 | -32.3 / +131.6 | -1.0 / +26.4 |
|  | dfrtp_4 | -42.8 / -48.5 | -42.5 / -45.7 | -35.0 / -46.0 | +0.8 / -27.9 | -36.1 / -45.8 |
| 1. off devices alone at their bias, summed | a21oi_2 | -20.0 / -25.1 | -12.5 / -17.0 | -13.6 / -17.8 | -0.3 / -10.0 | -13.0 / -16.9 |
|  | xnor2_1 | -16.9 / +58.9 | -15.3 / +35.0 | -9.3 / +49.8 | +0.5 / +1.9 | -9.9 / +49.5 |
|  | mux2i_1 | -61.2 / +98.4 | -51.4 / -77.3 | -44.4 / +79.8 | -0.4 / +65.6 | -44.8 / +78.6 |
|  | einvp_8 | -19.6 / -67.4 | -9.1 / -73.0 | -5.4 / -43.1 | -2.2 / -18.6 | -3.0 / -44.5 |
|  | nand4_4 | -2.5 / -99.6 | -6.1 / +26.1 | -1.2 / +27.2 | -25.4 / +141.0 | -1.1 / +26.4 |
|  | dfrtp_4 | -42.8 / -48.5 | -42.5 / -45.7 | -35.0 / -46.0 | +0.8 / -28.1 | -36.1 / -45.8 |
| 2. the kit's plain netlist | a21oi_2 | -5.3 / -23.6 | -14.0 / -17.1 | -14.5 / -17.8 | +45.1 / +201.1 | -13.8 / -16.9 |
|  | xnor2_1 | -13.2 / +82.0 | -15.8 / -24.0 | -9.4 / +49.0 | +11.2 / +289.3 | -10.0 / +48.8 |
|  | mux2i_1 | -59.2 / +113.8 | -51.8 / -77.6 | -44.5 / +79.2 | +10.7 / +322.2 | -44.9 / +78.1 |
|  | einvp_8 | +6.9 / +103.8 | -22.7 / -73.4 | -6.1 / -43.2 | +354.4 / +736.7 | -3.6 / -44.5 |
|  | nand4_4 | +121.7 / +321.6 | -59.5 / -75.2 | -7.2 / +27.2 | +43.0 / +1862.0 | -6.9 / +26.4 |
|  | dfrtp_4 | -40.2 / -45.3 | -42.8 / -46.1 | -35.1 / -46.1 | +10.5 / +26.8 | -36.1 / -45.9 |
| 3. sa=0.265 sb=0.265 sd=0.28 (um) on every device | a21oi_2 | +652.2 / +765.1 | +260.8 / +357.9 | +283.1 / +444.0 | +1.5 / +90.9 | +256.0 / +434.8 |
|  | xnor2_1 | +518.6 / +583.0 | +240.7 / +261.4 | +221.2 / +240.9 | +2.7 / -38.6 | +205.8 / +223.8 |
|  | mux2i_1 | +35.7 / +407.7 | +25.1 / +195.7 | +26.0 / +189.9 | +0.0 / -16.3 | +24.3 / +175.1 |
|  | einvp_8 | +81.6 / +389.4 | +6.2 / +235.5 | +54.0 / +249.9 | -12.0 / -34.8 (1 unsolved) | +56.3 / +233.4 |
|  | nand4_4 | -48.2 / +1210.8 | -28.4 / +448.2 | -46.2 / +492.8 | -52.9 / +120.8 | -46.2 / +441.7 |
|  | dfrtp_4 | +254.5 / +292.0 | +129.4 / +157.3 | +111.1 / +146.8 | -0.8 / -36.5 | +103.2 / +137.4 |
| 4. igcmod=1, igbmod=1 on every card | a21oi_2 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 |
|  | xnor2_1 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 |
|  | mux2i_1 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 |
|  | einvp_8 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 |
|  | nand4_4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 |
|  | dfrtp_4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 | stopped by BSIM4 |
| 4. igcmod=1, igbmod=1 on the pfet_01v8_hvt cards | a21oi_2 | -20.0 / -25.1 | -12.5 / -17.0 | -13.6 / -17.8 | -0.3 / -9.9 | -13.0 / -16.9 |
|  | xnor2_1 | -16.9 / +58.9 | -15.3 / +35.0 | -9.3 / +49.8 | +0.5 / +3.1 | -9.9 / +49.5 |
|  | mux2i_1 | -61.2 / +98.4 | -51.4 / -77.3 | -44.4 / +79.8 | -0.3 / +67.2 | -44.8 / +78.6 |
|  | einvp_8 | -19.4 / -67.5 | -9.1 / -73.0 | -5.4 / -43.1 | -2.0 / +18.2 | -3.0 / -44.5 |
|  | nand4_4 | -1.6 / -99.6 | -5.6 / +26.1 | -1.0 / +27.2 | -31.9 / +132.0 | -1.0 / +26.4 |
|  | dfrtp_4 | -42.8 / -48.5 | -42.5 / -45.7 | -35.0 / -46.0 | +0.8 / -27.9 | -36.1 / -45.8 |
| 5. tnom 25 C | a21oi_2 | +8.7 / +15.4 | +12.8 / +20.4 | +16.5 / +21.4 | -0.2 / +11.2 | +16.2 / +21.3 |
|  | xnor2_1 | +12.1 / +67.1 | +13.1 / +60.1 | +18.5 / +71.4 | +1.0 / +10.8 | +16.9 / +70.4 |
|  | mux2i_1 | -48.2 / +108.3 | -34.9 / +83.5 | -28.2 / +104.9 | -0.0 / +82.7 | -28.5 / +103.1 |
|  | einvp_8 | -5.3 / -63.6 | +17.5 / -66.3 | +16.6 / +61.5 | -0.9 / +24.1 | +18.6 / +58.7 |
|  | nand4_4 | +5.7 / -99.5 | +36.4 / +69.0 | +18.4 / +72.6 | -31.3 / +133.2 | +18.3 / +69.0 |
|  | dfrtp_4 | -24.8 / -32.3 | -21.8 / -26.5 | -16.8 / -28.6 | +1.3 / -26.1 | -18.4 / -28.8 |
| 5. tnom 27 C | a21oi_2 | -0.9 / +9.3 | +4.4 / +10.1 | +5.5 / +14.1 | -0.2 / +7.5 | +5.6 / +13.9 |
|  | xnor2_1 | -0.8 / +63.7 | +0.7 / +48.5 | +6.4 / +62.3 | +0.8 / +7.5 | +5.3 / +61.6 |
|  | mux2i_1 | -54.0 / +104.1 | -42.1 / +74.1 | -35.5 / +94.3 | -0.2 / +76.1 | -35.6 / +92.7 |
|  | einvp_8 | -11.5 / -65.3 | +5.5 / -69.2 | +7.1 / +46.5 | -1.4 / +21.7 | +9.3 / +44.9 |
|  | nand4_4 | +2.3 / -99.5 | +16.1 / +50.3 | +9.7 / +52.8 | -31.7 / +132.4 | +9.7 / +50.5 |
|  | dfrtp_4 | -32.8 / -39.6 | -30.9 / -34.9 | -24.8 / -36.2 | +1.1 / -26.9 | -26.1 / -36.2 |
| 6. lint and wint of the legacy card | a21oi_2 | -20.0 / -25.1 | -12.5 / -17.0 | -17.6 / +1457.4 | +58.4 / +663.4 | -71.0 / -91.3 |
|  | xnor2_1 | -16.9 / +58.9 | -15.3 / +35.0 | +259.6 / +2408.7 | +76.6 / +101.1 | -75.4 / -79.6 |
|  | mux2i_1 | -61.2 / +98.4 | -51.4 / -77.3 | +209.4 / +2370.0 | +65.1 / +101.8 | -79.6 / -95.9 |
|  | einvp_8 | -19.4 / -67.5 | -9.1 / -73.0 | stopped by BSIM4 | stopped by BSIM4 | -35.4 / -91.9 |
|  | nand4_4 | -1.8 / -99.6 | -5.6 / +26.1 | +4444.2 / +6099.5 | -82.0 / -99.9 | +13.6 / -86.8 |
|  | dfrtp_4 | -42.8 / -48.5 | -42.5 / -45.7 | -75.4 / +157.6 | +238.8 / +441.5 | -79.4 / -85.3 |
| 6. lint and wint 0 | a21oi_2 | stopped by BSIM4 | stopped by BSIM4 | +6298.1 / +57661.8 | +19970.2 / +41074.9 | +15612.0 / +148400.9 |
|  | xnor2_1 | stopped by BSIM4 | stopped by BSIM4 | +39079.7 / +49508.4 | +40367.9 / +40635.3 | +105547.2 / +128980.4 |
|  | mux2i_1 | stopped by BSIM4 | stopped by BSIM4 | +16500.1 / +30102.4 | +32581.8 / +40355.8 | +45977.3 / +78924.5 |
|  | einvp_8 | stopped by BSIM4 | stopped by BSIM4 | +3376.0 / +51618.9 | +15572.2 / +40996.2 | +10147.4 / +132392.4 |
|  | nand4_4 | stopped by BSIM4 | stopped by BSIM4 | +65.6 / +87202.8 | -73.3 / +41201.9 | +61.0 / +211162.0 |
|  | dfrtp_4 | stopped by BSIM4 | stopped by BSIM4 | +16954.8 / +20380.9 | +26950.5 / +28632.6 | +48055.0 / +55889.3 |
| 7. ngbehavior=hs | a21oi_2 | -20.0 / -25.1 | -12.5 / -17.0 | -13.6 / -17.8 | -0.3 / -9.9 | -13.0 / -16.9 |
|  | xnor2_1 | -16.9 / +58.9 | -15.3 / +35.0 | -9.3 / +49.8 | +0.5 / +3.0 | -9.9 / +49.5 |
|  | mux2i_1 | -61.2 / +98.4 | -51.4 / -77.3 | -44.4 / +79.8 | -0.3 / +67.1 | -44.8 / +78.6 |
|  | einvp_8 | -19.4 / -67.5 | -9.1 / -73.0 | -5.4 / -43.1 | -2.0 / +18.4 | -3.0 / -44.5 |
|  | nand4_4 | -1.8 / -99.6 | -5.6 / +26.1 | -1.0 / +27.2 | -32.3 / +131.6 | -1.0 / +26.4 |
|  | dfrtp_4 | -42.8 / -48.5 | -42.5 / -45.7 | -35.0 / -46.0 | +0.8 / -27.9 | -36.1 / -45.8 |
| ngbehavior=hsa | a21oi_2 | -20.0 / -25.1 | -12.5 / -17.0 | -13.6 / -17.8 | -0.3 / -9.9 | -13.0 / -16.9 |
|  | xnor2_1 | -16.9 / +58.9 | -15.3 / +35.0 | -9.3 / +49.8 | +0.5 / +3.0 | -9.9 / +49.5 |
|  | mux2i_1 | -61.2 / +98.4 | -51.4 / -77.3 | -44.4 / +79.8 | -0.3 / +67.1 | -44.8 / +78.6 |
|  | einvp_8 | -19.4 / -67.5 | -9.1 / -73.0 | -5.4 / -43.1 | -2.0 / +18.4 | -3.0 / -44.5 |
|  | nand4_4 | -1.8 / -99.6 | -5.6 / +26.1 | -1.0 / +27.2 | -32.3 / +131.6 | -1.0 / +26.4 |
|  | dfrtp_4 | -42.8 / -48.5 | -42.5 / -45.7 | -35.0 / -46.0 | +0.8 / -27.9 | -36.1 / -45.8 |
| sa and sb measured on the layout | a21oi_2 | -2.0 / -2.9 | -1.6 / -1.8 | -1.6 / -1.8 | -1.4 / -4.6 | -1.6 / -1.8 |
|  | xnor2_1 | -1.3 / +5.5 | -1.7 / +2.8 | -0.9 / +5.9 | -0.3 / -24.9 | -1.0 / +5.9 |
|  | mux2i_1 | -7.3 / -12.0 | -7.1 / -12.4 | -6.2 / -11.1 | -0.6 / -5.1 | -6.3 / -11.2 |
|  | einvp_8 | -5.7 / -9.8 | -3.5 / -12.1 | -2.0 / -7.0 | -0.1 / +4.1 (1 unsolved) | -1.6 / -7.4 |
|  | nand4_4 | -1.3 / -99.6 | -5.5 / -9.2 | -0.8 / -2.0 | -32.2 / +131.7 | -0.7 / -1.9 |
|  | dfrtp_4 | -4.0 / -4.6 | -5.2 / -5.6 | -4.2 / -5.5 | -0.0 / -31.6 | -4.5 / -5.6 |

Probe 1 runs every device alone, its four terminals held at the cell's node voltages in that state. A device is off when its gate is less than half the supply past its source, and its power is the sum of voltage times current over its terminals. In the states that draw 1 pW or more, the off devices came to 0.959 to 1.001 times the cell's own figure and all devices to 0.998 to 1.001 times. In the states below 1 pW they came to 0.862 to 1.110 and 0.948 to 1.133 times.

In probe 2 the kit's netlist and the extraction hold the same devices (12, 10, 10, 34, 32 and 34 in the order of the table), with equal models, sizes and connections. Only the extraction carries ad, as, pd and ps, with ad and as summing to 3.34, 3.39, 3.77, 8.36, 8.32 and 7.13 um2.

The hdll CDL gives every device of all six twins sa=0.265 sb=0.265 sd=0.28 (um), and probe 3 puts those values on every device of the hd extraction. BSIM4 uses sd only for devices of more than one finger.

The nfet_01v8 cards of both leakage corners set igcmod=0.0, igbmod=0.0, nigc=0.0, nigbinv=0.0 and nigbacc=0.0, and the pfet_01v8_hvt cards igcmod=0.0, igbmod=0.0, nigc=1.0, nigbinv=3.0 and nigbacc=1.0. With the gate current models on every card, BSIM4 stopped every op with `Fatal: nigbacc = 0 is non-positive.`, `Fatal: nigbinv = 0 is non-positive.` and `Fatal: nigc = 0 is non-positive.`. With them on the pfet_01v8_hvt cards only, the largest input source current was 2.06e-16 A, which the table leaves out because it counts VPWR and VPB only.

Every card sets tnom=30.0 (C), and ngspice's tnom option does not reach a card that sets its own, so probe 5 edits the cards.

The tt_leak cards carry the same lint and wint as the legacy tt cards, so at tt the legacy probe repeats the baseline. At ss and ff it takes them from the legacy ss and ff cards of the same bin, and BSIM4 stopped some ops with `Fatal: Dsub = -0.175284 is negative.`. With lint and wint at 0, BSIM4 stopped ops with `Fatal: Dsub = -1.08439 is negative.`, `Fatal: Vsat at current temperature = -136170 is not positive.`, `Fatal: Vsat at current temperature = -146223 is not positive.` and 2 more.

In probe 7 the ngspice log reads `Note: Compatibility modes selected: hs`, and the deck's echo of the variable printed `ngbehavior=hs`. With hsa the log reads `Note: Compatibility modes selected: hs a`. The hs and hsa runs took 60 and 63 s of ngspice time, where the baseline took 238 s.

With the legacy lint and wint, ngspice warned `Warning: Eta0 = -0.000511893 is negative.`, `Warning: Eta0 = -3.07299e-05 is negative.`, `Warning: Eta0 = -8.68152e-05 is negative.` and 2 more. With lint and wint at 0, ngspice warned `Warning: A2 = 1.17029 is larger than 1. A2 is set to 1 and A1 is set to 0.`, `Warning: A2 = 1.32337 is larger than 1. A2 is set to 1 and A1 is set to 0.`, `Warning: Eta0 = -0.211854 is negative.` and 13 more. With ngbehavior=hs, ngspice warned `Warning: m=xx on .subckt line will override multiplier m hierarchy!`. With ngbehavior=hsa, ngspice warned `Warning: m=xx on .subckt line will override multiplier m hierarchy!`.

At the probed corners, the baseline lies more than 10 times below the kit in these states only.

| cell | corner | state | kit (W) | kit over baseline | kit over layout sa and sb |
|---|---|---|---|---|---|
| nand4_4 | tt_025C_1v80 | !A&!B&!C&D | 1.68e-11 | 171 | 170 |
| nand4_4 | tt_025C_1v80 | !A&!B&!C&!D | 1.68e-11 | 227 | 226 |
| nand4_4 | ss_n40C_1v60 | !A&!B&!C&D | 1.285e-11 | 1184 | 1182 |
| nand4_4 | ss_n40C_1v60 | !A&!B&!C&!D | 1.285e-11 | 1192 | 1190 |
| nand4_4 | ss_n40C_1v60 | !A&B&!C&!D | 1.285e-11 | 1098 | 1097 |
| nand4_4 | ss_n40C_1v60 | A&!B&!C&D | 2.875e-11 | 993 | 992 |
| nand4_4 | ss_n40C_1v60 | A&!B&!C&!D | 2.875e-11 | 1009 | 1008 |
| nand4_4 | ss_n40C_1v60 | A&B&!C&!D | 4.381e-11 | 953 | 953 |

With tnom at 27 C, the median absolute error of a21oi_2 and xnor2_1 is within 10% at all five corners, where the baseline missed it at one or more. With sa and sb measured on the layout, the median absolute error of a21oi_2, xnor2_1, mux2i_1 and dfrtp_4 is within 10% at all five corners, where the baseline missed it at one or more. With sa and sb measured on the layout, the median absolute error is within 10% over the solved states of einvp_8 (1 state unsolved at ss_n40C_1v60).

### sa and sb measured on the layout, at every shipped corner

The cards carry BSIM4's length-of-diffusion stress parameters (saref, sbref, ku0, kvth0 and others), which act only where a device has sa and sb, and neither the kit's hd netlist nor the Magic extraction gives any. The driver measures them on each device's own layout. Along the channel, it follows the .mag rectangles of diffusion and gate to the end of the active strip on either side, through any gates in between, and where the strip is ragged it takes BSIM4's average of 1 / (sa + L/2) over the width. The values run from 0.26 to 7.14 um, where the hdll CDL's 0.265 um fits only a device at the end of its strip. The table gives the median absolute error over a cell's states, and over every state of the corner, before and after.

| corner | a21oi_2 | xnor2_1 | mux2i_1 | einvp_8 | nand4_4 | dfrtp_4 | all states |
|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 13.5 to 1.6 | 13.6 to 1.3 | 65.3 to 9.2 | 25.9 to 3.9 | 1.0 to 0.8 | 35.2 to 4.3 | 17.7 to 1.8 |
| ff_100C_1v95 | 13.0 to 1.6 | 13.8 to 1.4 | 64.0 to 9.2 | 24.6 to 3.8 | 1.0 to 0.8 | 36.1 to 4.5 | 16.9 to 1.8 |
| ff_n40C_1v56 | 1.0 to 1.8 | 0.6 to 0.4 | 2.2 to 0.8 | 4.6 to 1.5 | 20.0 to 19.8 | 1.3 to 0.1 | 2.9 to 2.4 |
| ff_n40C_1v65 | 0.9 to 1.2 | 0.4 to 0.2 | 1.6 to 0.4 | 2.6 to 2.6 | 84.3 to 84.2 | 0.7 to 0.1 | 2.0 to 2.4 |
| ff_n40C_1v76 | 0.5 to 0.7 | 0.3 to 0.1 | 1.1 to 0.3 | 11.8 to 2.6 | 83.7 to 83.7 | 0.4 to 0.0 | 2.1 to 1.8 |
| ff_n40C_1v95 | 0.5 to 0.3 | 0.2 to 0.0 | 0.7 to 0.1 | 1.3 to 2.4 (1 and 0 unsolved) | 36.3 to 36.9 | 0.1 to 0.0 | 1.3 to 1.0 |
| ss_100C_1v40 | 13.9 to 1.6 | 13.3 to 1.3 | 66.7 to 9.2 | 26.7 to 3.9 | 1.1 to 0.8 | 34.6 to 4.1 | 18.3 to 1.8 |
| ss_100C_1v60 | 13.6 to 1.6 | 13.5 to 1.3 | 65.6 to 9.2 | 26.1 to 3.9 | 1.1 to 0.8 | 35.0 to 4.2 | 17.8 to 1.8 |
| ss_n40C_1v28 | 3.9 to 3.9 | 3.1 to 3.7 | 10.1 to 4.6 | 13.4 to 14.4 | 84.9 to 84.8 | 7.7 to 0.4 | 9.7 to 4.5 |
| ss_n40C_1v35 | 2.2 to 3.2 | 2.1 to 2.0 | 6.7 to 3.0 | 5.0 to 6.2 | 55.6 to 55.3 | 5.4 to 0.3 | 5.4 to 3.0 |
| ss_n40C_1v40 | 1.5 to 2.7 | 1.5 to 1.5 | 5.2 to 2.2 | 2.9 to 2.0 | 85.0 to 84.9 | 3.7 to 0.1 | 4.5 to 2.9 |
| ss_n40C_1v44 | 1.1 to 2.6 | 1.2 to 1.1 | 4.1 to 1.6 | 13.7 to 10.8 | 84.7 to 84.6 | 2.9 to 0.2 | 4.5 to 4.0 |
| ss_n40C_1v60 | 0.4 to 1.4 | 0.5 to 0.3 | 1.9 to 0.6 | 5.1 to 0.5 (0 and 1 unsolved) | 65.1 to 65.4 | 1.1 to 0.1 | 2.7 to 2.6 |
| ss_n40C_1v76 | 0.5 to 0.7 | 0.3 to 0.1 | 1.1 to 0.3 | 2.0 to 3.9 | 58.6 to 58.5 | 0.4 to 0.0 | 2.0 to 1.8 |
| tt_025C_1v80 | 20.0 to 2.0 | 22.4 to 1.8 | 82.3 to 9.7 | 41.3 to 5.7 | 1.9 to 1.3 | 42.8 to 4.0 | 25.1 to 2.4 |
| tt_100C_1v80 | 12.5 to 1.6 | 19.6 to 2.2 | 62.3 to 7.6 | 20.4 to 3.5 | 6.1 to 5.5 | 42.5 to 5.2 | 17.5 to 4.6 |

Within the 10% bound are 51 of the 96 cell corners before and 83 after. Still outside it after: nand4_4 at ff_n40C_1v56 (19.8%), nand4_4 at ff_n40C_1v65 (84.2%), nand4_4 at ff_n40C_1v76 (83.7%), nand4_4 at ff_n40C_1v95 (36.9%), einvp_8 at ss_n40C_1v28 (14.4%), nand4_4 at ss_n40C_1v28 (84.8%), nand4_4 at ss_n40C_1v35 (55.3%), nand4_4 at ss_n40C_1v40 (84.9%), einvp_8 at ss_n40C_1v44 (10.8%), nand4_4 at ss_n40C_1v44 (84.6%), einvp_8 at ss_n40C_1v60 (1 unsolved), nand4_4 at ss_n40C_1v60 (65.4%), nand4_4 at ss_n40C_1v76 (58.5%). sa and sb measured on the layout are therefore a candidate fix in the method.

### Not probed

- The hdll twins, the plain netlists beyond probe 2, and the combined library.
- Shipped corners other than the five in the first table, except for the baseline and the layout's sa and sb.
- The output-level check of omber's parser. The probes check that the source currents of each state balance.
- sd, which BSIM4 uses only for devices of more than one finger (every device here has nf = 1), and well proximity.
- The gate current models with values that the nfet_01v8 cards do not carry.
- The kit's own characterisation (another simulator, its netlists and options), which is not on this machine.
- Local mismatch. Every run is the nominal device.
