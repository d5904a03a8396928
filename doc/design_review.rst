Design review findings
======================

The plan went through a design review before the first cell was built, and through a second
reading later. Each finding below names the case that fails without its fix, the fix the project
made or the reason it made none, and the unit test, run or check that covers it. A finding whose
part is not built yet points at the row of ``signoff/pending`` that holds it until the part exists.
Figures at 150 C extrapolate the device models.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - ``showmod`` cuts model card names at 21 characters, so ``altermod`` on a name taken from it
       misses 8 of the 12 cards of a21oi_2.
     - serious
     - Card names are built from the bin table of continuous/models_fet.spice (a device on a shared
       bin edge takes the later card, as ``ngspice -n`` does), and lint and wint are read back after every
       ``altermod``; a card that ngspice did not pick fails the read-back by name.
     - Unit tests "a device on a shared bin edge takes the later card, whichever comes first" and
       "a21oi_2 devices take bin 40 of the kit's continuous models, the pull-ups on their width
       edge".
   * - R2
     - ``reset`` drops every ``altermod``, so a grid corner simulates the centre's value
       (a21oi_2 A1&A2&!B1 at 150 C: 5.88e-10 A where 3.54e-9 A is right).
     - serious
     - ``altermod`` lines re-issued and read back after every reset, and a test that a CD-sensitive
       state differs between a grid corner and the centre by more than 5%.
     - Unit test "each temperature and state follows its run's reset, altermods and read-back with no
       reset of its own";
       the ngspice case "CD-sensitive state" of ``tests/cases/variability/run_cases.sh``
       (A1&A2&!B1 at 150 C: 6.555e-9 W at dpoly -5.5 nm and dactive -22.5 nm against 1.43e-9 W at
       the centre, +358%).
   * - R3
     - ``mismatch_factor=0`` leaves the mismatch of dfrtp_4's special_nfet_01v8 devices on.
     - serious
     - The nominal sample is made with ``alterparam MC_MM_SWITCH=0`` before its reset.
     - Unit tests "leakage deck loads the mismatch section, runs the nominal device and destroys
       every result" and "sample k of every grid point is seeded with the seed base plus k before
       its reset". The dfrtp_4 case itself waits for ``spec:cell:sky130_fd_sc_hd__dfrtp_4``; the
       variability deck refuses sequential cells so far.
   * - R4
     - ``altermod CARD lint = X wint = Y`` sets lint only, with no message (7.5% low at a grid corner).
     - serious
     - One ``altermod`` line per parameter, covered by the read-back of R1.
     - Unit test "a lint or wint read back unlike the value set fails the parse"; the ngspice case
       "read-back differs" of ``tests/cases/variability/run_cases.sh``.
   * - R5
     - ngspice writes errors to stderr, so a log of stdout alone can miss them.
     - serious
     - Every run is ``ngspice -b -o run.log`` (``scripts/run-deck``), and the parser fails the run on
       any error or warning line, with its line number.
     - Unit test "ngspice errors, warnings and failed convergence fail the run". The first timing
       run of a21oi_2 failed this way on ``measure vend find(AT) : out of interval``, and the deck
       was mended.
   * - R6
     - Mapping the hdll CDL ``m`` to ``mult`` keeps one device where the cell has two, halving the
       hdll a21oi_2 leakage.
     - serious
     - ``m=N mult=N`` on each instance, and a test of the pull-down current of two devices.
     - ``tests/cases/netlist/hdll_pulldown.sh`` (0.000%; -50.000% with ``mult`` alone).
   * - R7
     - A shipped header states its own temperature and supply, so tt_150C_1v80 would carry
       nom_temperature 100.
     - serious
     - The library name, nom_*, operating_conditions and voltage_map are written from the target
       corner; only units, thresholds and slew derate come from the shipped header.
     - Unit tests "written library reads back with the target corner and every state" and "voltage
       map takes the target supply"; signoff's ``liberty`` check on the written file.
   * - R8
     - Every ``op`` keeps its result set, so a script slows from 0.23 s to 1.64 s a sample over 45
       samples.
     - serious
     - ``destroy all`` after each result line, in the leakage, timing, playback and device decks.
     - Unit test "leakage deck loads the mismatch section, runs the nominal device and destroys
       every result" (one ``destroy all`` per ``op``). ``make bench`` (``reports/bench.md``, run at
       commit 28638a9) times one grid point of 100 samples at 7.0 s after the load, 68.6 ms a
       sample, with every repeat giving the same values; in the ``.ci/run`` of commit 4a70c2d the
       full grid of 30 points took 247.1 s of ngspice.
   * - R9
     - The CI budget counted one script, while each planted fault reruns the decks.
     - serious
     - Results are cached by deck, so a fault copy reruns only the decks its patch changes; each
       fault's ``build`` remakes the one Liberty it touches.
     - ``reports/ci_budget.md``, measured on this machine.
   * - R10
     - log10 leakage is curved at the short-length end, so the interval from dpoly -5.5 to
       -2.75 nm misses 5% (+7.0%).
     - serious
     - A sixth poly point at -4.125 nm and a fixed unseen point in that interval.
     - Unit test "the full grid has six poly and five active offsets, the centre one point";
       ``make check-unseen``, whose point poly_first (dpoly -4.8 nm, dactive 6 nm, 125 C) lies within
       1.95% of its direct run in every state in the ``.ci/run`` of commit 4a70c2d
       (``reports/hd/a21oi_2_unseen.md``).
   * - R11
     - The kit leakage median cannot pass at tt_100C_1v80 (a21oi_2 !A1&!A2&B1: 0.026 nW against
       the kit's 1.07 nW).
     - serious
     - A shipped corner whose leakage misses is left out of the written validation Liberty and
       listed with its measured median; see also S2 below.
     - Not built yet: ``spec:check:kit_leakage``.
   * - R12
     - Doubling one of the eight parallel A fingers of einvp_8 stays inside every ``arcs`` bound.
     - serious
     - The planted fault doubles the TE inverter's nfet instead; the finger case stays as a test,
       caught by playback or listed as a miss.
     - Not built yet: ``spec:cell:sky130_fd_sc_hd__einvp_8`` and ``spec:fault:einvp_8_te_length``.
   * - R13
     - Magic writes its ``.ext`` beside the ``.mag`` it reads, inside the kit.
     - minor
     - Extraction runs in a folder under ``build/``.
     - Not built yet: ``spec:netlist:extracted``.
   * - R14
     - OpenSTA's ``report_power`` ignores leakage groups related to VPB, so a library split per
       supply pin under-reports (1.5 nW for 2.25 nW drawn).
     - serious
     - One group per state under VPWR holding the sum of both parts; the split goes in the cell's
       report.
     - ``make check-sta`` (OpenSTA against the state-weighted sum at duties 0.2, 0.5, 0.7, bound
       0.1%), and ``tests/cases/sta/run_cases.sh``, whose VPB case shows OpenSTA ignoring such groups.

Cases of the second review
--------------------------

The second review read the plan and the specification without simulating. Each case was then shown
by the shortest simulation that would show it, and each one held.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - The written Liberty carries no variation data. Delay and transition tables come from the
       nominal device only, and the leakage sigma lives in a table that STA and synthesis never read,
       so a doubled mismatch sigma would change nothing a timing user sees. Reading the written
       tt_150C_1v80 library confirms it: one nominal value per state and no ocv_sigma group.
     - serious
     - Mismatch samples in the timing decks and ocv_sigma tables for delay and transition, one of them
       checked against a second simulation. Until then leakage_power holds the nominal device
       (sample 0).
     - Not built yet: ``spec:liberty:variation``.
   * - S2
     - The kit leakage gate would leave the failing shipped corners out, while the target corners get
       leakage groups from the same netlists and models. A nominal run of a21oi_2 on the plain
       netlist gave a median error of 96.7% against the kit at tt_100C_1v80 and 107.9% at
       tt_025C_1v80; !A1&!A2&B1 at 100 C is 0.0258 nW against the kit's 1.0729 nW.
     - serious
     - While the nearest shipped corner of a section and netlist kind misses, that section's target
       libraries are to be released without leakage groups and listed with the error, and a test
       build keeps the groups for the SPICE checks. The rule stands in the pending row of the kit
       comparison.
     - Not built yet: ``spec:check:kit_leakage``.
   * - S3
     - Bisecting a constraint only on whether Q captures D lands where the latch is near
       metastability. dfrtp_4 at tt, 1.80 V, 150 C, D rising, 50 ps slews, 5 fF: Q captures at
       35.6 ps of setup, but CLK to Q is then 427 ps against a settled 265.8 ps (+61%), and the
       figure at the limit depends on the bisection step. CLK to Q is 10% above settled at 40.3 ps
       and 5% above at 48.1 ps.
     - serious
     - Each constraint is to be the least margin at which the cell captures and CLK to Q stays within
       a stated percentage of its settled value, and each kind and edge is to be simulated again just
       inside and just outside the written limit.
     - Not built yet: ``spec:cell:sky130_fd_sc_hd__dfrtp_4``.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - B1
     - Timing the second input edge of a transient right after the first gives a delay that depends
       on the first edge, because internal nodes are still moving. a21oi_2 A1 to Y rise at 282.3 ps
       and 1.271 fF: 89.88 ps after an earlier edge against 91.50 ps from a DC operating point, which
       is what signoff simulates (91.44 ps).
     - serious
     - Each input edge has its own transient, which starts from the DC operating point.
     - Unit test "timing deck measures both output edges at the library thresholds"; signoff's
       ``arcs`` check.
   * - B2
     - Taking at each table point the side state with the slowest delay, with that state's
       transition, makes the transition table jump where two states' delays cross. a21oi_2 B1 to Y
       fall at 1.5 ns: !A1&!A2 and A1&!A2 both give 43.0 ps of delay at 5.1 fF, with transitions of
       187.7 and 221.1 ps, so interpolation missed by 9.2%.
     - serious
     - A pin with several sensitising side states gets one timing group per state, with the state
       as its when string, so every table belongs to one state.
     - Unit test "written library reads back with the target corner and every state"; the
       between-point errors in the cell report.
   * - B3
     - At 25 C some a21oi_2 states need true gmin stepping to converge, and ngspice prints
       "Warning: Dynamic gmin stepping failed" first. A parser that fails on every warning then
       fails a run whose operating points all converged.
     - minor
     - A gmin or source stepping failure is accepted only when a later stepping step completes
       before the result line; anything else fails the run.
     - Unit test "a gmin stepping failure passes only when a later step completes".
   * - B4
     - The single-device reference first took a21oi_2 A1&A2&!B1 as four off pull-ups with the full
       supply across each. Their common node sits at 0.345 V, so they see 1.455 V, and the state is
       22.7% below four single devices.
     - minor
     - The gating comparison uses !A1&!A2&B1, whose two off B1 pull-ups see the full supply. The
       first case is kept as a listed miss.
     - ``make check-device``; the listed miss stands in ``signoff/pending``.
   * - B5
     - ngspice reads a .spiceinit from the user's home folder, which changes its compatibility mode
       without changing the deck, so the cache key cannot see it. With ``set ngbehavior=hsa`` in
       HOME, the note "No compatibility mode selected!" disappears from the log.
     - minor
     - ``scripts/run-deck`` runs ngspice with ``-n``, which reads no .spiceinit at all.
     - ``scripts/run-deck``; CI runs with an empty HOME.

Review of the built changes
---------------------------

The timing rounds, the per-edge transients, the per-state timing groups, the stepping rule of the
parser and the cache key changed the plan, so a reviewer who had no part in them read the changes
and worked each case with a short probe. Each finding is entered here with what the project did.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - A refinement round that adds no point left no deck, and the cache lookup then failed on the
       missing deck. xnor2_1 with four rounds stopped with "cannot read .../timing3/deck.sp".
     - serious
     - ``omber cache fetch`` reports a folder that holds only the no_points marker, and
       ``scripts/run-deck`` takes it as done. A folder with both or neither fails.
     - Unit test "a round without points needs no run, and a folder must hold one or the other".
   * - C2
     - An arc that missed 5% or 2 ps after the last round stopped the whole corner. With one round,
       a21oi_2 B1 cell_fall missed by 9.7%.
     - serious
     - Such an arc is left out of the written Liberty and named in the cell report; ``make
       check-misses`` fails CI unless every arc left out stands in ``signoff/pending`` by its
       ``missed:`` key, and fails when a listed arc passes again.
     - Unit tests "every arc left out must be listed, and a listed arc that passes must go" and
       "pending rows need a key and a reason"; ``make check-misses``.
   * - C3
     - The rounds cost too much for the coming cells: a21oi_2 took 5,438 transients and about
       7.4 minutes on one core, and the reviewer's estimate for the CI sample of three cells with
       its Monte Carlo was about 70 minutes on 2 cores.
     - serious
     - Each transient now stops once its output is within 1% of its rail (``stop when``), with the
       old settling time kept only as a cap. In the CI runs of bcc6b70 and bfc8eb6 the three
       a21oi_2 rounds fell from 435 s to 136 s, and the 845 points of round 0 gave the same delays
       and transitions to the printed digit. One deck per arc, and a smaller grid for the Monte
       Carlo, remain for the cells still to come.
     - ``reports/ci_budget.md``; the budget of the coming cells stands with their pending rows.
   * - C4
     - The parser's marker ``nan`` matched "nand4_4" in the title line that ngspice echoes, so every
       nand4_4 run failed.
     - serious
     - Markers match whole words only, and the echoed title lines are skipped.
     - Unit test "markers are whole words and the echoed title is no failure".
   * - C5
     - The cache key listed the model folder by size and modification time, but every kit file
       has the same modification time, and files that the corner files include from elsewhere in
       the kit were not covered. A same-size vth0 edit returned a cached 157.6 pA where a fresh run
       gives 32.5 nA.
     - serious
     - The key hashes the content of every file reached through ``.include`` and ``.lib``, to any
       depth.
     - Unit test "cache key covers the deck, its includes to any depth, spinit and the ngspice
       version".
   * - C6
     - A .spiceinit in the run folder or in HOME changes results but not the key (``method=gear``
       moved an a21oi_2 fall delay by 1.3%).
     - serious
     - ngspice runs with ``-n``, so no .spiceinit is read, and the key holds a hash of ngspice's own
       spinit. See also B5.
     - ``scripts/run-deck``; the cache key test.
   * - C7
     - Cache entries held parsed tables, so a stricter parser would never judge an old run again.
     - minor
     - Entries now hold the run.log, and a fetched log is parsed again by the current parser. The
       ngspice version is still read on the submitting host, not through ``LAUNCH``.
     - Unit test "a cached log is fetched whole, and a miss leaves the run folder alone".
   * - C8
     - Starting each edge from the DC operating point gives no defined state in a flip-flop
       (dfrtp_4 with CLK high and D at 1.8 V settles Q at 0.118 V).
     - serious
     - Sequential arcs must start from a ``.nodeset`` state or a clock pulse, with the output level
       checked at the start.
     - Not built yet: ``spec:cell:sky130_fd_sc_hd__dfrtp_4``.
   * - C9
     - ABC reads only the first timing group of a pin, and the fastest side state came first;
       OpenSTA's SDF had three unconditional B1 to Y paths.
     - minor
     - A pin's side states are written slowest first, ranked by delay at the middle of the kit's
       index, and each conditional group has an ``sdf_cond``.
     - Unit test "written library reads back with the target corner and every state"; signoff's
       ``liberty`` check reads the groups.
   * - C10
     - The single-device check has hd's sizes typed into the Makefile and would not see a width or
       ``m`` error; at cold corners it mostly measures junction current.
     - minor
     - None yet: the check serves the one hd cell at 150 C. Taking type, size and multiplicity from
       the imported netlist belongs with the hdll import.
     - Not built yet: ``spec:library:hdll``.
   * - C11
     - The parser refused an operating point that ngspice finds through its transient fallback,
       whose note is "Transient op finished successfully".
     - minor
     - That note counts as a recovery.
     - Unit test "the transient operating point fallback counts as a recovery".
   * - C12
     - A change of ROUNDS or CELLS left an existing Liberty untouched.
     - minor
     - The cell and merge rules depend on a settings file that is rewritten whenever those
       variables change.
     - ``Makefile`` (``build/settings/``).
   * - C13
     - Yosys's ``abc -liberty`` refuses a library with a single combinational cell class, which is
       what the CI sample gives.
     - minor
     - ABC maps the design to LUTs of as many inputs as the largest cell, and a techmap written
       from the cells' functions turns each LUT into the cell that computes it (K3). No cell is
       added and no shipped library is read.
     - ``make check-mapping`` in ``make test``; ``make mapping-cases``.

Second round: the leakage model source
--------------------------------------

The first landing wrote leakage from the combined library, which missed the kit's tables by 97%.
A probe study and a second reviewer changed the plan (M1 to M6, V1 to V5). The kit comparison of
the plain netlists, the leakage corners and the states of all six hd twins are built now; the rows
of the other findings point at the pending rows that hold them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - M1
     - The kit's leakage tables follow the kit's leakage model corners, not the combined library
       (a21oi_2 !A1&!A2&B1 at tt_100C_1v80: kit 1.073 nW, combined 0.026 nW).
     - serious
     - Written leakage, playback, the hand calculation and the kit comparison load ``tt_leak`` at tt
       and ``leak`` at ss and ff, by absolute path after ``.param mc_mm_switch=0 mc_pr_switch=0``; the
       combined library is printed beside them. Timing stays on the combined library.
     - ``make check-kit`` and ``reports/hd/kit_leakage.md`` (both families at all 16 shipped hd
       corners); unit test "the leakage corner follows the section, and nokit has none".
   * - M2
     - Plain netlists have no junction areas, so cold low-leakage states come out 2 to 19 times high.
     - serious
     - The hd product library is characterised on Magic C-only extractions
       (``extract/magic_extract.tcl``), imported only when ports and devices match the kit's netlist;
       the plain netlists are still compared with the kit under the plain bound.
     - ``make check-kit`` (``reports/hd/kit_leakage.md``, both kinds side by side at all 16 shipped
       hd corners): the pooled median at ss_n40C_1v28 falls from 111.1% on plain netlists to 9.7%
       on extracted ones without sa and sb and 4.5% with them (X7), and nand4_4 at tt_100C_1v80
       from 59.5% to 6.1% and 5.5%. Import tests "an
       extraction with another port, device count or size fails" and the extraction cases of
       ``make unit``.
   * - M3
     - ``.nodeset`` alone loses the dfrtp_4 latch state under dynamic gmin stepping.
     - serious
     - A state walk (one transient at each temperature that clears or loads the flip-flop into each
       state in turn) gives every internal net a ``.nodeset`` value per state, and the latch storage
       node that holds the state (a_761_289# with CLK high, a_1108_47# with CLK low) is tied to a
       source at the stored level, whose power is added to the state. Q is read back in every state.
     - Unit tests "a flip-flop state whose Q reads back flipped fails, a floating output is not
       judged" and "the state walk clears or loads the flip-flop, then sets the clock and D"; every
       dfrtp_4 kit run at the 16 shipped corners on both families reads Q back. A probe of about
       6,500 operating points over the 16 corners on both families (its decks are not committed)
       saw Q flip in 5 to 65 runs of each variant with ``.nodeset`` alone and in none with the hold;
       where ``.nodeset`` alone kept Q at 100 C, both gave the same leakage to the printed digit. The
       review below found the node held through 1 kohm and left open equal to five digits on tt_leak.
   * - M4
     - Including the dedicated special_nfet_01v8 files after a leakage corner is a fatal
       redefinition.
     - serious
     - The decks include the corner file alone and use its own wrapper of nfet_01v8.
     - The dfrtp_4 runs on ``tt_leak`` and ``leak``, where any ngspice error fails the parse.
   * - M5
     - The hdll CDL's sa, sb and sd raise a21oi_2 leakage by 584% at tt_025C_1v80.
     - serious
     - The CDL import drops sa, sb, sd, topography, area and perim, with the reason in a comment,
       and writes the CDL ``m`` as both ``m`` and ``mult`` (R6). Measured here with them kept, the
       median of a21oi_2 at tt_025C_1v80 was +155.9% against -40.2% without them, not the +584% of
       the probe study.
     - Unit tests "a CDL device becomes a kit subcircuit instance with m=N mult=N" and "CDL import
       fails on a bad device line with its file and line"; the ngspice case ``tests/cases/netlist/hdll_pulldown.sh`` (pull-down of a21oi_2
       592.306 uA against twice one device, 0.000%; -50.000% with ``mult`` alone, which fails).
   * - M6
     - hdll ss_n40C_1v44 has no leakage groups for these cells.
     - minor
     - ``omber deck kit`` writes a ``no_points`` marker for a section where no shipped file has
       the cell's groups, and the kit check names the corner, counts the file's cells without groups
       (276 of its 324 cell groups) and compares nothing there; it is neither a pass nor a miss.
     - ``make LIBRARY=hdll check-kit`` (``reports/hdll/kit_leakage.md``); unit tests "cells shipped
       without leakage are counted, and a garbled library fails" and "the kit comparison runs only at
       shipped corners whose file has the cell's leakage".
   * - V1
     - The leakage corners' micro-binned cards fail under CD offsets.
     - serious
     - The CD grid and its Monte Carlo run on the combined library only.
     - ``omber deck variability`` loads ``tt_mm`` of the combined library; unit test "the section's CD
       shift is read from its parameter file".
   * - V2
     - The kit gate can leave the CI library with no leakage groups, so playback and the faults have
       nothing to check.
     - serious
     - ``make liberty`` writes every characterised group into a check copy under ``build/checks/``,
       which playback, the single-device check and the STA leakage check read; the product library
       leaves out the groups of a cell that misses at its nearest shipped corner.
     - Unit test "the gate: a cell just past the bound loses its leakage in the product library, not
       in the check copy"; ``make check-kit --lib`` fails when a written cell carries leakage it may not.
   * - V3
     - Playback of an extracted library on the plain netlist fails a correct library.
     - serious
     - An extracted library is played back on a Magic extraction that ``make check-playback`` makes
       itself under ``build/checks/`` with the same script, included as Magic wrote it, without the
       import; a plain library on the kit's netlist file.
     - ``make check-playback`` at tt_150C_1v80 on the extracted check copy (8 states within 0.00%);
       the planted fault when_strings_exchanged of ``signoff/hd.toml``, which playback catches.
   * - V4
     - The einvp_8 length fault picked by instance name lands on an A finger in the extraction.
     - serious
     - The device is to be chosen by its connections.
     - Not built yet: ``spec:fault:einvp_8_te_length``.
   * - V5
     - The CI budget does not hold on the leakage corners' full bin files.
     - serious
     - Each kit script loads its models once and runs every shipped corner of one section; the
       measured times are in ``reports/ci_budget.md``.
     - ``reports/ci_budget.md``.

Findings while building the leakage corners
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - A corner name with a made-up supply was accepted: ``make CORNER=tt_150C_9v99`` stored a
       9.99 V leakage run in the cache and ran timing for 527 s before a parse failed it.
     - serious
     - Every subcommand that takes a corner refuses a name that is neither shipped nor a target of
       the library, naming the known corners, before any deck is written.
     - Unit tests "a corner that is neither shipped nor a target is refused, naming the known ones"
       and "a deck for an unknown corner fails before any file is written";
       ``tests/cases/cli/run_cases.sh`` (make leaves the cache alone).
   * - L2
     - The VPB part of some a21oi_2 states printed as -4e-07 nW.
     - minor
     - A probe found every such value an exact multiple of 2^-57 A: rounding of the 50 ohm body
       resistors' currents, unmoved by abstol and reltol. The report prints the part in fW and says so.
     - ``reports/hd/a21oi_2.md``.
   * - L3
     - ngspice's ``.if`` in a deck that loads the combined library leaves its capacitor and resistor
       parameters undefined, which is fatal (dfrtp_4 at tt, ss and ff).
     - serious
     - The two hold sources stay in the circuit, each tied to its storage node through a resistor
       that a state sets to 1 mohm or 1e18 ohm.
     - The dfrtp_4 runs on the combined library.
   * - L4
     - At reltol 1e-6, states of stacked cells at -40 C fell to ngspice's transient fallback, whose
       "successful" answer is a point of its ramp (nand4_4 !A&!B&!C&!D on the combined ff section at
       1.65 V: 1.6e-7 A, where the operating point is 5.5e-14 A).
     - serious
     - KLU at abstol 1e-17 A and reltol 1e-4, and a row counts as an operating point only where every
       source's current balances within 1% or 2 fA and no input draws current. A kit-comparison row
       that is no operating point is reported as unsolved and the cell does not pass; a written
       Liberty needs every state solved.
     - Unit test "a row is an operating point only where its currents balance and no input draws
       current"; the unsolved columns of ``reports/hd/kit_leakage.md``.
   * - L5
     - The combined library's ss and ff sections make BSIM4 warn "Eta0 is negative" for one nfet card
       at every instance it checks, and the parser failed every such run.
     - minor
     - That one warning is accepted, counted per run and printed in the kit report; every other
       warning still fails the run.
     - Unit test "the one accepted model warning is counted, any other warning still fails".
   * - L6
     - gmin adds its own current to cold states: nand4_4 !A&!B&!C&!D on the combined ff section at
       -40 C, 1.65 V gave 5.47e-14 A at gmin 1e-15 S and 4.82e-14 A at 1e-17 S.
     - serious
     - Each state runs again at gmin 1e-16 S, and a state that moves by more than 1% is flagged in
       the reports. The written figures keep gmin 1e-15 S, which signoff also uses.
     - Unit test "leakage deck loads the mismatch section, runs the nominal device and destroys every
       result"; the gmin columns of the reports.
   * - L7
     - A probe of dfrtp_4 found that states solved after one that needed source stepping, in the same
       loaded circuit, came out 1.1 to 2.3% high.
     - minor
     - Each flip-flop state resets the circuit. For the combinational cells, which set their inputs
       by ``alter``, the nand4_4 and einvp_8 kit decks at ss and ff were run again with a reset
       before every state: all 280 states on the leakage corners came out the same to the printed
       digit, while on the combined library 11 states at -40 C moved by 0.5 to 38%. The combined
       library's cold figures carry that uncertainty; they are printed beside, never written.
     - The probe runs (not committed); the dfrtp_4 decks reset before every state.

Review of the leakage-corner changes
------------------------------------

The kit comparison's scripts per section, the solver settings, the operating-point rule, the
flip-flop states, the accepted model warning and the gate changed the plan, so a reviewer who had
no part in them read the changes and worked each case with a short probe. Each finding is entered
here with what the project did.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - N1
     - The gate took a target's nearest shipped corner by supply first, so 8 of the 14 hd targets
       were judged at -40 C: ss_150C_1v76 would carry dfrtp_4 and mux2i_1 leakage (3.5% and 3.1% at
       ss_n40C_1v76) although both miss at every 100 C ss corner (34.6% and 66.8% at ss_100C_1v40),
       while a21oi_2, nand4_4 and xnor2_1 at 1.28 V were withheld although they pass at 100 C.
     - serious
     - The nearest shipped corner is now the nearest in temperature within the section, then the
       nearest in supply; every hd target is judged at a 100 C corner. The header a target takes
       its units from is still chosen by supply.
     - Unit tests "the nearest shipped corner is nearest in temperature, then in supply, in either
       order" and "every hd target's nearest shipped corner is a 100 C corner of its section".
   * - N2
     - After an op that ended in source stepping or the transient fallback, later ops of the same
       circuit kept a conductance of that moment's gmin from every node to ground until a reset:
       nand4_4 on the combined ss section at 1.76 V, -40 C read 13 to 36% high in the 10 states
       after one, and A&B&C&D passed the 1% balance.
     - serious
     - Every op of a state, the gmin rerun included, now resets the circuit and sets the options,
       the temperature and the inputs again. An input may draw at most 1e-20 A, where clean rows
       show exactly 0.
     - Unit tests "every leakage op follows its own reset, with options, temperature and inputs set
       after it" and "a row is an operating point only where its currents balance and no input
       draws current".
   * - N3
     - The README carried a placeholder where the run times belong.
     - minor
     - The measured times of ``make`` and ``make test`` replace it, naming their run.
     - ``README.md``.
   * - N4
     - V5 pointed at a budget report that held no kit-script times.
     - minor
     - ``reports/ci_budget.md`` gives every leakage script's time from a run of ``.ci/run``.
     - ``reports/ci_budget.md``.

Findings while building the extracted netlists
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - X1
     - ``signoff``'s own extraction of a21oi_2 keeps the coupling capacitors between nets (A1 to A2
       0.226 fF, each input to Y), which the project's C-only extraction leaves out as the
       specification sets. In the ``signoff run`` of commit 0a75482 the written tables lay a median
       of 2.6% below signoff's simulation over 40 delay and slew items, the worst by 4.7% (A1 to Y
       rise, 100.9 ps against 106.0 ps), close to the 5% bound.
     - serious
     - The extraction keeps the coupling capacitors (K1). The reason once given for none, that the
       specification fixes the extraction without coupling, was wrong: the plan's table of netlist
       kinds lists the extracted netlist's coupling capacitors. A probe by the fresh review below
       with the coupling kept gave Magic's coupling values equal to signoff's and a median of -0.17%
       (worst -1.23%) over the same items.
     - ``signoff run signoff/hd.toml`` (``arcs``, 43 of 43 items).
   * - X2
     - a21oi_2 missed the extracted bound at tt_100C_1v80, the nearest shipped corner of
       tt_150C_1v80 (median 12.5% against 10%), so the written tt_150C_1v80 library carried no
       leakage groups and signoff's three leakage items had nothing to compare.
     - serious
     - The measured reasons found the cause (X7), and with sa and sb measured on the layout the
       cell's median there is 1.6%, so the library carries its leakage again, and signoff's three
       leakage items stand as ``tool:`` rows. The check copy keeps every group whatever the gate
       says.
     - ``make check-kit --lib``; ``reports/hd/kit_leakage.md``.
   * - X3
     - einvp_8 on extracted netlists at ss_n40C_1v60 (with sa and sb; at ff_n40C_1v95 before them),
       TE low with Z open: the currents of state A&!TE balance within 2.2 fA, past the 2 fA floor of
       the operating-point test, and !A&!TE moves by 48% when gmin falls to 1e-16 S.
     - minor
     - None yet. The state is reported as unsolved, so the cell and the corner stand in
       ``signoff/pending`` with this reason although their median is 0.5% and 2.6%.
     - ``own:kit_leakage:hd/extracted/ss_n40C_1v60``.
   * - X4
     - The kit's nand4_4 table at tt_025C_1v80 gives !A&!B&!C&D and !A&!B&!C&!D as 0.0168 nW,
       about a hundred times its other pull-down-off states, so the extracted netlist reads -99.6% on
       !A&!B&!C&!D while the cell's median is 1.9%.
     - minor
     - None: the kit's table cannot be changed, and the state stays in the median.
     - ``reports/hd/kit_leakage.md`` (worst state column).
   * - X5
     - The hdll CDL draws the four narrow nfets of dfrtp_4 as nfet_01v8 at W 0.36 um, below the
       combined library's least nfet_01v8 bin (0.42 um), so its combined-library run stops with
       "could not find a valid modelname".
     - serious
     - The CDL import writes an nfet_01v8 narrower than 0.42 um as special_nfet_01v8, as the hd
       netlist names its narrow nfets and as the kit's leakage model files define such devices; on
       tt_leak the two gave the same current to six digits in a probe.
     - Every hdll dfrtp_4 run on both families; unit test "an nfet narrower than 0.42 um becomes
       special_nfet_01v8".
   * - X6
     - The kit's hdll dfrtp_4 table lists 56.3 and 55.7 nW for two !RESET_B states, four orders
       above its other states, so those states read -100%.
     - minor
     - None found; the states stay in the median and the cell stands in ``signoff/pending``.
     - ``reports/hdll/kit_leakage.md``.
   * - X7
     - On the extracted netlists a21oi_2 and xnor2_1 read 13 to 22% low on their pull-up-off states,
       mux2i_1 44 to 61%, einvp_8 up to 73% on one state and dfrtp_4 35 to 43% at the tt and hot
       corners. Of the one-factor probes (single devices, plain netlist, sa and sb of the hdll CDL,
       gate current, tnom, lint and wint, ngbehavior) none closed more than two cells; the models'
       length-of-diffusion stress terms act only where a device has sa and sb, which neither netlist
       gives.
     - serious
     - ``omber netlist --kind extracted`` measures sa and sb of every device on the kit's layout
       and writes them into the netlist; playback measures them again with the probe driver's own
       awk script on its own extraction. Cell corners within 10% went from 51 to 83 of 96 in the probe
       run, and 83 of 96 pass in the product's kit comparison (13 cell misses, 10 of them nand4_4 at
       cold corners, where the kit's own table is far off ours, and 3 einvp_8 at cold ss corners).
       Timing keeps the extraction without them (X8).
     - Unit tests "sa and sb measured on the layout: a ragged strip, a strip through another gate, a
       lone gate" and "length of diffusion fails on a ragged gate, an unmatched or stray device and a
       garbled file"; ``make reasons`` (``reports/hd/leakage_reasons.md``); ``make check-kit``;
       ``make check-playback``; the C++ and awk measurements agreed on all 132 devices of the six
       twins in a run of both on the same extractions.
   * - X8
     - With sa and sb in the netlist of the timing decks too, four delays of a21oi_2 lay 5.1 to 6.9%
       below signoff's simulation of its own extraction, which has no sa and sb (B1 to Y rise
       between grid points, 143.0 ps against 153.6 ps), in a ``signoff run`` of a working build
       that was not committed.
     - serious
     - ``omber netlist`` writes the extraction twice: with sa and sb for leakage, and without them
       under ``build/netlist/LIB/extracted-timing/`` for the timing decks, as signoff simulates it.
     - ``signoff run signoff/hd.toml`` (``arcs``, every delay and slew item passes); the extraction
       cases "every device of the imported netlist has sa and sb" and "the timing netlist keeps
       junction areas and has no sa or sb".
   * - X9
     - Under the planted fault monte_carlo_one_seed every sample of the model draws the same
       mismatch, so sigma_log10 is left with rounding alone (2.1e-14 decades). Had the samples been
       equal to the last bit, ``omber model`` would have stopped on a skewness of values without
       spread, and the fault's build would fail instead of its check.
     - minor
     - None yet: the fault is caught (``sigma: FAIL``, ratio 2.3e-13) because the rounding is the
       same from run to run, and the hazard is written in the README.
     - The ``[[fault]]`` entry monte_carlo_one_seed of ``signoff/hd.toml``; ``make check-sigma``.
       With one reset a sample (X10) the spread under the fault is still 2.1e-14 decades (ratio
       2.3e-13, ``sigma: FAIL``) in a patched copy of commit f4dcdc4.
   * - X10
     - With a reset before every operating point, the full grid would take about 70 core-minutes
       (146.6 s a grid point), which the CI budget cannot hold. One reset a sample, with every
       temperature and state set after it by ``option temp`` and ``alter``, brings back the hazard of
       N2: after an operating point that needed gmin or source stepping or the transient fallback,
       the later ones of the same reset would keep that gmin.
     - serious
     - Each sample has one seeded reset, and the variability and anchor decks carry a ``*@direct``
       line, under which the parser fails the run on any note or warning of gmin stepping, source
       stepping or the transient operating point, completed or not. A run of the centre deck with 3
       samples in both forms gave the same 960 values to the printed digit (commits 218317c and
       f4dcdc4, not committed), and ``make bench`` finds samples 1 to 5 of the new form equal to the
       same samples with a reset before every operation and in fresh processes.
     - Unit tests "a deck whose ops share a reset fails on any convergence aid, even a completed
       one", "each temperature and state follows its run's reset, altermods and read-back with no
       reset of its own" and "variability deck refuses bad counts, no cards off the centre and no
       grid" (a state with its own set-up lines is refused); ``omber liberty cell``, which compares
       the anchor's sample 0 with the leakage run's nominal, made with a reset before every
       operating point, within 0.1% at every state; ``tests/cases/bench/run_cases.sh``.
   * - X11
     - BSIM4 warns that Eta0 is negative on the tt nshort cards of a21oi_2 at every grid point with
       dpoly -2.75 nm and below (14688 warnings a grid point, 220320 in a full grid), which the
       parser's accepted list counted already for the ss and ff sections.
     - minor
     - None: the warning comes from the kit's own binning of eta0 at the shortened lengths. In the
       model of the ``.ci/run`` of commit 4a70c2d, mean_w of every state, temperature and dactive
       grows steadily from the centre to dpoly -5.5 nm; towards dpoly 5.5 nm, where no warning is
       given, 24 of the 120 lines rise again, by up to 14%, in the states whose pull-down is off.
       The parser counts the warning into ``accepted_warnings.tsv`` of each run instead of failing
       on it, and any other model warning still fails the run.
     - Unit test "the one accepted model warning is counted, any other warning still fails"; the
       ``accepted_warnings.tsv`` of the variability run.

