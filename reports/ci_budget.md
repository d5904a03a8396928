# CI budget

The figures below come from one run of `bash .ci/run` on a clean clone of commit d11fbc4, with an
empty HOME, on this machine (8 cores, 24 GiB), held to two of its cores by `taskset -c 4,5` while
other work ran on the remaining cores. Each ngspice figure is the time that `scripts/run-deck`
printed for its run, and the sign-off figure is the one the Makefile printed. The whole run took
1314 s, of which ngspice ran for 1871 s of core time over 149 runs, and it ended with
`SIGNOFF PASS` and a clean working tree.

## Leakage

Each kit script loads its models once and runs every shipped corner of one section: hd's tt holds 2
corners, ss 8 and ff 6, and hdll's tt and ff one each. hdll's ss section has one shipped corner,
ss_n40C_1v44, whose file carries no leakage group for any twin, so no script runs there. Every
operating point starts from a reset, and each state runs twice (the second time at gmin 1e-16 S).

| scripts | count | core time |
|---|---|---|
| hd kit, plain netlists | 36 | 620 s |
| hd kit, extracted netlists | 36 | 693 s |
| hdll kit, plain netlists | 24 | 92 s |
| hd targets (tt_1v80 and ss_1v44), extracted netlists | 24 | 206 s |
| hdll targets (tt_1v80 and ss_1v44), plain netlists | 24 | 138 s |

### Kit scripts, hd, plain netlists

| cell | tt, leakage corner | ss, leakage corner | ff, leakage corner | tt, combined | ss, combined | ff, combined |
|---|---|---|---|---|---|---|
| a21oi_2 | 4.2 s | 14.6 s | 11.2 s | 6.0 s | 9.6 s | 8.7 s |
| mux2i_1 | 3.6 s | 12.9 s | 10.5 s | 7.3 s | 10.9 s | 7.8 s |
| einvp_8 | 5.7 s | 21.6 s | 20.6 s | 7.3 s | 13.1 s | 10.2 s |
| xnor2_1 | 2.0 s | 6.4 s | 5.1 s | 4.6 s | 6.9 s | 6.1 s |
| nand4_4 | 20.0 s | 74.5 s | 59.3 s | 10.1 s | 31.5 s | 25.8 s |
| dfrtp_4 | 15.5 s | 55.2 s | 44.5 s | 10.9 s | 31.7 s | 24.3 s |

### Kit scripts, hd, extracted netlists

| cell | tt, leakage corner | ss, leakage corner | ff, leakage corner | tt, combined | ss, combined | ff, combined |
|---|---|---|---|---|---|---|
| a21oi_2 | 4.8 s | 15.8 s | 12.0 s | 5.8 s | 10.2 s | 9.5 s |
| mux2i_1 | 4.6 s | 13.2 s | 10.4 s | 6.5 s | 9.7 s | 8.5 s |
| einvp_8 | 5.9 s | 21.5 s | 18.2 s | 6.8 s | 13.7 s | 12.3 s |
| xnor2_1 | 2.1 s | 6.9 s | 5.4 s | 4.8 s | 6.8 s | 7.1 s |
| nand4_4 | 21.1 s | 82.2 s | 64.1 s | 13.0 s | 40.0 s | 30.0 s |
| dfrtp_4 | 16.2 s | 67.5 s | 51.2 s | 14.7 s | 39.9 s | 30.7 s |

### Kit scripts, hdll, plain netlists

| cell | tt, leakage corner | ff, leakage corner | tt, combined | ff, combined |
|---|---|---|---|---|
| a21oi_2 | 1.4 s | 1.4 s | 4.5 s | 4.7 s |
| mux2i_1 | 2.0 s | 2.0 s | 5.0 s | 5.1 s |
| einvp_8 | 1.0 s | 1.0 s | 4.4 s | 4.8 s |
| xnor2_1 | 1.2 s | 1.4 s | 4.6 s | 4.6 s |
| nand4_4 | 3.0 s | 2.9 s | 5.0 s | 6.6 s |
| dfrtp_4 | 6.1 s | 5.8 s | 7.0 s | 6.6 s |

### Target scripts

Each runs 125 and 150 C at one section and supply.

| cell | hd tt_1v80, leakage corner | combined | hd ss_1v44, leakage corner | combined | hdll tt_1v80, leakage corner | combined | hdll ss_1v44, leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 6.9 s | 6.4 s | 4.0 s | 5.9 s | 2.6 s | 6.0 s | 2.4 s | 5.2 s |
| mux2i_1 | 3.9 s | 5.7 s | 3.4 s | 5.6 s | 3.8 s | 6.1 s | 3.9 s | 6.5 s |
| einvp_8 | 7.9 s | 7.1 s | 5.4 s | 5.6 s | 2.0 s | 5.2 s | 1.5 s | 5.8 s |
| xnor2_1 | 2.3 s | 6.0 s | 2.5 s | 5.3 s | 2.9 s | 4.8 s | 2.6 s | 4.7 s |
| nand4_4 | 24.6 s | 13.1 s | 19.4 s | 10.7 s | 5.5 s | 7.1 s | 6.0 s | 6.0 s |
| dfrtp_4 | 17.3 s | 12.9 s | 14.1 s | 10.4 s | 10.6 s | 12.5 s | 12.2 s | 11.8 s |

## Timing, checks and sign-off

| item | wall time | what it covers |
|---|---|---|
| timing script, round 0 | 38.4 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| timing script, round 1 | 52.0 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| timing script, round 2 | 30.8 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| leakage playback | 0.5 s | 8 states of the check copy on tt_leak, on the check's own extraction |
| single-device run | 0.4 s | one pfet_01v8_hvt on tt_leak |
| `signoff run signoff/hd.toml` | 175 s | every check and both planted faults, on signoff's own extraction |
| whole of `.ci/run` | 1314 s | set-up, build, unit tests, characterisation, own checks, twin report, sign-off |

At 1314 s the run uses about 22 of the 60 minutes that CI allows on 2 cores. The timing rounds of
one cell run one after another, because each round plans its points from the rounds before it.

Earlier runs of the whole of `.ci/run`: 326 s at commit bfc8eb6, before the kit comparison, 916 s at
commit 310a410, before every operating point started from a reset, and 1223 s at commit 2d3054a,
with the kit comparison on plain netlists alone. The same plain kit scripts took 1247 s of core
time then and 620 s here, so the load on the machine's other cores moves these figures by up to a
factor of two.

Every figure at 150 C extrapolates the device models, and tt_150C_1v80 is the corner measured here.
