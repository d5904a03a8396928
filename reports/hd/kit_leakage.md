# Leakage against the kit's tables, hd plain and extracted netlists

Made by `make check-kit` (CORNER=tt_150C_1v80), which `make test` runs in the CI sample, at the shipped corners of section tt on the leakage corner. `make full` compares the shipped corners other than tt on the leakage corner and holds their rows of signoff/pending (reports/hd/kit_leakage_full.md). `make study` runs the combined library at every shipped corner beside the leakage corner, with the measured reasons for the gaps (reports/hd/kit_leakage_study.md).

Written by omber check kit from the nominal leakage runs under build/runs/hd/KIND/CELL/kit/SECTION/FAMILY, at the shipped corners of section tt. Each script loads its models once and runs every shipped corner of one section, for one cell, netlist kind and model family.

Each state is one operating point of the nominal device with static inputs, at the corner's own temperature and supply. Its value is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of dfrtp_4. The states are the when strings of the kit's own leakage groups at that corner, and the error of a state is ours less the kit's, over the kit's.

The netlists are the kit's plain SPICE netlist, which carries no junction areas, and a Magic C-only extraction of each cell's layout (extract/magic_extract.tcl), checked against the plain netlist device for device and net for net. The extraction carries the junction areas and perimeters, and omber netlist adds each device's length of diffusion (sa and sb) measured on the layout, because the measured reasons found that it closes most gaps of the extracted netlists.

The leakage corner is the model family that the written Liberty takes its leakage from: sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners. The combined library is not run here.

The bound is a median absolute error of 25.0% on plain and 10.0% on extracted netlists, on the leakage corner, for each cell at each corner and over every state of a corner. No wider figure is used. A cell or corner that misses stands in signoff/pending with its measured median, and this run fails where one is not listed or a listed one passes. A target corner carries a cell's leakage groups only while the cell passes at the nearest shipped corner of the same section on the same netlist kind. The target corners have no kit table, so this comparison says nothing about them directly.

## Corners

Every state of every cell at the corner, pooled, on each netlist kind. The medians are absolute unless marked signed.

| corner | states | plain: leakage corner | signed | within 25.0% | extracted: leakage corner | signed | within 10.0% |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 52 | 42.4% | -14.5% | no | 2.4% | -2.1% | yes |
| tt_100C_1v80 | 52 | 38.8% | -34.7% | no | 4.6% | -4.2% | yes |

## Cells at each corner, plain netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point. Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | within 25.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 40.2% | -40.2% | !RESET_B&CLK&D&!Q (-45.3%) | no | 0 | 0 |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 65.2% | +6.9% | A&!TE (+103.8%) | no | 0 | 2 (-2.5%) |
| tt_025C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 122.4% | +121.7% | A&!B&!C&!D (+321.6%) | no | 0 | 14 (-7.7%) |
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 81.5% | -59.2% | !A0&!A1&!S (+113.8%) | no | 0 | 0 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 17.4% | -5.3% | A1&!A2&B1 (-23.6%) | yes | 0 | 3 (-1.8%) |
| tt_025C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 19.8% | -13.2% | !A&!B (+82.0%) | yes | 0 | 1 (-1.5%) |
| tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 42.8% | -42.8% | !RESET_B&CLK&!D&!Q (-46.1%) | no | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 22.7% | -22.7% | !A&TE (-73.4%) | yes | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 59.5% | -59.5% | !A&!B&!C&!D (-75.2%) | no | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 54.2% | -51.8% | !A0&!A1&S (-77.6%) | no | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.0% | -14.0% | !A1&!A2&B1 (-17.1%) | yes | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 15.8% | -15.8% | A&B (-24.0%) | yes | 0 | 0 |

## Target corners, plain netlists

A target built on plain netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| tt_125C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1 |
| tt_150C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1 |

## Error histograms, plain netlists

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hd/kit/plain/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 6 | 10 | 11 | 0 | 0 | 2 | 0 | 5 | 2 | 3 | 11 |
| tt_100C_1v80 | 0 | 15 | 16 | 12 | 0 | 4 | 1 | 0 | 1 | 3 | 0 | 0 |

## Cells at each corner, extracted netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point. Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | within 10.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.1% | -4.1% | !RESET_B&CLK&!D&!Q (-4.7%) | yes | 0 | 0 |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 5.7% | -5.7% | !A&TE (-9.8%) | yes | 0 | 2 (-5.3%) |
| tt_025C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 1.3% | -1.3% | !A&!B&!C&!D (-99.6%) | yes | 0 | 14 (-26.9%) |
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.7% | -7.3% | !A0&!A1&S (-12.0%) | yes | 0 | 2 (-1.8%) |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 2.0% | -2.0% | A1&A2&B1 (-2.9%) | yes | 0 | 3 (-2.4%) |
| tt_025C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.8% | -1.3% | !A&!B (+5.5%) | yes | 0 | 1 (-2.6%) |
| tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 5.2% | -5.2% | !RESET_B&CLK&!D&!Q (-5.6%) | yes | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 3.5% | -3.5% | !A&TE (-12.1%) | yes | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 5.5% | -5.5% | !A&!B&!C&!D (-9.2%) | yes | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 7.6% | -7.1% | !A0&!A1&S (-12.4%) | yes | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | !A1&!A2&B1 (-1.8%) | yes | 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 2.2% | -1.7% | !A&!B (+2.8%) | yes | 0 | 0 |

## Target corners, extracted netlists

A target built on extracted netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| tt_125C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| tt_150C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |

## Error histograms, extracted netlists

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hd/kit/extracted/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 2 | 0 | 0 | 4 | 2 | 36 | 4 | 3 | 1 | 0 | 0 | 0 |
| tt_100C_1v80 | 0 | 0 | 0 | 4 | 18 | 26 | 2 | 2 | 0 | 0 | 0 | 0 |

## Model warnings

The parser fails a run on any ngspice warning but one: the combined library's ss and ff sections hold an nfet card whose Eta0 is negative, and BSIM4 warns of it once for each instance it checks. That warning is counted here and the run stands.

No run of this report carried it.

## Misses

Each stands in signoff/pending under its key.

| key | measured |
|---|---|
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4 | median 40.2% |
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__einvp_8 | median 65.2% |
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__nand4_4 | median 122.4% |
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__mux2i_1 | median 81.5% |
| own:kit_leakage:hd/plain/tt_025C_1v80 | median 42.4% |
| own:kit_leakage:hd/plain/tt_100C_1v80/sky130_fd_sc_hd__dfrtp_4 | median 42.8% |
| own:kit_leakage:hd/plain/tt_100C_1v80/sky130_fd_sc_hd__nand4_4 | median 59.5% |
| own:kit_leakage:hd/plain/tt_100C_1v80/sky130_fd_sc_hd__mux2i_1 | median 54.2% |
| own:kit_leakage:hd/plain/tt_100C_1v80 | median 38.8% |