Fresh review of the extracted netlists and hdll
-----------------------------------------------

One reviewer who had no part in the work read the plan, the earlier findings and the change from
the extraction script to the twin report, and confirmed each finding below with a probe. The
reviewer did not read the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The extraction leaves out the coupling capacitors that signoff's own extraction keeps (X1).
     - serious
     - None: the specification sets the extraction without coupling. The measured effect stands
       in X1 and the README.
     - ``signoff run signoff/hd.toml`` (``arcs``).
   * - F2
     - The import compared ports and device sizes only, so an extraction with a device rewired
       (X4 of a21oi_2 moved from B1 and Y to A1 and VPWR) was accepted, and !A1&!A2&B1 then read
       half its leakage.
     - serious
     - The import also compares, for each port, the device terminals it reaches (drain and source
       alike), and the internal nets' terminal lists as a whole.
     - Unit tests "an extraction with another port, device count, size or connection fails" and
       "an extraction may write drain and source the other way round"; the rewired case of
       ``tests/cases/extract/run_cases.sh``; all six hd twins import.
   * - F3
     - The product library's path and settings stamp did not follow ``KIND``, so after
       ``make KIND=plain liberty`` a plain ``make liberty`` left the plain-netlist library in place.
     - minor
     - The settings stamp is one per library and corner and records ``KIND``, so a change of kind
       rewrites the Liberty.
     - ``build/settings/LIB_CORNER`` in the Makefile.
   * - F4
     - ``KIND=extracted`` on the command line reached the hdll sub-make, which has no extracted
       netlists.
     - minor
     - The sub-make is called with ``KIND=plain``.
     - ``make KIND=extracted hdll``.
   * - F5
     - The twin report's prerequisites followed ``KIND`` and ``LIBRARY`` while its inputs are fixed,
       so ``make KIND=plain check-twins`` built runs it never read.
     - minor
     - The report depends on the hd extracted runs by name, and refuses ``LIBRARY`` other than hd.
     - ``make twins-report``.
   * - F6
     - A failing Tcl command in the extraction script left Magic to exit 0 with no netlist, or to
       wait at its prompt when stdin was open.
     - minor
     - The script runs in a ``catch`` and exits 1 with the message; make runs Magic with stdin from
       /dev/null and checks that the netlist was written.
     - The broken-script case of ``tests/cases/extract/run_cases.sh``.
   * - F7
     - ``omber check twins`` only recomputed the printed ratio, so a factor of 2 in an hdll figure
       (the R6 error) passed.
     - minor
     - The check also sets the printed ratio against the off pull-ups of each library run alone,
       the hd ones with the sa and sb that the playback's own measurement found (27.88 from the
       devices, 27.96 printed at tt_150C_1v80), bound 0.8 to 1.25.
     - Unit test "omber check twins sets the printed ratio against single devices, in both orders";
       ``make check-twins``.
   * - F8
     - A leakage deck always takes the section's 150 C target corner as its corner, so
       ``make CORNER=ff_100C_1v95 liberty`` is refused with a message about ff_150C_1v95.
     - minor
     - None in the rules: Liberty is written at target corners only, which the README now says.
       The refusal's message names the wrong corner, and it stands here as a listed weakness.
     - README, make variables.
   * - F9
     - A leakage run did not depend on ``TEMPS``, so a new list of temperatures left the old runs.
     - minor
     - A stamp that records ``TEMPS`` is a prerequisite of every target leakage run.
     - ``build/settings/temps`` in the Makefile.
   * - F10
     - The README said that no goal built the twin report's inputs.
     - minor
     - The paragraph now names the goals that build them.
     - README.

