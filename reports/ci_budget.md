# CI budget

The figures below come from one run of `bash .ci/run` on a clean clone of commit bcc6b70, with an
empty HOME, on this machine (8 cores, 24 GiB), held to two of its cores by `taskset -c 0,1` so that
the run stands for the 2-core CI machine. Each ngspice figure is the time that `scripts/run-deck`
printed for its run, and the sign-off figure is the one the Makefile printed. A design-review probe
ran on the other cores at the same time.

| item | wall time | what it covers |
|---|---|---|
| leakage script, a21oi_2, tt, 1.80 V | 7.0 s | 8 states at 125 and 150 C, nominal device, one combined-library load |
| timing script, round 0 | 131.0 s | 1,700 transients |
| timing script, round 1 | 185.6 s | 2,212 transients |
| timing script, round 2 | 118.4 s | 1,536 transients |
| leakage playback | 6.6 s | 8 states on the kit's netlist |
| single-device run | 6.9 s | one pfet_01v8_hvt |
| `signoff run signoff/hd.toml` | 137 s | every check and both planted faults |
| whole of `.ci/run` | 664 s | set-up, build, unit tests, characterisation, own checks, sign-off |

The timing rounds of one cell run one after another, because each round plans its points from
the rounds before it, so the timing of a single cell keeps one core busy for about 7.3 minutes.
The leakage, playback and single-device runs load the combined library once each, which is most of
their time. At 664 s the run uses 11 of the 60 minutes that CI allows on 2 cores.

Every figure at 150 C extrapolates the device models, and tt_150C_1v80 is the corner measured here.
