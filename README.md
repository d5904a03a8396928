# Omber

Omber writes hot-corner Liberty for sky130 standard cells from its own ngspice runs on the kit's
device models. It covers six cells that exist in both the hd and hdll libraries (a21oi_2, mux2i_1,
einvp_8, xnor2_1, nand4_4 and dfrtp_4) at 125 C and 150 C on the tt and ss sections, and it is
growing towards variation-aware models by the method of "Hierarchical Variability-Aware Compact
Models of 20nm Bulk CMOS" (sections II and III). Leakage comes from the kit's leakage model corners
(libs.tech/ngspice/corners/tt/leak.spice at tt, libs.tech/ngspice/corners/leak.spice at ss and ff),
which the kit's own leakage tables follow; timing and pin capacitance come from the combined library
(libs.tech/combined/sky130.lib.spice), which `signoff` simulates.

What is built so far: the leakage of every state of all six hd twins on the kit's plain netlists and
on Magic extractions of their layouts, compared with the kit's tables at all 16 shipped hd corners
on both model families, and one Liberty cell with timing, hd sky130_fd_sc_hd__a21oi_2, at
tt_150C_1v80 on its extracted netlist. The same cell is written into a validation library at the
shipped corners tt_025C_1v80 (CI) and ss_100C_1v60 (`make full`), whose timing is held to the kit's
own tables; chains of three a21oi_2 are timed by OpenSTA against ngspice over the tables' slew
range in both libraries; and Yosys maps a small design onto every library written. Both libraries
leave out a21oi_2's B1 to Y arcs, whose timed paths miss the 10% path bound (section Timed paths). For hdll, the six twins are imported from the kit's CDL,
compared with the kit's tables at its three shipped corners on both model families, and
characterised for leakage at its four target corners. The twin report sets every hd state against
its hdll twin. The variability model of hd a21oi_2 (tt, 1.80 V) covers the full CD grid with 100
Monte Carlo samples a grid point on the combined library and the anchor on the leakage corner, is
checked at six unseen points of the grid and two anchored points, and gives the a21oi_2 Liberty its
leakage statistics. Everything else
of the specification stands in `signoff/pending`.

## Quick start

On a fresh machine of the chip kind, run the main job, which characterises the default corner
(hd, tt_150C_1v80, a21oi_2) and writes its Liberty to
`build/lib/hd/omber_sky130_fd_sc_hd__tt_150C_1v80.lib`:

    make

Run the unit tests, the characterisation, the project's own checks and the sign-off:

    make test

Both commands first run `scripts/setup`, which installs the Debian packages that building `omber`
needs and then checks that the tools which come with the machine are on PATH and that the kit lies
under `PDK_ROOT` (default /opt/pdk). The program itself is built to `build/bin/omber`. It and its
unit tests are compiled as C++17 with `-Wall -Wextra -Wpedantic -Werror=return-type`, so a function
that can end without returning its value fails the build, and the build must print no warning. CI
runs `bash .ci/run`, which calls `make test`.

Note that `make` and `make test` rewrite the committed reports (`reports/corners.md`,
`reports/twins.md` and `reports/hd/CELL.md` of each twin, and with `make test` also
`reports/hd/checks_tt_150C_1v80.md`, `reports/hd/kit_leakage.md`, `reports/hdll/kit_leakage.md`,
`reports/hdll/leakage.md`, `reports/twins_leakage.md`, `reports/hd/a21oi_2_unseen.md`,
`reports/hd/a21oi_2_variability.md` and its plots, `reports/hd/kit_timing.md`,
`reports/hd/timed_paths_tt_150C_1v80.md`, `reports/hd/timed_paths_tt_025C_1v80.md`,
`reports/hd/mapping_tt_150C_1v80.md` and
`reports/hd/mapping_tt_025C_1v80.md`). On an unchanged checkout they come out
equal to the committed files. After `make test`, `bash .ci/run` compares every committed file with
the commit it runs on and the Liberty sample with the library just built, byte for byte. It prints
the difference (plots by name and size only) and fails on any change, and on any file the run wrote
outside the ignored build folders that is not committed, so it must start from a clean clone. The
reports of `make study` and `make full` are not rewritten by CI.

`bash .ci/run` exits 0 when `make test` and the comparison pass and non-zero otherwise. `make test`
itself exits non-zero on a failed unit test, check or build step and on `SIGNOFF FAIL`, and 0 on
`SIGNOFF PASS` or `SIGNOFF OPEN`.

`reports/ci_budget.md` gives the time of `bash .ci/run` on a clean clone held to two cores of this
machine with an empty HOME, phase by phase and in ngspice core-seconds per group of scripts.
`scripts/ci-budget` writes it from the saved output of one or more such runs and takes the slowest
of them for the budget. `make` alone took 352 s on a clean clone of commit 2d3054a, before the
extracted netlists.

## Tools

| tool | comes from | used for |
|---|---|---|
| ngspice 45 | the machine | every simulation, one thread a run (`set num_threads=1`) |
| OpenSTA (`sta`) | the machine | the leakage check on `report_power` and the timed-path check |
| `signoff` | the machine | the project's sign-off: `signoff run signoff/hd.toml` (product library) and `signoff/hd-kit.toml` (validation library) in CI, `signoff/hd-kit-full.toml` in `make full` |
| Yosys (`yosys`) | the machine | the mapping check of the written Liberty (`make check-mapping`) |
| Magic (`magic`) | the machine | C-only extraction of the hd layouts (`extract/magic_extract.tcl`) |
| sky130A kit | the machine, under `PDK_ROOT` | device models, cell netlists, layouts and the shipped Liberty files |
| cmake, g++, make, Catch2, OpenSSL, zlib | `scripts/setup` (apt) | building `omber` and its unit tests |
| gnuplot | `scripts/setup` (apt) | the error histograms of the kit comparison, drawn under `build/checks/` |
| ccache | `scripts/setup` (apt) | the compiler cache under `build/ccache`, so that signoff's copy of the project for a planted fault compiles only the files that the fault's patch changes |

`scripts/setup` stops with a message when a tool that comes with the machine is missing, because
it cannot install those. `signoff` is a tool the project needs and does not contain. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that what failed is on the
pending list, which `make test` prints at the end.

## Flow

`omber` is one program with a subcommand per stage, and make is the job control. Each ngspice run is
one make target in its own run folder under `build/runs/`, so `make -j N` shares the cores, and
`make LAUNCH="srun -n1 -c1"` places each run on a Slurm cluster.

