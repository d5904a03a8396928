# CI budget

The figures below come from one run of `bash .ci/run` on a clean clone of commit 2d3054a, with an
empty HOME, on this machine (8 cores, 24 GiB), held to two of its cores by `taskset -c 4,5` while
other work ran on the remaining cores. Each ngspice figure is the time that `scripts/run-deck`
printed for its run, and the sign-off figure is the one the Makefile printed. The whole run took
1223 s, of which ngspice ran for 1601 s of core time over 53 runs.

## Leakage

Each kit script loads its models once and runs every shipped corner of one section: tt holds 2
corners, ss 8 and ff 6. Each target script runs 125 and 150 C at 1.80 V. Every operating point starts
from a reset, and each state runs twice (the second time at gmin 1e-16 S), so a script costs about
two resets a state and corner. A reset takes longer on the leakage corners, whose binned models are
copied into every instance, than on the combined library, which instead costs about ten seconds to
load.

| cell | kit tt, leakage corner | kit ss | kit ff | kit tt, combined | kit ss | kit ff | target, leakage corner | target, combined |
|---|---|---|---|---|---|---|---|---|
| a21oi_2 | 7.7 s | 29.6 s | 27.4 s | 10.4 s | 18.3 s | 18.8 s | 9.9 s | 12.4 s |
| mux2i_1 | 8.4 s | 30.4 s | 19.3 s | 12.6 s | 21.9 s | 17.8 s | 7.7 s | 9.9 s |
| einvp_8 | 14.3 s | 54.7 s | 39.2 s | 13.9 s | 31.4 s | 24.0 s | 11.0 s | 12.1 s |
| xnor2_1 | 4.2 s | 12.2 s | 9.5 s | 8.8 s | 11.2 s | 10.5 s | 4.1 s | 9.3 s |
| nand4_4 | 36.6 s | 143.8 s | 123.9 s | 21.3 s | 57.7 s | 60.8 s | 39.7 s | 22.0 s |
| dfrtp_4 | 31.5 s | 110.6 s | 77.1 s | 22.8 s | 61.2 s | 43.3 s | 27.6 s | 18.2 s |

The 36 kit scripts took 1247 s and the 12 target scripts 184 s.

## Timing, checks and sign-off

| item | wall time | what it covers |
|---|---|---|
| timing script, round 0 | 52.2 s | a21oi_2 at tt_150C_1v80 |
| timing script, round 1 | 70.0 s | a21oi_2 at tt_150C_1v80 |
| timing script, round 2 | 46.0 s | a21oi_2 at tt_150C_1v80 |
| leakage playback | 1.1 s | 8 states of the check copy on tt_leak |
| single-device run | 0.7 s | one pfet_01v8_hvt on tt_leak |
| `signoff run signoff/hd.toml` | 229 s | every check and both planted faults (226 s of it) |
| whole of `.ci/run` | 1223 s | set-up, build, unit tests, characterisation, own checks, sign-off |

The timing rounds of one cell run one after another, because each round plans its points from the
rounds before it, so they keep one core busy for about 2.8 minutes while the leakage scripts share
the other. At 1223 s the run uses about 20 of the 60 minutes that CI allows on 2 cores.

Earlier runs of the whole of `.ci/run`: 326 s at commit bfc8eb6, before the kit comparison, and
916 s at commit 310a410, before every operating point started from a reset.

Every figure at 150 C extrapolates the device models, and tt_150C_1v80 is the corner measured here.