Fresh review of the lengths of diffusion
----------------------------------------

A second reviewer who had no part in the work read the change that measures sa and sb on the layout
(X7, X8) and confirmed each finding below with a probe. The reviewer re-measured every device of the
hd library (8305 gates in 432 cells) with an independent raster fill and found it equal to omber's
measurement, and did not run ``signoff``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - A square gate whose channel runs along y (nfet W = L = 0.42 um) was measured as running along
       x, giving sa = sb = 0, which BSIM4 reads as not given, in both the C++ and the awk script. No
       hd cell has such a gate.
     - minor
     - omber takes a square gate's direction from the side where its diffusion touches it, and both
       implementations fail on a device with no diffusion on one side.
     - Unit test "a square gate takes its channel direction from where the diffusion touches it";
       the case "square gate whose channel runs along y" of ``tests/cases/leakage_reasons``.
   * - G2
     - X7 gave 190 devices for the six twins, which have 132.
     - minor
     - Corrected.
     - This table.
   * - G3
     - X7 said that sa and sb reach the timing decks, against X8.
     - minor
     - Corrected.
     - This table.
   * - G4
     - X3 named ff_n40C_1v95, where einvp_8 now solves; the unsolved state moved to ss_n40C_1v60,
       whose pending rows gave no reason.
     - minor
     - X3 and the pending rows name ss_n40C_1v60 and the measured reason.
     - ``own:kit_leakage:hd/extracted/ss_n40C_1v60``.
   * - G5
     - ``make KIND=plain check-twins`` ran the hd pull-ups without sa and sb against a ratio printed
       from runs with them (a built-in 1.13 offset).
     - minor
     - The twin check takes the hd pull-ups' sa and sb from the playback's own measurement whatever
       ``KIND`` says, because the report's hd side is always extracted.
     - ``make check-twins``.
   * - G6
     - A Makefile comment said hdll has no layout; the kit ships hdll as GDS. A review probe that
       extracted hdll a21oi_2 from that GDS, with sa and sb measured, left its median at
       tt_025C_1v80 at 60.8%, against 40.2% on the CDL.
     - minor
     - The comment now says that hdll is characterised on its CDL, and the twin report states that
       only the hd side carries sa and sb and junction areas. hdll stays on the CDL.
     - ``reports/twins_leakage.md``.
   * - G7
     - The playback's awk measurement is a port of the same method as omber's C++, so a shared
       mistake in the method would pass playback.
     - minor
     - None yet: the hand-drawn unit cases and the reviewer's raster re-measurement of the whole hd
       library stand in. An independent measurement in CI is not built, and it is listed here as a
       weakness.
     - Unit tests ``[lod]``; this review.

