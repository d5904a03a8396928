# Leakage against the kit's tables, hd plain and extracted netlists

Made by `make study` at commit 40b8e91, at every shipped corner on the leakage corner and the combined library, with the twin report's target corners on both families, and the measured reasons for the gaps. It judges no gate: CI judges the tt shipped corners (reports/hd/kit_leakage.md) and `make full` the others (reports/hd/kit_leakage_full.md).

Written by omber check kit from the nominal leakage runs under build/runs/hd/KIND/CELL/kit/SECTION/FAMILY, at the shipped corners of sections ff, ss and tt. Each script loads its models once and runs every shipped corner of one section, for one cell, netlist kind and model family.

Each state is one operating point of the nominal device with static inputs, at the corner's own temperature and supply. Its value is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of dfrtp_4. The states are the when strings of the kit's own leakage groups at that corner, and the error of a state is ours less the kit's, over the kit's.

The netlists are the kit's plain SPICE netlist, which carries no junction areas, and a Magic C-only extraction of each cell's layout (extract/magic_extract.tcl), checked against the plain netlist device for device and net for net. The extraction carries the junction areas and perimeters, and omber netlist adds each device's length of diffusion (sa and sb) measured on the layout, because the measured reasons found that it closes most gaps of the extracted netlists.

The leakage corner is the model family that the written Liberty takes its leakage from: sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) at tt corners and sky130A/libs.tech/ngspice/corners/leak.spice (leak) at ss and ff corners. The combined library (sky130A/libs.tech/combined/sky130.lib.spice at the corner's section), which timing and signoff simulate, is printed beside it.

The bound is a median absolute error of 25.0% on plain and 10.0% on extracted netlists, on the leakage corner, for each cell at each corner and over every state of a corner. No wider figure is used. This report judges no gate: the misses below are listed for reading, and the runs named above hold them to signoff/pending. The target corners have no kit table, so this comparison says nothing about them directly.

## Corners

Every state of every cell at the corner, pooled, on each netlist kind. The medians are absolute unless marked signed.

| corner | states | plain: leakage corner | signed | within 25.0% | plain: combined | extracted: leakage corner | signed | within 10.0% | extracted: combined |
|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 52 | 17.7% | -15.0% | yes | 93.0% | 1.8% | -1.6% | yes | 87.0% |
| ff_100C_1v95 | 52 | 16.9% | -14.8% | yes | 93.1% | 1.8% | -1.6% | yes | 86.9% |
| ff_n40C_1v56 | 52 | 19.7% | +14.3% | yes | 97.7% | 2.4% | -1.7% | yes | 51.2% |
| ff_n40C_1v65 | 52 | 11.7% | +7.1% | yes | 97.8% | 2.4% | -0.7% | yes | 59.4% |
| ff_n40C_1v76 | 52 | 5.4% | +3.3% | yes | 98.8% | 1.8% | -0.3% | yes | 61.8% |
| ff_n40C_1v95 | 52 | 1.6% | +1.1% | yes | 99.3% | 1.0% | -0.1% | yes | 59.4% |
| ss_100C_1v40 | 52 | 18.3% | -14.9% | yes | 99.8% | 1.8% | -1.5% | yes | 99.7% |
| ss_100C_1v60 | 52 | 17.8% | -15.0% | yes | 99.8% | 1.8% | -1.5% | yes | 99.7% |
| ss_n40C_1v28 | 52 | 111.1% | +111.1% | no | 90.0% | 4.5% | -4.4% | yes | 36.7% |
| ss_n40C_1v35 | 52 | 94.3% | +70.2% | no | 75.2% | 3.0% | -2.1% | yes | 32.3% |
| ss_n40C_1v40 | 52 | 70.4% | +48.5% | no | 66.7% | 2.9% | -2.7% | yes | 43.6% |
| ss_n40C_1v44 | 52 | 51.8% | +31.8% | no | 66.2% | 4.0% | -1.3% | yes | 40.7% |
| ss_n40C_1v60 | 52 | 16.6% | +10.7% | yes | 83.2% | 2.6% | -0.5% | no | 56.8% |
| ss_n40C_1v76 | 52 | 5.3% | +3.7% | yes | 92.5% | 1.8% | -0.3% | yes | 63.0% |
| tt_025C_1v80 | 52 | 42.4% | -14.5% | no | 94.4% | 2.4% | -2.1% | yes | 64.7% |
| tt_100C_1v80 | 52 | 38.8% | -34.7% | no | 95.3% | 4.6% | -4.2% | yes | 93.9% |

## Cells at each corner, plain netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point (leakage corner / combined). Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | combined: median abs | signed | worst state | within 25.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 35.3% | -35.3% | !RESET_B&CLK&!D&!Q (-46.1%) | 93.6% | -93.6% | RESET_B&CLK&D&Q (-96.7%) | no | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 25.4% | -5.7% | !A&TE (-43.3%) | 91.7% | -91.7% | !A&TE (-95.9%) | no | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 8.2% | -7.2% | A&B&C&D (+27.1%) | 92.8% | -92.8% | A&!B&C&D (-94.7%) | yes | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 65.4% | -44.6% | !A0&!A1&!S (+79.0%) | 92.6% | -92.6% | !A0&!A1&S (-96.3%) | no | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.4% | -14.4% | !A1&!A2&B1 (-17.7%) | 88.0% | -88.0% | !A1&A2&!B1 (-94.7%) | yes | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.7% | -9.5% | !A&!B (+49.0%) | 88.1% | -88.1% | !A&!B (-91.9%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 36.1% | -36.1% | !RESET_B&CLK&!D&!Q (-45.9%) | 93.5% | -93.5% | RESET_B&CLK&D&Q (-96.9%) | no | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 24.2% | -3.6% | !A&TE (-44.5%) | 92.0% | -92.0% | !A&TE (-95.9%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 7.9% | -6.9% | A&B&C&D (+26.4%) | 93.0% | -93.0% | A&!B&C&D (-95.0%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 64.1% | -44.9% | !A0&!A1&!S (+78.1%) | 92.5% | -92.5% | !A0&!A1&S (-96.1%) | no | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 13.8% | -13.8% | !A1&!A2&B1 (-16.9%) | 86.4% | -86.4% | !A1&A2&!B1 (-94.9%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.9% | -10.0% | !A&!B (+48.8%) | 87.8% | -87.8% | !A&!B (-92.3%) | yes | 0 / 0 | 0 |
| ff_n40C_1v56 | sky130_fd_sc_hd__dfrtp_4 | 12 | 14.1% | +14.1% | RESET_B&!CLK&!D&Q (+33.5%) | 98.3% | +98.3% | RESET_B&CLK&D&Q (+208.8%) | yes | 0 / 0 | 12 (-3.9%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__einvp_8 | 4 | 300.1% | +300.1% | A&!TE (+883.1%) | 228.5% | +228.5% | A&!TE (+854.2%) | no | 0 / 0 | 3 (-8.4%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand4_4 | 16 | 174.7% | +170.6% | A&!B&C&!D (+1908.7%) | 155.9% | +130.7% | A&!B&C&!D (+1722.7%) | no | 0 / 0 | 15 (-9.8%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__mux2i_1 | 8 | 14.7% | +14.7% | !A0&!A1&!S (+329.4%) | 51.9% | +51.9% | !A0&A1&!S (+235.4%) | yes | 0 / 0 | 6 (-8.2%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__a21oi_2 | 8 | 48.3% | +48.3% | !A1&!A2&!B1 (+208.2%) | 48.4% | +48.4% | A1&!A2&!B1 (+147.7%) | no | 0 / 0 | 4 (-8.6%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__xnor2_1 | 4 | 14.9% | +8.6% | A&!B (+20.1%) | 51.1% | +51.1% | A&!B (+56.7%) | yes | 0 / 0 | 3 (-8.5%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 7.4% | +7.4% | RESET_B&!CLK&!D&Q (+19.8%) | 111.0% | +111.0% | RESET_B&CLK&D&Q (+303.5%) | yes | 0 / 0 | 4 (-3.0%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 363.5% | +363.5% | !A&!TE (+795.3%) | 50.1% | +50.1% | A&!TE (+684.4%) | no | 0 / 1 | 3 (-6.9%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | -8.2% | A&!B&C&!D (+1846.9%) | 99.3% | -3.0% | A&!B&C&!D (+1645.4%) | no | 0 / 0 | 15 (-10.4%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 7.2% | +7.2% | !A0&!A1&!S (+311.4%) | 51.6% | +51.6% | !A0&A1&!S (+207.1%) | yes | 0 / 0 | 4 (-8.4%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 38.1% | +38.1% | !A1&!A2&!B1 (+190.4%) | 50.4% | +50.4% | A1&!A2&!B1 (+123.9%) | no | 0 / 0 | 4 (-8.8%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 7.7% | +4.3% | !A&!B (-19.9%) | 51.4% | +51.4% | !A&B (+52.7%) | yes | 0 / 0 | 2 (-8.8%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 3.7% | +3.5% | RESET_B&!CLK&!D&Q (+10.4%) | 119.8% | +119.8% | RESET_B&CLK&D&Q (+402.4%) | yes | 0 / 0 | 4 (-1.7%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 361.5% | +361.5% | A&!TE (+1523.3%) | 271.6% | +271.6% | A&!TE (+1445.8%) | no | 0 / 0 | 3 (-7.3%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 99.2% | -11.2% | A&!B&C&!D (+1498.9%) | 99.4% | -14.3% | A&!B&C&!D (+1308.8%) | no | 0 / 0 | 15 (-11.0%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 3.1% | +3.1% | !A0&!A1&!S (+291.1%) | 53.3% | +53.3% | !A0&A1&!S (+176.4%) | yes | 0 / 0 | 2 (-8.3%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.2% | +14.2% | !A1&!A2&!B1 (+171.5%) | 53.8% | +53.8% | A1&!A2&!B1 (+98.4%) | yes | 0 / 0 | 4 (-8.9%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 3.6% | +2.0% | !A&!B (-24.4%) | 52.8% | +52.8% | !A&B (+54.8%) | yes | 0 / 0 | 1 (-8.9%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 1.2% | +1.1% | RESET_B&!CLK&!D&Q (+3.6%) | 131.7% | +131.7% | RESET_B&CLK&D&Q (+513.7%) | yes | 0 / 0 | 0 |
| ff_n40C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 330.7% | +330.7% | A&!TE (+864.8%) | 59.6% | +59.6% | A&!TE (+807.2%) | no | 0 / 1 | 2 (-7.5%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 99.2% | +26.8% | A&!B&C&!D (+950.6%) | 99.4% | +22.5% | A&!B&C&!D (+801.3%) | no | 0 / 0 | 15 (-11.9%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.8% | +0.8% | !A0&!A1&!S (+261.7%) | 59.0% | +59.0% | !A0&A1&!S (+131.3%) | yes | 0 / 0 | 2 (-8.6%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.5% | +1.5% | !A1&!A2&!B1 (+143.7%) | 59.7% | +59.7% | A1&!A2&!B1 (+62.2%) | yes | 0 / 0 | 4 (-9.1%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.2% | +1.2% | !A&!B (+267.2%) | 59.8% | +59.8% | !A&!B (+174.9%) | yes | 0 / 0 | 1 (-9.5%) |
| ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 34.6% | -34.6% | !RESET_B&CLK&!D&!Q (-46.1%) | 100.0% | -100.0% | RESET_B&CLK&D&!Q (-100.0%) | no | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 26.2% | -7.6% | !A&TE (-42.4%) | 99.6% | -99.6% | A&TE (-99.9%) | no | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 8.4% | -7.4% | A&B&C&D (+27.5%) | 99.0% | -99.0% | A&B&C&D (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 66.8% | -43.8% | !A0&!A1&!S (+79.6%) | 99.9% | -99.9% | A0&A1&S (-100.0%) | no | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.8% | -14.8% | !A1&!A2&B1 (-18.3%) | 99.9% | -99.9% | !A1&!A2&B1 (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.4% | -9.0% | !A&!B (+48.9%) | 99.8% | -99.8% | !A&B (-99.8%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 35.1% | -35.1% | !RESET_B&CLK&!D&!Q (-46.1%) | 99.9% | -99.9% | RESET_B&CLK&!D&!Q (-100.0%) | no | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__einvp_8 | 4 | 25.6% | -6.1% | !A&TE (-43.2%) | 99.6% | -99.6% | A&TE (-99.9%) | no | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 8.2% | -7.2% | A&B&C&D (+27.2%) | 99.0% | -99.0% | A&B&C&D (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 65.7% | -44.5% | !A0&!A1&!S (+79.2%) | 99.9% | -99.9% | !A0&A1&S (-100.0%) | no | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.5% | -14.5% | !A1&!A2&B1 (-17.8%) | 99.8% | -99.8% | A1&A2&!B1 (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 13.6% | -9.4% | !A&!B (+49.0%) | 99.8% | -99.8% | !A&B (-99.9%) | yes | 0 / 0 | 0 |
| ss_n40C_1v28 | sky130_fd_sc_hd__dfrtp_4 | 12 | 110.1% | +110.1% | RESET_B&!CLK&D&Q (+156.7%) | 78.1% | +78.1% | RESET_B&!CLK&D&Q (+149.0%) | no | 0 / 0 | 12 (-6.4%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__einvp_8 | 4 | 394.7% | +394.7% | A&!TE (+889.2%) | 260.3% | +260.3% | A&!TE (+759.8%) | no | 0 / 0 | 4 (-6.6%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand4_4 | 16 | 99.0% | +37.5% | A&!B&C&!D (+2176.2%) | 99.3% | +21.7% | A&!B&C&!D (+1963.6%) | no | 0 / 0 | 16 (-8.3%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__mux2i_1 | 8 | 138.1% | +138.1% | !A0&A1&!S (+426.8%) | 100.7% | +100.7% | !A0&A1&!S (+319.5%) | no | 0 / 0 | 8 (-7.6%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__a21oi_2 | 8 | 98.4% | +98.4% | A1&A2&!B1 (+699.9%) | 47.8% | +47.8% | A1&A2&!B1 (+683.0%) | no | 0 / 0 | 8 (-8.2%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__xnor2_1 | 4 | 103.9% | +103.9% | A&!B (+201.8%) | 70.3% | +70.3% | A&!B (+161.6%) | no | 0 / 0 | 4 (-7.6%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__dfrtp_4 | 12 | 70.2% | +70.2% | RESET_B&!CLK&D&Q (+126.1%) | 63.4% | +63.4% | RESET_B&!CLK&D&Q (+185.9%) | no | 0 / 0 | 12 (-6.1%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__einvp_8 | 4 | 386.5% | +386.5% | A&!TE (+1325.7%) | 244.1% | +244.1% | A&!TE (+1168.9%) | no | 0 / 0 | 4 (-7.2%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand4_4 | 16 | 99.0% | +16.4% | !A&!B&C&!D (+867.4%) | 99.3% | +0.4% | !A&!B&C&!D (+599.4%) | no | 0 / 0 | 16 (-10.7%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__mux2i_1 | 8 | 81.9% | +81.9% | !A0&A1&!S (+396.8%) | 45.7% | +45.7% | !A0&A1&!S (+285.9%) | no | 0 / 0 | 8 (-7.8%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__a21oi_2 | 8 | 76.4% | +76.4% | A1&A2&!B1 (+569.1%) | 25.4% | +25.4% | A1&A2&!B1 (+547.2%) | no | 0 / 0 | 8 (-8.7%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__xnor2_1 | 4 | 90.7% | +90.7% | !A&!B (+350.2%) | 59.5% | +59.5% | !A&!B (+267.3%) | no | 0 / 0 | 4 (-7.9%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 48.5% | +48.5% | RESET_B&!CLK&D&Q (+103.6%) | 66.7% | +66.7% | RESET_B&!CLK&D&Q (+224.5%) | no | 0 / 0 | 12 (-5.9%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 366.4% | +366.4% | A&!TE (+1103.1%) | 224.1% | +224.1% | A&!TE (+1029.5%) | no | 0 / 0 | 4 (-7.7%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | +7.1% | A&!B&C&!D (+1884.1%) | 99.4% | -8.3% | A&!B&C&!D (+1667.9%) | no | 0 / 0 | 16 (-9.1%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 54.9% | +54.9% | !A0&A1&!S (+378.2%) | 21.8% | +21.8% | !A0&A1&!S (+264.7%) | no | 0 / 0 | 8 (-8.1%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 66.5% | +66.5% | A1&A2&!B1 (+458.9%) | 22.4% | +15.6% | A1&A2&!B1 (+433.6%) | no | 0 / 0 | 8 (-8.9%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 58.6% | +58.6% | !A&!B (+344.6%) | 30.3% | +30.3% | !A&!B (+257.8%) | no | 0 / 0 | 4 (-8.3%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__dfrtp_4 | 12 | 36.4% | +33.6% | RESET_B&!CLK&D&Q (-98.3%) | 70.9% | +59.7% | RESET_B&!CLK&!D&Q (+148.1%) | no | 0 / 0 | 12 (-5.5%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_8 | 4 | 456.6% | +456.6% | A&!TE (+1490.7%) | 292.2% | +287.9% | A&!TE (+1416.8%) | no | 0 / 0 | 4 (-7.1%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | +6.3% | A&!B&C&!D (+1863.7%) | 99.3% | -8.0% | A&!B&C&!D (+1641.0%) | no | 0 / 0 | 16 (-9.2%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_1 | 8 | 39.5% | +39.5% | !A0&A1&!S (+364.3%) | 15.2% | +9.1% | !A0&A1&!S (+248.6%) | no | 0 / 0 | 8 (-8.1%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__a21oi_2 | 8 | 60.3% | +60.3% | A1&A2&!B1 (+368.2%) | 20.7% | +9.6% | A1&A2&!B1 (+337.4%) | no | 0 / 0 | 8 (-8.9%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__xnor2_1 | 4 | 23.7% | +23.7% | A&!B (+53.9%) | 16.1% | -1.3% | !A&!B (-26.4%) | yes | 0 / 0 | 4 (-8.3%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 10.5% | +10.5% | RESET_B&!CLK&!D&Q (+26.8%) | 83.8% | +83.8% | RESET_B&CLK&D&Q (+348.3%) | yes | 0 / 0 | 12 (-3.5%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__einvp_8 | 4 | 354.4% | +354.4% | !A&!TE (+736.7%) | 224.9% | +210.3% | A&!TE (+645.8%) | no | 0 / 0 | 3 (-9.2%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 99.1% | +43.0% | A&!B&C&!D (+1862.0%) | 99.4% | -6.5% | A&!B&C&!D (+1591.9%) | no | 0 / 0 | 15 (-10.1%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 10.7% | +10.7% | !A0&!A1&!S (+322.2%) | 14.6% | -11.1% | !A0&A1&!S (+193.6%) | yes | 0 / 0 | 5 (-8.3%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 45.1% | +45.1% | !A1&!A2&!B1 (+201.1%) | 15.7% | -4.8% | A1&!A2&!B1 (+119.6%) | no | 0 / 0 | 4 (-8.7%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 11.2% | +11.2% | !A&!B (+289.3%) | 13.2% | -9.9% | !A&!B (+195.1%) | yes | 0 / 0 | 2 (-8.6%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 3.5% | +3.5% | RESET_B&!CLK&!D&Q (+10.4%) | 95.3% | +95.3% | RESET_B&CLK&D&Q (+550.3%) | yes | 0 / 0 | 4 (-1.7%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 278.8% | +278.8% | A&!TE (+578.3%) | 299.0% | +299.0% | A&!TE (+530.2%) | no | 0 / 1 | 3 (-7.3%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 99.2% | +32.7% | A&!B&C&!D (+1753.8%) | 99.5% | -16.1% | A&!B&C&!D (+1450.4%) | no | 0 / 0 | 15 (-11.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 3.1% | +3.1% | !A0&!A1&!S (+291.1%) | 14.7% | -14.1% | !A0&A1&!S (+147.0%) | yes | 0 / 0 | 2 (-8.3%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.2% | +14.2% | !A1&!A2&!B1 (+171.5%) | 14.6% | -14.2% | A1&!A2&!B1 (+81.1%) | yes | 0 / 0 | 4 (-8.9%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 3.6% | +3.6% | !A&!B (+465.6%) | 14.3% | -13.5% | !A&!B (+305.8%) | yes | 0 / 0 | 1 (-8.9%) |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 40.2% | -40.2% | !RESET_B&CLK&D&!Q (-45.3%) | 115.1% | +115.1% | RESET_B&CLK&D&Q (+237.2%) | no | 0 / 0 | 0 |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 65.2% | +6.9% | A&!TE (+103.8%) | 61.4% | +25.7% | A&!TE (+82.1%) | no | 0 / 0 | 2 (-2.5%) |
| tt_025C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 122.4% | +121.7% | A&!B&!C&!D (+321.6%) | 101.6% | +93.0% | A&B&C&D (+313.6%) | no | 0 / 0 | 14 (-7.7%) |
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 81.5% | -59.2% | !A0&!A1&!S (+113.8%) | 35.2% | -11.4% | A0&A1&!S (+135.4%) | no | 0 / 0 | 0 |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 17.4% | -5.3% | A1&!A2&B1 (-23.6%) | 107.9% | +47.9% | A1&A2&B1 (+1875.7%) | yes | 0 / 0 | 3 (-1.8%) |
| tt_025C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 19.8% | -13.2% | !A&!B (+82.0%) | 65.1% | +65.1% | !A&B (+121.9%) | yes | 0 / 0 | 1 (-1.5%) |
| tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 42.8% | -42.8% | !RESET_B&CLK&!D&!Q (-46.1%) | 97.7% | -97.7% | !RESET_B&CLK&D&!Q (-98.0%) | no | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 22.7% | -22.7% | !A&TE (-73.4%) | 81.4% | -81.4% | A&TE (-97.8%) | yes | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 59.5% | -59.5% | !A&!B&!C&!D (-75.2%) | 80.1% | -80.1% | A&B&C&D (-96.3%) | no | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 54.2% | -51.8% | !A0&!A1&S (-77.6%) | 97.5% | -97.5% | !A0&A1&S (-98.9%) | no | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 14.0% | -14.0% | !A1&!A2&B1 (-17.1%) | 96.7% | -96.7% | A1&A2&!B1 (-97.7%) | yes | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 15.8% | -15.8% | A&B (-24.0%) | 96.3% | -96.3% | A&B (-96.6%) | yes | 0 / 0 | 0 |

## Target corners, plain netlists

A target built on plain netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| tt_125C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1 |
| tt_150C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1 |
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

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hd/kit_study/plain/CORNER.png.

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
| tt_025C_1v80 | 2 | 6 | 10 | 11 | 0 | 0 | 2 | 0 | 5 | 2 | 3 | 11 |
| tt_100C_1v80 | 0 | 15 | 16 | 12 | 0 | 4 | 1 | 0 | 1 | 3 | 0 | 0 |

### Combined library

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 41 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff_100C_1v95 | 41 | 11 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff_n40C_1v56 | 5 | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 14 | 10 | 21 |
| ff_n40C_1v65 | 6 | 0 | 2 | 1 | 0 | 0 | 0 | 0 | 2 | 5 | 16 | 19 |
| ff_n40C_1v76 | 6 | 0 | 3 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 19 | 20 |
| ff_n40C_1v95 | 5 | 0 | 3 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 20 | 21 |
| ss_100C_1v40 | 52 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss_100C_1v60 | 52 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss_n40C_1v28 | 6 | 0 | 0 | 2 | 0 | 1 | 0 | 1 | 2 | 9 | 12 | 19 |
| ss_n40C_1v35 | 6 | 0 | 0 | 0 | 1 | 2 | 7 | 0 | 2 | 6 | 12 | 16 |
| ss_n40C_1v40 | 6 | 0 | 0 | 2 | 7 | 1 | 1 | 1 | 4 | 7 | 7 | 16 |
| ss_n40C_1v44 | 8 | 0 | 2 | 7 | 3 | 1 | 3 | 0 | 2 | 6 | 5 | 15 |
| ss_n40C_1v60 | 6 | 0 | 1 | 13 | 3 | 0 | 1 | 1 | 0 | 2 | 8 | 17 |
| ss_n40C_1v76 | 6 | 1 | 1 | 17 | 0 | 0 | 0 | 0 | 0 | 2 | 8 | 16 |
| tt_025C_1v80 | 2 | 7 | 4 | 2 | 1 | 2 | 1 | 1 | 0 | 2 | 6 | 24 |
| tt_100C_1v80 | 29 | 16 | 5 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Cells at each corner, extracted netlists

The gmin column counts the states whose leakage on the leakage corner moves by more than 1.0% when gmin falls from 1e-15 to 1e-16 S, with the largest move. Such a state carries part of the solver's own conductance, so its figure is biased high by about that much. States counts the solved states of the leakage corner, and unsolved gives the states for which ngspice gave no operating point (leakage corner / combined). Those states are left out of the medians, and a cell with one on the leakage corner does not pass.

| corner | cell | states | leakage corner: median abs | signed | worst state | combined: median abs | signed | worst state | within 10.0% | unsolved | gmin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.3% | -4.3% | !RESET_B&CLK&!D&!Q (-5.5%) | 88.7% | -88.7% | RESET_B&CLK&D&Q (-95.1%) | yes | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -1.9% | !A&TE (-7.1%) | 89.2% | -89.2% | !A&!TE (-92.9%) | yes | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.8% | !A&!B&!C&!D (-1.9%) | 86.5% | -86.5% | !A&B&C&D (-95.2%) | yes | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.3% | !A0&!A1&S (-11.1%) | 83.0% | -83.0% | !A0&A1&!S (-94.3%) | yes | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | A1&!A2&B1 (-1.8%) | 84.5% | -84.5% | !A1&A2&!B1 (-95.1%) | yes | 0 / 0 | 0 |
| ff_100C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.3% | -0.9% | !A&!B (+5.9%) | 84.7% | -84.7% | !A&!B (-94.0%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.5% | -4.5% | !RESET_B&CLK&!D&!Q (-5.6%) | 88.5% | -88.5% | RESET_B&CLK&D&Q (-95.3%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 3.8% | -1.6% | !A&TE (-7.4%) | 88.9% | -88.9% | !A&!TE (-93.4%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.7% | !A&!B&!C&!D (-1.9%) | 86.7% | -86.7% | !A&B&C&D (-95.4%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.3% | !A0&!A1&S (-11.2%) | 82.1% | -82.1% | !A0&A1&!S (-94.6%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | A1&!A2&B1 (-1.8%) | 83.0% | -83.0% | !A1&A2&!B1 (-95.4%) | yes | 0 / 0 | 0 |
| ff_100C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.4% | -1.0% | !A&!B (+5.9%) | 84.3% | -84.3% | !A&!B (-94.4%) | yes | 0 / 0 | 0 |
| ff_n40C_1v56 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.1% | -0.1% | RESET_B&CLK&D&Q (-36.7%) | 86.1% | +86.1% | RESET_B&CLK&D&Q (+178.9%) | yes | 0 / 0 | 12 (-6.1%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__einvp_8 | 4 | 1.5% | -1.5% | !A&!TE (-22.5%) | 39.1% | -11.5% | !A&!TE (-44.6%) | yes | 0 / 0 | 3 (-48.6%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__nand4_4 | 16 | 19.8% | -16.5% | A&!B&C&!D (+148.3%) | 59.2% | -48.0% | A&!B&C&!D (+132.6%) | no | 0 / 0 | 15 (-85.5%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.8% | -0.8% | !A0&!A1&!S (-6.6%) | 40.4% | +36.4% | !A0&!A1&!S (-52.1%) | yes | 0 / 0 | 6 (-36.3%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.8% | -1.8% | !A1&!A2&!B1 (-5.6%) | 44.8% | -0.7% | !A1&A2&!B1 (-68.2%) | yes | 0 / 0 | 4 (-26.8%) |
| ff_n40C_1v56 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.4% | -0.4% | !A&!B (-85.0%) | 42.4% | +36.9% | !A&!B (-90.8%) | yes | 0 / 1 | 3 (-46.4%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.1% | -0.0% | RESET_B&!CLK&D&Q (-26.4%) | 104.8% | +104.8% | RESET_B&CLK&D&Q (+283.4%) | yes | 0 / 0 | 4 (-3.6%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__einvp_8 | 4 | 2.6% | -0.5% | !A&!TE (+10.2%) | 34.1% | -1.7% | A&TE (+48.0%) | yes | 0 / 0 | 3 (-49.4%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__nand4_4 | 16 | 84.2% | -51.9% | A&!B&C&!D (+147.5%) | 89.8% | -79.2% | A&!B&C&!D (+131.5%) | no | 0 / 0 | 15 (-85.7%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.4% | -0.4% | !A0&!A1&!S (-6.2%) | 45.4% | +42.6% | !A0&!A1&!S (-54.0%) | yes | 0 / 0 | 4 (-33.8%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.2% | -1.2% | !A1&!A2&!B1 (-6.0%) | 48.3% | +1.2% | !A1&A2&!B1 (-70.2%) | yes | 0 / 0 | 4 (-25.1%) |
| ff_n40C_1v65 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.2% | -0.2% | !A&!B (-84.2%) | 47.3% | +42.2% | !A&!B (-90.6%) | yes | 0 / 1 | 2 (-43.8%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.0% | -0.0% | RESET_B&!CLK&D&Q (-16.2%) | 116.9% | +116.9% | RESET_B&CLK&D&Q (+390.8%) | yes | 0 / 0 | 4 (-2.0%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 2.6% | +2.5% | A&!TE (+121.3%) | 35.6% | +35.6% | A&TE (+52.6%) | yes | 0 / 0 | 3 (-46.3%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 83.7% | -57.5% | !A&!B&!C&!D (-99.9%) | 85.0% | -82.1% | !A&!B&!C&D (-99.9%) | no | 0 / 0 | 15 (-108.0%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.3% | -0.3% | !A0&!A1&!S (-4.6%) | 50.6% | +48.6% | !A0&!A1&!S (-55.3%) | yes | 0 / 0 | 2 (-32.5%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 0.7% | -0.7% | !A1&!A2&!B1 (-5.2%) | 52.8% | +4.6% | !A1&A2&!B1 (-71.8%) | yes | 0 / 0 | 4 (-23.8%) |
| ff_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.1% | -0.1% | !A&!B (-83.9%) | 52.3% | +47.2% | !A&!B (-90.8%) | yes | 0 / 1 | 1 (-42.4%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.0% | -0.0% | RESET_B&CLK&D&Q (-6.7%) | 130.7% | +130.7% | RESET_B&CLK&D&Q (+509.1%) | yes | 0 / 0 | 0 |
| ff_n40C_1v95 | sky130_fd_sc_hd__einvp_8 | 4 | 2.4% | +2.3% | A&!TE (+56.2%) | 42.2% | +24.1% | A&TE (+59.2%) | yes | 0 / 0 | 2 (-54.6%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__nand4_4 | 16 | 36.9% | -14.0% | !A&!B&!C&!D (-99.9%) | 66.1% | -57.7% | !A&!B&!C&!D (-99.9%) | no | 0 / 0 | 15 (-85.2%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.1% | -0.1% | !A0&!A1&!S (-5.1%) | 57.6% | +56.2% | !A0&!A1&!S (-60.8%) | yes | 0 / 0 | 2 (-28.9%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__a21oi_2 | 8 | 0.3% | -0.3% | !A1&!A2&!B1 (-5.5%) | 59.4% | +11.7% | !A1&A2&!B1 (-74.8%) | yes | 0 / 0 | 4 (-20.7%) |
| ff_n40C_1v95 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.0% | -0.0% | !A&!B (-13.6%) | 54.8% | +53.5% | !A&B (+59.1%) | yes | 0 / 1 | 1 (-39.0%) |
| ss_100C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.1% | -4.1% | !RESET_B&CLK&!D&!Q (-5.4%) | 99.8% | -99.8% | RESET_B&CLK&D&!Q (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -2.2% | !A&TE (-6.8%) | 99.3% | -99.3% | A&TE (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.8% | !A&!B&!C&!D (-2.0%) | 94.6% | -94.6% | A&B&C&D (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.2% | !A0&!A1&S (-11.0%) | 99.7% | -99.7% | A0&A1&S (-99.8%) | yes | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | !A1&!A2&B1 (-1.8%) | 99.5% | -99.5% | !A1&!A2&B1 (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.3% | -0.8% | !A&!B (+5.8%) | 99.7% | -99.7% | !A&B (-99.7%) | yes | 0 / 1 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.2% | -4.2% | !RESET_B&CLK&!D&!Q (-5.5%) | 99.9% | -99.9% | RESET_B&CLK&D&!Q (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -2.0% | !A&TE (-7.0%) | 99.3% | -99.3% | A&TE (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 0.8% | -0.8% | !A&!B&!C&!D (-2.0%) | 94.6% | -94.6% | A&B&C&D (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.2% | -6.2% | !A0&!A1&S (-11.1%) | 99.8% | -99.8% | A0&A1&S (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | A1&!A2&B1 (-1.8%) | 99.6% | -99.6% | !A1&!A2&B1 (-99.9%) | yes | 0 / 0 | 0 |
| ss_100C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.3% | -0.9% | !A&!B (+5.9%) | 99.7% | -99.7% | !A&B (-99.8%) | yes | 0 / 1 | 0 |
| ss_n40C_1v28 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.4% | -0.4% | RESET_B&CLK&D&Q (-66.0%) | 22.6% | -22.6% | RESET_B&CLK&!D&Q (-69.8%) | yes | 0 / 0 | 12 (-20.5%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__einvp_8 | 4 | 14.4% | -14.4% | !A&!TE (-25.1%) | 49.2% | -49.2% | !A&TE (-72.0%) | no | 0 / 0 | 4 (-66.6%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__nand4_4 | 16 | 84.8% | -57.8% | A&!B&C&!D (+134.4%) | 91.1% | -86.4% | !A&!B&!C&!D (-99.9%) | no | 0 / 0 | 16 (-92.2%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__mux2i_1 | 8 | 4.6% | -4.6% | !A0&!A1&!S (-8.2%) | 41.0% | -41.0% | !A0&!A1&!S (-58.7%) | yes | 0 / 0 | 8 (-42.6%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__a21oi_2 | 8 | 3.9% | -3.9% | A1&A2&!B1 (-11.5%) | 32.2% | -32.2% | !A1&A2&!B1 (-80.6%) | yes | 0 / 0 | 8 (-71.8%) |
| ss_n40C_1v28 | sky130_fd_sc_hd__xnor2_1 | 4 | 3.7% | -3.7% | !A&!B (-84.9%) | 36.7% | -36.7% | !A&!B (-91.8%) | yes | 0 / 1 | 4 (-52.1%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.3% | +0.1% | RESET_B&CLK&D&Q (-60.5%) | 11.8% | +6.6% | RESET_B&!CLK&D&Q (+73.1%) | yes | 0 / 0 | 12 (-16.4%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__einvp_8 | 4 | 6.2% | -1.0% | A&!TE (+12.3%) | 45.6% | -45.6% | !A&TE (-63.4%) | yes | 0 / 0 | 4 (-57.2%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__nand4_4 | 16 | 55.3% | -55.3% | A&!B&!C&!D (-99.9%) | 83.6% | -83.6% | A&!B&!C&!D (-99.9%) | no | 0 / 0 | 16 (-81.8%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__mux2i_1 | 8 | 3.0% | -3.0% | !A0&!A1&!S (-8.7%) | 35.6% | -35.6% | !A0&!A1&!S (-61.0%) | yes | 0 / 0 | 8 (-40.9%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__a21oi_2 | 8 | 3.2% | -3.2% | A1&A2&!B1 (-10.8%) | 34.7% | -34.7% | !A1&A2&!B1 (-82.1%) | yes | 0 / 0 | 8 (-60.7%) |
| ss_n40C_1v35 | sky130_fd_sc_hd__xnor2_1 | 4 | 2.0% | -2.0% | !A&!B (-29.0%) | 31.1% | -31.1% | !A&!B (-62.7%) | yes | 0 / 0 | 4 (-50.8%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.1% | -0.1% | RESET_B&CLK&D&Q (-56.0%) | 25.4% | +25.4% | RESET_B&!CLK&D&Q (+132.9%) | yes | 0 / 0 | 12 (-13.4%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__einvp_8 | 4 | 2.0% | -2.0% | !A&!TE (-10.8%) | 48.4% | -48.4% | !A&TE (-57.4%) | yes | 0 / 0 | 4 (-55.4%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__nand4_4 | 16 | 84.9% | -59.0% | A&!B&C&!D (+112.9%) | 88.2% | -88.2% | !A&B&!C&!D (-99.9%) | no | 0 / 0 | 16 (-99.6%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__mux2i_1 | 8 | 2.2% | -2.2% | !A0&!A1&!S (-9.0%) | 32.0% | -32.0% | !A0&!A1&!S (-62.6%) | yes | 0 / 0 | 8 (-40.6%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__a21oi_2 | 8 | 2.7% | -2.7% | A1&A2&!B1 (-7.5%) | 38.0% | -38.0% | !A1&A2&!B1 (-82.9%) | yes | 0 / 0 | 8 (-51.3%) |
| ss_n40C_1v40 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.5% | -1.5% | !A&!B (-27.2%) | 30.1% | -30.1% | !A&!B (-62.8%) | yes | 0 / 1 | 4 (-51.1%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.2% | -0.1% | RESET_B&!CLK&D&Q (-99.1%) | 41.2% | +28.8% | RESET_B&!CLK&D&Q (-97.4%) | yes | 0 / 0 | 12 (-11.5%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__einvp_8 | 4 | 10.8% | +9.5% | A&!TE (+22.9%) | 31.3% | -31.3% | !A&TE (-53.9%) | no | 0 / 0 | 4 (-63.7%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__nand4_4 | 16 | 84.6% | -55.9% | A&!B&C&!D (+137.4%) | 87.9% | -85.1% | !A&!B&!C&D (-99.9%) | no | 0 / 0 | 16 (-83.3%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__mux2i_1 | 8 | 1.6% | -1.6% | !A0&!A1&!S (-8.4%) | 29.5% | -29.5% | !A0&!A1&!S (-63.1%) | yes | 0 / 0 | 8 (-38.8%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__a21oi_2 | 8 | 2.6% | -2.6% | A1&A2&!B1 (-7.7%) | 40.4% | -40.4% | !A1&A2&!B1 (-83.5%) | yes | 0 / 0 | 8 (-40.9%) |
| ss_n40C_1v44 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.1% | -1.1% | !A&!B (-84.4%) | 28.3% | -28.3% | !A&!B (-92.1%) | yes | 0 / 1 | 4 (-49.0%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.1% | -0.0% | RESET_B&CLK&D&Q (-31.6%) | 74.8% | +74.8% | RESET_B&CLK&D&Q (+324.3%) | yes | 0 / 0 | 12 (-4.9%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__einvp_8 | 3 | 0.5% | -0.1% | !A&!TE (+4.1%) | 38.1% | -38.1% | A&!TE (-56.2%) | no | 1 / 0 | 2 (-48.3%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__nand4_4 | 16 | 65.4% | -32.2% | A&!B&C&!D (+131.7%) | 89.6% | -77.2% | !A&!B&!C&!D (-99.9%) | no | 0 / 0 | 15 (-96.1%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.6% | -0.6% | !A0&!A1&!S (-5.1%) | 22.5% | -22.5% | !A0&!A1&!S (-63.8%) | yes | 0 / 0 | 5 (-35.1%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.4% | -1.4% | !A1&!A2&!B1 (-4.6%) | 45.4% | -45.4% | !A1&A2&!B1 (-84.7%) | yes | 0 / 0 | 4 (-26.0%) |
| ss_n40C_1v60 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.3% | -0.3% | !A&!B (-24.9%) | 22.8% | -22.8% | !A&!B (-64.0%) | yes | 0 / 1 | 3 (-45.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__dfrtp_4 | 12 | 0.0% | -0.0% | RESET_B&CLK&D&Q (-15.9%) | 92.3% | +92.3% | RESET_B&CLK&D&Q (+539.5%) | yes | 0 / 0 | 4 (-2.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__einvp_8 | 4 | 3.9% | -3.9% | !A&!TE (-16.3%) | 37.9% | -37.9% | A&!TE (-57.0%) | yes | 0 / 0 | 3 (-46.3%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__nand4_4 | 16 | 58.5% | -32.1% | A&!B&C&!D (+124.4%) | 89.8% | -81.2% | !A&!B&!C&!D (-99.9%) | no | 0 / 0 | 15 (-108.0%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__mux2i_1 | 8 | 0.3% | -0.3% | !A0&!A1&!S (-4.6%) | 17.8% | -17.8% | !A0&!A1&!S (-67.5%) | yes | 0 / 0 | 2 (-32.5%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__a21oi_2 | 8 | 0.7% | -0.7% | !A1&!A2&!B1 (-5.2%) | 75.2% | -75.2% | A1&A2&!B1 (-89.1%) | yes | 0 / 1 | 4 (-23.8%) |
| ss_n40C_1v76 | sky130_fd_sc_hd__xnor2_1 | 4 | 0.1% | -0.1% | !A&!B (+20.7%) | 19.2% | -19.2% | !A&!B (-45.7%) | yes | 0 / 1 | 1 (-42.4%) |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 4.0% | -4.0% | !RESET_B&CLK&!D&!Q (-4.6%) | 113.1% | +113.1% | RESET_B&CLK&D&Q (+228.8%) | yes | 0 / 0 | 0 |
| tt_025C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 5.7% | -5.7% | !A&TE (-9.8%) | 59.4% | -37.5% | !A&TE (-70.1%) | yes | 0 / 0 | 2 (-5.4%) |
| tt_025C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 1.3% | -1.3% | !A&!B&!C&!D (-99.6%) | 56.3% | -55.1% | A&B&C&D (+310.7%) | yes | 0 / 0 | 14 (-26.9%) |
| tt_025C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 9.7% | -7.3% | !A0&!A1&S (-12.0%) | 58.1% | -54.4% | A0&A1&!S (+128.4%) | yes | 0 / 0 | 2 (-1.8%) |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 2.0% | -2.0% | A1&A2&B1 (-2.9%) | 108.8% | +37.5% | A1&A2&B1 (+1860.1%) | yes | 0 / 0 | 3 (-2.4%) |
| tt_025C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 1.8% | -1.3% | !A&!B (+5.5%) | 58.4% | +32.7% | !A&B (+117.0%) | yes | 0 / 1 | 1 (-2.6%) |
| tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4 | 12 | 5.2% | -5.2% | !RESET_B&CLK&!D&!Q (-5.6%) | 95.9% | -95.9% | !RESET_B&!CLK&D&!Q (-96.4%) | yes | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__einvp_8 | 4 | 3.5% | -3.5% | !A&TE (-12.1%) | 73.9% | -73.9% | A&TE (-96.6%) | yes | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__nand4_4 | 16 | 5.5% | -5.5% | !A&!B&!C&!D (-9.2%) | 32.9% | -32.9% | A&B&C&D (-96.7%) | yes | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__mux2i_1 | 8 | 7.6% | -7.1% | !A0&!A1&S (-12.4%) | 95.7% | -95.7% | !A0&A1&S (-96.5%) | yes | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__a21oi_2 | 8 | 1.6% | -1.6% | !A1&!A2&B1 (-1.8%) | 95.1% | -95.1% | !A1&!A2&B1 (-96.9%) | yes | 0 / 0 | 0 |
| tt_100C_1v80 | sky130_fd_sc_hd__xnor2_1 | 4 | 2.2% | -1.7% | !A&!B (+2.8%) | 95.8% | -95.8% | A&B (-96.0%) | yes | 0 / 0 | 0 |

## Target corners, extracted netlists

A target built on extracted netlists carries a cell's leakage groups only while the cell passes at the target's nearest shipped corner, on the leakage corner. The targets whose nearest shipped corner this report compares are listed.

| target | nearest shipped corner | cells with leakage | cells without |
|---|---|---|---|
| tt_125C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
| tt_150C_1v80 | tt_100C_1v80 | sky130_fd_sc_hd__dfrtp_4, sky130_fd_sc_hd__einvp_8, sky130_fd_sc_hd__nand4_4, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__xnor2_1 | none |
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

States per bin of signed error, every cell of a corner pooled. gnuplot draws the same counts into build/checks/hd/kit_study/extracted/CORNER.png.

### Leakage corner

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 0 | 0 | 0 | 3 | 7 | 34 | 5 | 3 | 0 | 0 | 0 | 0 |
| ff_100C_1v95 | 0 | 0 | 0 | 3 | 8 | 33 | 5 | 3 | 0 | 0 | 0 | 0 |
| ff_n40C_1v56 | 5 | 2 | 3 | 5 | 3 | 31 | 2 | 0 | 0 | 0 | 0 | 1 |
| ff_n40C_1v65 | 6 | 3 | 2 | 5 | 3 | 28 | 3 | 0 | 1 | 0 | 0 | 1 |
| ff_n40C_1v76 | 6 | 3 | 3 | 5 | 2 | 27 | 4 | 0 | 0 | 0 | 1 | 1 |
| ff_n40C_1v95 | 5 | 2 | 0 | 4 | 6 | 28 | 3 | 1 | 0 | 2 | 1 | 0 |
| ss_100C_1v40 | 0 | 0 | 0 | 3 | 6 | 35 | 5 | 3 | 0 | 0 | 0 | 0 |
| ss_100C_1v60 | 0 | 0 | 0 | 3 | 7 | 34 | 5 | 3 | 0 | 0 | 0 | 0 |
| ss_n40C_1v28 | 6 | 5 | 2 | 4 | 6 | 23 | 5 | 0 | 0 | 0 | 0 | 1 |
| ss_n40C_1v35 | 6 | 4 | 3 | 2 | 3 | 22 | 10 | 0 | 2 | 0 | 0 | 0 |
| ss_n40C_1v40 | 6 | 3 | 6 | 2 | 5 | 25 | 4 | 0 | 0 | 0 | 0 | 1 |
| ss_n40C_1v44 | 8 | 4 | 2 | 0 | 5 | 24 | 5 | 1 | 2 | 0 | 0 | 1 |
| ss_n40C_1v60 | 6 | 1 | 5 | 4 | 2 | 25 | 6 | 0 | 0 | 1 | 0 | 1 |
| ss_n40C_1v76 | 6 | 1 | 2 | 7 | 3 | 27 | 3 | 0 | 1 | 1 | 0 | 1 |
| tt_025C_1v80 | 2 | 0 | 0 | 4 | 2 | 36 | 4 | 3 | 1 | 0 | 0 | 0 |
| tt_100C_1v80 | 0 | 0 | 0 | 4 | 18 | 26 | 2 | 2 | 0 | 0 | 0 | 0 |

### Combined library

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | 17 | 35 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff_100C_1v95 | 17 | 35 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff_n40C_1v56 | 6 | 7 | 5 | 4 | 1 | 0 | 0 | 0 | 1 | 14 | 8 | 5 |
| ff_n40C_1v65 | 7 | 9 | 3 | 4 | 0 | 0 | 0 | 0 | 0 | 15 | 5 | 8 |
| ff_n40C_1v76 | 7 | 9 | 6 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 13 | 9 |
| ff_n40C_1v95 | 5 | 9 | 3 | 4 | 0 | 2 | 0 | 0 | 0 | 1 | 17 | 10 |
| ss_100C_1v40 | 50 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss_100C_1v60 | 50 | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss_n40C_1v28 | 9 | 9 | 23 | 6 | 1 | 0 | 1 | 1 | 0 | 0 | 1 | 0 |
| ss_n40C_1v35 | 8 | 9 | 19 | 5 | 1 | 1 | 3 | 1 | 3 | 1 | 1 | 0 |
| ss_n40C_1v40 | 8 | 10 | 15 | 7 | 0 | 1 | 0 | 0 | 3 | 4 | 2 | 1 |
| ss_n40C_1v44 | 11 | 9 | 10 | 10 | 0 | 1 | 1 | 1 | 0 | 4 | 4 | 0 |
| ss_n40C_1v60 | 7 | 11 | 5 | 15 | 0 | 0 | 0 | 0 | 2 | 1 | 6 | 4 |
| ss_n40C_1v76 | 7 | 11 | 5 | 14 | 0 | 0 | 0 | 0 | 0 | 2 | 7 | 4 |
| tt_025C_1v80 | 2 | 19 | 6 | 2 | 0 | 0 | 1 | 0 | 0 | 1 | 3 | 17 |
| tt_100C_1v80 | 29 | 3 | 18 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

## Model warnings

The parser fails a run on any ngspice warning but one: the combined library's ss and ff sections hold an nfet card whose Eta0 is negative, and BSIM4 warns of it once for each instance it checks. That warning is counted here and the run stands.

| netlist | cell | section | family | warning | count |
|---|---|---|---|---|---|
| plain | sky130_fd_sc_hd__dfrtp_4 | ff | combined | BSIM4: Eta0 of a model card is negative | 1950 |
| plain | sky130_fd_sc_hd__dfrtp_4 | ss | combined | BSIM4: Eta0 of a model card is negative | 1600 |
| plain | sky130_fd_sc_hd__einvp_8 | ff | combined | BSIM4: Eta0 of a model card is negative | 816 |
| plain | sky130_fd_sc_hd__nand4_4 | ff | combined | BSIM4: Eta0 of a model card is negative | 3072 |
| plain | sky130_fd_sc_hd__mux2i_1 | ff | combined | BSIM4: Eta0 of a model card is negative | 480 |
| plain | sky130_fd_sc_hd__a21oi_2 | ff | combined | BSIM4: Eta0 of a model card is negative | 576 |
| plain | sky130_fd_sc_hd__xnor2_1 | ff | combined | BSIM4: Eta0 of a model card is negative | 240 |
| extracted | sky130_fd_sc_hd__dfrtp_4 | ff | combined | BSIM4: Eta0 of a model card is negative | 1950 |
| extracted | sky130_fd_sc_hd__dfrtp_4 | ss | combined | BSIM4: Eta0 of a model card is negative | 1600 |
| extracted | sky130_fd_sc_hd__einvp_8 | ff | combined | BSIM4: Eta0 of a model card is negative | 816 |
| extracted | sky130_fd_sc_hd__nand4_4 | ff | combined | BSIM4: Eta0 of a model card is negative | 3072 |
| extracted | sky130_fd_sc_hd__mux2i_1 | ff | combined | BSIM4: Eta0 of a model card is negative | 480 |
| extracted | sky130_fd_sc_hd__a21oi_2 | ff | combined | BSIM4: Eta0 of a model card is negative | 576 |
| extracted | sky130_fd_sc_hd__xnor2_1 | ff | combined | BSIM4: Eta0 of a model card is negative | 240 |

## Misses

Each stands in signoff/pending under its key, held there by the run that judges its corner.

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
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4 | median 40.2% |
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__einvp_8 | median 65.2% |
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__nand4_4 | median 122.4% |
| own:kit_leakage:hd/plain/tt_025C_1v80/sky130_fd_sc_hd__mux2i_1 | median 81.5% |
| own:kit_leakage:hd/plain/tt_025C_1v80 | median 42.4% |
| own:kit_leakage:hd/plain/tt_100C_1v80/sky130_fd_sc_hd__dfrtp_4 | median 42.8% |
| own:kit_leakage:hd/plain/tt_100C_1v80/sky130_fd_sc_hd__nand4_4 | median 59.5% |
| own:kit_leakage:hd/plain/tt_100C_1v80/sky130_fd_sc_hd__mux2i_1 | median 54.2% |
| own:kit_leakage:hd/plain/tt_100C_1v80 | median 38.8% |
| own:kit_leakage:hd/extracted/ff_n40C_1v56/sky130_fd_sc_hd__nand4_4 | median 19.8% |
| own:kit_leakage:hd/extracted/ff_n40C_1v65/sky130_fd_sc_hd__nand4_4 | median 84.2% |
| own:kit_leakage:hd/extracted/ff_n40C_1v76/sky130_fd_sc_hd__nand4_4 | median 83.7% |
| own:kit_leakage:hd/extracted/ff_n40C_1v95/sky130_fd_sc_hd__nand4_4 | median 36.9% |
| own:kit_leakage:hd/extracted/ss_n40C_1v28/sky130_fd_sc_hd__einvp_8 | median 14.4% |
| own:kit_leakage:hd/extracted/ss_n40C_1v28/sky130_fd_sc_hd__nand4_4 | median 84.8% |
| own:kit_leakage:hd/extracted/ss_n40C_1v35/sky130_fd_sc_hd__nand4_4 | median 55.3% |
| own:kit_leakage:hd/extracted/ss_n40C_1v40/sky130_fd_sc_hd__nand4_4 | median 84.9% |
| own:kit_leakage:hd/extracted/ss_n40C_1v44/sky130_fd_sc_hd__einvp_8 | median 10.8% |
| own:kit_leakage:hd/extracted/ss_n40C_1v44/sky130_fd_sc_hd__nand4_4 | median 84.6% |
| own:kit_leakage:hd/extracted/ss_n40C_1v60/sky130_fd_sc_hd__einvp_8 | median 0.5%, 1 states without an operating point |
| own:kit_leakage:hd/extracted/ss_n40C_1v60/sky130_fd_sc_hd__nand4_4 | median 65.4% |
| own:kit_leakage:hd/extracted/ss_n40C_1v60 | median 2.6%, 1 states without an operating point |
| own:kit_leakage:hd/extracted/ss_n40C_1v76/sky130_fd_sc_hd__nand4_4 | median 58.5% |

## Leakage of the hd twins at the target corners

Made by `make study` at commit 40b8e91 from the leakage runs under build/runs/hd/extracted/CELL/SECTION_SUPPLY/FAMILY, one script per cell, section, supply and model family.

Each state is one operating point of the nominal device (sample 0, mismatch off) with static inputs, on the extracted netlist. Its figure is the power drawn from VPWR and VPB, together with the power of the source that holds a latch node of a flip-flop, in nW. The leakage corner is the model family that a Liberty of the corner takes its leakage from, and the combined library is printed beside it.

| section | leakage corner | combined library |
|---|---|---|
| tt | sky130A/libs.tech/ngspice/corners/tt/leak.spice (tt_leak) | sky130A/libs.tech/combined/sky130.lib.spice, section tt |
| ss | sky130A/libs.tech/ngspice/corners/leak.spice (leak) | sky130A/libs.tech/combined/sky130.lib.spice, section ss |

150 C extrapolates the device models: every figure at 150 C comes from the kit's models used above 125 C.

A figure marked g moves by more than 1% when gmin falls from 1e-15 to 1e-16 S, and unsolved marks a state for which ngspice gave no operating point. Of the 416 figures, 0 are marked g and 0 are unsolved.

### sky130_fd_sc_hd__dfrtp_4

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| RESET_B&CLK&D&!Q | 21.59 | 1.005 | 72.9 | 4.328 | 63.67 | 0.1515 | 192.9 | 0.8111 |
| RESET_B&!CLK&!D&!Q | 18.68 | 0.9407 | 62.6 | 4.086 | 52.14 | 0.1398 | 158.9 | 0.7483 |
| !RESET_B&CLK&!D&!Q | 17.94 | 0.9313 | 59.99 | 4.1 | 48.24 | 0.1501 | 147.5 | 0.8078 |
| RESET_B&CLK&!D&Q | 11.19 | 0.6193 | 38.65 | 2.377 | 51.01 | 0.1694 | 152 | 0.8158 |
| RESET_B&!CLK&D&Q | 9.618 | 0.5548 | 32.84 | 2.103 | 44.21 | 0.1499 | 131.5 | 0.7092 |
| !RESET_B&CLK&D&!Q | 21.54 | 0.9871 | 72.8 | 4.29 | 61.24 | 0.1515 | 187.3 | 0.811 |
| RESET_B&!CLK&D&!Q | 19 | 0.8231 | 63.5 | 3.519 | 57.13 | 0.1349 | 174.5 | 0.7068 |
| RESET_B&CLK&!D&!Q | 17.99 | 0.9491 | 60.08 | 4.138 | 50.67 | 0.1502 | 153.2 | 0.8079 |
| !RESET_B&!CLK&!D&!Q | 18.66 | 0.9325 | 62.56 | 4.069 | 50.89 | 0.1398 | 155.9 | 0.7482 |
| RESET_B&CLK&D&Q | 11.79 | 0.5952 | 40.59 | 2.305 | 50.76 | 0.1666 | 152.4 | 0.805 |
| RESET_B&!CLK&!D&Q | 12.24 | 0.7547 | 42.63 | 2.936 | 52.43 | 0.159 | 155 | 0.7649 |
| !RESET_B&!CLK&D&!Q | 19.61 | 0.8185 | 65.63 | 3.514 | 58.76 | 0.1349 | 180.1 | 0.7068 |

### sky130_fd_sc_hd__einvp_8

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| !A&TE | 7.57 | 0.771 | 21.81 | 2.767 | 32.63 | 0.1574 | 90.14 | 0.6323 |
| !A&!TE | 0.2789 | 0.1936 | 1.046 | 0.7951 | 3.409 | 0.09756 | 10.25 | 0.4341 |
| A&TE | 19.54 | 0.8618 | 63.96 | 3.81 | 41.74 | 0.09488 | 130.7 | 0.5018 |
| A&!TE | 0.4762 | 0.2091 | 1.958 | 0.9791 | 4.811 | 0.06558 | 17.21 | 0.3432 |

### sky130_fd_sc_hd__nand4_4

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| A&B&!C&!D | 0.2079 | 0.182 | 1.002 | 0.9129 | 0.8742 | 0.1246 | 3.018 | 0.6505 |
| A&B&C&D | 24.84 | 0.8983 | 86.47 | 4.169 | 50.92 | 0.1023 | 171 | 0.5597 |
| A&B&C&!D | 0.4392 | 0.3169 | 1.692 | 1.405 | 6.346 | 0.1854 | 18.09 | 0.9524 |
| !A&!B&!C&D | 0.0948 | 0.07498 | 0.4079 | 0.3255 | 0.4424 | 0.04026 | 1.542 | 0.1758 |
| !A&!B&!C&!D | 0.09368 | 0.07483 | 0.4071 | 0.3254 | 0.3242 | 0.04026 | 1.204 | 0.1758 |
| !A&!B&C&D | 0.1042 | 0.07763 | 0.4215 | 0.3286 | 0.8276 | 0.04049 | 2.677 | 0.176 |
| !A&!B&C&!D | 0.09776 | 0.07608 | 0.4135 | 0.327 | 0.453 | 0.04037 | 1.596 | 0.1759 |
| !A&B&!C&D | 0.1252 | 0.09242 | 0.4967 | 0.3732 | 0.8501 | 0.04449 | 2.802 | 0.1851 |
| !A&B&!C&!D | 0.1184 | 0.09083 | 0.4888 | 0.3718 | 0.473 | 0.0444 | 1.708 | 0.185 |
| !A&B&C&D | 0.3455 | 0.1835 | 0.9208 | 0.5412 | 8.426 | 0.05707 | 23.2 | 0.2064 |
| !A&B&C&!D | 0.1501 | 0.1079 | 0.5734 | 0.4128 | 0.8857 | 0.04778 | 2.994 | 0.1916 |
| A&!B&!C&D | 0.1546 | 0.1312 | 0.7225 | 0.6477 | 0.8376 | 0.08783 | 2.8 | 0.4521 |
| A&!B&!C&!D | 0.1463 | 0.1289 | 0.7108 | 0.6451 | 0.4739 | 0.08765 | 1.731 | 0.452 |
| A&!B&C&D | 0.3446 | 0.2156 | 1.126 | 0.8224 | 6.737 | 0.1006 | 18.92 | 0.4761 |
| A&!B&C&!D | 0.1833 | 0.1512 | 0.8244 | 0.7077 | 0.8721 | 0.09287 | 2.987 | 0.4634 |
| A&B&!C&D | 0.3796 | 0.255 | 1.348 | 1.054 | 6.449 | 0.1346 | 18.24 | 0.6678 |

### sky130_fd_sc_hd__mux2i_1

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| !A0&!A1&S | 6.508 | 0.4209 | 19.07 | 1.733 | 16.25 | 0.06212 | 45.57 | 0.2968 |
| !A0&!A1&!S | 0.1512 | 0.09197 | 0.4886 | 0.3346 | 2.768 | 0.03881 | 7.989 | 0.1702 |
| !A0&A1&S | 10.82 | 0.5871 | 33.54 | 2.61 | 23.56 | 0.09531 | 69.65 | 0.5187 |
| !A0&A1&!S | 0.2045 | 0.1305 | 0.6972 | 0.519 | 3.788 | 0.06434 | 10.87 | 0.3114 |
| A0&!A1&S | 6.561 | 0.4589 | 19.28 | 1.914 | 17.27 | 0.08712 | 48.45 | 0.4347 |
| A0&!A1&!S | 4.498 | 0.2266 | 14.86 | 1.024 | 10.39 | 0.0453 | 32.62 | 0.2361 |
| A0&A1&S | 8.962 | 0.4857 | 27.75 | 2.112 | 19.47 | 0.05882 | 57.3 | 0.3066 |
| A0&A1&!S | 3.46 | 0.1873 | 11.38 | 0.8233 | 8.22 | 0.03576 | 25.48 | 0.1806 |

### sky130_fd_sc_hd__a21oi_2

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| A1&A2&!B1 | 5.951 | 0.2892 | 20.71 | 1.43 | 11.37 | 0.0723 | 38.2 | 0.4117 |
| !A1&!A2&B1 | 4.36 | 0.1641 | 14.56 | 0.7489 | 9.166 | 0.01615 | 29.47 | 0.08629 |
| !A1&!A2&!B1 | 0.2108 | 0.1215 | 0.6268 | 0.4081 | 4.44 | 0.04627 | 12.44 | 0.1858 |
| !A1&A2&B1 | 4.36 | 0.1641 | 14.56 | 0.7489 | 9.165 | 0.01615 | 29.46 | 0.08629 |
| !A1&A2&!B1 | 0.3448 | 0.1834 | 0.9209 | 0.5423 | 8.398 | 0.05725 | 23.14 | 0.2078 |
| A1&!A2&B1 | 4.36 | 0.1641 | 14.56 | 0.7489 | 9.165 | 0.01615 | 29.46 | 0.08629 |
| A1&!A2&!B1 | 0.3186 | 0.1796 | 0.9195 | 0.5917 | 7.219 | 0.06659 | 20.1 | 0.2778 |
| A1&A2&B1 | 1.279 | 0.07593 | 5.128 | 0.3703 | 1.753 | 0.01453 | 7.12 | 0.07891 |

### sky130_fd_sc_hd__xnor2_1

| state | tt_125C_1v80 leakage corner | combined | tt_150C_1v80 leakage corner | combined | ss_125C_1v44 leakage corner | combined | ss_150C_1v44 leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| !A&B | 4.393 | 0.2155 | 14.7 | 0.9572 | 10.51 | 0.04329 | 33.29 | 0.2199 |
| !A&!B | 0.1641 | 0.1132 | 0.61 | 0.4839 | 2.524 | 0.06192 | 7.354 | 0.3088 |
| A&B | 4.783 | 0.2277 | 15.79 | 0.9949 | 11.5 | 0.03832 | 36.01 | 0.1891 |
| A&!B | 3.847 | 0.1972 | 12.98 | 0.878 | 9.291 | 0.04133 | 29.55 | 0.2092 |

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
