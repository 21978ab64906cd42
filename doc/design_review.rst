Design review
=============

The plan had two reviews before work began and three more as it grew. The first
review's nine findings changed the plan itself; the second review's three
cases came later and were worked as part of the first cells. Each row below
names the part of the project that answers the finding and the test or run
that covers it. A finding whose part is not built yet says so and names its
requirement, which stands on ``signoff/pending``. The figures in the failing
cases of the reviews are the reviewers' own, as the reviews give them; figures
that the project measured name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A merge of hdll (base) with hd stopped on the ``define`` of
       ``violation_delay_degrade_pct`` (``string`` against ``float``) and on
       placeholder template indexes converted before comparison, so no merge
       ran and the dropped-derate fault had nothing to turn.
     - high
     - ``define`` is matched on name and group, and a type that differs keeps
       the base's when every use parses under it, with a note. Groups are
       compared before any conversion, template placeholders are never
       converted, and an inherited index is written converted into the table.
     - ``Merge`` unit tests; ``MergeKit`` (hdll with hd in both orders, read by
       OpenSTA and Yosys); ``MergeValues``; ``scripts/check-merge-timing``;
       the two ``[[fault]]`` entries of ``signoff/hdll-sample.toml``
   * - 2
     - ``ebufn_2`` arcs taken from ``function`` alone: A's difference is true
       while Z floats, and TE_B has no sensitizing state, so the cell is lost.
     - high
     - Arcs are enumerated from ``function`` with ``three_state``, over the
       enabled states only. TE_B gets a ``three_state_enable`` and a
       ``three_state_disable`` group, each output edge from the level of A
       that gives it.
     - ``HdArcs.EbufnEdgesComeFromTheirStates`` and its hdll twin,
       ``ThreeStateRun``, ``ThreeStateCommand``; sign-off's ``arcs`` check
       of ``ebufn_2`` in ``signoff/hd.toml`` and ``signoff/hdll.toml``
   * - 3
     - With all five capacitance attributes on a pin, OpenSTA uses only the
       ranges, so the study's three models would time alike.
     - high
     - ``annotate --only FORM`` writes one variant for each model, with
       exactly that form on every pin that has a capacitance. The written
       library holds all five forms, and the user guide says that OpenSTA
       times it with the ranges.
     - ``Annotate`` tests, which read each variant back with ``report_net``;
       ``scripts/check-annotate``. The rise and fall and the range variants
       of the twins wait on ``chalk:R2:annotate:*``
   * - 4
     - No side state holds the output of ``inv_8``, ``xnor2_1`` or
       ``ebufn_2`` A, so the held run and the Miller part did not exist for 5
       of 16 input pins.
     - high
     - The held run clamps the output at the rail it starts each edge on, with
       the side inputs unchanged, and sweeps the slews only
       (``decks/held.ctl``).
     - ``Evidence.MillerPartAgainstSecondSimulation``, which compares the
       held and switching values with a second simulation that clamps with an
       ideal source
   * - 5
     - ``three_state_disable`` has no threshold crossing on a floating output,
       so its ``meas`` fails and ``ebufn_2`` would leave both libraries.
     - high
     - The disable delay is the project's own, the driver's turn-off into a
       held output, as finding 15 gives it (``decks/disable.ctl``). A failed
       measurement drops only its arc.
     - ``DisableRecords``, ``ThreeStateRun.CurrentThatNeverFallsFailsItsDisableAlone``,
       ``Evidence.DisableAgainstSecondSimulation``
   * - 6
     - Sign-off simulates the kit's SPICE for kind models unless
       ``parasitics = "c"`` is set, and hdll ships no SPICE netlist.
     - medium
     - The locked limits set ``parasitics = "c"``; the characteriser includes
       ``build/extracted/CELL.spice`` from ``signoff extract``.
     - ``AfterSignoff.NetlistIsTheOneSignoffSimulates``, which compares the
       two files byte for byte after each sign-off run
   * - 7
     - The transient count left out the second edge and the held runs: 38 to
       63 minutes on 2 cores for tt, and a narrowed CI list would break
       ``[[rebuilt]]``.
     - medium
     - Both edges share one transient, switching capacitance comes from the
       delay transients, held runs sweep slews only, and each point's window
       follows the output transition found in the load search. CI
       characterises a sample that is its own library and configuration, tied
       to its committed copy by ``[[rebuilt]]``.
     - ``.ci/run`` time in the closing note of the first cells; ``rebuilt`` in
       ``signoff/hd-sample.toml`` and ``signoff/hdll-sample.toml``
   * - 8
     - Ten geometric loads missed the 2 ps bound on hd ``inv_8`` between 14.8
       and 34.6 fF at the slowest slew.
     - high
     - Loads step by at most 1.9 times, and the midpoint of every load
       interval at the slowest slew is simulated before a table is written,
       adding a load where interpolation misses 5 % or 2 ps.
     - ``Grid`` unit tests at a step of 1.9 and just over it; sign-off
       ``arcs`` between grid points on both kits
   * - 9
     - The wall-time goal of 1.2 times the summed analysis time over N workers
       fails for 8 workers or more, because one job is 17 to 19 % of the work.
     - medium
     - Jobs start longest first and each session logs its analysis time in
       ``runs.log``. The goal itself is not measured yet.
     - ``chalk:performance:char-wall``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Charge over the whole input ramp makes rise and fall capacitance equal
       by construction once the output settles before the ramp ends, and a fast
       ramp with a heavy load hides the Miller part.
     - high
     - The case held: sign-off's own simulation of hd ``inv_8`` at 2.5 ns
       ramps (``signoff sim`` of the ``window`` bench, 2026-12-19) gave
       19.147 and 19.136 fF over the whole ramp. The characteriser
       integrates from the start of the ramp to the input's delay threshold
       and divides by the voltage change in that window, in the switching and
       the held runs alike; the same simulation gave 22.0 and 15.1 fF.
     - The ``window_split`` row of ``signoff/hd-sample.toml`` (at least 10 %),
       with ``full_split`` printed beside it
   * - 2
     - The playback check can pass with no capacitor at all: a strong driver
       on a 1.7 fF pin moves by less than the 2 ps bound.
     - high
     - Not built yet. The rule is on its pending row: a weak driver drives
       many parallel copies of the pin against the same multiple of the
       modelled capacitance, the 5 % or 2 ps bound stays, and halved and
       doubled values must fail.
     - ``chalk:R12:playback``
   * - 3
     - The round-trip test ignores comments, so a writer that drops a comment
       before a group's closing brace passes R1.
     - medium
     - A comment with no following node stays at the end of its group or
       file and is written there. Comments are compared by text and place,
       apart from the tree comparison. The full round trip on every kit
       library is R1.
     - Liberty unit tests of comments before a cell, before a closing brace
       and at the end of the file; ``KitRoundTrip``, which compares comments
       as well as the tree on every shipped hd and hdll library