Fresh review of the variability model
-------------------------------------

One reviewer who had no part in the work read the plan, the earlier findings and the change that
gave each Monte Carlo sample a single reset and added the unseen-point check and the variability
report, and confirmed each finding below with a probe. The reviewer also ran the old deck (a reset
before every operating point, commit 218317c) against the new one on the full grid for samples 0
to 3 at all three temperatures: all 2880 leakage and 720 gmin rows agreed to the printed six digits,
and still did with the temperatures and the states in reverse order.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - U1
     - The direct runs of the unseen check come from the same generator as the grid, so an offset
       that reached the cards with the wrong sign would pass it: with the dactive sign flipped (20
       samples) the check passed 48 of 48 rows, worst +3.34%, although !A1&A2&!B1 at 150 C moves
       by 16% between the dactive ends. The CD-sensitive case accepted a change of more than 5% in
       either direction, so a flipped dpoly passed it at -44.3%.
     - serious
     - The offsets are now checked against the kit's own CD shift: the lint and wint that the tt
       deck sets at the grid corner dpoly 5.5 nm, dactive 22.5 nm must be those that ngspice loads
       for the combined library's ss section, and at -5.5 nm, -22.5 nm those of ff, while the
       opposite corners must differ. The CD-sensitive case is one-sided: the shorter and wider
       corner must leak more than 5% above the centre.
     - The ngspice cases "grid ends against the ss and ff sections" (24 of 24 cards equal at each
       end, 24 of 24 different at the opposite one) and "CD-sensitive state" (+358.4%) of
       ``tests/cases/variability/run_cases.sh``.
   * - U2
     - The guard of X10 reads printed notes, and ``set printinfo`` hides them: with it and
       ``option noopiter gminsteps=0`` every operating point of an a21oi_2 deck went through source
       stepping, printed nothing and parsed clean, up to 0.116% off.
     - minor
     - The leakage template, which the leakage, kit, variability and anchor scripts share, unsets
       ``printinfo`` before any analysis, and an ngspice case plants ``noopiter`` in a real deck.
     - Unit test "each temperature and state follows its run's reset, altermods and read-back with no
       reset of its own" (``unset printinfo`` before the first ``op``); the ngspice case
       "convergence aid" of ``tests/cases/variability/run_cases.sh``, which fails at the note
       "Starting dynamic gmin stepping".
   * - U3
     - The coverage rule of the unseen check took a point arbitrarily close to a grid point:
       ``near_corner`` at dpoly -5.4999 nm, dactive -22.4999 nm filled its kind and every row read
       0.00%.
     - minor
     - A coordinate fills a kind only at 10% to 90% of its interval.
     - Unit test "a coordinate fills a kind only from 10% to 90% of its interval, just past either
       way".
   * - U4
     - The sigma bound of 0.02 decades is 13 to 64% of the model's sigma, depending on the state,
       while the measured differences with shared seeds are at most 0.0005 decades, so a model with
       sigma 1.4 times too large on A1&A2&B1 passes.
     - minor
     - None: the bound is the specification's, and the report prints every difference beside the
       sampling standard error, so a drift shows there. The sigma second simulation (ratio 0.707 to
       1.414) stands beside it at the grid centre.
     - ``reports/hd/a21oi_2_unseen.md``; ``make check-sigma``.
   * - U5
     - The unseen runs' folder recorded neither the netlist kind nor the sample count or seed base:
       after a ``KIND=plain`` run, ``make KIND=extracted check-unseen`` reran nothing and failed 46 of
       48 rows (worst +147.75%), blaming the interpolation.
     - minor
     - The runs lie under ``build/checks/LIB/KIND/``, and ``omber check unseen --grid-run`` refuses
       a direct run whose deck loads other models or another netlist than the grid run's, is seeded
       from another base, or holds another sample count than the model; the report prints the seed
       base it read.
     - Unit test "a direct run must load the grid run's models and netlist and seed as it does".
   * - U6
     - The README, the design review (R2, R10) and ``reports/ci_budget.md`` still described a reset
       before every operating point and the centre-only CI run, the two new reports were not
       committed, and a comment in the interpolation counted four surfaces where there are five.
     - minor
     - Mended, with the reports committed and the CI budget measured again.
     - This document; ``README.md``; ``reports/ci_budget.md``.

