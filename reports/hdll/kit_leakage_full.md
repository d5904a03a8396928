# Leakage against the kit's tables, hdll plain netlists

Made by `make full` at commit 826c781, at the shipped corners other than tt, on the leakage corner. The tt shipped corners are compared in CI (reports/hdll/kit_leakage.md), and the combined library at every shipped corner in `make study` (reports/hdll/kit_leakage_study.md).

Written by omber check kit from the nominal leakage runs under build/runs/hdll/KIND/CELL/kit/SECTION/FAMILY, at the shipped corners of sections ff and ss. Each script loads its models once and runs every shipped corner of one section, for one cell, netlist kind and model family.

Each state is one operating point of the nominal device with static inputs, at the corner's own temperature and supply. Its value is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of dfrtp_4. The states are the when strings of the kit's own leakage groups at that corner, and the error of a state is ours less the kit's, over the kit's.

The netlists are the kit's own netlist file, imported by omber netlist (plain).

The leakage corner is the model family that the written Liberty takes its leakage from: sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners. The combined library is not run here.

The bound is a median absolute error of 25.0% on plain netlists, on the leakage corner, for each cell at each corner and over every state of a corner. No wider figure is used. A cell or corner that misses stands in signoff/pending with its measured median, and this run fails where one is not listed or a listed one passes. A target corner carries a cell's leakage groups only while the cell passes at the nearest shipped corner of the same section on the same netlist kind. The target corners have no kit table, so this comparison says nothing about them directly.

## Corners

Every state of every cell at the corner, pooled, on each netlist kind. The medians are absolute unless marked signed.

| corner | states | plain: leakage corner | signed | within 25.0% |
|---|---|---|---|---|
| ff_100C_1v95 | 52 | 30.6% | -23.8% | no |
| ss_n40C_1v44 | 0 | not compared | - | - |

The kit's file for ss_n40C_1v44 (sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz) ships no leakage group for any of these cells. 276 of its 324 cells have no leakage group and a cell_leakage_power of 0. Nothing is compared at ss_n40C_1v44, so it counts neither as a pass nor as a miss, and a target whose nearest shipped corner it is carries no leakage groups.

## Cells at each corner, plain netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point. Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | within 25.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | sky130_fd_sc_hdll__dfrtp_4 | 12 | 52.4% | -52.4% | !RESET_B&CLK&D&!Q (-64.4%) | no | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__einvp_8 | 4 | 19.5% | -18.7% | A&TE (-77.0%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__nand4_4 | 16 | 12.0% | -12.0% | A&B&C&D (-62.3%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__mux2i_1 | 8 | 60.2% | -42.3% | A0&A1&S (-89.3%) | no | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__a21oi_2 | 8 | 71.6% | -71.6% | !A1&!A2&B1 (-75.0%) | no | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hdll__xnor2_1 | 4 | 39.9% | -35.8% | !A&B (-44.2%) | no | 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__dfrtp_4 | 0 | not compared | - | - | not compared | 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__einvp_8 | 0 | not compared | - | - | not compared | 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__nand4_4 | 0 | not compared | - | - | not compared | 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__mux2i_1 | 0 | not compared | - | - | not compared | 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__a21oi_2 | 0 | not compared | - | - | not compared | 0 | 0 |
| ss_n40C_1v44 | sky130_fd_sc_hdll__xnor2_1 | 0 | not compared | - | - | not compared | 0 | 0 |

## Target corners, plain netlists

A target built on plain netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| ss_125C_1v44 | ss_n40C_1v44 | none | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2, sky130_fd_sc_hdll__xnor2_1 |
| ss_150C_1v44 | ss_n40C_1v44 | none | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2, sky130_fd_sc_hdll__xnor2_1 |

## Error histograms, plain netlists

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hdll/kit_full/plain/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v95 | 0 | 17 | 8 | 13 | 3 | 5 | 2 | 0 | 1 | 1 | 2 | 0 |
| ss_n40C_1v44 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Model warnings

The parser fails a run on any ngspice warning but one: the combined library's ss and ff sections hold an nfet card whose Eta0 is negative, and BSIM4 warns of it once for each instance it checks. That warning is counted here and the run stands.

No run of this report carried it.

## Misses

Each stands in signoff/pending under its key.

| key | measured |
|---|---|
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__dfrtp_4 | median 52.4% |
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__mux2i_1 | median 60.2% |
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__a21oi_2 | median 71.6% |
| own:kit_leakage:hdll/plain/ff_100C_1v95/sky130_fd_sc_hdll__xnor2_1 | median 39.9% |
| own:kit_leakage:hdll/plain/ff_100C_1v95 | median 30.6% |
