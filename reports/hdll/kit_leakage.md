# Leakage against the kit's tables, hdll plain netlists

Made by `make check-kit` (CORNER=tt_150C_1v80), which `make test` runs in the CI sample, at the shipped corners of section tt on the leakage corner. `make full` compares the shipped corners other than tt on the leakage corner and holds their rows of signoff/pending (reports/hdll/kit_leakage_full.md). `make study` runs the combined library at every shipped corner beside the leakage corner (reports/hdll/kit_leakage_study.md).

Written by omber check kit from the nominal leakage runs under build/runs/hdll/KIND/CELL/kit/SECTION/FAMILY, at the shipped corners of section tt. Each script loads its models once and runs every shipped corner of one section, for one cell, netlist kind and model family.

Each state is one operating point of the nominal device with static inputs, at the corner's own temperature and supply. Its value is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of dfrtp_4. The states are the when strings of the kit's own leakage groups at that corner, and the error of a state is ours less the kit's, over the kit's.

The netlists are the kit's own netlist file, imported by omber netlist (plain).

The leakage corner is the model family that the written Liberty takes its leakage from: sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners. The combined library is not run here.

The bound is a median absolute error of 25.0% on plain netlists, on the leakage corner, for each cell at each corner and over every state of a corner. No wider figure is used. A cell or corner that misses stands in signoff/pending with its measured median, and this run fails where one is not listed or a listed one passes. A target corner carries a cell's leakage groups only while the cell passes at the nearest shipped corner of the same section on the same netlist kind. The target corners have no kit table, so this comparison says nothing about them directly.

## Corners

Every state of every cell at the corner, pooled, on each netlist kind. The medians are absolute unless marked signed.

| corner | states | plain: leakage corner | signed | within 25.0% |
|---|---|---|---|---|
| tt_025C_1v80 | 52 | 51.2% | -30.9% | no |

## Cells at each corner, plain netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point. Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | within 25.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hdll__dfrtp_4 | 12 | 30.2% | -30.2% | !RESET_B&CLK&!D&!Q (-100.0%) | no | 0 | 12 (-2.0%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__einvp_8 | 4 | 50.3% | +3.8% | A&TE (-72.7%) | no | 0 | 3 (-3.1%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand4_4 | 16 | 87.6% | -81.3% | !A&B&C&!D (+169.5%) | no | 0 | 15 (-7.8%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__mux2i_1 | 8 | 75.9% | -35.0% | !A0&!A1&!S (+90.9%) | no | 0 | 6 (-4.3%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__a21oi_2 | 8 | 40.2% | -40.2% | !A1&A2&B1 (-62.7%) | no | 0 | 7 (-4.9%) |
| tt_025C_1v80 | sky130_fd_sc_hdll__xnor2_1 | 4 | 24.6% | -17.5% | !A&!B (+72.2%) | yes | 0 | 4 (-2.3%) |

## Target corners, plain netlists

A target built on plain netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| tt_125C_1v80 | tt_025C_1v80 | sky130_fd_sc_hdll__xnor2_1 | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2 |
| tt_150C_1v80 | tt_025C_1v80 | sky130_fd_sc_hdll__xnor2_1 | sky130_fd_sc_hdll__dfrtp_4, sky130_fd_sc_hdll__einvp_8, sky130_fd_sc_hdll__nand4_4, sky130_fd_sc_hdll__mux2i_1, sky130_fd_sc_hdll__a21oi_2 |

## Error histograms, plain netlists

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hdll/kit/plain/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 9 | 11 | 10 | 4 | 3 | 2 | 1 | 2 | 2 | 2 | 5 | 1 |

## Model warnings

The parser fails a run on any ngspice warning but one: the combined library's ss and ff sections hold an nfet card whose Eta0 is negative, and BSIM4 warns of it once for each instance it checks. That warning is counted here and the run stands.

No run of this report carried it.

## Misses

Each stands in signoff/pending under its key.

| key | measured |
|---|---|
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__dfrtp_4 | median 30.2% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__einvp_8 | median 50.3% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__nand4_4 | median 87.6% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__mux2i_1 | median 75.9% |
| own:kit_leakage:hdll/plain/tt_025C_1v80/sky130_fd_sc_hdll__a21oi_2 | median 40.2% |
| own:kit_leakage:hdll/plain/tt_025C_1v80 | median 51.2% |