Third review: the CI sample, the anchored query and the grid
------------------------------------------------------------

A review of main at commit da4ab41 ran the project as a new user would and changed the plan on
what it found (the design review of the architecture, third round). The findings that this work
mends are below; A2 and T3 (the rescue of aided operating points) and A4 and A5 (the timing gates)
belong to the parts that are not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - A1
     - ``omber leakage`` answered from the combined grid alone, so at the grid centre it gave
       172.7 pW for a21oi_2 !A1&!A2&B1 at 125 C where the Liberty carries the anchor's 4590 pW.
     - serious
     - The answer is anchored: the anchor's figures at the grid centre moved by the grid's change
       from its own centre to the point (a ratio for the leakage figures, a difference for
       mean_log10, sigma_log10 and skewness), with the raw grid, the raw centre and the anchor
       printed on labelled lines below it. A held temperature's anchor figures are taken as they
       are, so the centre returns them bit for bit. A missing anchor, or one without the cell, the
       state or a temperature of the model, is refused.
     - Unit tests "the anchored figures equal the anchor's exactly at the grid centre at 125, 137.5
       and 150 C", "omber leakage prints an anchored mean_w that recomputes from its own raw and
       anchor lines", "the anchored answer moves the anchor by the model's change, off the grid and
       in the last interval" and "omber leakage refuses a missing anchor, and one without the cell,
       the state or a temperature". On the model of ``make test``, !A1&!A2&B1 at the centre at
       125 C answers 4.58954e-09 W anchored against 1.726609e-10 W raw.
   * - T2
     - The anchored answer was tested nowhere, and the two families' temperature slopes differ.
     - serious
     - ``omber check unseen`` also compares the anchored answer at the grid centre at 131 and
       143 C with direct runs of the anchor script there, under the raw points' bounds, and
       refuses a list that leaves an interval of the anchor's temperatures without such a point or
       puts one within 10% of an interval's end. Each direct run must load the anchor run's models
       and netlist, seed as it does and draw as many samples. The report states that off the
       centre the anchored level rests on an assumption that no run of the leakage corner can test.
     - Unit tests "an anchored point at a held temperature or outside the anchor, or a list missing
       an interval, fails", "an anchored row passes just inside the leakage and sigma bounds and
       fails just past", "a direct anchor run must load the anchor run's models and netlist, seed
       as it does and draw as many samples" and "omber check unseen compares raw and anchored
       points, and an anchored miss fails it"; ``reports/hd/a21oi_2_unseen.md`` (16 of 16 anchored
       rows pass, worst +0.33%). The off-centre assumption is measured in the issue of the other
       combinational twins and stands in ``signoff/pending`` until then.
   * - A3
     - CI ran every study column: the kit leakage scripts took 1265 s of core time for hd alone,
       half of it on the combined library, and CI took 1992 to 2563 s on two cores before any new
       cell.
     - serious
     - ``make test`` runs the kit gate at the tt shipped corners and the twin report's target
       scripts on the leakage corner only. ``make full`` gates the ss and ff shipped corners and
       holds their rows of ``signoff/pending``, and ``make study`` runs the combined library at
       every shipped corner and at the twin report's target corners with the measured-reason
       probes. The kit check judges only the pending rows of the corners it compared, and its
       report names the run that made it and where the other figures are; the study's and the full
       run's reports name their commit. ``make test`` starts the full grid first.
     - Unit tests "pending kit rows are judged at the compared corners only", "the kit check
       refuses unknown sections and families, a library gate without the pending list, and an
       appended file without a heading", "the twin report counts kit errors at the compared
       sections only" and "the target report prints the families run, at the conditions asked, as
       a report or a section"; ``reports/ci_budget.md``.
   * - R10 (report)
     - The variability report said that no point was added to the specification's 30, where the
       specification's grid is 5 by 5 and the poly point at -4.125 nm was added for R10.
     - minor
     - The grid is built from the specification's 5 by 5 axes and a list of added offsets, each
       with its reason, and the report names each added offset with that reason.
     - Unit tests "the full grid has six poly and five active offsets, the centre one point" and
       "the variability report names each offset added to the specification's grid with its
       reason"; ``reports/hd/a21oi_2_variability.md``.

