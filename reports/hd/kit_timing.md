# Kit timing of the hd validation library

Made by `make signoff-validation`, which `make test` runs in the CI sample, from the signoff run of signoff/hd-kit.toml on the validation library at tt_025C_1v80. `make full` writes the validation library at ss_100C_1v60 and its figures in reports/hd/kit_timing_ss_100C_1v60.md, which names its commit.

Each entry is one value of a delay or slew table (cell_rise, cell_fall, rise_transition, fall_transition) of the kit's own Liberty at the corner, set against the validation library's table at the same index, as signoff's reference check writes them in build/signoff/hd-kit/models/reference.CORNER.csv. The error is (validation - kit) / |kit|. The gate is signoff's: the median of the absolute errors over every entry of the corner, at most 10.00% on extracted netlists. The median is computed here again from the table and must agree with signoff's figure within 0.01 points.

## Medians

| corner | cell | entries | median of absolute errors | signed median | bound | within | signoff's figure |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 2928 | 5.83% | -0.73% | 10.00% | yes | - |
| tt_025C_1v80 | every cell | 2928 | 5.83% | -0.73% | 10.00% | yes | 5.83% |

## Worst entries

The worst entry of each table of each cell.

| corner | cell | table | arc | index | validation (ps) | kit (ps) | error |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | cell_rise | B1-Y@!A1&!A2 | 0 0 | 31.311 | 61.619 | -49.19% |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | cell_fall | B1-Y@A1&!A2 | 9 0 | 11.367 | 0.17553 | +6376.02% |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | rise_transition | B1-Y@!A1&!A2 | 2 0 | 27.982 | 55.579 | -49.65% |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | fall_transition | B1-Y@!A1&A2 | 6 0 | 42.563 | 58.422 | -27.15% |

## Error histogram

Entries per bin of signed error, every cell of the corner.

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 0 | 216 | 426 | 304 | 711 | 610 | 316 | 267 | 40 | 20 | 18 |

## Cells left out

No cell is left out of the validation library.
