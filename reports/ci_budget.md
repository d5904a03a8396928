# CI budget

The figures below come from one run of `bash .ci/run` on a clean clone of commit 4a70c2d, with an
empty HOME, on this machine (8 cores, 24 GiB), held to two of its cores by `taskset -c 0,1` while
two helpers' runs used other cores. Each ngspice figure is the time that `scripts/run-deck` printed
for its run, and the sign-off figure is the one the Makefile printed. The whole run took 1992 s, of
which ngspice ran for 2161 s of core time over the 160 runs that `scripts/run-deck` timed (the
ngspice cases of `tests/cases/` are not counted there), and it ended with `SIGNOFF OPEN` (the three
`tool:` rows of signoff's leakage items) with all three planted faults caught.

## Variability model

Each Monte Carlo sample is one seeded `reset` followed by its 24 operating points (8 states at
125, 137.5 and 150 C), so a grid point of 100 samples and the nominal sample with its gmin rerun
is 102 resets and 2448 operating points.

| script | wall time | what it covers |
|---|---|---|
| variability, full grid | 247.1 s | a21oi_2, tt_mm, 30 grid points, 73440 operating points |
| anchor | 16.9 s | a21oi_2, tt_leak, grid centre, 2448 operating points |
| unseen points | 7.7 to 10.6 s each, 57.6 s in all | 6 points, 100 samples each, at one temperature |
| sigma second simulation | 25.5 s | 100 copies of a21oi_2 in one deck |

`make bench` (`reports/bench.md`) measures the same script over one grid point and sets it against
its bare operating points and a fresh ngspice process per sample.

## Leakage

Each kit script loads its models once and runs every shipped corner of one section: hd's tt holds 2
corners, ss 8 and ff 6, and hdll's tt and ff one each. hdll's ss section has one shipped corner,
ss_n40C_1v44, whose file carries no leakage group for any twin, so no script runs there. Every
operating point of these scripts starts from a reset, and each state runs twice (the second time
at gmin 1e-16 S).

| scripts | count | core time |
|---|---|---|
| hd kit, plain netlists | 36 | 562.9 s |
| hd kit, extracted netlists | 36 | 701.7 s |
| hdll kit, plain netlists | 24 | 97.5 s |
| hd targets (tt_1v80 and ss_1v44), extracted netlists | 24 | 205.2 s |
| hdll targets (tt_1v80 and ss_1v44), plain netlists | 24 | 122.3 s |

### Kit scripts, hd, plain netlists

| cell | tt, leakage corner | ss, leakage corner | ff, leakage corner | tt, combined | ss, combined | ff, combined |
|---|---|---|---|---|---|---|
| a21oi_2 | 4.1 s | 14.5 s | 11.4 s | 4.2 s | 8.2 s | 7.6 s |
| mux2i_1 | 3.8 s | 13.0 s | 9.6 s | 4.1 s | 7.3 s | 6.4 s |
| einvp_8 | 4.7 s | 18.0 s | 16.0 s | 3.9 s | 8.5 s | 8.6 s |
| xnor2_1 | 2.0 s | 6.9 s | 5.0 s | 3.7 s | 5.8 s | 5.5 s |
| nand4_4 | 19.2 s | 71.6 s | 52.2 s | 8.7 s | 26.0 s | 20.5 s |
| dfrtp_4 | 16.7 s | 61.5 s | 43.7 s | 9.5 s | 29.9 s | 20.6 s |

### Kit scripts, hd, extracted netlists

| cell | tt, leakage corner | ss, leakage corner | ff, leakage corner | tt, combined | ss, combined | ff, combined |
|---|---|---|---|---|---|---|
| a21oi_2 | 4.6 s | 18.1 s | 13.8 s | 5.1 s | 10.4 s | 8.8 s |
| mux2i_1 | 4.3 s | 15.6 s | 11.4 s | 5.1 s | 9.0 s | 7.9 s |
| einvp_8 | 6.3 s | 23.2 s | 20.9 s | 5.9 s | 11.6 s | 11.8 s |
| xnor2_1 | 2.0 s | 7.6 s | 5.9 s | 4.3 s | 6.3 s | 5.7 s |
| nand4_4 | 22.1 s | 88.6 s | 64.2 s | 10.9 s | 35.2 s | 26.8 s |
| dfrtp_4 | 18.7 s | 76.4 s | 56.1 s | 11.2 s | 37.9 s | 28.0 s |

### Kit scripts, hdll, plain netlists

| cell | tt, leakage corner | ff, leakage corner | tt, combined | ff, combined |
|---|---|---|---|---|
| a21oi_2 | 1.4 s | 1.4 s | 3.3 s | 3.3 s |
| mux2i_1 | 2.1 s | 2.9 s | 3.5 s | 4.8 s |
| einvp_8 | 1.2 s | 1.4 s | 4.0 s | 4.3 s |
| xnor2_1 | 1.4 s | 1.2 s | 4.2 s | 4.0 s |
| nand4_4 | 4.5 s | 4.4 s | 6.0 s | 6.1 s |
| dfrtp_4 | 8.9 s | 6.7 s | 8.9 s | 7.6 s |

### Target scripts

Each runs 125 and 150 C at one section and supply.

| cell | hd tt_1v80, leakage corner | combined | hd ss_1v44, leakage corner | combined | hdll tt_1v80, leakage corner | combined | hdll ss_1v44, leakage corner | combined |
|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 4.2 s | 5.0 s | 4.8 s | 5.2 s | 2.9 s | 4.9 s | 2.7 s | 4.3 s |
| mux2i_1 | 4.7 s | 5.6 s | 4.6 s | 4.8 s | 4.0 s | 4.5 s | 4.2 s | 4.6 s |
| einvp_8 | 6.8 s | 5.4 s | 8.0 s | 7.5 s | 1.7 s | 3.3 s | 1.4 s | 3.4 s |
| xnor2_1 | 2.5 s | 4.9 s | 2.2 s | 4.4 s | 2.4 s | 3.9 s | 2.2 s | 4.2 s |
| nand4_4 | 22.7 s | 11.2 s | 20.1 s | 8.8 s | 5.6 s | 4.9 s | 5.5 s | 4.8 s |
| dfrtp_4 | 17.3 s | 12.8 s | 21.4 s | 10.3 s | 12.4 s | 9.1 s | 14.5 s | 10.9 s |

## Timing, checks and sign-off

| item | wall time | what it covers |
|---|---|---|
| timing script, round 0 | 33.2 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| timing script, round 1 | 47.4 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| timing script, round 2 | 29.5 s | a21oi_2 at tt_150C_1v80, extracted netlist |
| leakage playback | 12.9 s | 8 states of the check copy on tt_leak, on the check's own extraction, and 100 samples of one state |
| single-device runs | 0.4 to 0.5 s | the off B1 and the off A1 and A2 pull-ups of a21oi_2, and one hdll pull-up, on tt_leak |
| `signoff run signoff/hd.toml` | 619 s | every check, with the three planted faults (616 s of signoff's own count) |
| whole of `.ci/run` | 1992 s | set-up, build, unit tests, characterisation, own checks, variability model, twin report, sign-off |

At 1992 s the run uses about 33 of the 60 minutes that CI allows on 2 cores. A second run, on a
clean clone of commit fd51e58 held to the same two cores while no other work ran, took 2563 s (43
minutes), with 3017 s of ngspice core time over the same 160 runs (the full grid 379.4 s, the faults
679 s); every script ran about 40% longer than in the first run, so the speed of the cores moved,
not the amount of work. The timing rounds of
one cell run one after another, because each round plans its points from the rounds before it.

Earlier runs of the whole of `.ci/run`: 326 s at commit bfc8eb6, before the kit comparison, 916 s at
commit 310a410, before every leakage operating point started from a reset, 1223 s at commit
2d3054a, with the kit comparison on plain netlists alone, 1314 s at commit d11fbc4, before the
lengths of diffusion, 1370 s at commit 385c97a, and 2858 s at commit 218317c, when the anchor and
the one-seed fault's model gave every operating point its own reset (the anchor alone took about
375 s of ngspice, in the main run and again in each fault copy). The load on the machine's other
cores moves these figures by up to a factor of two.

Every figure at 150 C extrapolates the device models, and tt_150C_1v80 is the corner measured here.
