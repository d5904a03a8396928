# Timed paths of the product library at tt_150C_1v80

Made by `make check-paths`, which `make test` runs in the CI sample, from the cases under build/checks/hd/tt_150C_1v80/paths/, one run folder and full report (report.md) each.

150 C extrapolates the device models: every figure at 150 C comes from the kit's models used above 125 C.

Each case is a chain of cells timed by OpenSTA (sta/timed_path.tcl) and simulated as one ngspice transient, each input edge from its own operating point, with a straight-ramp input at the library's slew thresholds and derate, the side inputs tied to constants and the load on the last output. A case times the written library, which is the gate: its path delay must lie within 10% of ngspice's on both edges, each stage's increment within 1% of its own arc's table, stage 1 within 1% of its table and the other edge's table not, and each stage's increment within 10% of ngspice's. A case whose stages miss the last bound while the rest passes is a listed miss of that bound under its key in signoff/pending. A case on the check copy times arcs that the written library leaves out, and is judged by its tables and path delay alone: its key stands in signoff/pending, and some case of the key must still miss the path bound, as a listed miss, or the arcs go back into the written library. The error is OpenSTA's delay less ngspice's, relative to ngspice's, and the worst stage is the stage increment farthest from ngspice's.

| case | library | stages | slew (ps) | load (fF) | rise: OpenSTA (ps) | ngspice (ps) | error | fall: OpenSTA (ps) | ngspice (ps) | error | worst stage against ngspice | key | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a1a2_0.01 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 10 | 10 | 270.16 | 273.53 | -1.24% | 304.99 | 306.59 | -0.52% | rise 1 6.56% | - | pass |
| a1a2_0.1 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 100 | 10 | 299.57 | 300.98 | -0.47% | 331.94 | 333.07 | -0.34% | rise 3 -6.45% | - | pass |
| a1a2_0.3 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 300 | 10 | 350.32 | 345.93 | 1.27% | 380.21 | 379.69 | 0.14% | rise 3 -6.30% | - | pass |
| a1a2_0.9 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 900 | 10 | 420.15 | 405.51 | 3.61% | 466.75 | 464.26 | 0.54% | rise 2 8.91% | - | pass |
| a1a2_1.5 | written | a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 | 1500 | 10 | 456.92 | 434.72 | 5.11% | 535.96 | 532.03 | 0.74% | rise 2 11.21% | `own:paths:hd/tt_150C_1v80/a1a2_1.5` | listed miss |
| a2a1_0.01 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 10 | 10 | 256.68 | 259.16 | -0.96% | 341.23 | 341.79 | -0.16% | rise 3 -6.07% | - | pass |
| a2a1_0.1 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 100 | 10 | 279.8 | 281.2 | -0.50% | 370.37 | 370.69 | -0.09% | rise 3 -6.09% | - | pass |
| a2a1_0.3 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 300 | 10 | 318.59 | 316.29 | 0.73% | 425.33 | 421.38 | 0.94% | rise 3 -6.04% | - | pass |
| a2a1_0.9 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 900 | 10 | 372.66 | 363.21 | 2.60% | 528.64 | 517.66 | 2.12% | rise 2 7.78% | - | pass |
| a2a1_1.5 | written | a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 | 1500 | 10 | 398.84 | 382.29 | 4.33% | 610.06 | 595.41 | 2.46% | rise 2 9.70% | - | pass |
| b1_0.01 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 10 | 10 | 140.86 | 130.16 | 8.23% | 183.54 | 170 | 7.96% | fall 2 19.64% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_150C_1v80/B1-Y` | pass |
| b1_0.1 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 100 | 10 | 169.55 | 155.06 | 9.34% | 213.58 | 199.97 | 6.81% | fall 2 22.07% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_150C_1v80/B1-Y` | pass |
| b1_0.3 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 300 | 10 | 200.57 | 179.45 | 11.77% | 268.55 | 253.45 | 5.96% | fall 2 17.51% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_150C_1v80/B1-Y` | listed miss |
| b1_0.9 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 900 | 10 | 232.87 | 202.58 | 14.96% | 365.48 | 349.81 | 4.48% | rise 2 18.79% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_150C_1v80/B1-Y` | listed miss |
| b1_1.5 | check copy | a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 | 1500 | 10 | 239.96 | 203.51 | 17.91% | 439.65 | 423.62 | 3.79% | rise 1 21.06% | `missed-path:sky130_fd_sc_hd__a21oi_2/tt_150C_1v80/B1-Y` | listed miss |

15 cases: 11 pass, 4 listed misses, 0 fail.
