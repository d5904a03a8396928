# Leakage against the kit's tables, hdll plain netlists

Made by `make study` at commit 40b8e91, at every shipped corner on the leakage corner and the combined library, with the twin report's target corners on both families. It judges no gate: CI judges the tt shipped corners (reports/hdll/kit_leakage.md) and `make full` the others (reports/hdll/kit_leakage_full.md).

Written by omber check kit from the nominal leakage runs under build/runs/hdll/KIND/CELL/kit/SECTION/FAMILY, at the shipped corners of sections ff, ss and tt. Each script loads its models once and runs every shipped corner of one section, for one cell, netlist kind and model family.

Each state is one operating point of the nominal device with static inputs, at the corner's own temperature and supply. Its value is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of dfrtp_4. The states are the when strings of the kit's own leakage groups at that corner, and the error of a state is ours less the kit's, over the kit's.

The netlists are the kit's own netlist file, imported by omber netlist (plain).

The leakage corner is the model family that the written Liberty takes its leakage from: sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners. The combined library (sky130A/libs.tech/combined/sky130.lib.spice at the corner's section), which timing and signoff simulate, is printed beside it.

The bound is a median absolute error of 25.0% on plain netlists, on the leakage corner, for each cell at each corner and over every state of a corner. No wider figure is used. This report judges no gate: the misses below are listed for reading, and the runs named above hold them to signoff/pending. The target corners have no kit table, so this comparison says nothing about them directly.

## Corners

Every state of every cell at the corner, pooled, on each netlist kind. The medians are absolute unless marked signed.

| corner | states | plain: leakage corner | signed | within 25.0% | plain: combined |
|---|---|---|---|---|---|
| ff_100C_1v95 | 52 | 30.6% | -23.8% | no | 95.9% |
| ss_n40C_1v44 | 0 | not compared | - | - | - |
| tt_025C_1v80 | 52 | 51.2% | -30.9% | no | 83.2% |

The kit's file for ss_n40C_1v44 (sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) ships no leakage group for any of these cells. 276 of its 324 cells have no leakage group and a cell_leakage_power of 0. Nothing is compared at ss_n40C_1v44, so it counts neither as a pass nor as a miss, and a target whose nearest shipped corner it is carries no leakage groups.

## Cells at each corner, plain netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point (leakage corner / combined). Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | combined: median abs | signed | worst state | within 25.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | sky130_fd_sc_hdll__dfrtp_4 | 12 | 52.4% | -52.4% | !RESET_B&CLK&D&!Q (-64.4%) | 96.4% | -96.4% | !RESET_B&CLK&!D&!Q (-98.2%) | no | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_8 | 4 | 19.5% | -18.7% | A&TE (-77.0%) | 95.6% | -95.6% | A&TE (-98.9%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand4_4 | 16 | 12.0% | -12.0% | A&B&C&D (-62.3%) | 93.3% | -93.3% | A&B&C&D (-98.2%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_1 | 8 | 60.2% | -42.3% | A0&A1&S (-89.3%) | 97.1% | -97.1% | !A0&A1&S (-99.5%) | no | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__a21oi_2 | 8 | 71.6% | -71.6% | !A1&!A2&B1 (-75.0%) | 98.4% | -98.4% | A1&A2&!B1 (-99.0%) | no | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__xnor2_1 | 4 | 39.9% | -35.8% | !A&B (-44.2%) | 96.8% | -96.8% | !A&B (-97.2%) | no | 0 / 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__dfrtp_4 | 0 | not compared | - | - | not compared | - | - | not compared | 0 / 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_8 | 0 | not compared | - | - | not compared | - | - | not compared | 0 / 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand4_4 | 0 | not compared | - | - | not compared | - | - | not compared | 0 / 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_1 | 0 | not compared | - | - | not compared | - | - | not compared | 0 / 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__a21oi_2 | 0 | not compared | - | - | not compared | - | - | not compared | 0 / 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__xnor2_1 | 0 | not compared | - | - | not compared | - | - | not compared | 0 / 0 | 0 |
| tt_025C_1v80 | sky130_fd_sc_hdll__dfrtp_4 | 12 | 30.2% | -30.2% | !RESET_B&CLK&!D&!Q (-100.0%) | 182.8% | +182.8% | RESET_B&CLK&D&Q (+340.7%) | no | 0 / 0 | 12 (-2.0%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_8 | 4 | 50.3% | +3.8% | A&TE (-72.7%) | 47.9% | +15.8% | A&TE (+74.1%) | no | 0 / 0 | 3 (-3.1%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand4_4 | 16 | 87.6% | -81.3% | !A&B&C&!D (+169.5%) | 93.5% | -85.8% | A&B&C&D (+299.6%) | no | 0 / 0 | 15 (-7.8%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_1 | 8 | 75.9% | -35.0% | !A0&!A1&!S (+90.9%) | 27.9% | -10.3% | A0&A1&!S (+100.2%) | no | 0 / 0 | 6 (-4.3%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__a21oi_2 | 8 | 40.2% | -40.2% | !A1&A2&B1 (-62.7%) | 104.9% | +47.2% | A1&A2&B1 (+557.8%) | no | 0 / 0 | 7 (-4.9%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__xnor2_1 | 4 | 24.6% | -17.5% | !A&!B (+72.2%) | 14.1% | +14.1% | !A&B (+75.2%) | yes | 0 / 1 | 4 (-2.3%) |

## Target corners, plain netlists

A target built on plain netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| tt_125C_1v80 | tt_025C_1v80 | sky130_fd_sc_hdll__xnor2_1 | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2 |
| tt_150C_1v80 | tt_025C_1v80 | sky130_fd_sc_hdll__xnor2_1 | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2 |
| ss_125C_1v44 | ss_n40C_1v44 | none | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2, sky130_fd_sc_hdll__xnor2_1 |
| ss_150C_1v44 | ss_n40C_1v44 | none | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2, sky130_fd_sc_hdll__xnor2_1 |

## Error histograms, plain netlists

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hdll/kit_study/plain/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | 0 | 17 | 8 | 13 | 3 | 5 | 2 | 0 | 1 | 1 | 2 | 0 |
| ss_n40C_1v44 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | 9 | 11 | 10 | 4 | 3 | 2 | 1 | 2 | 2 | 2 | 5 | 1 |

### Combined library

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | 52 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss_n40C_1v44 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tt_025C_1v80 | 9 | 9 | 5 | 3 | 3 | 0 | 0 | 1 | 1 | 2 | 4 | 14 |

## Model warnings

The parser fails a run on any ngspice warning but one: the combined library's ss and ff sections hold an nfet card whose Eta0 is negative, and BSIM4 warns of it once for each instance it checks. That warning is counted here and the run stands.

| netlist | cell | section | family | warning | count |
|---|---|---|---|---|---|
| plain | sky130_fd_sc_hdll__dfrtp_4 | ff | combined | BSIM4: Eta0 of a model card is negative | 250 |
| plain | sky130_fd_sc_hdll__einvp_8 | ff | combined | BSIM4: Eta0 of a model card is negative | 24 |
| plain | sky130_fd_sc_hdll__nand4_4 | ff | combined | BSIM4: Eta0 of a model card is negative | 128 |
| plain | sky130_fd_sc_hdll__mux2i_1 | ff | combined | BSIM4: Eta0 of a model card is negative | 80 |
| plain | sky130_fd_sc_hdll__a21oi_2 | ff | combined | BSIM4: Eta0 of a model card is negative | 48 |
| plain | sky130_fd_sc_hdll__xnor2_1 | ff | combined | BSIM4: Eta0 of a model card is negative | 40 |

## Misses

Each stands in signoff/pending under its key, held there by the run that judges its corner.

| key | measured |
|---|---|
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__dfrtp_4 | median 52.4% |
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__mux2i_1 | median 60.2% |
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__a21oi_2 | median 71.6% |
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__xnor2_1 | median 39.9% |
| own:kit_leakage:hdll/plain/ff_100C_1v95 | median 30.6% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__dfrtp_4 | median 30.2% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__einvp_8 | median 50.3% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__nand4_4 | median 87.6% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__mux2i_1 | median 75.9% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__a21oi_2 | median 40.2% |
| own:kit_leakage:hdll/plain/tt_025C_1v80 | median 51.2% |

## Leakage of the hdll twins at the target corners

Made by `make study` at commit 40b8e91 from the leakage runs under build/runs/hdll/plain/CELL/SECTION_SUPPLY/FAMILY, one script per cell, section, supply and model family.

Each state is one operating point of the nominal device (sample 0, mismatch off) with static inputs, on the plain netlist. Its figure is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of a flip-flop, in nW. The leakage corner is the model family that a Liberty of the corner takes its leakage from, and the combined library is printed beside it.

| section | leakage corner | combined library |
|---|---|---|
| tt | sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) | sky130A/libs.tech/combined/sky130.lib.spice, section tt |
| ss | sky130A/libs.tech/ngspice/corners/leak.spice (leak) | sky130A/libs.tech/combined/sky130.lib.spice, section ss |

150 C extrapolates the device models: every figure at 150 C comes from the kit's models used above 125 C.

At ss the states of every cell are the when strings of sky130_fd_sc_hdll__ff_100C_1v95.lib.gz, because sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz ships no leakage group for them. A figure marked g moves by more than 1% when gmin falls from 1e-15 to 1e-16 S, and unsolved marks a state for which ngspice gave no operating point. Of the 416 figures, 0 are marked g and 0 are unsolved.

### sky130_fd_sc_hdll__dfrtp_4

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| RESET_B&CLK&D&!Q | 1.35 | 0.1511 | 4.974 | 0.5033 | 9.912 | 0.01352 | 26.56 | 0.05766 |
| RESET_B&!CLK&!D&!Q | 1.128 | 0.123 | 4.275 | 0.4198 | 8.017 | 0.01153 | 21.61 | 0.05119 |
| !RESET_B&CLK&!D&!Q | 1.033 | 0.101 | 4.006 | 0.3614 | 6.247 | 0.01075 | 17.32 | 0.04867 |
| RESET_B&CLK&!D&Q | 1.385 | 0.3281 | 4.326 | 0.8974 | 18.28 | 0.06112 | 48.79 | 0.1729 |
| RESET_B&!CLK&D&Q | 1.162 | 0.2955 | 3.662 | 0.7925 | 15.62 | 0.05911 | 42.14 | 0.1659 |
| !RESET_B&CLK&D&!Q | 1.283 | 0.1237 | 4.831 | 0.428 | 7.353 | 0.01283 | 20.6 | 0.05528 |
| RESET_B&!CLK&D&!Q | 1.221 | 0.1778 | 4.072 | 0.5649 | 10.84 | 0.0235 | 28.56 | 0.08324 |
| RESET_B&CLK&!D&!Q | 1.1 | 0.1285 | 4.149 | 0.4366 | 8.806 | 0.01143 | 23.28 | 0.05105 |
| !RESET_B&!CLK&!D&!Q | 1.088 | 0.1066 | 4.19 | 0.3745 | 6.508 | 0.01111 | 18.08 | 0.0497 |
| RESET_B&CLK&D&Q | 1.27 | 0.294 | 4.052 | 0.7919 | 15.27 | 0.05955 | 41.73 | 0.1674 |
| RESET_B&!CLK&!D&Q | 1.434 | 0.2974 | 4.964 | 0.8196 | 16.92 | 0.0508 | 45.53 | 0.1459 |
| !RESET_B&!CLK&D&!Q | 1.233 | 0.165 | 4.149 | 0.5336 | 9.686 | 0.02329 | 26 | 0.08268 |

### sky130_fd_sc_hdll__einvp_8

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| !A&TE | 0.7235 | 0.3666 | 1.856 | 0.9631 | 17.26 | 0.0894 | 47.55 | 0.2483 |
| !A&!TE | 0.1617 | 0.08395 | 0.416 | 0.236 | 3.576 | 0.02056 | 10.31 | 0.06581 |
| A&TE | 0.7005 | 0.08536 | 2.343 | 0.3724 | 4.338 | 0.01557 | 12.62 | 0.07472 |
| A&!TE | 0.2561 | 0.06782 | 0.7874 | 0.2091 | 3.151 | 0.01463 | 8.948 | 0.04734 |

### sky130_fd_sc_hdll__nand4_4

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| !A&!B&!C&D | 0.02134 | 0.01156 | 0.05739 | 0.03236 | 0.3751 | 0.003976 | 1.176 | 0.01156 |
| !A&!B&!C&!D | 0.01446 | 0.007857 | 0.03881 | 0.02186 | 0.2448 | 0.002783 | 0.7723 | 0.007942 |
| !A&!B&C&D | 0.04055 | 0.02198 | 0.1084 | 0.06143 | 0.7721 | 0.007253 | 2.38 | 0.02125 |
| !A&!B&C&!D | 0.02137 | 0.01158 | 0.05742 | 0.03239 | 0.3751 | 0.003997 | 1.176 | 0.01158 |
| !A&B&!C&D | 0.04065 | 0.02209 | 0.1085 | 0.06154 | 0.7722 | 0.007329 | 2.38 | 0.02133 |
| !A&B&!C&!D | 0.02146 | 0.01168 | 0.05751 | 0.03248 | 0.3752 | 0.004068 | 1.176 | 0.01165 |
| !A&B&C&D | 0.3229 | 0.1786 | 0.7976 | 0.4608 | 8.389 | 0.04384 | 23.07 | 0.12 |
| !A&B&C&!D | 0.04076 | 0.02219 | 0.1086 | 0.06164 | 0.7723 | 0.007404 | 2.38 | 0.0214 |
| A&!B&!C&D | 0.03951 | 0.0215 | 0.1054 | 0.05981 | 0.7478 | 0.007099 | 2.308 | 0.02055 |
| A&!B&!C&!D | 0.02119 | 0.01155 | 0.05669 | 0.03204 | 0.3699 | 0.004024 | 1.16 | 0.01146 |
| A&!B&C&D | 0.257 | 0.142 | 0.6394 | 0.3691 | 6.654 | 0.03403 | 18.53 | 0.09397 |
| A&!B&C&!D | 0.03961 | 0.0216 | 0.1055 | 0.0599 | 0.7479 | 0.007169 | 2.308 | 0.02062 |
| A&B&!C&D | 0.2487 | 0.1375 | 0.6188 | 0.3574 | 6.345 | 0.03299 | 17.69 | 0.09091 |
| A&B&!C&!D | 0.03946 | 0.02156 | 0.105 | 0.05964 | 0.7415 | 0.007179 | 2.288 | 0.02053 |
| A&B&C&D | 1.245 | 0.1517 | 4.166 | 0.6621 | 7.712 | 0.02768 | 22.45 | 0.1328 |
| A&B&C&!D | 0.2448 | 0.1354 | 0.6087 | 0.3516 | 6.195 | 0.03251 | 17.28 | 0.08938 |

### sky130_fd_sc_hdll__mux2i_1

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| !A0&!A1&S | 0.1687 | 0.05962 | 0.4868 | 0.1719 | 2.772 | 0.0145 | 7.767 | 0.04362 |
| !A0&!A1&!S | 0.1716 | 0.09478 | 0.4259 | 0.2458 | 4.388 | 0.02373 | 12.13 | 0.06531 |
| !A0&A1&S | 0.2238 | 0.0268 | 0.7492 | 0.1185 | 1.379 | 0.004956 | 4.016 | 0.02371 |
| !A0&A1&!S | 0.2257 | 0.1248 | 0.5586 | 0.3227 | 5.858 | 0.03043 | 16.17 | 0.08349 |
| A0&!A1&S | 0.2228 | 0.08963 | 0.6196 | 0.2489 | 4.243 | 0.0212 | 11.8 | 0.0618 |
| A0&!A1&!S | 0.2267 | 0.06196 | 0.6882 | 0.1923 | 2.994 | 0.01419 | 8.383 | 0.04541 |
| A0&A1&S | 0.179 | 0.02194 | 0.6017 | 0.09459 | 1.098 | 0.003924 | 3.211 | 0.01878 |
| A0&A1&!S | 0.1819 | 0.0571 | 0.5408 | 0.1684 | 2.714 | 0.01315 | 7.578 | 0.04048 |

### sky130_fd_sc_hdll__a21oi_2

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| !A1&!A2&B1 | 0.1557 | 0.01897 | 0.5207 | 0.08276 | 0.964 | 0.00346 | 2.805 | 0.0166 |
| !A1&!A2&!B1 | 0.1817 | 0.1003 | 0.453 | 0.2611 | 4.581 | 0.02554 | 12.73 | 0.07063 |
| !A1&A2&B1 | 0.1557 | 0.01897 | 0.5207 | 0.08276 | 0.964 | 0.00346 | 2.805 | 0.0166 |
| !A1&A2&!B1 | 0.3229 | 0.1786 | 0.7976 | 0.4608 | 8.389 | 0.04384 | 23.08 | 0.12 |
| A1&!A2&B1 | 0.1557 | 0.01897 | 0.5207 | 0.08276 | 0.964 | 0.00346 | 2.805 | 0.0166 |
| A1&!A2&!B1 | 0.2899 | 0.1603 | 0.7185 | 0.415 | 7.522 | 0.03893 | 20.8 | 0.107 |
| A1&A2&B1 | 0.07194 | 0.008615 | 0.248 | 0.03614 | 0.4241 | 0.001419 | 1.274 | 0.006804 |
| A1&A2&!B1 | 0.2694 | 0.03086 | 0.9031 | 0.1411 | 1.631 | 0.005839 | 4.754 | 0.02795 |

### sky130_fd_sc_hdll__xnor2_1

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| A&B | 0.2364 | 0.06361 | 0.7201 | 0.198 | 3.061 | 0.01442 | 8.575 | 0.04661 |
| A&!B | 0.2267 | 0.06196 | 0.6882 | 0.1923 | 2.994 | 0.01419 | 8.382 | 0.04541 |
| !A&B | 0.2199 | 0.05447 | 0.6805 | 0.175 | 2.628 | 0.01197 | 7.439 | 0.0401 |
| !A&!B | 0.136 | 0.07505 | 0.3403 | 0.1961 | 3.432 | 0.01839 | 9.613 | 0.05114 |