Third random fault draw
-----------------------

Ten compiled mutants of product lines, drawn with seed 20261220 on main at commit da4ab41, were
each applied to a copy that then ran ``make unit`` and ``make test``. Seven were caught. The three
that survived get a case each, and each case was run on a copy with its mutant and failed there.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - With the ``return`` of ``file_name`` in src/flow/target_report.cpp deleted, the function ran
       off its end and a sentence of ``reports/hdll/leakage.md`` was lost, and nothing failed.
     - serious
     - The product and the tests are built with ``-Werror=return-type`` beside ``-Wall -Wextra
       -Wpedantic``, and the one warning the build printed (a copied loop variable) was mended.
       ``.ci/run`` compares every committed report and Liberty sample with what the run made and
       fails on a difference or a file the run wrote that is not committed.
     - The build itself (the mutant stops it with "no return statement in function returning
       non-void"); the comparison at the end of ``.ci/run``.
   * - D2
     - ``lower_pct < 0 || upper_pct > 100`` made ``&&`` in ``ramp_time`` accepted a slew threshold
       with one end outside 0 to 100%.
     - minor
     - A test of each end outside alone.
     - Unit test "ramp time refuses a slew threshold with one end outside 0 to 100%" (four of its
       six checks fail on the mutant).
   * - D3
     - ``if (!errors.empty())`` negated in ``build_cell`` meant that no arc could be left out of the
       Liberty as a miss, and the worst-error columns read "-".
     - serious
     - The decision is one function, ``judge_arc``, which picks the error that uses most of its
       allowance and fails on an arc with no decided error; ``build_cell`` leaves out and lists the
       arc it judges missed.
     - Unit tests "an arc error just past the sign-off bound misses, and one just inside it stays",
       "the worst arc error is the one that uses most of its allowance, in both orders", "an arc
       without a between-point error, or with a figure that is not finite, fails", "an arc just
       past the sign-off bound is left out of the written cell and listed as a miss" and "an arc
       just inside the sign-off bound stays in the written cell".

Fresh review of the CI split and the anchored query
---------------------------------------------------

One reviewer who had no part in the work read the plan, the earlier findings and the change above,
and confirmed each finding below with a probe on a copy of the change (W1 and W8 with make's dry
run, W7 on reading and the history). The reviewer also reran the CI sample's flow on that copy:
every committed report and the Liberty sample came out byte for byte, the unseen check passed 64 of
64 rows, and the README's ``omber leakage`` example printed as documented.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - W1
     - ``make check-kit CORNER=ss_150C_1v60`` compared the tt corners only and passed no written
       library to the gate, and ``KIT_RUN=full`` built that library and never gated it.
     - serious
     - CI compares the tt corners and the section of the written library's nearest shipped corner,
       and both CI and the full run gate the written library wherever they compare that corner.
     - ``make -n check-kit`` with ``CORNER=ss_150C_1v60`` now passes ``--sections ss,tt`` and
       ``--lib`` of the ss library, and with ``KIT_RUN=full`` too.
   * - W2
     - A pending row of a corner that no run compares, such as a mistyped ``tt_100C_1v8``, was
       judged by neither run.
     - minor
     - A row of a corner that the kit does not ship fails the check in every run.
     - Unit test "pending kit rows are judged at the compared corners only".
   * - W3
     - The comparison in ``.ci/run`` printed changed plots as raw bytes, died of SIGPIPE in
       ``git diff | head`` before listing new files and the Liberty sample, and the README gave an
       exit status of 1 where a failed ``make test`` exits 2.
     - minor
     - The difference goes to a file first, plots are named with their sizes only, and the README
       says non-zero.
     - The comparison run on a copy with a changed report, a changed plot, an uncommitted file, a
       staged change, a changed file outside ``reports/``, a changed and a missing built Liberty:
       each failed with its file named, and the unchanged copy passed.
   * - W4
     - The comparison read the index, so a staged change to a report passed.
     - minor
     - Every committed file is compared with the commit (``git diff HEAD``), and any file the run
       left that is not committed or ignored fails.
     - The same runs of the comparison.
   * - W5
     - The study's target section kept the commit of the run that first made it.
     - minor
     - It is written again on every study run.
     - ``reports/hd/kit_leakage_study.md`` and ``reports/hdll/kit_leakage_study.md``, each naming
       one commit.
   * - W6
     - A report written by one run made the next run's commit read "with uncommitted changes".
     - minor
     - The test of a dirty checkout leaves ``reports/`` and ``liberty/`` out.
     - ``reports/hd/kit_leakage_full.md`` and the study reports.
   * - W7
     - ``reports/ci_budget.md`` still described the run before the split.
     - minor
     - Measured again on clean clones of the landing commit and written by ``scripts/ci-budget``.
     - ``reports/ci_budget.md``; the cases of ``tests/cases/ci_budget/run_cases.sh``.
   * - W8
     - At a section and supply that the study does not run, the leakage-only cell reports pointed at
       combined figures that no run made.
     - minor
     - There the report runs the combined library itself, as before the split.
     - ``make -n reports CORNER=ss_150C_1v60`` runs the combined scripts of the five other twins.

The reviewer also noted, on reading alone, that an anchored sigma_log10 could fall below zero if the
grid's sigma dropped by more than the anchor's (on a21oi_2 the smallest anchored sigma is 0.0525
decades). ``omber leakage`` now refuses such a point rather than print a spread that is not
positive, as the unit test "the anchored answer moves the anchor by the model's change, off the grid
and in the last interval" checks just either side of zero.

Findings while measuring CI
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - Two runs of ``.ci/run`` on clean clones of commit 0ee8ce1, started together on separate
       cores of this machine, both failed the unit test "the target report prints the families
       run, at the conditions asked, as a report or a section": the unit tests named their scratch
       folders under the temporary folder without the process, so each run removed the other's.
     - minor
     - Every scratch folder of the unit tests carries the id of its process (``scratch_path``).
     - The two runs of ``.ci/run`` on the landing commit, started together, that
       ``reports/ci_budget.md`` gives.

Findings while building the timing gates
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - K1
     - The extraction left out the coupling capacitors between nets, which signoff's own extraction
       keeps, so at light loads the tables missed the input-to-output charge. signoff's ``arcs``
       failed six timing items at tt_100C_1v80 (B1 to Y fall with !A1&A2, 28.9 ps against 32.8 ps,
       -11.8%) and three at tt_025C_1v80 (A1 to Y rise slew, 38.6 ps against 41.3 ps).
     - serious
     - ``extract/magic_extract.tcl`` keeps the coupling capacitors (``extract do coupling``), and
       Magic's values then equal those of signoff's netlist. In signoff runs of libraries built so
       at tt_025C_1v80 and tt_100C_1v80 every timing item of ``arcs`` passed. Leakage is a DC
       figure and moves only at the solver's rounding (the dfrtp_4 median at tt_025C_1v80 from 4.0%
       to 4.1%, VPB parts of a few fW by fractions of a fW).
     - ``signoff run signoff/hd.toml`` and ``signoff/hd-kit.toml`` (``arcs``) in CI.
   * - K2
     - ``make CORNER=tt_100C_1v80 TEMPS=100 liberty`` wrote a product library at a shipped corner,
       although the README said that Liberty is written at target corners only.
     - minor
     - ``make liberty``, ``make sample`` and ``make checks`` refuse a shipped corner, and
       ``omber liberty merge`` refuses one without ``--validation``. The validation library is
       written deliberately (``make validation``), in a folder of its own, with a header that says
       what it is.
     - ``make validation`` and the validation library's sign-off in CI.
   * - K3
     - ABC's standard-cell mappers cannot map onto the one-cell library: ``abc -liberty`` refuses it,
       ``abc -g AOI3`` asserts inside ABC, and ABC's ``map`` and ``amap`` cannot match both phases of
       a node.
     - serious
     - LUT mapping with ABC's ``if`` mapper at the largest cell's input count, then a techmap from
       every LUT mask that a cell computes onto that cell, and an equivalence proof of the mapped
       netlist against the design. The design gives every function inputs of its own, so that no
       cut covers two of them.
     - ``make check-mapping``; ``tests/cases/mapping/run_cases.sh``.
   * - K4
     - Each planted fault of ``signoff run`` rebuilt the unit tests with the program, because the
       program's make rule built both, which cost the fault phase most of its time on two cores.
     - minor
     - The program's rule builds the program alone, and ``make unit`` builds the unit tests. The
       unit tests are now also rebuilt after a change to the tests alone, which the old rule missed.
     - ``make unit`` in CI; the fault phase's time in ``reports/ci_budget.md``.
   * - K5
     - With the coupling capacitors kept, the A2 pin capacitance of a21oi_2 at tt_150C_1v80 rose to
       5.32 fF, 1.31 times the oxide estimate of 4.07 fF, so the pin capacitance check failed its
       bound of 0.8 to 1.25. The estimate counted the gate oxide alone, and the extraction now
       places part of the pin's wiring capacitance on the neighbouring nets instead of the
       substrate.
     - minor
     - The estimate adds every extracted capacitor with one end on the pin, counted once (0.90 fF on
       A2), and the bound stays. The ratios are then 1.06 to 1.08 on the three pins.
     - ``make check-capacitance`` in CI; the case "extracted capacitance of a pin counts each
       capacitor on it once".

