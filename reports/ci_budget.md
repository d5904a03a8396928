# CI budget

The figures below come from one run of `bash .ci/run` on a clean clone of commit 385c97a, with an
empty HOME, on this machine (8 cores, 24 GiB), held to two of its cores by `taskset -c 4,5` while
other work ran on the remaining cores. Each ngspice figure is the time that `scripts/run-deck`
printed for its run, and the sign-off figure is the one the Makefile printed. The whole run took
1370 s, of which ngspice ran for 1972 s of core time over 151 runs, and it ended with
`SIGNOFF OPEN` (the three `tool:` rows of signoff's leakage items) and a clean working tree.

## Leakage

Each kit script loads its models once and runs every shipped corner of one section: hd's tt holds 2
corners, ss 8 and ff 6, and hdll's tt and ff one each. hdll's ss section has one shipped corner,
ss_n40C_1v44, whose file carries no leakage group for any twin, so no script runs there. Every
operating point starts from a reset, and each state runs twice (the second time at gmin 1e-16 S).

| scripts | count | core time |
|---|---|---|
| hd kit, plain netlists | 36 | 689 s |
| hd kit, extracted netlists | 36 | 676 s |
| hdll kit, plain netlists | 24 | 112 s |
| hd targets (tt_1v80 and ss_1v44), extracted netlists | 24 | 211 s |
| hdll targets (tt_1v80 and ss_1v44), plain netlists | 24 | 175 s |

### Kit scripts, hd, plain netlists

| cell | tt, leakage corner | ss, leakage corner | ff, leakage corner | tt, combined | ss, combined | ff, combined |
|---|---|---|---|---|---|---|
| a21oi_2 | 5.1 s | 20.3 s | 12.7 s | 6.9 s | 11.9 s | 9.4 s |
| mux2i_1 | 3.6 s | 15.2 s | 10.8 s | 5.8 s | 9.3 s | 9.0 s |
| einvp_8 | 7.3 s | 23.2 s | 18.6 s | 6.2 s | 13.3 s | 13.3 s |
| xnor2_1 | 2.4 s | 7.9 s | 5.6 s | 5.1 s | 7.0 s | 7.4 s |
| nand4_4 | 20.0 s | 75.6 s | 58.2 s | 12.5 s | 29.8 s | 27.4 s |
| dfrtp_4 | 17.9 s | 72.7 s | 52.0 s | 12.6 s | 42.1 s | 30.9 s |

### Kit scripts, hd, extracted netlists

| cell | tt, leakage corner | ss, leakage corner | ff, leakage corner | tt, combined | ss, combined | ff, combined |
|---|---|---|---|---|---|---|
| a21oi_2 | 4.3 s | 18.5 s | 13.1 s | 6.1 s | 11.2 s | 9.0 s |
| mux2i_1 | 5.4 s | 14.4 s | 11.5 s | 6.0 s | 9.7 s | 9.3 s |
| einvp_8 | 5.9 s | 23.0 s | 20.5 s | 6.0 s | 12.5 s | 11.5 s |
| xnor2_1 | 2.5 s | 7.1 s | 5.4 s | 6.7 s | 7.1 s | 6.8 s |
| nand4_4 | 19.5 s | 84.6 s | 63.6 s | 12.6 s | 32.5 s | 24.9 s |
| dfrtp_4 | 17.4 s | 63.6 s | 49.3 s | 11.3 s | 34.0 s | 29.0 s |

### Kit scripts, hdll, plain netlists

| cell | tt, leakage corner | ff, leakage corner | tt, combined | ff, combined |
|---|---|---|---|---|
| a21oi_2 | 1.7 s | 1.6 s | 5.1 s | 5.4 s |
| mux2i_1 | 3.2 s | 2.5 s | 5.9 s | 5.7 s |
| einvp_8 | 1.1 s | 1.0 s | 4.8 s | 5.3 s |
| xnor2_1 | 1.3 s | 1.7 s | 5.7 s | 6.3 s |
| nand4_4 | 4.3 s | 3.4 s | 6.6 s | 8.8 s |
| dfrtp_4 | 6.5 s | 6.5 s | 7.9 s | 9.4 s |

### Target scripts

Each runs 125 and 150 C at one section and supply.

| cell | hd tt_1v80, leakage corner | combined | hd ss_1v44, leakage corner | combined | hdll tt_1v80, leakage corner | combined | hdll ss_1v44, leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 4.0 s | 6.1 s | 5.0 s | 7.9 s | 4.0 s | 8.0 s | 3.0 s | 6.2 s |
| mux2i_1 | 4.4 s | 6.2 s | 4.2 s | 6.9 s | 6.3 s | 7.4 s | 6.4 s | 8.5 s |
| einvp_8 | 5.6 s | 6.4 s | 8.6 s | 6.7 s | 1.9 s | 7.0 s | 1.7 s | 6.9 s |
| xnor2_1 | 2.1 s | 5.9 s | 3.3 s | 7.3 s | 2.9 s | 7.4 s | 2.9 s | 6.6 s |
| nand4_4 | 19.8 s | 11.4 s | 23.2 s | 12.2 s | 7.8 s | 7.4 s | 7.5 s | 10.0 s |
| dfrtp_4 | 13.1 s | 9.9 s | 18.1 s | 12.4 s | 13.4 s | 12.8 s | 15.5 s | 13.5 s |

## Timing, checks and sign-off

| item | wall time | what it covers |
|---|---|---|
| timing script, round 0 | 31.1 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| timing script, round 1 | 47.8 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| timing script, round 2 | 31.3 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| leakage playback | 0.5 s | 8 states of the check copy on tt_leak, on the check's own extraction |
| single-device runs | 0.4 and 0.5 s | the off B1 and the off A1 and A2 pull-ups of a21oi_2, and one hdll pull-up, on tt_leak |
| `signoff run signoff/hd.toml` | 196 s | every check and both planted faults, on signoff's own extraction |
| whole of `.ci/run` | 1370 s | set-up, build, unit tests, characterisation, own checks, twin report, sign-off |

At 1370 s the run uses about 23 of the 60 minutes that CI allows on 2 cores. The timing rounds of
one cell run one after another, because each round plans its points from the rounds before it.

Earlier runs of the whole of `.ci/run`: 326 s at commit bfc8eb6, before the kit comparison, 916 s at
commit 310a410, before every operating point started from a reset, 1223 s at commit 2d3054a,
with the kit comparison on plain netlists alone, and 1314 s at commit d11fbc4, before the lengths of
diffusion. The same plain kit scripts took 1247 s of core time at 2d3054a and 689 s here, so the load on the machine's other cores moves these figures by up to a
factor of two.

Every figure at 150 C extrapolates the device models, and tt_150C_1v80 is the corner measured here.