Review of the revised characterisation
--------------------------------------

After the first cells, the characterisation part of the plan was revised
(side states and their screening, the three-state arcs, the capacitance window
to the input delay threshold, the playback) and reviewed again. The figures in
these failing cases are the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - OpenSTA adds the driving pin's own capacitance to the net, so tables
       indexed by the capacitor on ``ebufn_2`` Z are read 2.754 fF too heavy
       on the path.
     - high
     - The libraries under ``lib/KIT/`` keep sign-off's convention (tables
       indexed by the capacitor on Z). ``chalk-table timing-view`` writes
       ``lib/KIT/timing/tt_025C_1v80.lib`` beside each, with the load index of
       every table under a three-state output raised by that pin's own
       capacitance for the same edge, and OpenSTA times the path on it. The
       user guide says which file to time with.
     - ``Evidence.OutputCapacitanceFromPrintedCharge`` and
       ``Evidence.OutputCapacitanceAgainstRcCharge`` for Z's written value;
       ``TimingView`` unit tests; ``TimingViewSta`` (``report_dcalc`` of
       ``ebufn_2`` in both kits' views against the signed-off table at the
       external capacitor alone); ``scripts/check-path``, which refuses a
       committed view that differs from a fresh one
   * - 11
     - One TE_B transient carried both the enable and the disable edge, so the
       disable's pull resistor slowed the enable past sign-off's 5 %; and the
       plan said both that a failed measurement drops its arc and that it
       fails the cell.
     - high
     - A missing result line or a failed ``meas`` drops only its arc, which
       is listed by name with its deck and log; an ngspice error or a dead
       session fails the cell. The disable is measured in transients of its
       own (``decks/disable.ctl``), so that nothing it puts on Z is there
       during an enable edge.
     - ``BlockErrors``, ``SessionErrors.FailedMeasureInPipeMode``,
       ``CellRunFailures``, ``CharCommand.FailedArcsAreListedAndLeftOut``,
       ``DisableRecords.CurrentOfTheWrongSignBeforeTheEdgeFails`` and
       ``ThreeStateRun.MissingLinesFailTheDisableAndTheOutputCapacitance``
   * - 12
     - Yosys's ABC refuses a library of fewer than three cell classes and
       crashes without a buffer, so no written library could map a design.
     - high
     - Every written library, the CI sample included, holds ``buf_1`` and
       ``nand2_1`` of its kit, characterised like the rest.
     - ``scripts/check-yosys-map`` on every written library, with its tests of
       an inverter-only library and of one without a buffer
   * - 13
     - A capacitance windowed to the delay threshold cannot give a driver its
       slew, because much of the Miller charge arrives after the threshold.
     - high
     - Each case also has a slew-window value, the charge between the input's
       slew-threshold crossings over the voltage between them, kept in
       ``capacitance.csv``. Liberty carries the delay-window value. The
       playback that checks both is not built yet.
     - ``Evidence.SlewWindowFromPrintedCharge``; ``chalk:R12:playback``
   * - 14
     - A path tie that sensitizes a stage but differs from the state its table
       holds times the stage against another state (hdll ``a2bb2o_1`` at
       A1_N with B2 low, 83.8 ps faster than its table).
     - medium
     - Each stage of ``cells/path.txt`` enters at a ``when`` arc or at an arc
       whose group lists the side states its tables hold (a comment that the
       characteriser writes), and its side inputs are tied to exactly such a
       state. ``path-write`` refuses any other tie.
     - ``TieCheck`` unit tests, among them
       ``TieCheck.CommittedLibrariesHoldThePathTies``, which reads every tie
       of the path against both committed libraries

