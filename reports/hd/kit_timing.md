# Kit timing of the hd validation library

Made by `make signoff-validation`, which `make test` runs in the CI sample, from the signoff run of signoff/hd-kit.toml on the validation library at tt_025C_1v80. `make full` writes the validation library at ss_100C_1v60 and its figures in reports/hd/kit_timing_ss_100C_1v60.md, which names its commit.

Each entry is one value of a delay or slew table (cell_rise, cell_fall, rise_transition, fall_transition) of the kit's own Liberty at the corner, set against the validation library's table at the same index, as signoff's reference check writes them in build/signoff/hd-kit/models/reference.CORNER.csv. The error is (validation - kit) / |kit|. The gate is signoff's: the median of the absolute errors over every entry of the corner, at most 10.00% on extracted netlists. The median is computed here again from the table and must agree with signoff's figure within 0.01 points.

## Medians

| corner | cell | entries | median of absolute errors | signed median | bound | within | signoff's figure |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | 952 | 5.64% | +2.19% | 10.00% | yes | - |
| tt_025C_1v80 | every cell | 952 | 5.64% | +2.19% | 10.00% | yes | 5.64% |

## Worst entries

The worst entry of each table of each cell.

| corner | cell | table | arc | index | validation (ps) | kit (ps) | error |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | cell_rise | A1-Y | 1 9 | 1043 | 1133.3 | -7.97% |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | cell_fall | A1-Y | 12 0 | 75.353 | 43.033 | +75.11% |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | rise_transition | A1-Y | 11 8 | 978.59 | 1077.9 | -9.22% |
| tt_025C_1v80 | sky130_fd_sc_hd__a21oi_2 | fall_transition | A2-Y | 0 8 | 479.26 | 430.98 | +11.20% |

## Error histogram

Entries per bin of signed error, every cell of the corner.

| corner | below -90.0% | -90.0% to -50.0% | -50.0% to -25.0% | -25.0% to -10.0% | -10.0% to -5.0% | -5.0% to 0.0% | 0.0% to 5.0% | 5.0% to 10.0% | 10.0% to 25.0% | 25.0% to 50.0% | 50.0% to 100.0% | 100.0% and above |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0 | 0 | 0 | 0 | 164 | 244 | 170 | 191 | 172 | 8 | 3 | 0 |

## Cells left out

No cell is left out of the validation library.

## Arcs left out

These arcs are left out of the validation library for their timed paths and stand in signoff/pending, so their entries are not compared.

| key | reason |
|---|---|
| missed-path:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/B1-Y | left out of the validation library: as at tt_150C_1v80, the B1 to Y timing groups (when !A1&!A2, !A1&A2 and A1&!A2) time paths that miss the 10% path bound. On the check copy, the case b1 of make check-paths gives +10.6% at 0.1 ns, +13.1% at 0.3 ns, +18.8% at 0.9 ns and +23.8% at 1.5 ns on the rising input edge. The three groups as written are the best form tried |