Fresh review of the timing gates
--------------------------------

One reviewer who had no part in the work read the plan, the earlier findings and the change that
adds the validation library, the kit timing report, the timed path, the Yosys mapping, the ss probe
and the coupling capacitors, and probed it on a copy. Each finding was then mended or answered.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R19-1
     - The pin capacitance check failed on A2 (5.32 fF against an oxide estimate of 4.07 fF) once the
       coupling capacitors were kept, so ``make test`` failed.
     - serious
     - K5.
     - ``make check-capacitance`` in CI.
   * - R19-2
     - The committed sample and eight reports had not been rebuilt after the extraction changed, and
       two new reports were not committed.
     - serious
     - Rebuilt by ``make test`` and committed; the sentence of K1 on leakage was corrected.
     - The comparison of committed files in ``.ci/run``.
   * - R19-3
     - A written cell whose own kit median misses passed, because signoff judges only the corner's
       median over every cell (a made-up table with one cell at 12% and another at 3%).
     - serious
     - ``omber report kit-timing`` fails on a written cell whose median misses and names the row
       that would leave it out.
     - The case "a written cell that misses the kit fails the report, though the corner's median
       passes".
   * - R19-4
     - ``make checks`` at a shipped corner was not refused and started the timing runs.
     - minor
     - ``make liberty``, ``sample`` and ``checks`` stop at parse time at a shipped corner.
     - ``tests/cases/cli/run_cases.sh``.
   * - R19-5
     - The validation library did not follow a new pending row that leaves a cell out, nor a change
       of KIND, because nothing recorded them.
     - minor
     - A settings file per corner holds KIND, CELLS, ROUNDS, the cells left out and the pooled miss,
       rewritten only when they change, and the cells and the library depend on it.
     - ``tests/cases/cli/run_cases.sh`` (a cell left out, every cell left out).
   * - R19-6
     - Leaving out every cell stopped make with a usage error of ``omber liberty merge``.
     - minor
     - make stops with a message that says to drop the corner's lib and list the corner.
     - ``tests/cases/cli/run_cases.sh``.
   * - R19-7
     - A validation library on plain netlists at tt_025C_1v80 carried leakage groups although the
       corner's pooled median misses (42.4%).
     - minor
     - The corner's pooled miss row in ``signoff/pending`` makes ``omber liberty cell --no-leakage``
       drop every cell's leakage groups there, and ``omber check kit --lib`` fails on a library at a
       shipped corner that carries leakage while the pooled median misses.
     - The case "the pooled median of a corner gates a library there, just inside and just past the
       bound"; ``make check-kit`` in CI.
   * - R19-8
     - ``VALIDATION_RUN=full`` stopped every hdll make, because ss_100C_1v60 is no hdll corner.
     - minor
     - The validation corners are set per library, and hdll, which has no timing yet, takes none.
     - ``make full``, which runs the hdll kit gate.
   * - R19-9
     - The ss part of ``make full`` was claimed but not built, and the reviewer held that the ss
       median of 14.7% should leave a21oi_2 out of the ss validation library rather than use a
       wider figure.
     - serious
     - ``make full`` now builds and signs off the ss library. The specification allows one wider
       figure for the ss class, at most twice the bound, with a measured reason, which
       ``make timing-reasons`` gives. signoff records no figure under ``unlike_kit``, so the goal of
       20% stands as a ``tool:`` row and ``omber check kit-timing`` judges it, failing
       ``make full`` above 20%. The gate itself is not on the pending list.
     - ``make full`` (``reports/hd/kit_timing_ss_100C_1v60.md``).
   * - R19-10
     - The timed path passed a library with rise_transition and fall_transition exchanged (stage 3
       at 83.3 ps against ngspice's 100.4 ps), because the stage errors cancelled in the path.
     - minor
     - Each stage's increment must also lie within 10% of ngspice's between the same crossings.
     - The stage cases in "the path delay must lie within 10% of ngspice's, on either side and for
       both edges".
   * - R19-11
     - The CI budget had not been measured for this change.
     - minor
     - Measured on clean clones of the landing commit.
     - ``reports/ci_budget.md``.
   * - R19-12
     - The cells-left-out table of the kit timing report listed rows of other corners.
     - minor
     - Only the rows of the reported corners are listed.
     - The report case in ``tests/unit/test_kit_timing.cpp``.
   * - R19-13
     - No case covered the refusals of ``--validation``, make's refusal at a shipped corner, the
       left-out rows or the histogram of the kit timing report.
     - minor
     - Cases added for each.
     - ``tests/cases/cli/run_cases.sh``; ``tests/unit/test_kit_timing.cpp``.

Findings after the timing gates landed
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The bin rule held only for ``ngspice -n``; the kit's spinit takes another card, moving dpoly
       -5.5 nm figures.
     - minor
     - The README names both modes.
     - A document change, no test.
   * - L2
     - CI took 2788 s on two cores against the 2700 s limit, because each fault copy compiled omber
       from scratch (about 6 minutes each).
     - serious
     - A compiler cache under ``build/ccache``, keyed on paths within the checkout.
     - ``reports/ci_budget.md``; the faults of ``signoff/hd.toml`` in CI.
   * - L3
     - The full grid, the flow's longest run, started about 11 minutes into CI's flow, after runs of later
       goals, because its settings stamp was a forced rule that make ran first.
     - minor
     - The stamp is written as make reads the Makefile, and the grid is the first job started.
     - ``reports/ci_budget.md``.
   * - L4
     - Paths through a21oi_2's B1 missed 10% (+15.0% at 0.9 ns), unlisted.
     - serious
     - B1 to Y left out of both libraries and listed; chains span the tables' slews.
     - ``make check-paths``, case ``b1``.