Review of the timed path, the study and the job list
----------------------------------------------------

At the third turn the plan was measured against a six-cell path and the
written three-state tables, and its timing view, SDF round trip, study and
job list were worked through again. The figures in these failing cases are
the reviewers' own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - The disable of finding 11 measured the fixture. With 200 kΩ to the
       opposite rail, chosen to keep the driven output within 5 % of its
       rail, the hd ``ebufn_2`` ``three_state_disable`` ``cell_rise`` ran
       from 276 ps to 3.02 ns along the load axis, the RC of the resistor and
       the load, against the kit's flat 47 to 159 ps.
     - high
     - The disable is the driver's turn-off. A source holds Z at 10 % of the
       swing from its driven rail, and the delay runs from TE_B's threshold
       crossing until the current into that source has fallen to 10 % of its
       value before the edge. The load plays no part, so the tables are
       written over slew alone, on a one-variable template of their own. A
       point whose current never falls to 10 % in its window fails its arc,
       and a negative delay keeps its sign.
     - ``DisableRecords``, ``DisableTables``,
       ``ThreeStateRun.DisableEdgesComeFromTheirOwnLevels`` (both edges
       worked out on a test cell whose edges differ),
       ``ThreeStateRun.CurrentThatNeverFallsFailsItsDisableAlone``,
       ``ThreeStateCommand.WritesEnableDisableAndOutputCapacitance`` (OpenSTA
       and Yosys read the one-variable tables with no warning) and
       ``Evidence.DisableAgainstSecondSimulation``
   * - 16
     - OpenSTA 3.1.0 keeps the slew of a ``when`` arc that a tie constant
       disables (``xnor2_1`` B to Y with A tied high: 258 ps where the enabled
       arc gives 122 ps), and the next stage comes out slow.
     - medium
     - No table can correct it. ``reports/path.md`` gives OpenSTA's and
       ngspice's slew at every stage output, names each stage whose slew in
       OpenSTA differs from the enabled arc's by more than 5 %, with the
       effect on the next stage, and the user guide states the behaviour.
     - ``PathJudge.SlewFlagAtFivePercentOfTheEnabledArc``,
       ``PathJudge.SlewEffectAgainstAHandCalculation``,
       ``PathSta.PrintsEveryPinAndArcOfBothLaunches``; the run of
       ``scripts/check-path`` in CI
   * - 17
     - The written libraries have no ``sdf_cond``, so the SDF round trip
       applies one ``when`` arc's delay to both.
     - high
     - The characteriser writes ``sdf_cond`` beside every ``when``, and
       OpenSTA writes the path's SDF with 6 digits in ns. The read-back
       arrivals must agree within 0.1 ps at every stage pin.
     - ``SdfCondition`` and
       ``CharacteriserTiming.WhenArcsCarrySdfCondAndOtherArcsNameTheirStates``;
       ``PathSta.SdfRoundTripAgreesWithSdfCond`` and
       ``PathSta.SdfRoundTripMovesArrivalsWithoutSdfCond``;
       ``PathJudge.SdfRoundTripAtTheTenthOfAPicosecond``; the run of
       ``scripts/check-path`` in CI
   * - 18
     - A timing view shifted by the rise and fall values is read with the
       range ends that OpenSTA adds on max and min paths.
     - high
     - The view keeps ``capacitance``, ``rise_capacitance`` and
       ``fall_capacitance`` on a three-state output and drops its ranges, and
       the shift uses the rise and fall values, which OpenSTA ranks first
       among those.
     - ``TimingView.ShiftsEachEdgeByItsOwnCapacitance``;
       ``TimingViewSta.HdEbufnTimesAsSignedOff`` and
       ``TimingViewSta.HdllEbufnTimesAsSignedOff`` (both edges, min and max,
       within 0.1 %); ``TimingViewSta.UnshiftedHdCopyIsCaught``
   * - 19
     - The kit's own library already holds Z's offset in its index, so a
       shift or an annotation of Z moves the stage ten times the study's
       effect.
     - high
     - The kit's library is timed as shipped on the path, never through a
       timing view. That ``annotate`` changes input pins only, with a
       ``report_dcalc`` of the annotated kit library, comes with the study,
       which is not built yet.
     - ``scripts/check-path`` (the kit library's column of
       ``reports/path.md``); the study for ``annotate``
   * - 20
     - ``collect`` could not equal ``char --jobs`` byte for byte, and a whole
       kit was refused over one failed job.
     - medium
     - Not built yet: ``collect`` follows ``char``'s rule for a failed job,
       and equality is shown with ``chalk-table diff``.
     - ``chalk:char:list-jobs``

