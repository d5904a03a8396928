# Leakage against the kit's tables, hd plain and extracted netlists

Made by `make full` at commit 826c781, at the shipped corners other than tt, on the leakage corner. The tt shipped corners are compared in CI (reports/hd/kit_leakage.md), and the combined library at every shipped corner in `make study` (reports/hd/kit_leakage_study.md).

Written by omber check kit from the nominal leakage runs under build/runs/hd/KIND/CELL/kit/SECTION/FAMILY, at the shipped corners of sections ff and ss. Each script loads its models once and runs every shipped corner of one section, for one cell, netlist kind and model family.

Each state is one operating point of the nominal device with static inputs, at the corner's own temperature and supply. Its value is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of dfrtp_4. The states are the when strings of the kit's own leakage groups at that corner, and the error of a state is ours less the kit's, over the kit's.

The netlists are the kit's plain SPICE netlist, which carries no junction areas, and a Magic C-only extraction of each cell's layout (extract/magic_extract.tcl), checked against the plain netlist device for device and net for net. The extraction carries the junction areas and perimeters, and omber netlist adds each device's length of diffusion (sa and sb) measured on the layout, because the measured reasons found that it closes most gaps of the extracted netlists.

The leakage corner is the model family that the written Liberty takes its leakage from: sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners. The combined library is not run here.

The bound is a median absolute error of 25.0% on plain and 10.0% on extracted netlists, on the leakage corner, for each cell at each corner and over every state of a corner. No wider figure is used. A cell or corner that misses stands in signoff/pending with its measured median, and this run fails where one is not listed or a listed one passes. A target corner carries a cell's leakage groups only while the cell passes at the nearest shipped corner of the same section on the same netlist kind. The target corners have no kit table, so this comparison says nothing about them directly.

## Corners

Every state of every cell at the corner, pooled, on each netlist kind. The medians are absolute unless marked signed.

| corner | states | plain: leakage corner | signed | within 25.0% | extracted: leakage corner | signed | within 10.0% |
|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 52 | 17.7% | -15.0% | yes | 1.8% | -1.6% | yes |
| ff_100C_1v95 | 52 | 16.9% | -14.8% | yes | 1.8% | -1.6% | yes |
| ff_n40C_1v56 | 52 | 19.7% | +14.3% | yes | 2.4% | -1.7% | yes |
| ff_n40C_1v65 | 52 | 11.7% | +7.1% | yes | 2.4% | -0.7% | yes |
| ff_n40C_1v76 | 52 | 5.4% | +3.3% | yes | 1.8% | -0.3% | yes |
| ff_n40C_1v95 | 52 | 1.6% | +1.1% | yes | 1.0% | -0.1% | yes |
| ss_100C_1v40 | 52 | 18.3% | -14.9% | yes | 1.8% | -1.5% | yes |
| ss_100C_1v60 | 52 | 17.8% | -15.0% | yes | 1.8% | -1.5% | yes |
| ss_n40C_1v28 | 52 | 111.1% | +111.1% | no | 4.5% | -4.5% | yes |
| ss_n40C_1v35 | 52 | 94.3% | +70.2% | no | 3.0% | -2.1% | yes |
| ss_n40C_1v40 | 52 | 70.4% | +48.5% | no | 2.8% | -2.7% | yes |
| ss_n40C_1v44 | 52 | 51.8% | +31.8% | no | 3.9% | -1.3% | no |
| ss_n40C_1v60 | 52 | 16.6% | +10.7% | yes | 2.6% | -0.5% | no |
| ss_n40C_1v76 | 52 | 5.3% | +3.7% | yes | 1.8% | -0.3% | yes |

