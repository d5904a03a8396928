Design review findings
======================

The plan was reviewed before the first cell was built, and again later by a second reading. Each
finding below names the case that fails without its fix, the fix the project made or the reason it
made none, and the unit test, run or check that covers it. A finding whose part is not built yet
points at the row of ``signoff/pending`` that holds it until the part exists.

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
     - Card names are to be built from the bin table of the model file, and lint and wint read back
       after every ``altermod``.
     - Not built yet: ``spec:model:cd_grid``.
   * - R2
     - ``reset`` drops every ``altermod``, so a grid corner simulates the centre's value
       (a21oi_2 A1&A2&!B1 at 150 C: 5.88e-10 A where 3.54e-9 A is right).
     - serious
     - ``altermod`` lines re-issued and read back after every reset, and a test that a CD-sensitive
       state differs between a grid corner and the centre by more than 5%.
     - Not built yet: ``spec:model:cd_grid``. The leakage deck already sets options and temperature
       again after its reset (unit test "leakage deck sets options and temperature after every
       reset").
   * - R3
     - ``mismatch_factor=0`` leaves the mismatch of dfrtp_4's special_nfet_01v8 devices on.
     - serious
     - The nominal sample is made with ``alterparam MC_MM_SWITCH=0`` before its reset.
     - Unit test "leakage deck loads the mismatch section, runs the nominal device and destroys
       every result". The dfrtp_4 case itself waits for ``spec:cell:sky130_fd_sc_hd__dfrtp_4``.
   * - R4
     - ``altermod CARD lint = X wint = Y`` sets lint only, with no message (7.5% low at a grid corner).
     - serious
     - One ``altermod`` line per parameter, covered by the read-back of R1.
     - Not built yet: ``spec:model:cd_grid``.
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
     - Not built yet: ``spec:library:hdll``.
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
       every result" (one ``destroy all`` per ``op``). The time per sample over a whole grid point
       is for the benchmark of ``spec:model:monte_carlo``.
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
     - Not built yet: ``spec:model:cd_grid`` and ``spec:check:unseen_points``.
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