Review of the receiver models and unshipped corners
---------------------------------------------------

At the fourth turn the plan gained the receiver capacitance models and the
skewed corners ``sf`` and ``fs``. The review of that part gave three findings,
and a fourth came from a run of ``signoff lock``. The figures in rows 21 and
22 are the reviewer's own, and row 24 quotes the lock check's message.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - A second receiver capacitance taken as the charge from the delay
       threshold to 80 % of an ideal ramp reached 80 % at hd ``inv_8`` A
       13.8 % early under a 30 ps ramp through 3 kΩ, because the Miller
       charge arrives inside the window under a resistive driver.
     - high
     - Not built yet: the two capacitances are fitted to a ramp through a
       resistor at each grid point, and the charge windows are the first
       guess and a control.
     - ``chalk:R16:receiver-models``
   * - 22
     - A pin left out of a cell when its receiver model misses leaves the
       function naming an unknown port, and OpenSTA gives warning 1130.
     - high
     - Not built yet: a miss leaves out only that arc's receiver groups,
       listed by name with the measured error.
     - ``chalk:R16:receiver-models``
   * - 23
     - The plan called the skewed corners' limits files locked while the
       lock held only the tt, ss and ff files.
     - medium
     - The lock holds ``signoff/hd-skew.limits.toml`` and
       ``signoff/hdll-skew.limits.toml``, and the project holds copies of
       both. No configuration includes them until the skewed corners are
       built.
     - sign-off's ``lock`` check in every configuration; the corners
       themselves wait on ``chalk:R16:extra-corners``
   * - 24
     - A file added to the lock fails every ``signoff run`` of a project
       that has not copied it yet ("2 of 6 locked files are missing or
       changed"), so a lock change made during another issue turns that
       issue's CI red.
     - medium
     - A lock change lands with the issue that copies it, and that issue is
       taken first. The two skewed limits files were copied unchanged
       from the shared lock ahead of the timed path.
     - sign-off's ``lock`` check, which passed with 0 of 6 locked files
       missing or changed in ``signoff lock`` on 2026-12-20 and passes in
       every ``signoff run`` of CI

Own findings
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At fast ramps the switching capacitance falls below the held one,
       because the free output bumps towards the input through the gate-drain
       capacitance (hd ``inv_8`` A, rising, 10 ps, 0.5 fF: 14.05 fF switching,
       17.18 fF held, ``make libs`` run of 2026-12-19). A range from the least
       held value would not hold every measured case.
     - medium
     - Each range runs from the least to the greatest of every switching and
       held case of its edge.
     - ``capacitance.csv`` and ``pins.csv`` of each run
   * - 2
     - hd ``inv_8`` reaches its ``max_transition`` at 1.1353 pF in the
       project's own runs (``make libs`` run of 2026-12-19), so the 1.9
       rule gives 14 loads rather than the 13 the plan expected; hdll needs
       13 up to 0.7943 pF.
     - low
     - None needed: the count follows the rule.
     - ``Evidence.MaxCapacitanceAgainstDirectRun``
   * - 3
     - A result line with a point index beyond the range of an int was read as
       a negative point and indexed past the end of a vector.
     - medium
     - The reader refuses such an index, and reads numbers with the Liberty
       number parser, which also refuses hex.
     - ``Records.PointIndexTooLargeForAnInt``, ``Records.GarbledNumbersFail``
   * - 4
     - Yosys's ``abc`` cannot map any design with a library that holds only an
       inverter (``Current library is not available``).
     - low
     - Every written library holds ``buf_1`` and ``nand2_1`` beside the study
       cells (finding 12 of the revised review).
     - ``scripts/check-yosys-map`` on every written library
   * - 5
     - OpenSTA applies ``slew_derate_from_library`` only where it reduces a
       wire with resistance, so the kit path of ``scripts/check-kit-sta``,
       with bare loads, timed a merged hdll library with its derate line
       deleted exactly as before (``scripts/check-merge-timing`` probe of
       2026-12-20).
     - high
     - The merge timing check puts the same RC wire on every net and sets
       the port slews to zero. With the derate line deleted, the same probe
       moved the hdll path by 16.6 % at its first stage.
     - ``scripts/check-merge-timing`` and its tests; the fault
       ``writer_drops_derate``
   * - 6
     - Two bytes, NUL and 0xFF, made the flex scanner read past the end of its
       transition table under AddressSanitizer (``make fuzz``, 2026-12-19,
       after 2,241 runs).
     - medium
     - The scanner refuses control bytes with their position and uses flex's
       ``full`` tables.
     - ``tests/cases/bad/fuzz_nul_ff.lib`` in ``BadInput``
   * - 7
     - A table whose values stand in one string, or in strings that follow
       the second index, has the right count but not the rows that OpenSTA
       reads.
     - low
     - ``validate`` checks one string for each point of every axis but the
       last, each as long as the last index.
     - ``tests/cases/bad/values_one_row.lib`` and ``values_by_column.lib``
   * - 8
     - ``scripts/check-annotate`` took the ``capacitance`` of a library's
       ``wire_load`` groups for a pin attribute that the ``rise_fall``
       variant had kept. It showed once the CI sample carried ``ebufn_2``
       Z's rise and fall values and the variant first got that far.
     - medium
     - The script looks for attributes of another form inside ``pin`` groups
       only.
     - ``CheckAnnotate.PassesWithTheUnfilledVariantsListed``, which needs the
       ``rise_fall`` variants to pass
   * - 9
     - The evidence test of the slew-window value kept a reference to a map
       that was a temporary, and crashed in one build.
     - medium
     - The test keeps its own copy.
     - ``Evidence.SlewWindowFromPrintedCharge``
   * - 10
     - The enable delay of ``ebufn_2`` depends on how long Z sat at the far
       rail before the enabling edge (hdll, 85.6 ps, 1.59 fF: 88.0 ps after a
       0.1 ns hold, 97.7 ps from the operating point). With a 0.1 ns hold,
       sign-off's ``arcs`` check missed by 4.6 ps (runs of 2026-12-20).
     - high
     - The bench holds Z at the far rail for 1.5 ns, as sign-off's own bench
       does, and the user guide says so.
     - Sign-off's ``arcs`` check of ``ebufn_2`` in both full libraries and
       samples
   * - 11
     - The path writer and the path judge each declared a ``PinRow`` in
       ``chalk::path`` with other members. Both built and passed their tests
       apart, and linked into one library they broke the one-definition rule,
       which no compiler or linker reports.
     - high
     - The writer's row is ``MeasuredPin``, and the judge's reader is the one
       reader of pin tables.
     - ``PathMeasure`` and ``PathJudge`` unit tests in one binary
   * - 12
     - The committed libraries named no side states under an arc without
       ``when``, so a path tie at ``a2bb2o_1`` B1, whose function gives three
       sensitizing states, could not be checked against the table, and the
       first path writer carried an option to write such a stage anyway.
     - high
     - The characteriser names the side states its tables hold in a comment
       at the top of each such group, the libraries were written again, and
       the option was taken out, so a tie that the library does not name is
       always refused.
     - ``CharacteriserTiming.WhenArcsCarrySdfCondAndOtherArcsNameTheirStates``
       and ``TieCheck.CommittedLibrariesHoldThePathTies``
   * - 13
     - The timing view keeps ``max_capacitance``, which bounds the external
       load, while OpenSTA checks it against the load with Z's own
       capacitance in it. At 135 fF external the hd view was reported over
       its 138.155 fF limit (141.361 fF, an OpenSTA probe of 2026-12-20).
     - low
     - None: the view changes the load index and the ranges only. The user
       guide states the early flag.
     - The user guide, "Timing view of three-state outputs"
   * - 14
     - Falling delays of ``inv_8``, ``nand2_1`` and ``xnor2_1`` bend between
       0.733 and 1.5 ns; hd ``inv_8`` read 3.3 ps fast at 1.0487 ns, 13.15 fF.
     - high
     - Slew intervals gain midpoints where tables miss.
     - ``Evidence.TablesBetweenGridPoints``; ``CellRunGrid`` tests
   * - 15
     - hd ``inv_8`` ``cell_fall`` read 2.321 ps fast (2.316 allowed) at
       0.5458 ns, 12.39 fF, slew and load errors adding.
     - low
     - Grid cell centres are checked, and transients step at most 5 ps.
     - ``CellSplit`` tests; ``Evidence.TablesBetweenGridPoints``
