# Timed paths of the validation library at tt_025C_1v80

Made by `make check-paths`, which `make test` runs in the CI sample, from the cases under build/checks/hd/tt_025C_1v80/paths/, one run folder and full report (report.md) each.

Each case is a chain of cells timed by OpenSTA (sta/timed_path.tcl) and simulated as one ngspice transient, each input edge from its own operating point, with a straight-ramp input at the library's slew thresholds and derate, the side inputs tied to constants and the load on the last output. A case times the written library, which is the gate: its path delay must lie within 10% of ngspice's on both edges, each stage's increment within 1% of its own arc's table, stage 1 within 1% of its table and the other edge's table not, and each stage's increment within 10% of ngspice's. A case whose stages miss the last bound while the rest passes is a listed miss of that bound under its key in signoff/pending. A case on the check copy times arcs that the written library leaves out, and is judged by its tables and path delay alone: its key stands in signoff/pending, and some case of the key must still miss the path bound, as a listed miss, or the arcs go back into the written library. The error is OpenSTA's delay less ngspice's, relative to ngspice's, and the worst stage is the stage increment farthest from ngspice's.

| case | library | stages | slew (ps) | load (fF) | rise: OpenSTA (ps) | ngspice (ps) | error | fall: OpenSTA (ps) | ngspice (ps) | error | worst stage against ngspice | key | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a1a2_0.01 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 10 | 10 | 257.62 | 258.75 | -0.44% | 323.26 | 325.22 | -0.60% | rise 1 7.39% | - | pass |
| a1a2_0.1 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 100 | 10 | 291.18 | 289.31 | 0.65% | 359.4 | 361.22 | -0.50% | rise 1 3.73% | - | pass |
| a1a2_0.3 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 300 | 10 | 343.07 | 334.48 | 2.57% | 437.45 | 437.59 | -0.03% | rise 2 4.52% | - | pass |
| a1a2_0.9 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 900 | 10 | 407.49 | 387 | 5.29% | 607.56 | 604.26 | 0.55% | rise 2 8.82% | - | pass |
| a1a2_1.5 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 1500 | 10 | 430.46 | 401.59 | 7.19% | 732.72 | 727.36 | 0.74% | rise 2 10.78% | `own:paths:hd/tt_025C_1v80/a1a2_1.5` | listed miss |
| a2a1_0.01 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 10 | 10 | 240.59 | 243.82 | -1.33% | 365.63 | 363.27 | 0.65% | rise 1 6.86% | - | pass |
| a2a1_0.1 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 100 | 10 | 268.42 | 270.2 | -0.66% | 404.11 | 401.94 | 0.54% | rise 3 -5.51% | - | pass |
| a2a1_0.3 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 300 | 10 | 314.23 | 311.6 | 0.84% | 485.19 | 480.11 | 1.06% | fall 2 8.50% | - | pass |
| a2a1_0.9 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 900 | 10 | 377.64 | 365.68 | 3.27% | 671.59 | 659.21 | 1.88% | fall 2 11.98% | `own:paths:hd/tt_025C_1v80/a2a1_0.9` | listed miss |
| a2a1_1.5 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 1500 | 10 | 401.51 | 382.6 | 4.94% | 810.1 | 793.16 | 2.14% | fall 2 12.74% | `own:paths:hd/tt_025C_1v80/a2a1_1.5` | listed miss |
| b1_0.01 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 10 | 10 | 139.87 | 127.74 | 9.49% | 199.23 | 183.86 | 8.36% | fall 2 24.06% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/B1-Y` | pass |
| b1_0.1 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 100 | 10 | 170.9 | 154.46 | 10.64% | 236.27 | 220.84 | 6.99% | fall 2 25.38% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/B1-Y` | listed miss |
| b1_0.3 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 300 | 10 | 204.5 | 180.82 | 13.10% | 315.18 | 299.44 | 5.26% | fall 2 19.62% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/B1-Y` | listed miss |
| b1_0.9 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 900 | 10 | 239.22 | 201.4 | 18.78% | 470.79 | 452.95 | 3.94% | rise 1 19.79% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/B1-Y` | listed miss |
| b1_1.5 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 1500 | 10 | 241.46 | 195.12 | 23.75% | 586.1 | 567.51 | 3.28% | rise 1 53.44% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/B1-Y` | listed miss |

15 cases: 8 pass, 7 listed misses, 0 fail.