## Cells at each corner, plain netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point. Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | within 25.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 35.3% | -35.3% | !RESET_B&CLK&!D&!Q (-46.1%) | no | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 25.4% | -5.7% | !A&TE (-43.3%) | no | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 8.2% | -7.2% | A&B&C&D (+27.1%) | yes | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 65.4% | -44.6% | !A0&!A1&!S (+79.0%) | no | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.4% | -14.4% | !A1&!A2&B1 (-17.7%) | yes | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.7% | -9.5% | !A&!B (+49.0%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 36.1% | -36.1% | !RESET_B&CLK&!D&!Q (-45.9%) | no | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 24.2% | -3.6% | !A&TE (-44.5%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 7.9% | -6.9% | A&B&C&D (+26.4%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 64.1% | -44.9% | !A0&!A1&!S (+78.1%) | no | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 13.8% | -13.8% | !A1&!A2&B1 (-16.9%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.9% | -10.0% | !A&!B (+48.8%) | yes | 0 | 0 |
| ff_n40C_1v56 | sky130_fd_sc_hd__dfrtp_4 | 12 | 14.1% | +14.1% | RESET_B&!CLK&!D&Q (+33.5%) | yes | 0 | 12 (-3.9%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__einvp_8 | 4 | 300.1% | +300.1% | A&!TE (+883.1%) | no | 0 | 3 (-8.4%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand4_4 | 16 | 174.7% | +170.6% | A&!B&C&!D (+1908.7%) | no | 0 | 15 (-9.8%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__mux2i_1 | 8 | 14.7% | +14.7% | !A0&!A1&!S (+329.4%) | yes | 0 | 6 (-8.2%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__a21oi_2 | 8 | 48.3% | +48.3% | !A1&!A2&!B1 (+208.2%) | no | 0 | 4 (-8.6%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__xnor2_1 | 4 | 14.9% | +8.6% | A&!B (+20.1%) | yes | 0 | 3 (-8.5%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 7.4% | +7.4% | RESET_B&!CLK&!D&Q (+19.8%) | yes | 0 | 4 (-3.0%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 363.5% | +363.5% | !A&!TE (+795.3%) | no | 0 | 3 (-6.9%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | -8.2% | A&!B&C&!D (+1846.9%) | no | 0 | 15 (-10.4%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 7.2% | +7.2% | !A0&!A1&!S (+311.4%) | yes | 0 | 4 (-8.4%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 38.1% | +38.1% | !A1&!A2&!B1 (+190.4%) | no | 0 | 4 (-8.8%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 7.7% | +4.3% | !A&!B (-19.9%) | yes | 0 | 2 (-8.8%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 3.7% | +3.5% | RESET_B&!CLK&!D&Q (+10.4%) | yes | 0 | 4 (-1.7%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 361.5% | +361.5% | A&!TE (+1523.3%) | no | 0 | 3 (-7.3%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 99.2% | -11.2% | A&!B&C&!D (+1498.9%) | no | 0 | 15 (-11.0%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 3.1% | +3.1% | !A0&!A1&!S (+291.1%) | yes | 0 | 2 (-8.3%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.2% | +14.2% | !A1&!A2&!B1 (+171.5%) | yes | 0 | 4 (-8.9%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 3.6% | +2.0% | !A&!B (-24.4%) | yes | 0 | 1 (-8.9%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 1.2% | +1.1% | RESET_B&!CLK&!D&Q (+3.6%) | yes | 0 | 0 |
| ff_n40C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 330.7% | +330.7% | A&!TE (+864.8%) | no | 0 | 2 (-7.5%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 99.2% | +26.8% | A&!B&C&!D (+950.6%) | no | 0 | 15 (-11.9%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.8% | +0.8% | !A0&!A1&!S (+261.7%) | yes | 0 | 2 (-8.6%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.5% | +1.5% | !A1&!A2&!B1 (+143.7%) | yes | 0 | 4 (-9.1%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.2% | +1.2% | !A&!B (+267.2%) | yes | 0 | 1 (-9.5%) |
| ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 34.6% | -34.6% | !RESET_B&CLK&!D&!Q (-46.1%) | no | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 26.2% | -7.6% | !A&TE (-42.4%) | no | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 8.4% | -7.4% | A&B&C&D (+27.5%) | yes | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 66.8% | -43.8% | !A0&!A1&!S (+79.6%) | no | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.8% | -14.8% | !A1&!A2&B1 (-18.3%) | yes | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.4% | -9.0% | !A&!B (+48.9%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 35.1% | -35.1% | !RESET_B&CLK&!D&!Q (-46.1%) | no | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__einvp_8 | 4 | 25.6% | -6.1% | !A&TE (-43.2%) | no | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 8.2% | -7.2% | A&B&C&D (+27.2%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 65.7% | -44.5% | !A0&!A1&!S (+79.2%) | no | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.5% | -14.5% | !A1&!A2&B1 (-17.8%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.6% | -9.4% | !A&!B (+49.0%) | yes | 0 | 0 |
| ss_n40C_1v28 | sky130_fd_sc_hd__dfrtp_4 | 12 | 110.1% | +110.1% | RESET_B&!CLK&D&Q (+156.7%) | no | 0 | 12 (-6.4%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__einvp_8 | 4 | 394.7% | +394.7% | A&!TE (+889.2%) | no | 0 | 4 (-6.6%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand4_4 | 16 | 99.0% | +37.5% | A&!B&C&!D (+2176.2%) | no | 0 | 16 (-8.3%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__mux2i_1 | 8 | 138.1% | +138.1% | !A0&A1&!S (+426.8%) | no | 0 | 8 (-7.6%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__a21oi_2 | 8 | 98.4% | +98.4% | A1&A2&!B1 (+699.9%) | no | 0 | 8 (-8.2%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__xnor2_1 | 4 | 103.9% | +103.9% | A&!B (+201.8%) | no | 0 | 4 (-7.6%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__dfrtp_4 | 12 | 70.2% | +70.2% | RESET_B&!CLK&D&Q (+126.1%) | no | 0 | 12 (-6.1%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__einvp_8 | 4 | 386.5% | +386.5% | A&!TE (+1325.7%) | no | 0 | 4 (-7.2%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand4_4 | 16 | 99.0% | +16.4% | !A&!B&C&!D (+867.4%) | no | 0 | 16 (-10.7%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__mux2i_1 | 8 | 81.9% | +81.9% | !A0&A1&!S (+396.8%) | no | 0 | 8 (-7.8%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__a21oi_2 | 8 | 76.4% | +76.4% | A1&A2&!B1 (+569.1%) | no | 0 | 8 (-8.7%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__xnor2_1 | 4 | 90.7% | +90.7% | !A&!B (+350.2%) | no | 0 | 4 (-7.9%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 48.5% | +48.5% | RESET_B&!CLK&D&Q (+103.6%) | no | 0 | 12 (-5.9%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 366.4% | +366.4% | A&!TE (+1103.1%) | no | 0 | 4 (-7.7%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | +7.1% | A&!B&C&!D (+1884.1%) | no | 0 | 16 (-9.1%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 54.9% | +54.9% | !A0&A1&!S (+378.2%) | no | 0 | 8 (-8.1%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 66.5% | +66.5% | A1&A2&!B1 (+458.9%) | no | 0 | 8 (-8.9%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 58.6% | +58.6% | !A&!B (+344.6%) | no | 0 | 4 (-8.3%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__dfrtp_4 | 12 | 36.4% | +33.6% | RESET_B&!CLK&D&Q (-98.3%) | no | 0 | 12 (-5.5%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_8 | 4 | 456.6% | +456.6% | A&!TE (+1490.7%) | no | 0 | 4 (-7.1%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | +6.3% | A&!B&C&!D (+1863.7%) | no | 0 | 16 (-9.2%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_1 | 8 | 39.5% | +39.5% | !A0&A1&!S (+364.3%) | no | 0 | 8 (-8.1%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__a21oi_2 | 8 | 60.3% | +60.3% | A1&A2&!B1 (+368.2%) | no | 0 | 8 (-8.9%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__xnor2_1 | 4 | 23.7% | +23.7% | A&!B (+53.9%) | yes | 0 | 4 (-8.3%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 10.5% | +10.5% | RESET_B&!CLK&!D&Q (+26.8%) | yes | 0 | 12 (-3.5%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__einvp_8 | 4 | 354.4% | +354.4% | !A&!TE (+736.7%) | no | 0 | 3 (-9.2%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | +43.0% | A&!B&C&!D (+1862.0%) | no | 0 | 15 (-10.1%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 10.7% | +10.7% | !A0&!A1&!S (+322.2%) | yes | 0 | 5 (-8.3%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 45.1% | +45.1% | !A1&!A2&!B1 (+201.1%) | no | 0 | 4 (-8.7%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 11.2% | +11.2% | !A&!B (+289.3%) | yes | 0 | 2 (-8.6%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 3.5% | +3.5% | RESET_B&!CLK&!D&Q (+10.4%) | yes | 0 | 4 (-1.7%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 278.8% | +278.8% | A&!TE (+578.3%) | no | 0 | 3 (-7.3%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 99.2% | +32.7% | A&!B&C&!D (+1753.8%) | no | 0 | 15 (-11.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 3.1% | +3.1% | !A0&!A1&!S (+291.1%) | yes | 0 | 2 (-8.3%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.2% | +14.2% | !A1&!A2&!B1 (+171.5%) | yes | 0 | 4 (-8.9%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 3.6% | +3.6% | !A&!B (+465.6%) | yes | 0 | 1 (-8.9%) |

## Target corners, plain netlists

A target built on plain netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| ss_125C_1v28 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_150C_1v28 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_125C_1v35 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_150C_1v35 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_125C_1v40 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_150C_1v40 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_125C_1v44 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_150C_1v44 | ss_100C_1v40 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_125C_1v60 | ss_100C_1v60 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_150C_1v60 | ss_100C_1v60 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_125C_1v76 | ss_100C_1v60 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |
| ss_150C_1v76 | ss_100C_1v60 | sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__mux2i_1 |

## Error histograms, plain netlists

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hd/kit_full/plain/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 0 | 4 | 11 | 17 | 6 | 6 | 1 | 1 | 1 | 3 | 2 | 0 |
| ff_100C_1v95 | 0 | 4 | 12 | 15 | 7 | 6 | 1 | 1 | 1 | 3 | 2 | 0 |
| ff_n40C_1v56 | 5 | 0 | 0 | 2 | 0 | 3 | 7 | 3 | 14 | 1 | 2 | 15 |
| ff_n40C_1v65 | 6 | 0 | 0 | 3 | 1 | 2 | 10 | 11 | 4 | 0 | 3 | 12 |
| ff_n40C_1v76 | 6 | 0 | 1 | 2 | 0 | 3 | 23 | 1 | 1 | 1 | 2 | 12 |
| ff_n40C_1v95 | 5 | 0 | 1 | 1 | 0 | 5 | 24 | 0 | 0 | 0 | 2 | 14 |
| ss_100C_1v40 | 0 | 4 | 11 | 17 | 6 | 6 | 1 | 1 | 1 | 3 | 2 | 0 |
| ss_100C_1v60 | 0 | 4 | 11 | 17 | 6 | 6 | 1 | 1 | 1 | 3 | 2 | 0 |
| ss_n40C_1v28 | 6 | 0 | 0 | 0 | 0 | 0 | 2 | 2 | 1 | 1 | 11 | 29 |
| ss_n40C_1v35 | 6 | 0 | 0 | 0 | 0 | 1 | 3 | 0 | 1 | 8 | 14 | 19 |
| ss_n40C_1v40 | 6 | 0 | 0 | 0 | 1 | 1 | 2 | 0 | 7 | 10 | 8 | 17 |
| ss_n40C_1v44 | 8 | 0 | 0 | 1 | 1 | 0 | 3 | 1 | 9 | 11 | 3 | 15 |
| ss_n40C_1v60 | 6 | 0 | 0 | 1 | 1 | 2 | 9 | 5 | 10 | 1 | 2 | 15 |
| ss_n40C_1v76 | 6 | 0 | 0 | 1 | 0 | 3 | 23 | 1 | 1 | 1 | 2 | 14 |

## Cells at each corner, extracted netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point. Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | within 10.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.3% | -4.3% | !RESET_B&CLK&!D&!Q (-5.5%) | yes | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -1.9% | !A&TE (-7.1%) | yes | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.8% | !A&!B&!C&!D (-1.9%) | yes | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.3% | !A0&!A1&S (-11.1%) | yes | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | A1&!A2&B1 (-1.8%) | yes | 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.3% | -0.9% | !A&!B (+5.9%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.5% | -4.5% | !RESET_B&CLK&!D&!Q (-5.6%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 3.8% | -1.6% | !A&TE (-7.4%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.7% | !A&!B&!C&!D (-1.9%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.3% | !A0&!A1&S (-11.2%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | A1&!A2&B1 (-1.8%) | yes | 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.4% | -1.0% | !A&!B (+5.9%) | yes | 0 | 0 |
| ff_n40C_1v56 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.1% | -0.0% | RESET_B&CLK&D&Q (-36.8%) | yes | 0 | 12 (-6.2%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__einvp_8 | 4 | 1.3% | -1.3% | !A&!TE (-22.5%) | yes | 0 | 3 (-48.6%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand4_4 | 16 | 19.8% | -16.5% | A&!B&C&!D (+148.3%) | no | 0 | 15 (-85.5%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.8% | -0.8% | !A0&!A1&!S (-6.7%) | yes | 0 | 6 (-36.3%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.8% | -1.8% | !A1&!A2&!B1 (-5.6%) | yes | 0 | 4 (-26.8%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.4% | -0.4% | !A&!B (-85.0%) | yes | 0 | 3 (-46.4%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.1% | -0.1% | RESET_B&!CLK&D&Q (-26.2%) | yes | 0 | 4 (-3.6%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 2.6% | -0.4% | !A&!TE (+10.2%) | yes | 0 | 3 (-48.7%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 84.2% | -51.9% | A&!B&C&!D (+147.5%) | no | 0 | 15 (-85.7%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.5% | -0.5% | !A0&!A1&!S (-6.2%) | yes | 0 | 4 (-33.7%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.2% | -1.2% | !A1&!A2&!B1 (-6.0%) | yes | 0 | 4 (-25.1%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.2% | -0.2% | !A&!B (-84.2%) | yes | 0 | 2 (-43.8%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.0% | +0.0% | RESET_B&!CLK&D&Q (-16.2%) | yes | 0 | 4 (-2.0%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 2.6% | +2.5% | A&!TE (+121.3%) | yes | 0 | 3 (-46.8%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 83.7% | -57.5% | !A&!B&!C&!D (-99.9%) | no | 0 | 15 (-108.0%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.3% | -0.3% | !A0&!A1&!S (-4.7%) | yes | 0 | 2 (-32.4%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 0.7% | -0.7% | !A1&!A2&!B1 (-5.2%) | yes | 0 | 4 (-23.8%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.1% | -0.1% | !A&!B (-83.9%) | yes | 0 | 1 (-42.4%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.0% | -0.0% | RESET_B&CLK&D&Q (-6.7%) | yes | 0 | 0 |
| ff_n40C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 2.4% | +2.3% | A&!TE (+56.2%) | yes | 0 | 2 (-53.8%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 36.9% | -14.0% | !A&!B&!C&!D (-99.9%) | no | 0 | 15 (-85.2%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.1% | -0.1% | !A0&!A1&!S (-5.1%) | yes | 0 | 2 (-28.9%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 0.3% | -0.3% | !A1&!A2&!B1 (-5.5%) | yes | 0 | 4 (-20.7%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.0% | -0.0% | !A&!B (-13.6%) | yes | 0 | 1 (-39.0%) |
| ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.1% | -4.1% | !RESET_B&CLK&!D&!Q (-5.4%) | yes | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -2.2% | !A&TE (-6.8%) | yes | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.8% | !A&!B&!C&!D (-2.0%) | yes | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.2% | !A0&!A1&S (-11.0%) | yes | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | !A1&!A2&B1 (-1.8%) | yes | 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.3% | -0.8% | !A&!B (+5.8%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.2% | -4.2% | !RESET_B&CLK&!D&!Q (-5.5%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -2.0% | !A&TE (-7.0%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.8% | !A&!B&!C&!D (-2.0%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.2% | !A0&!A1&S (-11.1%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | A1&!A2&B1 (-1.8%) | yes | 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.3% | -0.9% | !A&!B (+5.9%) | yes | 0 | 0 |
| ss_n40C_1v28 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.7% | -0.7% | RESET_B&CLK&D&Q (-65.8%) | yes | 0 | 12 (-20.5%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__einvp_8 | 4 | 14.4% | -14.4% | !A&!TE (-25.7%) | no | 0 | 4 (-66.3%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand4_4 | 16 | 84.8% | -57.8% | A&!B&C&!D (+134.4%) | no | 0 | 16 (-92.2%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__mux2i_1 | 8 | 4.6% | -4.6% | !A0&!A1&!S (-8.2%) | yes | 0 | 8 (-42.6%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__a21oi_2 | 8 | 3.9% | -3.9% | A1&A2&!B1 (-11.5%) | yes | 0 | 8 (-71.8%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__xnor2_1 | 4 | 3.7% | -3.7% | !A&!B (-84.9%) | yes | 0 | 4 (-52.1%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.2% | -0.1% | RESET_B&CLK&D&Q (-60.7%) | yes | 0 | 12 (-16.2%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__einvp_8 | 4 | 6.2% | -1.0% | A&!TE (+12.3%) | yes | 0 | 4 (-57.2%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand4_4 | 16 | 55.3% | -55.3% | A&!B&!C&!D (-99.9%) | no | 0 | 16 (-81.8%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__mux2i_1 | 8 | 3.0% | -3.0% | !A0&!A1&!S (-8.7%) | yes | 0 | 8 (-40.9%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__a21oi_2 | 8 | 3.2% | -3.2% | A1&A2&!B1 (-10.8%) | yes | 0 | 8 (-60.7%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__xnor2_1 | 4 | 2.0% | -2.0% | !A&!B (-29.0%) | yes | 0 | 4 (-50.9%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.2% | +0.0% | RESET_B&CLK&D&Q (-56.0%) | yes | 0 | 12 (-13.6%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 1.9% | -1.9% | !A&!TE (-10.8%) | yes | 0 | 4 (-56.1%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 84.9% | -59.0% | A&!B&C&!D (+112.9%) | no | 0 | 16 (-99.6%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 2.2% | -2.2% | !A0&!A1&!S (-8.6%) | yes | 0 | 8 (-40.8%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 2.7% | -2.7% | A1&A2&!B1 (-7.5%) | yes | 0 | 8 (-51.3%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.5% | -1.5% | !A&!B (-27.2%) | yes | 0 | 4 (-51.1%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.2% | -0.2% | RESET_B&!CLK&D&Q (-99.1%) | yes | 0 | 12 (-11.6%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_8 | 3 | 2.2% | -0.5% | A&!TE (+22.9%) | no | 1 | 3 (-45.2%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand4_4 | 16 | 84.6% | -55.9% | A&!B&C&!D (+137.4%) | no | 0 | 16 (-83.3%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_1 | 8 | 1.7% | -1.7% | !A0&!A1&!S (-8.4%) | yes | 0 | 8 (-38.9%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__a21oi_2 | 8 | 2.6% | -2.6% | A1&A2&!B1 (-7.7%) | yes | 0 | 8 (-40.9%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.0% | -1.0% | !A&!B (-84.4%) | yes | 0 | 4 (-49.0%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.1% | +0.0% | RESET_B&CLK&D&Q (-31.7%) | yes | 0 | 12 (-4.9%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__einvp_8 | 3 | 0.5% | -0.1% | !A&!TE (+2.9%) | no | 1 | 2 (-47.7%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 65.4% | -32.2% | A&!B&C&!D (+131.7%) | no | 0 | 15 (-96.1%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.6% | -0.6% | !A0&!A1&!S (-5.1%) | yes | 0 | 5 (-35.1%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.4% | -1.4% | !A1&!A2&!B1 (-4.6%) | yes | 0 | 4 (-26.0%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.3% | -0.3% | !A&!B (-24.9%) | yes | 0 | 3 (-45.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.0% | +0.0% | RESET_B&CLK&D&Q (-15.9%) | yes | 0 | 4 (-2.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -3.9% | !A&!TE (-16.3%) | yes | 0 | 3 (-46.8%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 58.5% | -32.1% | A&!B&C&!D (+124.4%) | no | 0 | 15 (-108.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.3% | -0.3% | !A0&!A1&!S (-4.7%) | yes | 0 | 2 (-32.4%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 0.7% | -0.7% | !A1&!A2&!B1 (-5.2%) | yes | 0 | 4 (-23.8%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.1% | -0.1% | !A&!B (+20.7%) | yes | 0 | 1 (-42.4%) |

## Target corners, extracted netlists

A target built on extracted netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| ss_125C_1v28 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_150C_1v28 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_125C_1v35 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_150C_1v35 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_125C_1v40 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_150C_1v40 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_125C_1v44 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_150C_1v44 | ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_125C_1v60 | ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_150C_1v60 | ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_125C_1v76 | ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| ss_150C_1v76 | ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |

## Error histograms, extracted netlists

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hd/kit_full/extracted/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 0 | 0 | 0 | 3 | 7 | 34 | 5 | 3 | 0 | 0 | 0 | 0 |
| ff_100C_1v95 | 0 | 0 | 0 | 3 | 8 | 33 | 5 | 3 | 0 | 0 | 0 | 0 |
| ff_n40C_1v56 | 5 | 2 | 3 | 5 | 3 | 27 | 6 | 0 | 0 | 0 | 0 | 1 |
| ff_n40C_1v65 | 6 | 3 | 2 | 5 | 3 | 29 | 2 | 0 | 1 | 0 | 0 | 1 |
| ff_n40C_1v76 | 6 | 3 | 3 | 5 | 2 | 24 | 7 | 0 | 0 | 0 | 1 | 1 |
| ff_n40C_1v95 | 5 | 2 | 0 | 4 | 6 | 28 | 3 | 1 | 0 | 2 | 1 | 0 |
| ss_100C_1v40 | 0 | 0 | 0 | 3 | 6 | 35 | 5 | 3 | 0 | 0 | 0 | 0 |
| ss_100C_1v60 | 0 | 0 | 0 | 3 | 7 | 34 | 5 | 3 | 0 | 0 | 0 | 0 |
| ss_n40C_1v28 | 6 | 5 | 2 | 4 | 6 | 27 | 1 | 0 | 0 | 0 | 0 | 1 |
| ss_n40C_1v35 | 6 | 4 | 3 | 2 | 3 | 24 | 8 | 0 | 2 | 0 | 0 | 0 |
| ss_n40C_1v40 | 6 | 3 | 6 | 2 | 5 | 22 | 7 | 0 | 0 | 0 | 0 | 1 |
| ss_n40C_1v44 | 8 | 4 | 2 | 0 | 5 | 26 | 3 | 1 | 1 | 0 | 0 | 1 |
| ss_n40C_1v60 | 6 | 1 | 5 | 4 | 2 | 23 | 8 | 0 | 0 | 1 | 0 | 1 |
| ss_n40C_1v76 | 6 | 1 | 2 | 7 | 3 | 24 | 6 | 0 | 1 | 1 | 0 | 1 |

## Model warnings

The parser fails a run on any ngspice warning but one: the combined library's ss and ff sections hold an nfet card whose Eta0 is negative, and BSIM4 warns of it once for each instance it checks. That warning is counted here and the run stands.

No run of this report carried it.

## Misses

Each stands in signoff/pending under its key.

| key | measured |
|---|---|
| own:kit_leakage:hd/plain/ff_100C_1v65/sky130_fd_sc_hd__dfrtp_4 | median 35.3% |
| own:kit_leakage:hd/plain/ff_100C_1v65/sky130_fd_sc_hd__einvp_8 | median 25.4% |
| own:kit_leakage:hd/plain/ff_100C_1v65/sky130_fd_sc_hd__mux2i_1 | median 65.4% |
| own:kit_leakage:hd/plain/ff_100C_1v95/sky130_fd_sc_hd__dfrtp_4 | median 36.1% |
| own:kit_leakage:hd/plain/ff_100C_1v95/sky130_fd_sc_hd__mux2i_1 | median 64.1% |
| own:kit_leakage:hd/plain/ff_n40C_1v56/sky130_fd_sc_hd__einvp_8 | median 300.1% |
| own:kit_leakage:hd/plain/ff_n40C_1v56/sky130_fd_sc_hd__nand4_4 | median 174.7% |
| own:kit_leakage:hd/plain/ff_n40C_1v56/sky130_fd_sc_hd__a21oi_2 | median 48.3% |
| own:kit_leakage:hd/plain/ff_n40C_1v65/sky130_fd_sc_hd__einvp_8 | median 363.5% |
| own:kit_leakage:hd/plain/ff_n40C_1v65/sky130_fd_sc_hd__nand4_4 | median 99.1% |
| own:kit_leakage:hd/plain/ff_n40C_1v65/sky130_fd_sc_hd__a21oi_2 | median 38.1% |
| own:kit_leakage:hd/plain/ff_n40C_1v76/sky130_fd_sc_hd__einvp_8 | median 361.5% |
| own:kit_leakage:hd/plain/ff_n40C_1v76/sky130_fd_sc_hd__nand4_4 | median 99.2% |
| own:kit_leakage:hd/plain/ff_n40C_1v95/sky130_fd_sc_hd__einvp_8 | median 330.7% |
| own:kit_leakage:hd/plain/ff_n40C_1v95/sky130_fd_sc_hd__nand4_4 | median 99.2% |
| own:kit_leakage:hd/plain/ss_100C_1v40/sky130_fd_sc_hd__dfrtp_4 | median 34.6% |
| own:kit_leakage:hd/plain/ss_100C_1v40/sky130_fd_sc_hd__einvp_8 | median 26.2% |
| own:kit_leakage:hd/plain/ss_100C_1v40/sky130_fd_sc_hd__mux2i_1 | median 66.8% |
| own:kit_leakage:hd/plain/ss_100C_1v60/sky130_fd_sc_hd__dfrtp_4 | median 35.1% |
| own:kit_leakage:hd/plain/ss_100C_1v60/sky130_fd_sc_hd__einvp_8 | median 25.6% |
| own:kit_leakage:hd/plain/ss_100C_1v60/sky130_fd_sc_hd__mux2i_1 | median 65.7% |
| own:kit_leakage:hd/plain/ss_n40C_1v28/sky130_fd_sc_hd__dfrtp_4 | median 110.1% |
| own:kit_leakage:hd/plain/ss_n40C_1v28/sky130_fd_sc_hd__einvp_8 | median 394.7% |
| own:kit_leakage:hd/plain/ss_n40C_1v28/sky130_fd_sc_hd__nand4_4 | median 99.0% |
| own:kit_leakage:hd/plain/ss_n40C_1v28/sky130_fd_sc_hd__mux2i_1 | median 138.1% |
| own:kit_leakage:hd/plain/ss_n40C_1v28/sky130_fd_sc_hd__a21oi_2 | median 98.4% |
| own:kit_leakage:hd/plain/ss_n40C_1v28/sky130_fd_sc_hd__xnor2_1 | median 103.9% |
| own:kit_leakage:hd/plain/ss_n40C_1v28 | median 111.1% |
| own:kit_leakage:hd/plain/ss_n40C_1v35/sky130_fd_sc_hd__dfrtp_4 | median 70.2% |
| own:kit_leakage:hd/plain/ss_n40C_1v35/sky130_fd_sc_hd__einvp_8 | median 386.5% |
| own:kit_leakage:hd/plain/ss_n40C_1v35/sky130_fd_sc_hd__nand4_4 | median 99.0% |
| own:kit_leakage:hd/plain/ss_n40C_1v35/sky130_fd_sc_hd__mux2i_1 | median 81.9% |
| own:kit_leakage:hd/plain/ss_n40C_1v35/sky130_fd_sc_hd__a21oi_2 | median 76.4% |
| own:kit_leakage:hd/plain/ss_n40C_1v35/sky130_fd_sc_hd__xnor2_1 | median 90.7% |
| own:kit_leakage:hd/plain/ss_n40C_1v35 | median 94.3% |
| own:kit_leakage:hd/plain/ss_n40C_1v40/sky130_fd_sc_hd__dfrtp_4 | median 48.5% |
| own:kit_leakage:hd/plain/ss_n40C_1v40/sky130_fd_sc_hd__einvp_8 | median 366.4% |
| own:kit_leakage:hd/plain/ss_n40C_1v40/sky130_fd_sc_hd__nand4_4 | median 99.1% |
| own:kit_leakage:hd/plain/ss_n40C_1v40/sky130_fd_sc_hd__mux2i_1 | median 54.9% |
| own:kit_leakage:hd/plain/ss_n40C_1v40/sky130_fd_sc_hd__a21oi_2 | median 66.5% |
| own:kit_leakage:hd/plain/ss_n40C_1v40/sky130_fd_sc_hd__xnor2_1 | median 58.6% |
| own:kit_leakage:hd/plain/ss_n40C_1v40 | median 70.4% |
| own:kit_leakage:hd/plain/ss_n40C_1v44/sky130_fd_sc_hd__dfrtp_4 | median 36.4% |
| own:kit_leakage:hd/plain/ss_n40C_1v44/sky130_fd_sc_hd__einvp_8 | median 456.6% |
| own:kit_leakage:hd/plain/ss_n40C_1v44/sky130_fd_sc_hd__nand4_4 | median 99.1% |
| own:kit_leakage:hd/plain/ss_n40C_1v44/sky130_fd_sc_hd__mux2i_1 | median 39.5% |
| own:kit_leakage:hd/plain/ss_n40C_1v44/sky130_fd_sc_hd__a21oi_2 | median 60.3% |
| own:kit_leakage:hd/plain/ss_n40C_1v44 | median 51.8% |
| own:kit_leakage:hd/plain/ss_n40C_1v60/sky130_fd_sc_hd__einvp_8 | median 354.4% |
| own:kit_leakage:hd/plain/ss_n40C_1v60/sky130_fd_sc_hd__nand4_4 | median 99.1% |
| own:kit_leakage:hd/plain/ss_n40C_1v60/sky130_fd_sc_hd__a21oi_2 | median 45.1% |
| own:kit_leakage:hd/plain/ss_n40C_1v76/sky130_fd_sc_hd__einvp_8 | median 278.8% |
| own:kit_leakage:hd/plain/ss_n40C_1v76/sky130_fd_sc_hd__nand4_4 | median 99.2% |
| own:kit_leakage:hd/extracted/ff_n40C_1v56/sky130_fd_sc_hd__nand4_4 | median 19.8% |
| own:kit_leakage:hd/extracted/ff_n40C_1v65/sky130_fd_sc_hd__nand4_4 | median 84.2% |
| own:kit_leakage:hd/extracted/ff_n40C_1v76/sky130_fd_sc_hd__nand4_4 | median 83.7% |
| own:kit_leakage:hd/extracted/ff_n40C_1v95/sky130_fd_sc_hd__nand4_4 | median 36.9% |
| own:kit_leakage:hd/extracted/ss_n40C_1v28/sky130_fd_sc_hd__einvp_8 | median 14.4% |
| own:kit_leakage:hd/extracted/ss_n40C_1v28/sky130_fd_sc_hd__nand4_4 | median 84.8% |
| own:kit_leakage:hd/extracted/ss_n40C_1v35/sky130_fd_sc_hd__nand4_4 | median 55.3% |
| own:kit_leakage:hd/extracted/ss_n40C_1v40/sky130_fd_sc_hd__nand4_4 | median 84.9% |
| own:kit_leakage:hd/extracted/ss_n40C_1v44/sky130_fd_sc_hd__einvp_8 | median 2.2%, 1 states without an operating point |
| own:kit_leakage:hd/extracted/ss_n40C_1v44/sky130_fd_sc_hd__nand4_4 | median 84.6% |
| own:kit_leakage:hd/extracted/ss_n40C_1v44 | median 3.9%, 1 states without an operating point |
| own:kit_leakage:hd/extracted/ss_n40C_1v60/sky130_fd_sc_hd__einvp_8 | median 0.5%, 1 states without an operating point |
| own:kit_leakage:hd/extracted/ss_n40C_1v60/sky130_fd_sc_hd__nand4_4 | median 65.4% |
| own:kit_leakage:hd/extracted/ss_n40C_1v60 | median 2.6%, 1 states without an operating point |
| own:kit_leakage:hd/extracted/ss_n40C_1v76/sky130_fd_sc_hd__nand4_4 | median 58.5% |