| stage | command | writes |
|---|---|---|
| corners | `omber corners` | `build/corners.tsv`, `reports/corners.md` |
| twins | `omber twins` | `build/twins.tsv`, `reports/twins.md` |
| extraction | `magic` with `extract/magic_extract.tcl` | `build/extract/LIB/CELL/CELL.spice`, one folder a cell |
| netlists | `omber netlist` | `build/netlist/LIB/KIND/CELL.spice` (plain: the kit's SPICE file (hd) or CDL (hdll); extracted: the extraction, checked against it) |
| leakage | `omber deck leakage`, `scripts/run-deck` | one control script per cell, section, supply and model family |
| kit leakage | `omber deck kit`, `scripts/run-deck` | one control script per cell, section and model family, at every shipped corner of the section |
| timing | `omber deck timing`, `scripts/run-deck` | one control script per cell, corner and refinement round |
| parse and cache | `omber parse`, `omber cache fetch` | `build/cache/KEY/run.log`, keyed by the deck, the content of every file it reaches, ngspice's spinit and its version |
| Liberty | `omber liberty cell`, `omber liberty merge` | `build/lib/LIB/omber_PREFIX__CORNER.lib`, its check copy under `build/checks/LIB/CORNER/`, `reports/LIB/CELL.md` |
| validation library | `omber liberty cell`, `omber liberty merge --validation` | `build/lib/LIB/validation/omber_PREFIX__CORNER.lib` at a shipped corner |
| kit timing | `signoff run signoff/LIB-kit.toml`, `omber report kit-timing` | `reports/LIB/kit_timing.md` |
| leakage reports | `omber report leakage` | `reports/LIB/CELL.md` of the twins whose timing is not characterised yet |
| twin report | `omber report twins` | `reports/twins_leakage.md`, its histograms under `build/checks/twins/` |
| target leakage | `omber report targets` | `reports/hdll/leakage.md`, every state of the hdll twins at the four hdll target corners |
| checks | `omber check ...`, `sta/leakage_power.tcl` | `build/checks/`, `reports/LIB/checks_CORNER.md`, `reports/LIB/kit_leakage.md` |
| benchmark | `make bench` (`scripts/bench`), never part of `make test` | `build/bench/bench.tsv`, `reports/bench.md` |

The make variables are:

| variable | default | meaning |
|---|---|---|
| `LIBRARY` | hd | the cell library |
| `KIND` | extracted (hd), plain (hdll) | the netlist kind of the written Liberty; plain is the kit's own netlist, extracted a Magic extraction of the layout |
| `CORNER` | tt_150C_1v80 | the corner; it must be a shipped or a target corner of the library (`reports/corners.md`), and a target corner for `make`, `make liberty`, `make sample` and `make checks`, which write the product library at target corners only and refuse a shipped corner |
| `VALIDATION_CORNERS` | tt_025C_1v80 (ss_100C_1v60 with `VALIDATION_RUN=full`) | the shipped corners of the validation library |
| `CELLS` | a21oi_2 | the cells, separated by spaces |
| `TEMPS` | 125,150 | the leakage temperatures |
| `ROUNDS` | 3 | timing refinement rounds |
| `JOBS` | the number of cores | how many runs make starts at once (`make -j`) |

A corner that is neither shipped nor a target is refused before any deck is written, with a message
that lists the known corners, so the result cache never holds a run of it.

`omber --help` lists every subcommand with its options and the exit statuses, and
`omber SUBCOMMAND --help` prints the options of one subcommand. omber exits 0 when done, 1 on a
failure (bad input, a failed run or check), 2 on a usage error, and `omber cache fetch` alone uses 3
for a cache miss and 4 for a run folder that has nothing to run.

`make sample` copies the built Liberty to `liberty/`, where the committed sample lies, and
`make validation-sample` copies the validation library to `liberty/LIB/validation/`; the sign-off
checks that each pair agrees.

## Validation library

The product library is written at target corners, where the kit ships no table. To hold its timing
to the kit's own tables, the same flow, netlist kind and model families also write a validation
library at a shipped corner: `make validation` writes
`build/lib/hd/validation/omber_sky130_fd_sc_hd__tt_025C_1v80.lib`, which CI signs off, and
`make full` adds ss_100C_1v60. It is not a product library, and its header says so. Its timing
comes from the timing scripts at that corner, exactly as at a target corner. Its leakage comes from
the kit comparison's run at the same corner on the leakage corner, and a cell carries leakage
groups only while its kit leakage median there passes. A cell that misses keeps its timing and
loses only its leakage groups, so a leakage miss never takes a cell out of the timing gate. Where
the corner's pooled median misses (its row in `signoff/pending`), no cell carries leakage groups,
and `make check-kit` fails a library at a shipped corner that carries them while the pooled median
misses. Like the product library, the validation library leaves out the timing groups that a
missed-path row of its corner names (section Timed paths), and its check copy,
`build/checks/LIB/CORNER/omber_PREFIX__CORNER.lib`, keeps them for the timed-path cases. The kit's
groups of such a pin have no counterpart and are not compared, which `reports/hd/kit_timing.md`
lists under Arcs left out.

`make signoff-validation` signs the library off with `signoff/hd-kit.toml` (`signoff/hd-kit-full.toml`
in the full run). Its `reference` check is the kit timing gate: the median of the absolute errors
of every delay and slew table entry against the kit's tables at that corner must be at most 10% on
extracted netlists (25% on plain ones), and its `arcs` check holds the tables to signoff's own
simulation as at the product corner. A cell whose median misses is left out of the validation
library and listed in `signoff/pending` as `hd-kit:liberty:CELL/CORNER/present` with its measured
median. `make validation` reads those rows and leaves the cell out, and CI fails when a cell that
is written misses. `omber report kit-timing` then writes `reports/hd/kit_timing.md` from signoff's
reference table (`build/signoff/hd-kit/models/reference.CORNER.csv`): the median and signed median
of each cell, the worst entry of each table and a histogram of the signed errors. It computes the
median again from the table and fails when it differs from signoff's figure by more than 0.01
points, and it fails when a written cell's own median misses, because signoff judges only the
corner's median over every cell.

At the ss corners the kit's tables follow the legacy ss corner of `libs.tech/ngspice`, while the
combined library's ss section, which omber and signoff simulate, is stronger. `make timing-reasons`
(part of `make study`) measures that reason in `reports/hd/kit_timing_reasons.md`: the nfet_01v8
drain current and the ss/tt delay ratio of a21oi_2 on both families beside the kit's tables. The
specification allows one wider figure for the class there, at most twice the bound, with such a
reason, so the ss bound is 20%. `signoff/hd-kit-full.toml` marks ss_100C_1v60 `unlike_kit` with the
reason and sets a goal of 20% on signoff's median figure. signoff then judges no reference check at
that corner and records no figure, so the goal has nothing to judge, and it stands in
`signoff/pending` as a `tool:` row. `make check-kit-timing` (`omber check kit-timing`, described
under Checks of the project's own) stands in for it. It computes signoff's median from the
validation library and the kit's tables and fails `make full` above 20%, and
`reports/hd/kit_timing_ss_100C_1v60.md` gives its figures with the commit of the full run that made
them.

## CI sample, study and full run

The work is split three ways, so that CI stays well inside its hour on two cores as the library
grows. Each run writes its own reports, and each report says which run made it and where the other
figures are.

| run | command | what it runs | reports |
|---|---|---|---|
| CI sample | `make test` (called by `bash .ci/run`) | unit tests; the hd library at tt_150C_1v80 with its checks and sign-off; the validation library at tt_025C_1v80 with its sign-off (`signoff/hd-kit.toml`), whose reference check is the kit timing gate; the timed paths of both libraries; the Yosys mapping of both libraries; the kit leakage gate of every twin at the tt shipped corners on the leakage corner, on plain and extracted netlists for hd and on the CDL for hdll; the twin report; the variability model of a21oi_2 on the full grid with its unseen points and sigma check | those listed above, which carry no commit because CI rewrites them |
| study | `make study` | the combined library beside the leakage corner at every shipped corner and at the twin report's target corners, and the measured-reason probes of leakage (`make reasons`) and of ss timing (`make timing-reasons`) | `reports/hd/kit_leakage_study.md`, `reports/hdll/kit_leakage_study.md`, `reports/hd/leakage_reasons.md`, `reports/hd/kit_timing_reasons.md` |
| full run | `make full` | the kit leakage gate on the leakage corner at the shipped corners other than tt, holding their rows of `signoff/pending`; the validation library at ss_100C_1v60 with its sign-off (`signoff/hd-kit-full.toml`) and the own kit timing check at the wider ss figure | `reports/hd/kit_leakage_full.md`, `reports/hdll/kit_leakage_full.md`, `reports/hd/kit_timing_ss_100C_1v60.md` |

The study and the full run name the commit and the command that made their reports, so you can tell
how old a committed one is. The study judges no gate. The full run fails as CI does when a miss is
not listed in `signoff/pending` or a listed one passes. `KIT_RUN=ci`, `full` or `study` selects the
kit comparison of one run for `make check-kit`, and `ci` is the default.

## The hdll library

The hdll twins are characterised for leakage only. Run the kit comparison and the leakage at the
target corners with:

    make LIBRARY=hdll check-kit
    make LIBRARY=hdll hdll-leakage

The first writes `reports/hdll/kit_leakage.md` (tt_025C_1v80, the one tt corner hdll ships). The
second runs every twin at both hdll target supplies (tt at 1.80 V, ss at 1.44 V) at `TEMPS` on the
leakage corner and writes `reports/hdll/leakage.md`; `make study` prints the combined library
beside it. `make hdll` runs both, and `make target-runs` and `make kit-runs` run the
same scripts for the `LIBRARY` and `KIND` given, without a report.

`omber netlist` turns each MOS device of the CDL into an instance of the kit's device subcircuit with
its w and l in microns. The CDL `m` is written as both `m` and `mult`, because the combined models
use `mult` only in the mismatch term, so `mult` alone would leave one device where the cell has
several. The length of diffusion (`sa`, `sb`, `sd`) and the layout notes (`topography`, `area`,
`perim`) are dropped, and an nfet_01v8 narrower than 0.42 um becomes special_nfet_01v8, as the hd
netlist names such devices, because the combined library has no nfet_01v8 bin below that width.
Any other parameter, a CDL `mult` other than 1, an unknown model, a missing size or a garbled
number fails with the file and line. `make unit` checks the import with ngspice: the pull-down of
the imported a21oi_2 (B1 high, A1 and A2 low, Y at VDD) must draw twice the current of one
nfet_01v8 (W 0.65 um, L 0.15 um) within 1%.

The kit's ss_n40C_1v44 file ships no leakage group for any of the twins, so nothing is compared at
that corner and it counts neither as a pass nor as a miss. `omber deck kit` writes a `no_points`
marker instead of a deck there, and the ss target corners take their states from the ff file. In
dfrtp_4 the held latch nodes are M1 (CLK high) and s0 (CLK low).

## Method

The hd Liberty is characterised on Magic C-only extractions of the kit's layouts.
`extract/magic_extract.tcl` runs in a folder of its own under `build/extract/`, because Magic
otherwise writes its `.ext` file beside the layout, inside the kit. It extracts with
`extract do local`, capacitance to substrate and the coupling capacitors between nets, without
resistance or length, and writes an ngspice subcircuit with `ext2spice` (`subcircuit top on`,
`cthresh 0`, `scale off`).
`omber netlist --kind extracted` takes the extraction only when its ports are those of the kit's
netlist and its devices match the kit's netlist by model, width, length and count. It keeps the
junction areas and perimeters (ad, as, pd, ps) and the capacitors, and writes the kit's port order.
It then gives every device its length of diffusion, sa and sb, which the extraction does not carry
and to which the models' stress terms respond. Each is measured on the kit's `.mag` layout from the
gate's edge to the end of its active strip, through any gate on the way, and where the strip is
ragged BSIM4's average of 1 / (s + L/2) is taken over the width. Each device is found by the point
inside its gate that Magic's `.ext` file gives. With sa and sb, 83 of the 96 cell corners of the
extracted kit comparison met the 10% bound in the `make reasons` run at commit 16f0838, against 51 without
(`reports/hd/leakage_reasons.md`, which the study appends to `reports/hd/kit_leakage_study.md`).
The plain netlists carry no junction areas, so ngspice's BSIM4 gives each junction a fixed
saturation current of 1e-14 A that does not follow temperature. They are still characterised, for
the plain kit comparison.

Leakage of each input state is one operating point of the nominal device with static inputs. The
states are the `when` strings of the kit's own leakage groups for the cell, checked to cover every
input vector (and Q for dfrtp_4) exactly once. Each script loads its models once and sets the supply
by `alterparam`. Every operating point starts from a `reset`, after which the script sets gmin
(1e-15 S), abstol (1e-17 A), reltol (1e-4), the KLU solver, the temperature and the inputs again,
because a stepping recovery leaves its gmin on every node until the next reset. Each result set is
destroyed once its line is printed.
VPWR and VPB are separate sources. Every state runs a second time at gmin 1e-16 S, and a state whose
leakage moves by more than 1% is flagged in the reports. A row counts as an operating point only
where the currents of every source balance within 1% or 2 fA and no input draws more than 1e-20 A,
because ngspice's transient fallback reports a point of its ramp instead. A kit-comparison row that
is no operating point is reported as unsolved, and its cell does not pass at that corner; a written
Liberty needs every state solved.

The written leakage comes from the leakage corner of the section (`tt_leak` or `leak`), included by
absolute path after `.param mc_mm_switch=0 mc_pr_switch=0`; the same state on the combined library
is printed beside it in every report. einvp_8 includes TE low with Z open. For dfrtp_4, one
transient at each temperature walks the flip-flop through every state and gives each internal net a
`.nodeset` value per state; in each state one latch storage node (a_761_289# with CLK high,
a_1108_47# with CLK low) is tied through 1 kohm to a source at its stored level, whose power is added
to the state, and Q is read back.

The Liberty gets one `leakage_power` group per state under `related_pg_pin : "VPWR"` whose value is
the sum of both parts, because OpenSTA's `report_power` counts only groups of the primary power pin.
The split stays in the cell's report. For the model cell the value is the anchor's mean over local
mismatch instead of the nominal device (see Variability model). A cell carries its leakage groups only while it passes the kit
comparison at the nearest shipped corner of the same section, nearest in temperature and then in
supply (tt_100C_1v80 for tt_150C_1v80). Every
characterised group also goes into a check copy of the library under `build/checks/`, which the
own leakage checks read.

Delay and transition tables are measured with a straight ramp at the library's own thresholds and
slew derate, from the header of a shipped file of the same library and section. Each input edge is
a transient of its own that starts from the DC operating point. A pin with more than one
sensitising side state gets one timing group per state, with the state as its `when` string and
`sdf_cond`, slowest first, so that every table belongs to one state. A transient stops once its
output is within 1% of its rail. Index values start from the
kit's template for the cell. Each refinement round simulates every midpoint and centre of the grid,
and a point is added wherever bilinear interpolation misses 2.5% or 1 ps. The written tables must
then hold 5% or 2 ps everywhere between points. An arc that does not is left out of the written
Liberty and must stand in `signoff/pending` by its `missed:` key (`make check-misses`). Pin
capacitance is the charge drawn from the input source over an edge, divided by the swing.

Timing is simulated on the combined library, whose ss section is stronger than the legacy ss corner
of the kit's ngspice library (libs.tech/ngspice/sky130.lib.spice, whose corner file includes the
`__ss.pm3` model cards). `make timing-reasons`, which `make study` runs, measures this with one
nfet_01v8 and the A1 to Y arc of a21oi_2 on both families at tt and ss, beside the kit's own tables,
and writes `reports/hd/kit_timing_reasons.md`. In its run at commit 09d16a4 the nfet_01v8 (W 0.65 um,
L 0.15 um, Vgs = Vds = 1.6 V, 100 C) drew 172.9 uA on the combined ss section against 161.8 uA on
the legacy ss corner, and the ss/tt delay ratio of the arc at 0.01 ns and 0.5 fF was 1.87 (fall) and
1.80 (rise) in the kit's tables, 1.85 and 1.90 on the legacy family, and 1.36 and 1.58 on the
combined library.

Every figure at 150 C extrapolates the device models.

## Twin report

`make twins-report` sets each hd twin against its hdll twin, state by state, at the four target
corners that both libraries have (tt_125C_1v80, tt_150C_1v80, ss_125C_1v44 and ss_150C_1v44), and
writes `reports/twins_leakage.md`. It reads the leakage-corner runs under `HD_RUNS` (default
`build/runs/hd/extracted`) and `HDLL_RUNS` (default `build/runs/hdll/plain`). A runs folder must be
named `build/runs/LIB/KIND`, because the report takes the netlist kind from it. The report also
counts each library's error against the kit at its shipped corners, from the files in `HD_ERRORS`
and `HDLL_ERRORS`, which `omber check kit --errors FILE` writes with one row per compared state.
You can narrow the report with `TWIN_CELLS` and `TWIN_CONDITIONS` (default `tt_1v80,ss_1v44`).

With `LIBRARY=hd`, the default, `make twins-report` builds its inputs: the hd extracted runs at both
supplies, the hd kit comparison (`make check-kit`, which writes the errors with `--errors`) and the
hdll side in a make of its own (`make hdll`). `make checks` runs it at the target corners that both
libraries have.

## Variability model

The variability model follows the hierarchical method: global CD offsets on a grid, local Monte
Carlo at each grid point, and statistics of log10 leakage per state, temperature and grid point.
`make model` runs the variability script of the first of `CELLS` at the corner's section and supply
and writes `build/model/LIB__SECTION_SUPPLY.leakvar.tsv`, with normal quantile plots and histograms
of the grid centre under `build/model/plots/`.

The script (`omber deck variability`) loads the combined library's `_mm` section once and loops over
grid points, samples, temperatures (125, 137.5 and 150 C) and states. The specification's grid is
5 by 5 in equal steps, dpoly -5.5 to 5.5 nm by dactive -22.5 to 22.5 nm (25 points). A sixth poly
offset at -4.125 nm was added because the check between points needed it: over the interval from
-5.5 to -2.75 nm the interpolation of !A1&!A2&B1 at 125 C reached +7.0% against a direct run at
-4.125 nm. The grid therefore runs dpoly over -5.5, -4.125, -2.75, 0, 2.75 and 5.5 nm and dactive
over -22.5, -11.25, 0, 11.25 and 22.5 nm (30 points; `GRID=centre` runs the centre alone, and
`--grid DPOLY:DACTIVE` one point). Each sample
starts from one `reset`, seeded with 1000 + k, so every grid point draws the same standard normals,
and sample 0 is the nominal device (`MC_MM_SWITCH=0`). After the reset every device's own model card
gets lint and wint by `altermod`, one parameter a line, and both are read back; the parser fails the
run on any read-back that differs. The script then sets each temperature by `option temp` and each
state by `alter` of the input sources, one operating point each, without a further reset. Because a
convergence aid would leave its gmin on every later operating point of that reset, the script
carries a `*@direct` line, and the parser then fails the run on any note or warning of gmin stepping,
source stepping or the transient operating point. Card names come from the bin table of the model
file, and a device on a shared bin edge takes the later card, as ngspice does in its default
compatibility mode, which every omber run uses (`ngspice -n`). Under the kit's spinit
(`ngbehavior=hsa`) ngspice takes the card whose range starts at the edge (phighvt_model.32, not .40,
for the W 1 um pfet_01v8_hvt of a21oi_2), and the grid's figures at the short-length end
(dpoly -5.5 nm) then differ in the states that the off pull-ups set. `SAMPLES` sets the
count (default 100). The gmin rerun is made for sample 0 only: over 2424 pairs of a run at the grid
centre the largest move at 1e-16 S was 0.0195%.

`omber model` gives per state, temperature and grid point the nominal leakage, the mean and sample
standard deviation (n - 1) of log10 leakage, its adjusted Fisher-Pearson skewness, the mean leakage
in watts and the sorted values against normal quantiles.

`omber leakage` answers anchored on the leakage corner. The grid is interpolated bilinearly in
(dL, dW) on log10 leakage, on log10 of the nominal and mean leakage, on sigma and on skewness,
linearly in 1/T for the logarithms and in T for sigma and skewness, and a query outside the
characterised ranges is an error. The anchored figures are the anchor table's figures at the grid
centre at the query temperature (see Anchor on the leakage corner), moved by the grid's change from
its own centre to the queried point at that temperature. Nominal and mean leakage are multiplied by
the grid's ratio of the point to the centre, and mean_log10, sigma_log10 and skewness_log10 are
shifted by the grid's difference. Between the anchor's temperatures the grid's temperature rules
apply, and at a temperature the anchor holds its figures are taken as they are. At the grid centre
at 125, 137.5 and 150 C the anchored figures are therefore exactly those of the anchor table, which
the Liberty carries. A query fails when the anchor file named by `--anchor` is missing, has no rows
for the cell, netlist kind, section and supply, or lacks the state or any temperature that the
model holds for it. For example, on the model that `make test` builds:

    build/bin/omber leakage --library hd --cell sky130_fd_sc_hd__a21oi_2 --corner tt_1v80 --temp 140 \
        --dl 3e-9 --dw -1e-8 --state 'A1&!A2&B1' --model build/model/hd__tt_1v80.leakvar.tsv \
        --anchor build/model/hd__tt_1v80.anchor.tsv

prints, below four lines that name the files, the cell and the query, the anchored figures and the
raw grid figures at the point:

    anchored: nominal_w 6.81823e-09 W, mean_w 7.085714e-09 W, mean_log10 -8.160158, sigma_log10 0.09660504, skewness_log10 -0.1989324
    raw: nominal_w 3.086938e-10 W, mean_w 3.232948e-10 W, mean_log10 -9.49943, sigma_log10 0.0884425, skewness_log10 0.1939124

Two further lines give the raw grid figures at the grid centre (`raw at centre`) and the anchor's
figures at the grid centre at the query temperature (`anchor at centre`). Every figure is printed
to seven significant digits, so you can recompute the anchored line from the other three. Off the grid centre
the anchored level rests on the assumption that the leakage corner changes with CD as the combined
library does (see Unseen points).

`make test` runs the full grid of a21oi_2 with 100 samples a grid point. `make variability-report`
writes `reports/hd/a21oi_2_variability.md`: the grid centre and corners, the anchor beside the
combined library, the worst state and the grid's extremes, and one small quantile plot a state under
`reports/hd/a21oi_2_variability/`.

### Unseen points

`make check-unseen` runs the variability script directly at six points that the grid never held,
with the model's seeds and sample count, each at one temperature, and compares them with the
interpolated model (`reports/hd/a21oi_2_unseen.md`). Because the seeds are shared, the difference is
the interpolation's error, not a fresh draw, and the report gives the sampling standard error of
each sigma beside it. Every state at every point must hold nominal and mean leakage within 5% or
1 pA, whichever is larger, and sigma_log10 within 0.02 decades; a miss fails the check and CI.

| point | dpoly (nm) | dactive (nm) | temperature (C) | what it tests |
|---|---|---|---|---|
| poly_first | -4.8 | 6 | 125 | the first poly interval, where log10 leakage is most curved, at the lowest temperature |
| last_interval | 4.1 | 16.9 | 150 | the last interval of both axes |
| temp_131 | 1.3 | -8.4 | 131 | a temperature the model does not hold |
| near_corner | -5.2 | -21.1 | 137.5 | off both axes, next to the grid corner |
| inner_143 | -1.9 | 13.7 | 143 | an inner cell at a temperature the model does not hold |
| inner_125 | 2.2 | -17.3 | 125 | an inner cell at the lowest temperature |

`omber check unseen` refuses a list of fewer than six points, a point outside the model's ranges or
on a grid point at a model temperature, and a list without four different points covering the
first poly interval at the lowest temperature, the last interval of both axes, an unseen
temperature, and a cell next to a grid corner, where a coordinate counts only at 10% to 90% of its
interval. It also refuses a direct run that loads other models or another netlist than the grid
run, is seeded from another base or holds another sample count than the model.

The anchored points test the anchored answer of `omber leakage` at the grid centre, where the grid's
change is nil, so they test the anchor's interpolation in temperature. Each is a direct run of the
anchor script on the leakage corner at one temperature that the anchor never held, in the unseen run
folder, with the anchor run's models, netlist, seeds and sample count. Its rows are held to the
bounds of the six points above, and a miss fails the check in the same way. The report gives them a
section of their own, and its summary counts both kinds.

| point | temperature (C) | anchor interval (C) |
|---|---|---|
| anchored_131 | 131 | 125 to 137.5 |
| anchored_143 | 143 | 137.5 to 150 |

`omber check unseen` takes the anchor table (`--anchor`), the anchored points
(`--anchor-points NAME:TEMP,...`), the folder of their runs (`--anchor-runs`, one folder a point)
and the anchor run that made the table (`--anchor-run`). It refuses a list without anchored points,
a point at a temperature the anchor holds or outside its range, a point within 10% of either end of
its interval, and a list that leaves an interval of the anchor's temperatures without a point. It
also refuses a direct anchor run that loads other models or another netlist than the anchor run, is
seeded from another base or draws another sample count.

Off the grid centre the anchored level rests on the assumption that the leakage corner changes with
CD as the combined library does. No direct run can test that there, because the leakage corner's
micro-binned cards fail under CD offsets: in the plan's probe of the `tt_leak` pfet_01v8_hvt card
(W 1 um, L 0.15 um, 150 C; design review of the plan, finding V1) +1 nm of lint took the current
from 3.57 to 7.30 nA, and +6.07 nm was a BSIM4 fatal error. The measurement of that assumption at
small offsets where the cards still hold is not built yet and stands in `signoff/pending`
(`spec:check:anchored_offsets`).

The offsets follow the kit's own definition of a CD shift: the combined library's ss and ff sections
move sw_polycd by +5.5 and -5.5 nm and sw_activecd by +22.5 and -22.5 nm, and the variability cases
(`make variability-cases`) check that the lint and wint the tt deck sets at the grid's two ends are
those that ngspice loads for the ss and ff sections, and that the opposite ends are not.

### Anchor on the leakage corner

The written leakage comes from the leakage corner, whose micro-binned cards cannot carry the CD
grid, so the anchor script runs that corner at the grid centre alone. It is the variability script
with `--models leakage_corner --grid centre`: the corner file is loaded once, no `altermod` or
read-back is issued, and the states, temperatures and seeds are those of the variability script.
Mismatch comes from the corner's own terms, which `MC_MM_SWITCH` scales. Sample 0 runs with the
switch at 0, and it is set back to 1 before sample 1.

    build/bin/omber deck variability --library hd --kind extracted --cell a21oi_2 --corner tt_150C_1v80 \
        --models leakage_corner --grid centre --samples 100 --temps 125,137.5,150 \
        --out build/runs/hd/extracted/sky130_fd_sc_hd__a21oi_2/tt_1v80/anchor/deck.sp

make writes the script to `build/runs/LIB/KIND/CELL/SECTION_SUPPLY/anchor/`, and `make model` passes
it to `omber model --anchor`, which writes `build/model/LIB__SECTION_SUPPLY.anchor.tsv` with the
columns of the model table. At 100 samples the a21oi_2 anchor took 16.9 s of ngspice (2448
operating points) in the `.ci/run` of commit 4a70c2d, and the full grid of the variability script
247.1 s (73440 operating points). The variability cases (`make variability-cases`) check that sample 0 equals
the plain leakage deck's nominal value within 0.1% at 125 and 150 C and that samples 1 and 2 differ
in every state.

### Leakage statistics in the Liberty

Where the corner's temperature is one of the anchor's (125, 137.5 or 150 C), the model cell's
leakage is taken from the anchor table (`omber liberty cell --anchor FILE`). Each `leakage_power`
group then carries these figures of its state:

| attribute | content |
|---|---|
| `value` | mean_w, the mean leakage over samples 1 to N, in the library's leakage unit |
| `nominal_value` | sample 0 with mismatch off, in the library's leakage unit |
| `sigma_log10` | sample standard deviation of log10 leakage, in decades |
| `skewness_log10` | adjusted Fisher-Pearson skewness of log10 leakage |

The library group declares the three added attributes with `define (NAME, leakage_power, float);`,
and its header comment names the anchor table and the leakage corner file. OpenSTA's `read_liberty`
and Yosys's `read_liberty -lib` read the file without a message. `omber liberty cell` fails when the
anchor lacks a state of the cell or the corner's temperature, and when its sample 0 differs from the
leakage run's nominal value by more than 0.1%. `make anchor-cases` runs these refusals, sample 0
just inside and just past 0.1% both ways, playback just inside and past 5%, and both reads. The
check copy carries the same groups. Every other
cell carries the nominal device, as `signoff/pending` states.

## Checks of the project's own

| check | compares | bound |
|---|---|---|
| kit leakage | every state of all six twins at every shipped corner, on plain and extracted netlists, on the leakage corner, against the kit's tables: the tt corners in CI (`reports/hd/kit_leakage.md`, and for hdll's plain netlists `reports/hdll/kit_leakage.md`), the others in `make full` (`reports/LIB/kit_leakage_full.md`) | median absolute error 25% (plain netlists) or 10% (extracted), per cell and corner and over every state of a corner, on the leakage corner |
| leakage playback | every `when` string of the check copy, turned back into an input vector and simulated on the leakage corner at the library's own temperature, on the library's own kind of netlist: the kit's netlist file as it is for a plain library, and for an extracted one a Magic extraction that the check makes itself under `build/checks/` and includes as Magic wrote it, without the import. Sample 0 is compared with `nominal_value` where the group carries one and with `value` otherwise. For the state with the greatest value among those with a `nominal_value`, one a cell, `value` is compared with the mean of 100 fresh samples seeded 1000 + k | 5% or 1 pA at the supply |
| single device | state !A1&!A2&B1 of a21oi_2 (its `nominal_value` where the group carries one) against its two off B1 pull-ups (pfet_01v8_hvt) run alone on the leakage corner, on an extracted library each with the sa and sb that the playback's own measurement found | ratio 0.8 to 1.25 |
| OpenSTA leakage | `report_power` on one instance at duties 0.2, 0.5 and 0.7 against the state-weighted sum of the groups | 0.1% |
| pin capacitance | each input's capacitance against the oxide capacitance of the gates on it, 3.9 eps0 W L / tox, plus every extracted capacitor with one end on the pin | ratio 0.8 to 1.25 |
| arcs left out | every arc left out of the Liberty stands in `signoff/pending`, and no listed arc passes | exact |
| timed paths | OpenSTA's path delay through chains of cells of the product and the validation library against the same chains simulated as ngspice transients, rise and fall, at five slews across the tables' index; each stage's increment against its own arc's table and against ngspice's; stage 1 recomputed from its table (`make check-paths`) | 10%; 1%; 10% for each stage, where a miss may be listed |
| twin ratio | the printed hd/hdll ratio of a21oi_2 in state !A1&!A2&B1 at `CORNER` in `reports/twins_leakage.md`, recomputed from the two printed values (`make check-twins`) | 0.5% |
| Yosys mapping | the design `synth/aoi_tree.v` mapped by Yosys onto the cells of each written library, counted by `stat -liberty` (`make check-mapping`) | no warning or error line, every cell a cell of the library, the mapped netlist proven equal to the design |
| sigma second simulation | sigma_log10 of the model at the grid centre against the sample sigma (n - 1) of log10 leakage over 100 copies of the cell in one deck (`make check-sigma`) | ratio 0.707 to 1.414 |
| unseen points | nominal leakage, mean leakage and sigma_log10 of the interpolated model against direct runs of the variability script at six points the grid never held, and of the anchored model at the grid centre against direct runs of the anchor script at two temperatures the anchor never held, every state (`make check-unseen`) | 5% or 1 pA, whichever is larger; 0.02 decades |
| twin ratio against single devices | the same printed ratio against the two off B1 pfet_01v8_hvt pull-ups of each library (W 1 um, L 0.15 um for hd and 0.18 um for hdll), run alone on the leakage corner at the check copy's corner; the hd ones carry the sa and sb that the playback's own measurement found, the hdll ones none | ratio 0.8 to 1.25 |
| kit timing | every grid point of the validation library's delay and slew tables at each of `VALIDATION_CORNERS` against the kit's table of the matching group interpolated there, as signoff's reference check computes it (`make check-kit-timing`, not part of `make test`) | median absolute error 10% (extracted) or 25% (plain), or `KIT_TIMING_BOUND_CORNER` (20% at ss_100C_1v60) |

A cell or corner whose kit median misses stands in `signoff/pending` under its `own:kit_leakage:`
key with its measured median, and `make check-kit` fails when one is missing or when a listed one
passes, and when a written library carries leakage that its nearest shipped corner does not pass.
`signoff` simulates leakage on the combined library only, so its three leakage items of `arcs`
cannot agree with leakage from the leakage corners (a factor of about 1.4 to 24 at 150 C on
a21oi_2). They stand in `signoff/pending` as `tool:` rows with both figures, and playback and the
kit comparison stand in.

`signoff/hd.toml` sets `parasitics = "c"`, so `signoff` simulates its own Magic extraction of each
layout. Timing is therefore characterised on the extraction without sa and sb, as signoff
simulates it. In a `signoff run` of a working build whose timing netlist carried them (not
committed), the tables of a21oi_2 lay up to 6.9% below signoff's delays, outside its 5% bound.
Signoff's extraction keeps the coupling capacitors between nets, and so does the project's: with
them kept, Magic's capacitors are those of signoff's netlist value for value. Before they were
kept, the tables at tt_150C_1v80 passed every item of `arcs` with a median 2.6% below signoff's
simulation (commit 0a75482), but at tt_100C_1v80 six timing items failed, the worst the B1 to Y
fall with !A1&A2 at 28.9 ps against 32.8 ps (-11.8%), and at tt_025C_1v80 three, because at
light loads the input-to-output (Miller) capacitance that the coupling capacitors carry is a large
share of the output's charge. In signoff runs of libraries built with the coupling capacitors at
tt_025C_1v80 and tt_100C_1v80 (not committed), every timing item of `arcs` passed.

A check that cannot run fails. The parser of `run.log` fails the run with its line number on a
garbled, missing, repeated or non-finite result line, and on any ngspice error, warning or failed
convergence. In a deck marked `*@direct` (the variability and anchor scripts, whose operating points
share a reset) it also fails on any note of gmin stepping, source stepping or the transient
operating point, and the leakage, kit, variability and anchor scripts unset `printinfo` so that
these notes are printed whatever ngspice's spinit sets. A gmin or source stepping failure is accepted only when a later step completes
before the result line. One model warning is accepted and counted: the combined library's ss and ff
sections hold an nfet card whose Eta0 is negative, and BSIM4 says so at every instance it checks. ngspice runs with `-n`, so no .spiceinit is read. The cache keeps each
run's log, and a log taken from it is parsed again by the current parser. A failed parse leaves the
cache as it was.

The reports of these checks are in `reports/hd/checks_tt_150C_1v80.md`. A case of the project's own
that fails stays in as a listed miss, with its reason, in `signoff/pending`.

### Second simulation of sigma

`make check-sigma` builds the model and one deck of 100 copies of the model's cell on the combined
library's `_mm` section at the grid centre, where no `altermod` is needed. Each copy has its own
VPWR and VPB sources, so its leakage is read separately, and every copy draws its own mismatch
after one `setseed` and `reset`. The seed is 5000, outside the model's seeds (1000 + sample), so
the two estimates are independent. The copies run in state !A1&!A2&B1 of a21oi_2 at the corner's
temperature (150 C). In that state the two off B1 pull-ups carry the leakage with the full supply
across them, as in the single-device check, and at 150 C the leakage is far above the solver's
gmin and abstol. Every copy's output must lie within 10% of its rail.

The ratio of the model's sigma_log10 to the copies' sigma must lie between 1/sqrt(2) and sqrt(2).
For n = 100 the standard error of a sample sigma is about sigma/sqrt(2(n - 1)), or 7.1%, so the
logarithm of the ratio of two independent estimates has a standard error of about 0.10. Each end of
the bound lies ln(sqrt(2)) = 0.35 from both agreement and a factor of 2, which is 3.4 standard
errors, so two agreeing estimates fail and a factor of 2 passes each with a chance of about 0.03%.
A collapse of either sigma gives a ratio near 0 or an infinite one and fails. The skewness of log10
leakage in this state is 0.17, so the normal figure for the standard error applies.

| figure | value |
|---|---|
| model sigma_log10 (100 samples, seeds 1001 to 1100) | 0.08745 decades |
| sigma over the 100 copies (seed 5000) | 0.09301 decades |
| ratio | 0.940 |
| ngspice time of the copies' deck, one core | 52.4 s |
| model sigma_log10 with the planted fault below | 2.1e-14 decades (ratio 2.3e-13) |

The planted fault `tests/faults/monte_carlo_one_seed.patch` seeds every sample of the variability
deck with the seed base alone. Its `[[fault]]` entry in `signoff/hd.toml` remakes the model of
a21oi_2 at the grid centre and runs `make check-sigma`, which must print `sigma: FAIL`. Note that
the faulty samples are identical, and the model's skewness then comes from rounding in the mean
alone. Had the mean been exact, `omber model` would refuse the spread-free values and the fault's
build would fail instead of the check.
`tests/cases/sigma/run_cases.sh` (`make sigma-cases`) runs the check on edited copies of the model
and the run: the bound just inside and just past either end, a collapse of either side, and missing
or garbled inputs.

### Yosys mapping

`make check-mapping`, which `make test` runs, has Yosys map a small design onto the cells of every
Liberty written (the product library at `CORNER` and the validation library at each of
`VALIDATION_CORNERS`) and count them with `stat -liberty`. `make check-mapping-CORNER` maps one of
them. The design, `synth/aoi_tree.v`, is a three-level tree of six AOI functions written as
Verilog expressions, each on inputs of its own, which the one-cell library (a21oi_2) can express.
No other cell is added and no shipped library is read. The target works in
`build/checks/LIB/CORNER/mapping_luts/`:

| step | command | writes |
|---|---|---|
| techmap | `omber check mapping techmap --lib FILE --out FILE --settings FILE` | `techmap.v`, `settings.tcl` |
| mapping | `yosys -c synth/mapping.tcl` | `yosys.log`, `mapped.v` |
| judgement | `omber check mapping compare --lib FILE --log FILE --status N` | `reports/LIB/mapping_CORNER.md` |

`MAPPER=luts` (the default) maps with ABC's LUT mapper, and `MAPPER=gates` with `abc -g`, whose
report stays under `build/`.

The techmap is written from the cells' functions. Every cell with one output, a function and no
`three_state` is compared by truth table, over every order of its inputs, with each of Yosys's
fine-grained gate types (`$_AOI3_`, `$_NMUX_`, `$_XNOR_` and so on) and with every LUT mask of as
many inputs. A gate type or mask that a cell computes is mapped onto it pin for pin, and where two
cells compute it the one of least area takes it. Cells with an `ff` group are left to
`dfflibmap`. Three-state, latch and multi-output cells are not mapped, and the head of the techmap
names them. `settings.tcl` gives the script the LUT size (the most inputs of any mapped cell), the
`abc -g` names of the gate types that some cell implements and the flops.

The script reads the Liberty with `read_liberty -lib`, synthesises the design to Yosys's gates
(`synth -flatten -noabc`), calls `dfflibmap -liberty` when the library holds a flop and maps the
logic with `abc -lut K -script +strash;if,-K,K`. It then replaces the LUTs with cells by the
techmap and writes `mapped.v`. The mapped netlist is proven equal to the design with `equiv_make`,
`equiv_simple -seq 2` and `equiv_induct` on the cells' own functions (`read_liberty` without
`-lib`), after `async2sync`, because the SAT solver cannot model an asynchronous clear. The script
ends with `stat -liberty`. In five runs on this machine with Yosys 0.69+post the target took 0.22
to 0.28 s, and the Yosys run alone 0.16 to 0.20 s.

