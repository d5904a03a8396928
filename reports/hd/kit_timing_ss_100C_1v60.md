# Kit timing of the validation library at ss_100C_1v60

Made by `make full` at commit 826c781, which signs the validation library at ss_100C_1v60 off with signoff/hd-kit-full.toml. That configuration marks the corner unlike_kit, so signoff's reference check is not applicable there and records no figure, and this check stands in with the corner's bound of 20%. CI judges tt_025C_1v80 with signoff's own reference check (reports/hd/kit_timing.md).

Made by `omber check kit-timing`, which read the validation library build/lib/hd/validation/omber_sky130_fd_sc_hd__ss_100C_1v60.lib and the kit's Liberty sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib. Each entry is one grid point of a cell_rise, cell_fall, rise_transition or fall_transition table of the validation library's cells (a21oi_2), set against the kit's table of the matching group interpolated bilinearly at that point, as signoff's reference check does. A point outside the kit's table is never extrapolated and fails. The error is (validation - kit) / |kit|, and the median of the absolute errors over every entry must be at most 20% on extracted netlists. Index values are in the libraries' units (1ns, 1 pf).

## Median

| corner | entries | median of absolute errors | signed median | bound | within |
|---|---|---|---|---|---|
| ss_100C_1v60 | 3484 | 14.688% | -14.688% | 20% | yes |

The kit's ss tables follow the legacy ss corner of libs.tech/ngspice, and the combined library's ss section, which omber and signoff simulate, is stronger. `make study` measures that reason with probes/kit_timing_ss (reports/hd/kit_timing_reasons.md).

## Error histogram

Entries per bin of signed error.

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_100C_1v60 | 9 | 74 | 473 | 2078 | 462 | 304 | 61 | 23 | 0 | 0 | 0 | 0 |

## Timing groups

Each validation group takes the kit group of the same related pin, timing type and logic function of its when. Where the kit holds one group for the pin, without when or with a when that holds in every state of the validation group's, each side state of the pin takes that group.

| cell | validation group | kit group | set against as |
|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1-Y | A1-Y | neither has a when |
| sky130_fd_sc_hd__a21oi_2 | A2-Y | A2-Y | neither has a when |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@A1&!A2 | B1-Y | the kit's one group of the pin |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&A2 | B1-Y | the kit's one group of the pin |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&!A2 | B1-Y | the kit's one group of the pin |

## Worst entries

The entry of the largest absolute error in each validation table.

| cell | arc | table | slew | load | validation (ps) | kit (ps) | error |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a21oi_2 | A1-Y | cell_rise | 0.01 | 0.269328 | 3043.3 | 3755.8 | -18.972% |
| sky130_fd_sc_hd__a21oi_2 | A1-Y | cell_fall | 5 | 0.0005 | 241.84 | 526.48 | -54.064% |
| sky130_fd_sc_hd__a21oi_2 | A1-Y | rise_transition | 2.58108 | 0.181874 | 2746.7 | 3422.3 | -19.739% |
| sky130_fd_sc_hd__a21oi_2 | A1-Y | fall_transition | 0.0537714 | 0.0005 | 36.803 | 44.902 | -18.037% |
| sky130_fd_sc_hd__a21oi_2 | A2-Y | cell_rise | 0.01 | 0.00142623 | 137.21 | 159.67 | -14.067% |
| sky130_fd_sc_hd__a21oi_2 | A2-Y | cell_fall | 5 | 0.0005 | 300.05 | 646.9 | -53.617% |
| sky130_fd_sc_hd__a21oi_2 | A2-Y | rise_transition | 3.38739 | 0.181874 | 2808.9 | 3309.4 | -15.124% |
| sky130_fd_sc_hd__a21oi_2 | A2-Y | fall_transition | 0.0281727 | 0.00142623 | 43.405 | 52.404 | -17.171% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@A1&!A2 | cell_rise | 0.01 | 0.0005 | 90.148 | 105.07 | -14.203% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@A1&!A2 | cell_fall | 5 | 0.0005 | -39.509 | 228.55 | -117.287% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@A1&!A2 | rise_transition | 3.38739 | 0.181874 | 2819.8 | 3355.4 | -15.962% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@A1&!A2 | fall_transition | 0.916163 | 0.181874 | 647.75 | 768.91 | -15.757% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&A2 | cell_rise | 0.01 | 0.0005 | 59.307 | 105.07 | -43.555% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&A2 | cell_fall | 5 | 0.0005 | -51.444 | 228.55 | -122.509% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&A2 | rise_transition | 0.0793701 | 0.0005 | 57.693 | 89.157 | -35.291% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&A2 | fall_transition | 1.77477 | 0.0005 | 189.04 | 271.12 | -30.276% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&!A2 | cell_rise | 0.01 | 0.0005 | 46.68 | 105.07 | -55.573% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&!A2 | cell_fall | 5 | 0.0005 | -44.503 | 228.55 | -119.472% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&!A2 | rise_transition | 0.0537714 | 0.0005 | 40.982 | 89.44 | -54.179% |
| sky130_fd_sc_hd__a21oi_2 | B1-Y@!A1&!A2 | fall_transition | 1.77477 | 0.0005 | 188.66 | 271.12 | -30.416% |

## Verdict

PASS
