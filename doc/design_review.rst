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
     - hd ``inv_8`` ``cell_fall`` read 2.321 ps fast (2.316 allowed) at
       0.5458 ns, 12.39 fF, slew and load errors adding.
     - low
     - Grid cell centres are checked, and transients step at most 5 ps.
     - ``CellSplit`` tests; ``Evidence.TablesBetweenGridPoints``