`omber check mapping compare` writes the cell name, count and area of every cell that the last
`stat -liberty` section counts. It exits 1 when Yosys exits non-zero, when any line of the log holds
"warning" or "error" in any case, when the log does not reach Yosys's end of script or holds no
equivalence proof, when the statistics section is missing, garbled or holds more than one module,
when a counted cell is not a cell of the Liberty (a `$lut`, `$_NOT_` or `$_AOI3_` left) or has
another area than the Liberty's, and when the design maps to no cell. A missing log or Liberty is
an error.

ABC's standard-cell mappers cannot map onto a library without a 2-input gate, so the check maps to
LUTs. Each mapping was tried on `synth/aoi_tree.v` and the a21oi_2 library at tt_150C_1v80 with
Yosys 0.69+post:

| mapping | what Yosys printed | cells |
|---|---|---|
| `abc -liberty` | "Library with only 1 cell classes cannot be used.", "ABC: Error: Current library is not available." | none |
| `abc -g AOI3` (ABC's `&nf`) | an assertion in `giaNf.c` (`Nf_ManCutMatch`), "ERROR: ABC failed with status 6"; the same with `-g AOI3,NMUX,XNOR` | none |
| `abc -g AOI3` with ABC's `map` | "genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate", "Could not match both phases of AIG node 13" | none |
| `abc -g AOI3` with ABC's `amap`, and `abc -genlib` with the cell alone | "ERROR: ABC failed with status B" | none |
| `abc -lut 3` with ABC's own script | "ABC: Warning: The network is combinational"; ABC restructures the tree | 4 a21oi_2 and 3 LUTs that no cell computes |
| `abc -lut 3 -script +strash;if,-K,3` | nothing | 6 a21oi_2 |
| `extract -map` on the cell's function | nothing; the match is structural, so it finds the cell only where the map writes the function as the design does | 6 where written as the design, none as the Liberty writes it |

`MAPPER=gates` repeats the `abc -g` attempt with the same techmap, which holds a module for each
gate type that a cell implements (`$_AOI3_` onto a21oi_2 today), and fails at ABC.

Because the LUT mapper takes any cut of K or fewer inputs, the design must give every function
inputs of its own, so that no two of them fit one cut. When the library gains cells, extend the
design with functions that they compute and that keep this rule: `s ? ~b : ~a` for mux2i_1,
`~(a ^ b)` for xnor2_1, `~(a & b & c & d)` for nand4_4, and a register with an active-low
asynchronous reset for dfrtp_4. A three-state driver (einvp_8) is not mapped yet, so a `$_TBUF_`
in the design fails the check. With no flop in the library the script skips `dfflibmap`. Called on
this library, `dfflibmap` lists every flop type as unmapped and changes a combinational design in
no way. On a design with a flop, `dfflegalize` then stops with "ERROR: FF ... (type `$_DFF_PN0_`)
cannot be legalized: dffs with async set or reset are not supported".

`tests/cases/mapping/run_cases.sh` (`make mapping-cases`) runs the script on a made-up two-cell
library, an AOI whose pins run in another order than `$_AOI3_` and a flop with an active-low clear.
The AOI tree and a flop design map onto it. A copy without the flop leaves a `$_DFF_PN0_`, a copy
whose AOI is an OAI leaves LUTs, `abc -g` fails, and a techmap with its LUT inputs rotated fails the
equivalence proof, and each of these must fail the check.

### Timed paths

`make check-paths` times chains of cells with OpenSTA and simulates the same chains with ngspice, at
the product corner (`LIB_FILE` at `CORNER`) and at each of `VALIDATION_CORNERS`. Each stage drives
only the next stage's pin, and the last one drives the load. The chains are make variables:

| variable | default | meaning |
|---|---|---|
| `PATH_CHAIN_a1a2` | `a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1` | a chain of stages, each `CELL:PIN:SIDE`, where PIN is the input the path enters and SIDE the other inputs held constant (`-` for a cell without one) |
| `PATH_CHAIN_a2a1` | `a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1` | the same with the pins exchanged |
| `PATH_CHAIN_b1` | `a21oi_2:B1:!A1&!A2` three times | the chain through the arcs that the written libraries leave out |
| `PATH_LISTED_CHAIN_b1` | `a21oi_2:B1:Y` | the cell, pin and output whose arcs a missed-path row may leave out for that chain |
| `PATH_CHAINS` | `a1a2 a2a1 b1` | the chains run |
| `PATH_SLEWS` | `0.01 0.1 0.3 0.9 1.5` | input transitions, in the library's time unit, from the first to the last index value of the tables; `PATH_SLEWS_CORNER` replaces them at one corner, and `PATH_SLEWS_ss_100C_1v60` adds 5, the end of the ss tables |
| `PATH_LOAD` | 0.01 | load on the last output, in the library's capacitance unit |

`make test` runs the cases at tt_150C_1v80 and tt_025C_1v80, and `make full` those of the ss validation library
at ss_100C_1v60 (`make check-paths-ss_100C_1v60 VALIDATION_RUN=full`) and writes their report,
`reports/hd/timed_paths_ss_100C_1v60.md`, which names the commit of its run; no `make full` has run
since the cases came, so that report is not committed yet. The report of a corner fails unless each
chain runs at the first and at the last index value of its first stage's tables.
Each chain runs at each slew as one case, `CHAIN_SLEW`, in its own run folder
`build/checks/LIB/CORNER/paths/CASE/` with its full report (`report.md`) there.
`omber check paths design` reads the stages against the Liberty. Each cell, pin and side state
must exist, the side state must sensitise the pin, and the pin must have a timing group whose
`when` is that side state, or a single group without one. The slew must lie inside the first
stage's tables and the load inside the last stage's. The command writes the gate-level netlist for
OpenSTA, with the side inputs tied to 1'b0 and 1'b1, and the deck from `templates/timed_path.sp`.
The deck sets each cell up as `omber deck timing` does: the timing netlist (the extraction without
sa and sb for hd), the combined library's `_mm` section with `MC_MM_SWITCH` at 0, the corner's
temperature and one thread. The input is a straight ramp built from the case's slew with the
library's slew thresholds and slew derate, as in the timing decks. The rising and the falling input
edge each run as a transient of their own from the DC operating point, and each measures the delay
from the input's threshold crossing to the output's and the arrival at every inner node.
`scripts/run-deck` runs the deck through the result cache, and a measure that fails is a parse error.

`sta/timed_path.tcl` runs with `sta -no_init -no_splash -exit` and takes `OMBER_LIB`,
`OMBER_VERILOG`, `OMBER_TOP`, `OMBER_SLEW` and `OMBER_LOAD` from the environment. It sets the input
transition and the output load and prints, for each input edge, one `OMBER_STA_STAGE` line per
stage (edges, input slew and increment), one `OMBER_STA_ARC` line per arc of the entered pin (its
`when` and whether the constants left it enabled) and one `OMBER_STA_PATH` line with the arrival, all
in seconds. Like the leakage script, it fails on any warning or error that OpenSTA prints.

`omber check paths compare` judges one case and writes its report and its summary line, and
`omber check paths report` writes each corner's summary, `reports/LIB/timed_paths_CORNER.md`, and
fails when any case failed or a line of either tool is missing or cannot be read. A case times the
written library unless a missed-path row leaves its chain's arcs out at that corner, and then it
times the check copy. The items are:

| item | bound |
|---|---|
| OpenSTA's path delay against ngspice's, each input edge, relative to ngspice | 10% |
| each stage's increment against its own arc's table at OpenSTA's slew and the load of its output edge | 1% |
| the one arc of each entered pin that OpenSTA leaves enabled | the stage's own `when` |
| stage 1 from its table at the case's slew and the next pin's rise or fall capacitance, against OpenSTA | 1% |
| the other edge's table at the same point, against OpenSTA | must miss 1% |
| each stage's increment against ngspice's between the same threshold crossings | 10% |

The fifth row makes sure that the check can tell a swapped edge, and the last that errors of
opposite sign in two stages cannot hide in the path delay. A case on the written library is the
specification's accuracy gate on whole timed paths: every item must pass, and its path delay can
never be listed. Its stage rows alone may miss as a listed miss while `signoff/pending` holds the
row `own:paths:LIB/CORNER/CASE`, and such a case fails as soon as every stage lies within the
bound again, until the row goes. A slew within a millionth of a table's first or last index value
is taken as that value, because OpenSTA prints 0.01 ns as 0.00999999996.

**Arcs left out.** OpenSTA 3.1.0 takes each stage's delay from the timing group whose `when` holds
under the constant side inputs, but sets the output's transition to the worst over every group of
the pin, whatever its `when`. a21oi_2's three B1 to Y groups (when !A1&!A2, !A1&A2 and A1&!A2)
differ by up to 1.6 times, so a path through B1 takes the next stage's delay at a slew that is too
slow, and the case `b1` misses the 10% path bound on its rising edge from 0.3 ns at tt_150C_1v80 and
from 0.1 ns at tt_025C_1v80 (`reports/hd/timed_paths_tt_150C_1v80.md` and
`reports/hd/timed_paths_tt_025C_1v80.md`), and from 0.3 ns at ss_100C_1v60. No written form of the B1
groups that was tried meets the bound, so the product library and both validation libraries leave the
B1 to Y groups out. Each corner's row
`missed-path:CELL/CORNER/PIN-OUTPUT` in `signoff/pending` names them with the measured error, and
`omber liberty cell --left-out-pins` leaves out the pins that the rows name, while the check copy
keeps them. The case `b1` then times the check copy: its key must stand in `signoff/pending`, its
tables must be followed, and the report fails while no case of the key misses any more, so the row
and the left-out arcs stand only as long as the miss. With the B1 arcs out, OpenSTA times no path
that enters a21oi_2 at B1, and signoff's liberty check notes the arcs as left out.

The stage rows of four cases on the written libraries of CI miss the 10% stage bound at the slowest
slews (at most 12.7%, `a2a1_1.5` at tt_025C_1v80) while their path delays lie within 7.2%, and five
cases of the ss library (at most 14.8%, `a1a2_5`) while their path delays lie within 9.1%; they stand
in `signoff/pending` as listed misses. The tt figures above are from the `make check-paths` run that
wrote the two committed reports, and the ss figures from `make check-paths-ss_100C_1v60
VALIDATION_RUN=full` on the commit that added them, not from a whole `make full`. `make test` runs
`make check-paths`, whose 30 ngspice runs took 181 and 228 core-seconds in the two CI runs of
`reports/ci_budget.md`. The cases of the check are
`tests/unit/test_paths.cpp` (`[paths]`) and `tests/cases/paths/run_cases.sh`, which `make unit` runs
and which times a made-up library with OpenSTA.

### Kit timing

`make check-kit-timing` holds the validation library at each of `VALIDATION_CORNERS` to the kit's Liberty of the
same corner and writes `build/checks/LIB/CORNER/kit_timing.md`. It stands in for signoff's `reference` check at a
corner that `signoff/hd-kit-full.toml` marks `unlike_kit` (ss_100C_1v60), where signoff records no figure, so it
computes the same figure as that check. Run it with `VALIDATION_RUN=full` for the ss corner. `make test` does not
run it.

`omber check kit-timing` takes every grid point (i, j) of the cell_rise, cell_fall, rise_transition and
fall_transition tables of each timing group on the outputs of the validation library's cells. At each point it
interpolates the kit's table of the matching group bilinearly at (index_1[i], index_2[j]). The error of an entry is
(validation - kit) / |kit|, and the median of the absolute errors over every entry of the corner must not exceed
the bound. The bound is 10% on extracted netlists and 25% on plain ones, and `KIT_TIMING_BOUND_CORNER` sets it for
one corner, 20% at ss_100C_1v60. The report gives the entry count, both medians, the kit group that each validation
group was set against and the worst entry of each table.

A validation group takes the kit group of the same related pin and timing type whose `when` is the same logic
function of the cell's inputs. Where the kit holds a single group for the pin, without `when` or with a `when` that
holds in every state of the validation group's, each side state of the pin is set against that one group. For
a21oi_2 the three side states of B1 are each set against the kit's B1 group, which has no `when`.

The check fails when the median exceeds the bound, when a validation group has no counterpart or a kit group is the
counterpart of none, when a table is held by only one of the two groups, when the kit's table gives zero at a grid
point, when the two libraries differ in corner, time or capacitance unit, slew thresholds or slew derate, and when a
file is missing or garbled. A grid point outside the kit's table is never extrapolated. The report lists it, and
the check fails. A run that stops on an error leaves no report.

With `--reference-csv`, the check also reads signoff's `models/reference.CORNER.csv` of the same library and pairs
each row with the entry of the same cell, arc (`B1-Y@A1&!A2` as signoff writes it), table and index. It fails when
the counts differ, when a row or an entry is left unpaired, when a pair differs in timing type, when an own or kit
value differs from the row's by more than 0.5% and 0.05 ps, and when the two medians lie more than 0.05 points
apart. The report gives the largest own and kit differences.

The figures below come from `make check-kit-timing` on the validation libraries that `make validation` wrote
(`VALIDATION_RUN=full` for ss), and at tt from the same check with `--reference-csv` on signoff's reference table
of the committed library (`tests/fixtures/kit_timing/`, signoff 1.6c). The ss table of signoff comes from a signoff
run without `unlike_kit`, which is not committed, so only its median was compared.

| corner | this check | signoff's reference table | largest own difference | largest kit difference |
|---|---|---|---|---|
| tt_025C_1v80 | 5.828% over 2928 entries | 5.828% over 2928 rows | 2.3e-13 ps | 0.005 ps (0.0004%) |
| ss_100C_1v60 | 14.688% over 3484 entries | 14.688% over 3484 rows | not compared | not compared |

Every row of signoff's tt table pairs with one entry. The tt comparison runs with the unit tests on the committed
library, with the cases on the made-up libraries in `tests/cases/kit_timing/`, in
`tests/unit/test_kit_timing_check.cpp` (`[kit_timing_check]`).
