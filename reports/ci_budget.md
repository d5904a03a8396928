# CI budget

The figures below come from one run of `bash .ci/run` on a clean clone of commit 310a410, with an
empty HOME, on this machine (8 cores, 24 GiB), held to two of its cores by `taskset -c 4,5` while
other work ran on the remaining cores. Each ngspice figure is the time that `scripts/run-deck`
printed for its run, and the sign-off figure is the one the Makefile printed. The whole run took
916 s, of which ngspice ran for 829 s of core time over 53 runs.

## Leakage

Each kit script loads its models once and runs every shipped corner of one section: tt holds 2
corners, ss 8 and ff 6. Each target script runs 125 and 150 C at 1.80 V. The leakage corner loads in
about a second and the combined library in about ten, so the combined scripts cost their load, while
dfrtp_4's cost is its reset before every state.

| cell | kit tt, leakage corner | kit ss | kit ff | kit tt, combined | kit ss | kit ff | target, leakage corner | target, combined |
|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 1.8 s | 3.7 s | 2.6 s | 12.8 s | 13.6 s | 12.2 s | 3.5 s | 12.3 s |
| mux2i_1 | 1.6 s | 3.1 s | 2.5 s | 9.8 s | 10.8 s | 10.3 s | 1.5 s | 11.1 s |
| einvp_8 | 2.4 s | 7.4 s | 4.2 s | 11.0 s | 12.7 s | 13.1 s | 2.1 s | 9.8 s |
| xnor2_1 | 1.7 s | 2.8 s | 2.7 s | 11.7 s | 11.5 s | 10.6 s | 1.2 s | 11.9 s |
| nand4_4 | 3.2 s | 8.3 s | 5.6 s | 10.3 s | 13.8 s | 16.1 s | 2.6 s | 10.8 s |
| dfrtp_4 | 21.7 s | 76.5 s | 53.3 s | 20.4 s | 51.5 s | 39.0 s | 20.6 s | 20.3 s |

The 36 kit scripts took 496 s and the 12 target scripts 108 s.

## Timing, checks and sign-off

| item | wall time | what it covers |
|---|---|---|
| timing script, round 0 | 72.0 s | a21oi_2 at tt_150C_1v80 |
| timing script, round 1 | 91.3 s | a21oi_2 at tt_150C_1v80 |
| timing script, round 2 | 59.5 s | a21oi_2 at tt_150C_1v80 |
| leakage playback | 1.6 s | 8 states of the check copy on tt_leak |
| single-device run | 1.0 s | one pfet_01v8_hvt on tt_leak |
| `signoff run signoff/hd.toml` | 256 s | every check and both planted faults (249 s of it) |
| whole of `.ci/run` | 916 s | set-up, build, unit tests, characterisation, own checks, sign-off |

The timing rounds of one cell run one after another, because each round plans its points from the
rounds before it, so they keep one core busy for about 3.7 minutes while the leakage scripts share
the other. At 916 s the run uses about 15 of the 60 minutes that CI allows on 2 cores.

An earlier run of commit bfc8eb6, before the kit comparison, took 326 s for the whole of `.ci/run`.

Every figure at 150 C extrapolates the device models, and tt_150C_1v80 is the corner measured here.
