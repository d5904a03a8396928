# CI budget

The figures below come from one run of `bash .ci/run` on a clean clone of commit bfc8eb6, with an
empty HOME, on this machine (8 cores, 24 GiB), held to two of its cores by `taskset -c 0,1` so that
the run stands for the 2-core CI machine. Each ngspice figure is the time that `scripts/run-deck`
printed for its run, and the sign-off figure is the one the Makefile printed.

| item | wall time | what it covers |
|---|---|---|
| leakage script, a21oi_2, tt, 1.80 V | 7.0 s | 8 states at 125 and 150 C, nominal device, one combined-library load |
| timing script, round 0 | 40.8 s | 1,700 transients |
| timing script, round 1 | 53.8 s | 2,212 transients |
| timing script, round 2 | 41.7 s | 1,536 transients |
| leakage playback | 5.4 s | 8 states on the kit's netlist |
| single-device run | 6.1 s | one pfet_01v8_hvt |
| `signoff run signoff/hd.toml` | 111 s | every check and both planted faults |
| whole of `.ci/run` | 326 s | set-up, build, unit tests, characterisation, own checks, sign-off |

Each transient stops once its output is within 1% of its rail. The timing rounds of one cell run
one after another, because each round plans its points from the rounds before it, so the timing of
a single cell keeps one core busy for about 2.3 minutes. The leakage, playback and single-device
runs load the combined library once each, which is most of their time. At 326 s the run uses about
5.5 of the 60 minutes that CI allows on 2 cores.

An earlier run of commit bcc6b70, before transients stopped at the settled output, took 435 s for
the same three timing rounds and 664 s for the whole of `.ci/run`.

Every figure at 150 C extrapolates the device models, and tt_150C_1v80 is the corner measured here.
