# Timing against the kit at ss, measured reasons

Made by `make timing-reasons` at commit 09d16a4 with the probe driver probes/kit_timing_ss/run, which `make study` also runs. It made 8 ngspice runs (none kept from an earlier invocation), at most 2 at once and one thread each, which took 161 s of ngspice time and 85 s in all, on ngspice-45.
A run is kept from an earlier invocation only where its deck, the ngspice version, the cell netlist of a delay run and every model and parameter file listed below are unchanged.

The kit ships two model families for sky130 devices. The combined library (sky130A/libs.tech/combined/sky130.lib.spice), which omber's timing and signoff simulate, holds continuous models whose sections shift their parameters. The legacy library (sky130A/libs.tech/ngspice/sky130.lib.spice) includes one corner file a section, which in turn includes the binned model cards of each device. The probe runs one nfet_01v8 alone and the A1 to Y arc of sky130_fd_sc_hd__a21oi_2 on the ss and tt sections of each family, and sets the ss/tt delay ratio of each beside the kit's own tables. Every deck loads its family with `.lib FILE SECTION` and is run by ngspice with `-n`, so no init file is read, as in omber's own runs.

## Model files

Each file below was found by following the includes of the section: the file that defines the device's subcircuit, and every file that assigns a parameter named for the device.

| family | section | device | model file | included by | parameter files |
|---|---|---|---|---|---|
| combined | ss | nfet_01v8 | sky130A/libs.tech/combined/continuous/models_fet.spice | sky130A/libs.tech/combined/sky130.lib.spice | sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice, sky130A/libs.tech/combined/continuous/models_global.spice |
| combined | ss | pfet_01v8_hvt | sky130A/libs.tech/combined/continuous/models_fet.spice | sky130A/libs.tech/combined/sky130.lib.spice | sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice, sky130A/libs.tech/combined/continuous/models_global.spice |
| combined | tt | nfet_01v8 | sky130A/libs.tech/combined/continuous/models_fet.spice | sky130A/libs.tech/combined/sky130.lib.spice | sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice, sky130A/libs.tech/combined/continuous/models_global.spice |
| combined | tt | pfet_01v8_hvt | sky130A/libs.tech/combined/continuous/models_fet.spice | sky130A/libs.tech/combined/sky130.lib.spice | sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice, sky130A/libs.tech/combined/continuous/models_global.spice |
| legacy | ss | nfet_01v8 | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__ss.pm3.spice | sky130A/libs.tech/ngspice/corners/ss.spice | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice, sky130A/libs.tech/ngspice/all.spice |
| legacy | ss | pfet_01v8_hvt | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__ss.pm3.spice | sky130A/libs.tech/ngspice/corners/ss.spice | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice, sky130A/libs.tech/ngspice/all.spice |
| legacy | tt | nfet_01v8 | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice | sky130A/libs.tech/ngspice/corners/tt.spice | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice, sky130A/libs.tech/ngspice/all.spice |
| legacy | tt | pfet_01v8_hvt | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice | sky130A/libs.tech/ngspice/corners/tt.spice | sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice, sky130A/libs.tech/ngspice/all.spice |

## Single device

One nfet_01v8, W 0.65 um and L 0.15 um, source and bulk at 0 V, runs one operating point at Vgs = Vds = 1.6 V and 100 C on each family and section. The drain current is:

| family | ss (uA) | tt (uA) | ss/tt |
|---|---|---|---|
| combined | 172.9 | 207.1 | 0.835 |
| legacy | 161.8 | 234.0 | 0.691 |

At ss the combined library's drain current is 6.9% above the legacy corner's.

## Delay ratio

A1 of sky130_fd_sc_hd__a21oi_2 drives Y with the other inputs holding the arc (A2 high, B1 low), on the kit's plain netlist sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, with 0.5 fF on Y. The input is a straight ramp whose full swing is the table's slew of 10 ps times the slew derate, over the fraction of the swing between the slew thresholds, and it starts at 100 ps from the DC operating point. Each edge is one transient with a step of 0.1 ps to 1 ns, and its delay runs from the input's to the output's delay threshold. An edge counts only where the output ends within 1% of the supply of its rail. The thresholds, derate, supply and temperature come from each corner's Liberty header:

| corner | supply (V) | temperature (C) | delay thresholds (%) | slew thresholds (%) | slew derate | ramp, rising input (ps) | ramp, falling input (ps) |
|---|---|---|---|---|---|---|---|
| tt_100C_1v80 | 1.8 | 100 | 50/50 (A1 rising), 50/50 (A1 falling) | 20/80 rising, 20/80 falling | 1 | 16.67 | 16.67 |
| ss_100C_1v60 | 1.6 | 100 | 50/50 (A1 rising), 50/50 (A1 falling) | 20/80 rising, 20/80 falling | 1 | 16.67 | 16.67 |

The kit's values are the entries of cell_fall and cell_rise in the timing group of pin Y with related_pin A1 of sky130_fd_sc_hd__a21oi_2, in each corner's Liberty file, at index_1 10 ps and index_2 0.5 fF. Both are grid points of the kit's tables, so no value is interpolated. The fall edge is Y falling as A1 rises.

| source | Y edge | tt_100C_1v80 (ps) | ss_100C_1v60 (ps) | ss/tt |
|---|---|---|---|---|
| kit tables | fall | 28.33 | 53.00 | 1.87 |
| kit tables | rise | 67.04 | 120.53 | 1.80 |
| combined | fall | 24.82 | 33.71 | 1.36 |
| combined | rise | 43.11 | 67.94 | 1.58 |
| legacy | fall | 21.95 | 40.69 | 1.85 |
| legacy | rise | 40.64 | 77.02 | 1.90 |

On the fall edge the kit's ratio is 1.87, the combined ratio 1.36 lies 0.51 from it and the legacy ratio 1.85 lies 0.02 from it, so the legacy family lies nearest.

On the rise edge the kit's ratio is 1.80, the combined ratio 1.58 lies 0.22 from it and the legacy ratio 1.90 lies 0.10 from it, so the legacy family lies nearest.

## Scope

The probe runs one device at one bias and one arc at one table point. It does not run omber's timing flow, so the gap of a written Liberty is not measured here, and the other cells, arcs, table points and ss corners are not probed.
ngspice printed no warning in any run.
