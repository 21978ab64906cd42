chalk-table user guide
======================

chalk-table reads, writes and characterises Liberty libraries. Its library,
``libchalk``, keeps a Liberty file as a syntax tree in file order, with every
number held as the token that was read, so a file that you only read and write
comes back with the same digits. The characteriser is a client of the same
library. It takes each cell's function, pins and limits from the kit's own
Liberty file, runs ngspice on the netlist that ``signoff extract`` writes, and
builds a new library from its measurements through the same writer. No number
in a written table comes from a kit's table.

The cells so far are ``inv_8``, ``buf_1``, ``nand2_1``, ``xnor2_1``,
``mux2i_1``, ``a2bb2o_1``, ``o211a_1`` and ``ebufn_2`` of ``sky130_fd_sc_hd``
and of ``sky130_fd_sc_hdll`` at the tt corner. Every cell, corner and requirement
that is not built yet stands on ``signoff/pending``.

Building and running
--------------------

You need ngspice, OpenSTA (``sta``), Yosys and ``signoff`` to characterise
and check, and ``$PDK_ROOT`` must hold sky130A and ``sky130_fd_sc_hdll``. The
build's own packages (cmake, g++, make, flex, bison, Boost, zlib, GoogleTest
and ccache) are listed once, in ``scripts/packages.txt``. ``make libs`` and
``make check`` both start with ``scripts/install-packages``, which installs the
missing ones with ``apt-get`` when you run it as root and does nothing when all
are present. Without root it installs nothing, names each missing package with
the ``apt-get`` line to run, and the command stops.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make libs``
     - Builds the tool, extracts the netlists, characterises ``cells/study.txt``
       for both kits at tt and the CI sample, and copies the libraries into
       ``lib/``, which you then commit.
   * - ``make check``
     - Builds, runs the unit tests, characterises the CI sample
       (``cells/ci-sample.txt``) afresh, runs the own checks, runs
       ``signoff run`` on all four configurations and prints the pending list.
   * - ``chalk-table fmt IN -o OUT``
     - Reads a Liberty file (plain or ``.gz``) and writes it back.
   * - ``chalk-table diff A B [--max N]``
     - Compares two Liberty files as Liberty and lists the first differences.
   * - ``chalk-table lookup LIB --cell C --pin Y --related A --table KIND --slew S --load L``
     - Prints one table value at a slew and a load.
   * - ``chalk-table subset LIB --cells FILE [--prefix P] -o OUT``
     - Keeps the header, the library groups and the listed cells.
   * - ``chalk-table scale LIB --factor KIND=F ... [--cells PATTERN] -o OUT``
     - Multiplies chosen table kinds and capacitances by stated factors.
   * - ``chalk-table annotate LIB --measurements FILE [--only FORM] -o OUT``
     - Sets pin capacitances from a measurement file.
   * - ``chalk-table merge BASE OTHER... --name NAME -o OUT``
     - Merges libraries under the base's header and slew derate.
   * - ``chalk-table twins --cells FILE --kit KIT --kit KIT -o OUT``
     - Reports which kit holds each listed cell.
   * - ``chalk-table char``
     - Characterises a cell list of one kit at one corner.
   * - ``make fuzz``
     - Fuzzes the reader and writer with libFuzzer (needs Debian's ``clang``).
   * - ``make bench``
     - Times parsing and writing the hd tt library against OpenSTA.

A syntax error is printed as ``FILE:LINE:COLUMN: message`` and the command
exits with status 2. Every Liberty file is written to a temporary file beside
its target and renamed, so a failed run leaves no partial library.

Reading and writing Liberty
---------------------------

The reader takes every shipped hd and hdll Liberty file on the machine, at
every corner, and ``fmt`` writes each back so that it reads as the same
library: the same groups and attributes in the same order, equal strings,
numbers equal as doubles, number lists inside strings equal element by element
and the same comments in the same places. A number that no operation changed
keeps the digits it was read with. A value that an operation changes is
written with ``%.10g``.

The grammar accepts what the kits hold: groups with several names
(``ff (IQ, IQN)``), simple and complex attributes, ``define``, backslash line
joins, ``/* */`` and ``//`` comments, expressions as values
(``voltage : VDD * 0.9``, kept as text), quoted and unquoted values, and a
semicolon left out at a line end or before a closing brace. Note that OpenSTA
refuses ``//`` comments, so keep them out of files that OpenSTA must read.

A simple attribute can also take an unquoted value with parentheses, such as
``clocked_on : (CLK);``, ``function : A&(B|C);``, ``function : (A&B)';`` or
``function : !(A&B);``. The reader keeps the text from the first parenthesis to
the end of the value as written, joins any names before it with one space, and
writes it back unquoted. The function parser reads it exactly as it reads the
same text in quotes. The parentheses must balance on one line, though a
backslash line join is allowed, and a value that leaves a parenthesis open or
closes one too many is refused at that parenthesis. A value split over a bare
line end inside its parentheses is refused too, although OpenSTA reads it. Note
that Yosys 0.69 refuses an unquoted value that starts with ``!`` before a
parenthesis (it reads ``"!(A&B)"``), so quote such a value in a file that Yosys
must read. A trailing comma before the closing parenthesis of a complex
attribute (``area_parameters (3.0, 5.5, );``) is refused, as OpenSTA refuses
it.

After the grammar, every command that reads a library checks what the grammar
lets through, and stops at the first fault with its ``FILE:LINE:COLUMN``:

.. list-table::
   :header-rows: 1

   * - Check
     - Fault
   * - Table size
     - The count of numbers in ``values`` differs from the product of the
       index lengths, taken from the table or else from its template
   * - Table rows
     - ``values`` does not hold one string for each point of every axis but
       the last, with as many numbers as the last index has (the layout
       OpenSTA reads)
   * - Template
     - The table names no template, or an index that neither the table nor
       its template gives
   * - Numbers
     - An index string, a ``values`` string or an attribute that Liberty
       defines as a number (``capacitance``, ``max_transition``, ``area``,
       the thresholds and more) does not read as a decimal number
   * - Input bytes
     - A control byte other than tab, CR, LF or form feed, a ``.gz`` file
       that is not gzip, or gzip data that ends early or fails its check

A table may name a template that the library does not define, such as a
``fall_constraint (SETUP_HOLD)`` without ``lu_table_template (SETUP_HOLD)``.
Such a file is read and written unchanged, and every command that reads it
prints a warning for each such table, for example::

    lib.lib:46:17: warning: cell inv, pin Y, table cell_rise names template del_9_9, which the library does not define, so its values are not counted against an index

The index and ``values`` strings of such a table must still be lists of
numbers, but their count cannot be judged without the template. ``lookup`` and
the derate conversion of ``merge`` need the table's axes, so they stop with an
error that names the cell, pin and table, and write nothing. ``scale``
multiplies values only and works as usual. OpenSTA 3.1.0 drops such a table
with warning 1253, a ``cell_rise`` and a setup or hold table alike in the
project's cases (``tests/cases/readers``), so define the template in any
library that OpenSTA must time.

A header that lacks an attribute is not a fault of the file, so a library
without ``slew_derate_from_library`` reads and writes unchanged. It is refused
wherever the value is needed, such as by the characteriser, with a message
that names the attribute.

``tests/cases/bad`` holds the garbled libraries that the tests feed to
``fmt``, with the line and column that each message must name in
``expected.txt``.

Comparing libraries
~~~~~~~~~~~~~~~~~~~

``chalk-table diff A B`` compares two libraries by the same rule as the round
trip and prints at most ``--max`` differences (10 unless you say otherwise),
each with its path, then a count::

    $ chalk-table diff tests/cases/diff/base.lib tests/cases/diff/capacitance.lib
    library/cell(X)/pin(A)/capacitance: value 1: '0.0023020000' in first, '0.0024000000' in second
    1 difference

It exits with 0 when the libraries are equal, 1 when they differ and 2 on bad
input. Entries are matched by position, so a group missing in the middle of a
list shows as a name difference with the group that took its place, and the
rest of that list is not compared.

Looking up a table value
~~~~~~~~~~~~~~~~~~~~~~~~

``chalk-table lookup`` prints the value of one table of a timing arc, such as
``cell_rise`` or ``fall_transition``, at an input slew and an output load::

    $ chalk-table lookup lib/hd/tt_025C_1v80.lib --cell sky130_fd_sc_hd__inv_8 \
        --pin Y --related A --table cell_rise --slew 0.03 --load 0.002
    0.02876502447

The value is printed alone with ``%.10g``, so that you can read it from a
script. The arc is the timing group of the pin (a pin inside a bus counts)
whose ``related_pin`` names the related pin. Each axis is matched by its
template variable, so the template may name the slew and the load in either
order. The slew is ``input_net_transition`` (or ``input_transition_time``) and
the load is ``total_output_net_capacitance``. A table over one variable needs
only the argument that matches it, and a table over any other variable, such as
``related_pin_transition`` of a constraint table, is refused. Inside the grid
the value is bilinear. Beyond the grid the end interval is extended linearly,
as OpenSTA does, and an axis with one point is constant. Arguments and result
are in the library's own units, with no conversion and no derate.

When several timing groups match, for example ``when`` arcs or a
``three_state_enable`` arc next to a combinational one, the command lists each
with its location, ``when``, ``timing_type`` and ``timing_sense`` and exits
with 2. You pick one with ``--when`` (the exact string, or ``''`` for the group
without a ``when``), ``--timing-type`` (a group without ``timing_type`` counts
as combinational) or ``--timing-sense``.

Subsetting and scaling a library
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``chalk-table subset`` copies a library with its header, templates, operating
conditions, wire loads and every other library group, but only the cells named
in the list, in the library's own order. The list holds one name a line, and
``#`` starts a comment. With ``--prefix`` you can keep short names in the list,
so that ``--cells cells/twins.txt --prefix sky130_fd_sc_hd__`` picks the six
twins from the hd library. An unknown or repeated name, or an empty list, is
an error.

``chalk-table scale`` multiplies the ``values`` of every table of the given
kinds (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``,
``rise_constraint``, ``fall_constraint``, ``rise_power``, ``fall_power``,
``power``), or the capacitances (``capacitance``, ``rise_capacitance``,
``fall_capacitance``, and both bounds of the two ranges), in every cell or in
the cells whose name matches the shell pattern of ``--cells``. Indexes and
every other number are left as written. A factor that is not a finite number
above zero, an unknown or repeated kind, or a pattern that matches no cell is
an error. Both commands put a comment at the top of the output that records how
it was made.

Annotating capacitance
~~~~~~~~~~~~~~~~~~~~~~

Each characterisation run writes ``measurements.csv`` beside ``pins.csv`` in
its run folder. It holds every capacitance attribute of each measured input
pin, in fF and with the same digits as the written library, and names the run
folder in its ``run`` column. You can also write such a file yourself. Lines
starting with ``#`` are comments, and the first other line must be the header
``cell,pin,attribute,value_ff,value2_ff,run``.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - ``cell``, ``pin``
     - Full cell name and pin name
   * - ``attribute``
     - ``capacitance``, ``rise_capacitance``, ``fall_capacitance``,
       ``rise_capacitance_range`` or ``fall_capacitance_range``
   * - ``value_ff``
     - Value in fF, the lower bound for a range
   * - ``value2_ff``
     - Upper bound of a range, empty otherwise
   * - ``run``
     - Run that measured the value

``chalk-table annotate`` sets each listed attribute on its pin, converted to
the library's ``capacitive_load_unit``. Because OpenSTA uses the ranges over
the rise and fall values, and those over ``capacitance``, whatever their order
in the file, you must keep exactly one form on every pin when you compare the
models. Add ``--only capacitance``, ``--only rise_fall`` or ``--only range`` to
write one such variant. A pin that would be left without the form, an unknown
cell or pin, or a faulty measurement file is reported with its file and line,
and nothing is written.

``scripts/check-annotate`` makes the three variants of each kit's tt library,
cut to the six twins and the sample's cells, from the CI sample's measurement
file, and reads each in OpenSTA and Yosys. The rise and fall variant and the
range variant cannot be made yet, because the kits give ``ebufn_2`` Z a single
``capacitance`` and no pin a range, and the sample does not measure every
twin. Both stand on ``signoff/pending`` for each kit.

Timing view of three-state outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Time a path with ``lib/KIT/timing/tt_025C_1v80.lib``, not with the library
beside it. The libraries under ``lib/KIT/`` index the tables of a three-state
output (``ebufn_2`` Z) by the capacitor placed on Z, which is how sign-off
simulates them, while OpenSTA adds the driving pin's own capacitance to the
net. Timed with the signed-off library, Z's tables would be read at the
external load plus Z's own capacitance, about 6 fF too heavy. The timing view
is the same library with the load index of every table under a three-state
output raised by that pin's capacitance for the same edge, so that OpenSTA's
total load lands on the point that was simulated::

    chalk-table timing-view lib/hd/tt_025C_1v80.lib -o lib/hd/timing/tt_025C_1v80.lib

``cell_rise`` and ``rise_transition`` are shifted by ``rise_capacitance``,
the fall tables by ``fall_capacitance``, and a pin with neither is shifted by
``capacitance``. Each shifted index is written into its table, and the
templates are left alone. OpenSTA adds the upper end of a capacitance range
on a max path and the lower end on a min path, and one index cannot match
both, so in the view a three-state output keeps ``capacitance``,
``rise_capacitance`` and ``fall_capacitance`` and loses its two ranges.
Nothing else changes, and a library with no three-state output comes back
equal under ``chalk-table diff``. A three-state output without capacitance is
an error. ``make libs`` writes the view of each full library and commits it.

A kit's own library already holds Z's offset in its index (hd ``ebufn_2`` A
to Z starts at 3.2537 fF, which is 0.5 fF plus Z's 2.754 fF), so you time it
as shipped and never write a view of it.

``TimingViewSta`` times ``ebufn_2`` from A, with a 0.1 ns slew and 8 fF on Z,
through each kit's view with ``report_dcalc``, for both edges and for min and
max analysis. Each delay and slew must equal the signed-off table looked up
at 8 fF alone within 0.1 %, and in its run of 2026-12-20 all agreed to better
than 0.00001 %. The same test on an unshifted copy of the hd library gave
delays 25.1 % (rise) and 11.2 % (fall) too slow.

The view keeps ``max_capacitance`` as signed off, which bounds the external
load. OpenSTA checks it against the net's total load with Z's own
capacitance in it, so a three-state output is flagged about 6 fF before the
signed-off limit is reached.

Merging libraries
~~~~~~~~~~~~~~~~~

``chalk-table merge`` writes one library named ``NAME`` that holds the cells
of every input. It keeps the header of the first file, the base, and converts
the slews of every other file to the base's ``slew_derate_from_library``. You
merge the hdll and hd tt libraries to compare each hdll cell with its hd twin
in one library::

    chalk-table merge \
        $PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
        --name sky130_hdll_hd_tt_025C_1v80 -o hdll_hd_tt.lib \
        --twins cells/twins.txt --prefix sky130_fd_sc_hdll__ --prefix sky130_fd_sc_hd__

Every other library is matched against what is already merged:

.. list-table::
   :header-rows: 1

   * - Library content
     - Treatment
   * - Units, thresholds, nominal values, operating conditions,
       ``delay_model``, ``bus_naming_style``, ``technology``
     - Must be equal
   * - Groups of the same type and name (cells, templates,
       ``operating_conditions``, ``wire_load``, ``type``,
       ``normalized_driver_waveform``)
     - Kept once when equal, else a clash
   * - ``voltage_map``, ``library_features``, ``define``
     - Joined by name (``define`` by name and group)
   * - Cell and pin defaults such as ``default_max_transition``
     - Written into the other library's cells and pins that lack the
       attribute, when the value differs from the base's
   * - ``default_leakage_power_density`` and other ``default_*``
     - Must be equal
   * - Anything else, such as ``driver_model``
     - The base's value is kept and the difference is printed as a note

When a ``define`` differs only in its type, the base's type is kept if every
use in the other library parses under it, and a note says so. Groups are
compared as written, before any conversion. Groups that read the same but
hold slews under two different derates are a clash, because one copy would
carry the wrong slews.

When the derates differ, every slew number of the other library is multiplied
by its derate divided by the base's: the indexes of the axes
``input_net_transition``, ``related_pin_transition``,
``constrained_pin_transition`` and ``input_transition_time``, the values of
``rise_transition`` and ``fall_transition``, ``max_transition``,
``default_max_transition`` and the slew index of
``normalized_driver_waveform``. Template indexes are placeholders and are
never converted. A table that takes its index from a template gets the
converted index written into the table itself. Converted numbers are written
with ``%.10g``, and every other number keeps its digits. hd states its slews
at 1.0 and hdll at 0.75, so with hdll as the base the hd slews are multiplied
by 1.333333333, and with hd as the base the hdll slews by 0.75. A
``min_transition`` stops the merge when the derates differ.

The command prints the cells from each source, the groups kept once, every
note and the count of converted numbers of each kind. The top of the written
file names the sources, the factor and the command. With ``--twins FILE`` and
one ``--prefix`` for each input, base first, it also lists each twin and which
source has it, and names the twins missing from each source. A twin that no
source has is an error. Every header difference, clash and unknown twin is
listed in one message, and the command then exits with 2 and writes nothing.

Note that a merged library also changes what a port slew of your SDC means
for the other kit's cells, because OpenSTA reads ``set_input_transition`` in
the library's slew convention. A run of the check below on 2026-12-20, made
once with the port slews of ``tests/cases/sta/path.sdc`` (0.05 ns), moved the
first hd stage by 11.8 % through an hdll-based merge. Set port slews in the
base's convention, or drive the ports from a cell.

``scripts/check-merge-timing`` merges the two tt libraries in both orders and
times the seven-cell path of each kit (``tests/cases/sta``) through each
merged library and through its source. Every stage output must arrive within
0.1 % of the source's, for a rising and a falling launch. OpenSTA applies
``slew_derate_from_library`` only where it reduces a wire with resistance, so
the check puts the same RC wire on every net and sets the port slews to zero,
which reads the same under any derate.

Listing twins
~~~~~~~~~~~~~

``chalk-table twins`` reports which kit's Liberty file holds each cell of a
list of short names at one corner. ``make libs`` writes ``reports/twins.md``
for the study cells at tt::

    chalk-table twins --cells cells/twins.txt --kit kits/hd --kit kits/hdll \
        --corner tt -o reports/twins.md

The report has a row for each cell and a column for each kit. Below the table,
every twin that a kit lacks is named as that kit would name it, for example
``sky130_fd_sc_hdll__a2111o_1``. A cell that no kit holds stops the command,
and nothing is written. ``$PDK_ROOT`` must be set, and every kit's Liberty
file must lie under it, because the report names them with ``$PDK_ROOT``.

Characterising cells
--------------------

::

    chalk-table char --kit kits/hd --corner tt --cells cells/ci-sample.txt \
        --out build/char/hd/sample/tt --lib build/lib/hd/sample/tt_025C_1v80.lib --jobs 2

A kit file (``kits/hd``, ``kits/hdll``) names the cell prefix, the LEF, the
device models and, for each corner, the kit's Liberty file and the model
section. Paths are written under ``$PDK_ROOT``. The netlists are read from
``build/extracted/CELL.spice``; run ``make extract`` first.

Each cell at each corner is one ngspice session in its own folder under
``--out``. The session loads the device models once, from ``cell.cir``, where
every input pin has a source of its own, and then receives the control blocks
filled from ``decks/switching.ctl``, ``decks/held.ctl`` and ``decks/free.ctl``,
and for a three-state output also from ``decks/enable.ctl``,
``decks/disable.ctl`` and ``decks/output.ctl``. A three-state cell's
``cell.cir`` also holds the release switch of ``decks/three_state.cir``.
Each block sets the side inputs to one state with ``alter``, ramps the pin
under test and loops over its points with ``foreach``. ``--jobs N`` runs at
most N sessions at once, longest first, and prints a line as each ends.

Arcs and side states
~~~~~~~~~~~~~~~~~~~~

The arcs come from the kit's ``function`` of the output. For each input, the
states of the other inputs in which the output depends on it are its
sensitizing states, and the truth table gives the sense in each. An input
whose sense is the same in every sensitizing state gets one timing group with
no ``when``, whose tables hold at each point and output edge the delay of the
slowest state and the transition of that same state, as sign-off simulates
it; ``cell_rise`` and ``cell_fall`` may come from different states. An input
whose sense changes with the state (the inputs of ``xnor2_1``, the select of
``mux2i_1``) gets one timing group for each sensitizing state, with its
``when`` and its own tables.

Each ``when`` is written with an ``sdf_cond`` of the same state in SDF's
syntax (``when : "!A0&A1"`` gives ``sdf_cond : "A0==1'b0&&A1==1'b1"``).
Without it OpenSTA's ``write_sdf`` writes the ``IOPATH`` lines of a pin's
``when`` groups with no ``COND``, and ``read_sdf`` applies the last of them to
every arc of that pin with no warning. A group without ``when`` whose input
has side inputs begins with a comment that lists the side states its tables
hold, which are those that the screen kept. The timed path checks its ties
against it::

    /* Side states in the tables, slowest at each point: A1_N&!A2_N&B2, ... */

.. list-table:: Blocks of a session
   :header-rows: 1

   * - Block
     - Run for
     - Gives
   * - ``switching``
     - Every sensitizing state of every input, first at the five screening
       points, then over the whole grid for the states kept
     - Delays, transitions and the switching capacitance
   * - ``held``
     - Every sensitizing state, over the slews, output clamped
     - The held capacitance
   * - ``insensitive``
     - Every state in which the output does not depend on the input, over
       the slews, output free (``decks/free.ctl``)
     - The capacitance that the pin shows in that state
   * - ``enable``
     - Each level of the data input of a three-state output, over the whole
       grid, output held at the far rail and released before the enabling
       edge (``decks/enable.ctl``)
     - Enable delays and transitions, and the enable pin's switching
       capacitance
   * - ``disable``
     - Each level of the data input, over the slews, output held 10 % of the
       swing off its driven rail by the clamp source (``decks/disable.ctl``)
     - Disable delays
   * - ``output``
     - Each level of the data input with the driver disabled, over the
       slews, the output ramped by the clamp source (``decks/output.ctl``)
     - The three-state output's capacitance

.. list-table:: Files of a run
   :header-rows: 1

   * - File
     - Contents
   * - ``CELL/cell.cir``
     - The circuit deck with the one model load
   * - ``CELL/session.ctl``
     - Every control block sent, in order; ``ngspice -p < session.ctl`` after
       ``source cell.cir`` replays the session
   * - ``CELL/ngspice.log``
     - Everything ngspice printed, with a ``* block N: LABEL`` line before each
       block's output
   * - ``runs.log``
     - Wall time, analysis time and model loads of each session, or its
       failure, and the screen of each input
   * - ``capacitance.csv``
     - Every capacitance case: cell, pin, side state (as a ``when``), edge,
       case (``switching``, ``held``, ``insensitive`` or ``disabled``), slew, load, and for each of
       the two windows the charge, the voltage and the capacitance, with the
       log, block and point that printed it
   * - ``pins.csv``
     - Each pin's switching and held values at the middle point, the state
       they come from, their difference (the Miller part) and the least and
       greatest case
   * - ``measurements.csv``
     - The five capacitance attributes of every pin as written, for
       ``annotate``

A failed ``meas`` or a missing result line fails only its arc: the arc is
left out of the library and listed by cell, output, related pin and ``when``,
with its deck and log, in ``runs.log`` and on the terminal. A state that fails
fails the single arc that holds it. A pin whose capacitance case failed is
written without any capacitance and is listed too. An ngspice error, a garbled
result line, an unsettled output or a session that dies fails the whole cell.
No value is filled in. Whatever passed is still written, and ``char`` exits
with status 1 when anything failed.

Thresholds and the input ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The eight threshold attributes and ``slew_derate_from_library`` are read from
the kit's Liberty header of the same corner. A header that lacks one of them is
an error that names it; no Liberty default is assumed. The supply and the
temperature come from the kit's default operating conditions.

The input is a straight ramp whose 0 to 100 % time is
``slew * derate / (upper - lower)``, with the slew thresholds as fractions. For
hdll (derate 0.75, thresholds 20 and 80 %) a slew index of 0.1 ns is a ramp of
0.125 ns. Delays are measured between the input's and the output's delay
thresholds. A transition written to a table is the time between the output's
slew thresholds divided by the derate.

Each transient carries a rising and then a falling input edge, so one run
gives both output edges. Each edge has its own window, long enough for the
output to settle; the output must lie within 1 % of the supply of its rail at
the end of each window.

A ``switching`` or ``enable`` transient steps at most a twentieth of the
ramp, a hundredth of its window or 5 ps, whichever is least. The grid is
checked on these runs, so they must be as fine as the bench's. On hd
``inv_8``, a hundredth of the window alone left slow delays up to 1.5 ps and
transitions up to 6 ps off the runs at 5 ps (a probe of 2026-12-21).

The grid
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Axis
     - Rule
   * - Slew
     - 8 points, geometric, from 10 ps to the input pin's ``max_transition``,
       and a midpoint in each interval where the tables need one
   * - Load
     - Geometric from 0.5 fF to ``max_capacitance``, with the fewest points
       that keep each load at most 1.9 times the one before it, and a
       midpoint in each interval where the tables need one
   * - ``max_capacitance``
     - The least load, over every sensitizing state of every input, at which
       the larger output transition reaches the output pin's
       ``max_transition`` at the middle slew (index 4 of the 8 geometric
       slews), found by the session itself to within 0.1 %

All arcs of an output share one grid. Before a table is written, the grid is
checked between its points. A point between grid points is simulated in every
state, and it misses when the table's value there, interpolated from the grid,
differs from the run (the slowest state's for an arc without ``when``) by more
than 5 % or 2 ps, whichever is larger, for a delay or a transition of either
output edge.

The loads are checked first, at the midpoint of each load interval along the
slowest-slew row. A load midpoint that misses becomes a load at every slew.
Then every grid cell, the rectangle between two neighbouring slews and two
neighbouring loads, is checked at three points: the midpoint of its slew
interval on each of its two loads, and its centre, the midpoint of both
intervals, where the errors of the two axes add up. A cell that misses gains
the midpoint of one axis. A slew midpoint that misses counts for the slews,
and a centre that misses counts for the axis with the larger share of its
error. The slews' share is the error of the two slew midpoints, interpolated
to the centre's load, and the loads' share is the rest. The largest miss in
the cell, over every table and as a fraction of its bound, gives the axis. A
new slew takes its runs from the slew midpoints as its row, and a new load is
swept at every slew. The new cells are checked in turn, and after four rounds
with a miss the cell fails. Grid values are rounded to six significant digits
before they are simulated, so the written index is the simulated one.

In the ``make libs JOBS=6`` run at 83f2bc8 (2026-12-21, the line that ``char``
prints for each cell), the grid check added 1.1166 ns, between 0.733198 and
1.5 ns, to hd ``inv_8``, ``nand2_1`` and ``xnor2_1`` and to hdll ``inv_8`` and
``nand2_1``, whose falling delays bend there, and no other point. Every other
cell kept the 8 geometric slews. hd ``inv_8`` has 14 loads up to 1.13536 pF
and hdll ``inv_8`` 13 loads up to 0.794387 pF, and no load was added in either
kit.

``Evidence.TablesBetweenGridPoints`` judges the committed full libraries at
points that the characterisation never simulated, two inside every grid cell
of every table of every combinational arc: the geometric middle of the slew
interval and of the load interval, and the arithmetic middle of the slew
interval 0.4 of the way through the load interval in log terms. The second
lies where the errors of both axes add up against the least allowance, below
the centre in load because the allowance grows with the delay. Each state
that the arc holds is run directly in ngspice, one session a cell with every
state side by side, and the table must lie within 5 % or 2 ps of the slowest
state's delay and of that state's transition. The bench also runs four grid
points a cell, around the middle load in the slowest slew interval. Its
longest time step is 5 ps, as the characteriser's is, and lies within 0.03 ps
of a 0.5 ps step (hdll ``nand2_1`` at 1.05 ns and 0.67 fF, in a probe of
2026-12-21).

.. list-table:: Worst table value between grid points, ``.ci/run`` at 83f2bc8 (2026-12-21)
   :header-rows: 1

   * - Kit
     - Points
     - Values
     - Worst
     - Error (ps)
     - Allowed (ps)
   * - hd
     - geometric middles
     - 5,432
     - ``inv_8`` A ``cell_fall``, 0.5126 ns, 13.15 fF
     - 2.254
     - 2.436
   * - hd
     - slew middles, 0.4 through the loads
     - 5,432
     - ``inv_8`` A ``cell_fall``, 0.5458 ns, 12.39 fF
     - 2.206
     - 2.316
   * - hdll
     - geometric middles
     - 5,132
     - ``inv_8`` A ``cell_fall``, 0.5126 ns, 7.93 fF
     - 1.712
     - 2
   * - hdll
     - slew middles, 0.4 through the loads
     - 5,132
     - ``inv_8`` A ``cell_fall``, 0.5458 ns, 7.46 fF
     - 1.675
     - 2

In the same run the tables and the bench agreed within 1e-13 ps on the grid.

Screening side states
~~~~~~~~~~~~~~~~~~~~~

Before the grid is swept, every sensitizing state of an input that has one
timing group without ``when`` is simulated at the four grid corners and the
middle point (slew index 4 of 8, load index ``loads / 2``). A state is kept
when, at one of these points or more and for either output edge, its delay is
at least the slowest state's delay less 2 % of that delay's size (the size,
because a delay can be negative at a slow ramp into a light load). Only the
kept states are swept over the whole grid and the load midpoints. A ``when``
group holds one state, so it is not screened. The screening runs are grid
points and are not run again, so a screen that drops nothing adds no
transient.

In the ``make libs`` runs of 2026-12-20 the screen dropped no state of
``mux2i_1``, ``a2bb2o_1`` or ``o211a_1`` in either kit (``runs.log``), so all
34 sensitizing states were swept over the whole grid.

A dropped state still counts for the pin's capacitance. Its five screening
transients are switching cases and its held sweep is run, so the ranges span
every case of every state. ``rise_capacitance`` and ``fall_capacitance`` come
from the state that the table holds at the middle point, which the screen
keeps; the cell fails if a dropped state turns out slower there. A screening
run that fails fails its arc, as any failed measurement does. The screen of
each input is printed under the cell's progress line and written to
``runs.log``::

    sky130_fd_sc_hd__mux2i_1 screen Y from A0: kept !A1&!S, A1&!S; dropped none

Input capacitance
~~~~~~~~~~~~~~~~~

The capacitance of an input edge is the charge that the input source delivers
from the start of the ramp to the input's delay threshold, divided by the
voltage change over that window (0.9 V at 1.8 V and 50 %). The window ends at
the delay threshold because that is the load the driving cell sees up to its
own output delay point. Charge over the whole ramp gives rise and fall values
that are equal by construction once the output settles before the ramp ends:
the falling edge returns the charge that the rising edge delivered. The
``window`` bench of ``signoff/hd-sample.toml`` keeps that case. In the
sign-off run of ``make check`` on 2026-12-19 it gave, at 2.5 ns ramps, a split
between rise and fall of 0.056 % over the whole ramp and 45.4 % over the
window.

.. list-table::
   :header-rows: 1

   * - Case
     - How it is measured
   * - Switching
     - From the same transients as the delay tables, so it has a value at
       every slew and load
   * - Held
     - The output is clamped at the rail it starts each edge on, by an ideal
       source behind 1 mΩ, and the slews are swept with no load. The clamp
       moves the node by microvolts; a clamped output that moves by more than
       1 mV fails the cell.
   * - Insensitive
     - In each state where the output does not depend on the pin, the slews
       swept with the output free and no load (``decks/free.ctl``)
   * - Miller part
     - Switching less held, at the same slew and state

Each case also has a slew-window value: the charge between the input's
crossings of the two slew thresholds, divided by the voltage between them.
Much of the Miller charge arrives after the delay threshold, so one value
cannot give a driver both its delay and its slew. Liberty carries the
delay-window value, and ``capacitance.csv`` keeps both.

.. list-table:: Attributes of an input pin
   :header-rows: 1

   * - Attribute
     - Value
   * - ``rise_capacitance``, ``fall_capacitance``
     - Switching value at the middle grid point (the middle of the 8
       geometric slews, load index ``loads / 2``), in the sensitizing state
       whose delay, for the output edge that this input edge causes, is
       greatest there
   * - ``capacitance``
     - Mean of the two
   * - ``rise_capacitance_range``, ``fall_capacitance_range``
     - Least and greatest of every switching, held and insensitive case of
       that edge, in every state

The lower bound of a range is taken over every case, not over the held cases
alone. At fast ramps the free output bumps towards the input through the
gate-drain capacitance, and the switching value falls below the held one: in
the ``make libs`` run of 2026-12-19, hd ``inv_8`` A gave 14.05 fF switching
and 17.18 fF held on the rising edge at 10 ps and 0.5 fF.

Note that OpenSTA uses only the ranges when they are present, so a library
with all five attributes times with the ranges.

Three-state outputs
~~~~~~~~~~~~~~~~~~~

A three-state output (``ebufn_2``, ``three_state : "(TE_B)"``) is timed only
in the states in which it is enabled. The data input gets a
``combinational`` group as any other cell. The enable gets a
``three_state_enable`` group with the sense of the enable (Z turns on as TE_B
falls, so ``negative_unate``) and a ``three_state_disable`` group with the
sense of ``three_state`` in TE_B (``positive_unate``). Each output edge comes
from one level of A, following Liberty's convention:

.. list-table::
   :header-rows: 1

   * - Group
     - ``cell_rise``
     - ``cell_fall``
   * - ``three_state_enable``
     - Z to 1, A high
     - Z to 0, A low
   * - ``three_state_disable``
     - 0 to Z, A low
     - 1 to Z, A high

Sign-off simulates an enable with the output starting at the rail opposite
to the one it is driven to. The bench holds Z there with a switch
(``Srelease``, 1 Ω on, 100 GΩ off) between Z and the clamp source. In each
enable transient TE_B first rises, which disables the driver, and 0.1 ns after
that ramp ends the switch closes and holds Z at the far rail for 1.5 ns. It
opens 10 ps before TE_B starts to fall, so only the load is on Z during the
enabling edge. The hold time matters because the node between the two output
transistors discharges slowly through the transistor that A turns on: on
hdll at 85.6 ps and 1.59 fF the enable delay was 88.0 ps after a 0.1 ns hold,
92.4 ps after 1.5 ns and 97.7 ps from the operating point. Sign-off's own
bench holds its output about 1.5 ns, and the enable tables follow it.

A disabled output floats at its old level and crosses no threshold, and
sign-off does not simulate ``three_state_disable``. The disable delay is
therefore defined here as the driver's turn-off. The clamp source holds Z at
10 % of the swing from the rail it is driven to (1.62 V with A high and
0.18 V with A low at tt), so that the driver delivers a current into it, and
TE_B rises once. The delay runs from TE_B's delay threshold crossing until
that current has fallen to 10 % of its value before the edge. The last time
it falls through that level is taken, and the current must still lie within
10 % of its old value at the end of the window, 1 ns after the ramp, or the
arc fails. A failed arc is left out and listed with its deck and log, and
no value is filled in. The time step is the ramp over 50 and at most 2 ps.

Because the source holds Z, the load plays no part, and the disable group
holds ``cell_rise`` and ``cell_fall`` over the input slew alone, on a
template of its own (``disable_CELL``, with ``input_net_transition`` as its
only variable). Both kits' own disable tables are flat along their load
axis. An earlier definition timed Z's move away from its rail against a
pull resistor to the opposite rail, and its tables measured the resistor and
the load rather than the cell (design review, finding 15). At slow ramps the
driver is off before TE_B reaches its threshold, so the 1 to Z delay becomes
negative, and its sign is kept, as in the kits' tables. The disable is
measured in transients of its own, because a source on Z would change the
enable edge.

.. list-table:: ``ebufn_2`` disable at tt, ``make libs`` run of 2026-12-20
   :header-rows: 1

   * - Slew (ns)
     - hd 0 to Z (ps)
     - hd 1 to Z (ps)
     - hdll 0 to Z (ps)
     - hdll 1 to Z (ps)
   * - 0.01
     - 50.2
     - 20.5
     - 50.4
     - 24.4
   * - 0.175
     - 101.3
     - 18.0
     - 92.2
     - 24.7
   * - 1.5
     - 125.9
     - -46.5
     - 127.6
     - -49.7

The kits' own tables give 0 to Z of 47 ps at 0.01 ns and 159 ps (hd) and 149
ps (hdll) at 1.5 ns. ``Evidence.DisableAgainstSecondSimulation`` times both
edges again at the middle slew (0.175 ns) in a deck of its own. In its run of
2026-12-20 on the CI sample it gave 101.2 and 18.0 ps on hd and 92.1 and 24.8
ps on hdll, each within 0.05 ps of the table, so the two edges lie 83 ps (hd)
and 67 ps (hdll) apart there and a swap of them would show. The group also
holds scalar zero transitions, because OpenSTA warns about a group without
them and no transition of a floating output is measured.

Z gets ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` (and
ranges, by the rule for inputs) with the driver disabled. TE_B is held high,
A is set to each level, and the clamp source ramps Z with no load over the
slews, in the same two windows as an input. ``rise_capacitance`` and
``fall_capacitance`` are the middle-slew values of the level of A that gives
the larger value, because a disabled driver on a bus can sit at either level.
The two levels differ by more than a factor of two. In the ``make libs`` run of 2026-12-20 hd Z has 5.53 fF rising
and 6.36 fF falling, and about 2.1 fF at the other level, against the kit's
single ``capacitance`` of 2.754 fF.
The rows are case ``disabled`` in ``capacitance.csv``. TE_B's own switching
cases come from the enable transients. Where both levels of A give a TE_B
edge, its value is the larger of the two. A has no case with TE_B high,
because Z floats there, and TE_B has no insensitive state.

The tables of Z are indexed by the capacitor placed on Z, which is how
sign-off simulates them, and every library directly under ``lib/KIT/``
follows that convention. OpenSTA adds the driving pin's own capacitance to
the net, so the library that OpenSTA times is the timing view under
``lib/KIT/timing/`` (see "Timing view of three-state outputs").

Timed path
----------

The six study cells are timed in series, as a user would time them, and the
same circuit is simulated in ngspice on the extracted netlists. The path is
described once, in ``cells/path.txt``, and every other file is written from
it for each kit.

.. list-table:: The path of ``cells/path.txt``
   :header-rows: 1

   * - Stage
     - Cell
     - Entry pin
     - Ties
     - Net to the next stage
   * - u1
     - ``inv_8``
     - A
     - none
     - 200 Ω, 6 fF
   * - u2
     - ``a2bb2o_1``
     - B1
     - A1_N=1, A2_N=1, B2=1
     - 300 Ω, 5 fF
   * - u3
     - ``mux2i_1``
     - S
     - A0=0, A1=1
     - 250 Ω, 4 fF
   * - u4
     - ``xnor2_1``
     - B
     - A=1
     - 300 Ω, 5 fF
   * - u5
     - ``o211a_1``
     - A1
     - A2=0, B1=1, C1=1
     - 400 Ω, 6 fF
   * - u6
     - ``ebufn_2``
     - A
     - TE_B=0
     - 8 fF on ``path_out``

``path_in`` is driven with a slew of 0.1 ns in the library's terms. Each net
is one resistor with half its capacitance at either end. A line of the path
file is ``input_slew_ns``, ``output_load_ff`` or ``stage`` with the cell
(without the kit's prefix), the entry pin, the output, the ties as
``PIN=0,PIN=1`` (or ``-``) and the net's resistance in Ω and capacitance in fF
(two dashes on the last stage).

A tie that sensitizes a stage but differs from the state its table holds
times the stage against another state (hdll ``a2bb2o_1`` at A1_N with B2 low
is 83.8 ps faster than its table), so every tie must be exactly a state that
the entry arc's table holds. For a ``when`` group that is its ``when``. For a
group without ``when`` it is one of the side states that the comment at the
top of the group lists, or the one sensitizing state when the input has only
one. ``chalk-table path-write`` refuses any other tie, a side input left
untied and a tie that turns a three-state output off.

.. list-table:: Files that ``path-write`` writes for one kit
   :header-rows: 1

   * - File
     - Contents
   * - ``path.v``
     - Module ``path``, instances u1 to u6, nets n1 to n5, ties as ``1'b0``
       and ``1'b1``
   * - ``path.sdc``
     - A virtual clock, zero input and output delays, the input slew and the
       output load, in the library's units
   * - ``path.spef``
     - Nets n1 to n5, each with its resistor and a capacitor at either pin
   * - ``path.cir``
     - The same instances on the extracted netlists, with the same RC, the
       ties on the supplies, a rising and then a falling launch at
       ``path_in`` (a straight ramp, stretched by the derate as in the
       characteriser) and a ``meas`` of every threshold crossing at every
       stage pin

``scripts/check-path`` (``make path``, a stage of CI) runs the whole path for
both kits side by side. For each kit it checks that the committed timing
view is the one that ``chalk-table timing-view`` writes from the committed
library, writes the files above, runs ngspice with one thread and reads the
crossings with ``chalk-table path-measure``. OpenSTA then runs
``sta/path.tcl`` three times: on the timing view with the SPEF, writing SDF
with 6 digits in ns; on the view with that SDF read back instead of the SPEF;
and on the kit's own library as shipped, with the SPEF. Every OpenSTA command
runs under a check that stops the script at any ``Warning`` or ``Error``.
``chalk-table path-judge`` compares the runs and writes each kit's section of
the report.

.. list-table:: What fails the path
   :header-rows: 1

   * - Check
     - Limit
   * - Path delay from OpenSTA on the timing view against ngspice, each launch
       and kit
     - 10 %
   * - Arrival at every stage pin after the SDF round trip against the SPEF
       run
     - 0.1 ps
   * - A warning or error from OpenSTA, a missing arrival, a missing or
       failed ngspice measurement, a line that no reader knows
     - none allowed
   * - ``reports/path.md`` against the run, but for the line that names the
       commit and date
     - equal

``make path-report`` writes ``reports/path.md`` from a run, and ``make libs``
ends with it. Each kit's section gives, for each launch, every stage's delay
and output slew from OpenSTA beside ngspice, the delay of the net after it,
and the delay that the kit's own library gives for the same stage.

.. list-table:: Path delay, ``make path-report`` at b2b0ed7 (2026-12-21)
   :header-rows: 1

   * - Kit
     - Launch
     - OpenSTA (ps)
     - ngspice (ps)
     - Error
     - Kit library, as shipped
   * - hd
     - rise
     - 1221.0
     - 1210.8
     - +0.85 %
     - -4.65 %
   * - hd
     - fall
     - 955.0
     - 978.0
     - -2.35 %
     - -5.05 %
   * - hdll
     - rise
     - 1373.8
     - 1355.2
     - +1.37 %
     - -6.53 %
   * - hdll
     - fall
     - 1065.5
     - 1092.3
     - -2.45 %
     - -7.56 %

The stages show where the remaining error lies. The largest is ``o211a_1``
on the rising launch, +21.9 ps (hd) and +26.9 ps (hdll), and it comes from the
slew that OpenSTA carries out of ``xnor2_1`` (see below), which alone makes
that stage 25.4 ps and 30.6 ps slower. Next is ``xnor2_1`` on the falling
launch, -12.9 ps (hd) and -17.3 ps (hdll), where the slew that reaches it from
``mux2i_1`` is 12.00 % and 12.85 % faster in OpenSTA than in ngspice. Every
other stage lies within 7.1 ps. ``ebufn_2`` is 7.1 and 4.4 ps fast on hd. Timed
with the signed-off library instead of the view, the same scripts gave it
40.4 and 18.5 ps slow and the hd rising path 4.78 % slow (2026-12-20).

OpenSTA 3.1.0 takes a pin's slew as the worst over every arc into it,
including a ``when`` arc that a tie constant disables. ``report_edges`` shows
such an arc as disabled by a constant, and ``report_slews`` still carries its
slew, and ``set_case_analysis`` does not change it. On this path ``xnor2_1``
B to Y with A tied high gets the slew of the ``!A`` arc. No table can correct
it. The report names every stage whose slew in OpenSTA differs by more than
5 % from the slew that OpenSTA's delay calculator gives for the arc that the
ties enable, and it gives the effect on the next stage: that stage's delay
looked up in its table at both slews.

``write_sdf`` writes a ``COND`` for an arc only from its ``sdf_cond``.
``PathSta.SdfRoundTripMovesArrivalsWithoutSdfCond`` reads the path back from
a copy of the committed library without ``sdf_cond``, and in its run of
2026-12-20 the arrivals moved by up to 28.0 ps (hd) and 38.2 ps (hdll) with no
warning. With ``sdf_cond`` the worst difference was 0.0014 ps.

Sign-off simulates no wire, so one figure of the path is compared with a
closed-form one. ``PathSta.WireDelayIsTheElmoreDelayOfItsNet`` compares
OpenSTA's delay on every net with R (C/2 + C\ :sub:`pin`), from the path
file's R and C and the load pin's capacitance as OpenSTA takes it (the upper
end of the pin's range for its edge, on a max path). OpenSTA's
``dmp_ceff_elmore`` calculator reduces such a net to a pi model, which is
exact for one resistor, and delays the load by the Elmore delay behind the
driver's waveform. The test allows 5 % or 0.1 ps, whichever is larger, and a
factor of 2 in R or C fails it. In its run of 2026-12-20 OpenSTA lay 0.04 to
0.28 % under the formula (hd n2 rising: 1.956 ps against 1.960 ps).

Checks
------

.. list-table::
   :header-rows: 1

   * - Check
     - What fails it
   * - ``scripts/check-liberty LIB...``
     - Any warning or error from OpenSTA's ``read_liberty`` or Yosys's
       ``read_liberty -lib``, a missing file, or a file with no cell
   * - ``build/chalk_evidence``
     - Charge over swing worked from the printed charge against the written
       capacitance; the slew-window value worked from the printed charges;
       a transition worked from the printed crossings and the derate; the
       pin's value taken from the state whose delay is greatest at the middle
       point; the Miller part against a second simulation with an ideal
       clamp; ``max_capacitance`` against a direct run; one model load a
       session; the table of an arc without ``when`` against one direct run
       of each sensitizing state at one grid point, to show that it holds
       the slowest; the delay and transition tables of every combinational
       arc of both committed full libraries between grid points (R10: 5 %
       or 2 ps, worst case, see "The grid"); both edges of each disable
       table at its middle slew
       against a simulation of its own, whose current waveform is read back
       and whose crossing is found by the test (3 % or 2 ps), with the two
       edges apart there; a three-state output's
       capacitance from the printed charge, and against the time that a
       resistor takes to charge it and a capacitor of the written value
       (5 %, where a halved or doubled capacitor misses); every pin's
       capacitance off the grid against direct
       runs, in every side state and case (switching, held, insensitive),
       for both windows (R7: 5 % or 0.1 fF, worst case); the median error of
       every pin against the kit's capacitance, for the sample and the
       committed full library (R8: 25 %, per kit and edge, with histograms in
       ``build/reports/capacitance-vs-kit-KIT.txt``); and, after sign-off,
       the netlists that sign-off simulated against the ones the
       characteriser included. ``CHALK_EVIDENCE_BUILD`` names another build
       folder to read. ``reports/capacitance.md`` must name no miss and the
       sha256 of both committed full libraries.
   * - ``scripts/check-path BUILD/chalk-table OUT``
     - A path delay more than 10 % from ngspice, an SDF arrival more than
       0.1 ps from the SPEF run, any OpenSTA warning or error, a missing or
       failed measurement, a committed timing view that differs from a fresh
       one, or ``reports/path.md`` differing from the run
   * - ``scripts/check-pending``
     - A missing or garbled pending list, or an accuracy gate on it

The CI sample carries only the cells of ``cells/ci-sample.txt``, so the off-grid
gate of the full libraries runs in ``make libs``. With ``CHALK_EVIDENCE_RUN=full``
the evidence binary reads ``BUILD/char/KIT/tt`` and ``BUILD/lib/KIT`` instead of
the sample, refuses a built library that differs from the one under ``lib/``,
and writes ``reports/capacitance.md`` (``CHALK_EVIDENCE_REPORT`` names another
file). The report gives, for each kit and window, the count of cases, the worst
case and its allowance, and the sha256 of the library it judged. In CI a test
reads it and fails when it names a miss, when a section is missing, or when a
committed full library no longer has the sha256 it names, so a library that is
committed without its gate fails.

Sign-off
--------

``signoff`` is the project's sign-off. Each kit has a configuration for its
full library (``signoff/hd.toml``, ``signoff/hdll.toml``, judging ``lib/``) and
one for its CI sample (``signoff/hd-sample.toml``, ``signoff/hdll-sample.toml``,
judging the sample as just built and tying it to its committed copy under
``lib/KIT/sample`` with ``[[rebuilt]]``). Each includes its locked limits file,
copied unchanged from the shared lock. The limits set ``parasitics = "c"``, so
sign-off simulates the same C-only extraction that the characteriser reads.

Only a run whose last line is ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN``
means that everything that failed stands on ``signoff/pending``. No delay,
slew or median check may stand there.

Continuous integration
----------------------

``.ci/run`` runs ``scripts/install-packages``, refuses to start without
ngspice, ``sta``, ``yosys``, ``signoff`` and ``$PDK_ROOT``, and calls
``make check``. That target runs its stages in turn, prints the time of each
as it ends and lists them all at the end. The whole run must end within 60
minutes on 2 cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it runs
     - Time
   * - ``tool``
     - the package check, configure and build
     - 321 s
   * - ``unit``
     - ``ctest``
     - 97 s
   * - ``extract``
     - ``signoff extract`` for both kits
     - 6 s
   * - ``sample``
     - the CI sample of both kits, one kit a worker
     - 903 s
   * - ``own-checks``
     - OpenSTA, Yosys, annotate, merge timing and ``chalk_evidence``
     - 1,160 s
   * - ``path``
     - ``scripts/check-path`` on the committed libraries of both kits
     - 37 s
   * - ``signoff``
     - ``signoff run`` on the four configurations and the evidence after it
     - 77 s

The times are those of ``.ci/run`` at 83f2bc8 on a fresh clone with an empty
``HOME``, held to 2 cores with ``taskset -c 0,1`` while ``make libs`` ran on
six of the machine's other cores (2026-12-21, 2,601 s in all). Of the
``signoff`` stage, the ``faults`` check of ``signoff/hdll-sample.toml`` took
26 s in that run. Of ``own-checks``, ``Evidence.TablesBetweenGridPoints`` took
771 s (397 s hd, 374 s hdll), and
``CheckPathRun.ReportThatDiffersFromTheRunFails``, which runs the whole path
once more on a copy of the project, 26 s.

The build compiles through ccache, into ``build/ccache``. Sign-off builds each
planted fault in a copy of the project, configuring a ``build-fault`` folder
from nothing, and that build uses the copied ``build/ccache``. ccache hashes
paths under the source folder relative to it (``base_dir``), checks no header
times, and runs with the locale unset, so the copy compiles only the patched
source and ``tests/paths.cpp``, the one test source that is given the build's
paths. The locale matters because sign-off's Python sets ``LC_CTYPE`` for its
children where the caller set no locale. The fault builds of the run at
2793383 compiled afresh for that reason, and a repeat of the check in the same
clone under ``env -i`` counted every compile but the cache's own two as a miss. With the locale unset, the
``faults`` check took 27 s on 2 cores (``signoff run signoff/hdll-sample.toml
--only faults`` in a fresh clone of 1c56fb5 built with ``make tool``, both
under ``env -i`` and ``taskset -c 4,5``, 2026-12-20), where the same check took
465 s at 73e91f4 with no cache. Both faults still fail their named checks
(``timing equivalence`` and ``value preservation``).

``make libs`` reproduces the committed libraries byte for byte. The command
in a library's header leaves out ``--jobs``, because the worker count changes
no number. ``make libs JOBS=6`` at 83f2bc8, in a fresh clone held to six
cores (2026-12-21, 43 minutes beside a run of ``.ci/run``), left every
committed library, timing view, sample and measurement file and
``reports/twins.md`` equal under ``cmp``. The two files that it changed were
``reports/capacitance.md`` and ``reports/path.md``, in the line that names
the time or the commit of their run.
