Operation
=========

cinaudit is run by make. The work is split into units, a unit being one
netlist at one corner of its kit. sky130A has the netlists ``plain`` and
``extracted`` at tt, ss and ff, and ihp-sg13g2 has ``sg13g2-plain`` at typ,
fast and slow, so there are nine units. Within a unit each process of a
cell and each ring is a make target, and each such target is one ngspice
process started through the command line ``bin/cinaudit``. A process
renders one deck from the templates and runs it, or reads its result from
the deck cache. The unit's library, reports and gates are made from the
processes' result files.

Two commands do the whole run from the files of the repository and the kits
under ``$PDK_ROOT``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Does
   * - ``make -j$(nproc) all``
     - the audit, which characterises every unit and writes its library and reports
   * - ``make check``
     - the checks of the audit, which are LVS, the tests, the accuracy gates, the committed
       reports against the build, and ``signoff run`` of the three configurations

A bare ``make`` runs ``make all``.

``.ci/run`` is the CI job. It installs the Debian packages tcl, make, patch,
git and coreutils, checks that the tools of Tools and both kits are present,
runs ``make -j$(nproc) all`` and then ``make check``, and prints
``signoff/pending`` through ``tools/pending_check.tcl``. It fails when a
pending row cannot be read or when its key names an accuracy gate. A reason
may quote a measured error, such as a left-out corner's kit median.

Make targets
------------

The Makefile reads the units from ``build/units.mk``, which
``cinaudit list make`` writes from ``corners.tcl``, ``cells.tcl`` and
``rings.tcl``. In the targets below NETLIST is ``plain``, ``extracted`` or
``sg13g2-plain`` and CORNER a corner of its kit.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Target
     - Does
   * - ``make all``
     - characterises every cell and ring arc at every unit, runs the rings of the kits that
       have them, and writes the libraries, findings, histograms and methods of every unit,
       the ring reports of the sky130 units and ``reports/netlists.txt``
   * - ``make check``
     - ``make all``, ``make lvs``, ``make test``, ``make gates``, ``make reports-current``
       and ``make signoff``
   * - ``make test``
     - ``make all``, then the tcltest suite (``tclsh tests/all.tcl``), because many tests
       read the build (Tests)
   * - ``make test-miller``, ``make test-peer``, ``make test-findings``
     - ``miller.test``, ``peer.test`` or ``readback.test`` alone (the last after the
       findings reports), the checks that signoff's planted faults name
   * - ``make gates``
     - the accuracy gates of every unit, then ``cinaudit ring-fault``, which holds the
       ring fault's corner in both sky130 signoff configurations
   * - ``make gates/NETLIST/CORNER``
     - the accuracy gates of one unit, after its merge and, where its kit has rings, after
       its STA periods and the rings of the kit's netlists at that corner
   * - ``make reports-current``
     - makes the reports and runs the gates, then fails when ``reports/`` differs from
       the committed reports
   * - ``make signoff``
     - ``make all`` and ``make fresh-netlists``, then ``signoff run`` of each
       configuration. It passes on a last line of SIGNOFF PASS or SIGNOFF OPEN with a zero
       exit, which signoff gives only while every open item stands in ``signoff/pending``.
   * - ``make netlists``
     - cuts each kit's cells from its SPICE into ``netlists/plain/`` and
       ``netlists/sg13g2-plain/``, extracts sky130's into ``netlists/extracted/``, and does
       both into ``build/netlists/`` as well
   * - ``make fresh-netlists``
     - the cut and the extraction of every netlist into ``build/netlists/NETLIST/`` only,
       for signoff's ``rebuilt``
   * - ``make lvs``
     - holds the committed sky130 extracted netlists to the kit's SPICE (Method,
       Extracted netlists)
   * - ``make samples``
     - copies the written library of every unit to the committed sample
       ``liberty/NETLIST/cinaudit_CORNER.lib``, and removes the sample of a corner that gate
       1 leaves out
   * - ``make bench``
     - a full run of every unit on an empty deck cache, then ``make check``, with their
       cost (Cost bench)
   * - ``make clean``
     - removes ``build/``

One cell's pins at one unit are the target
``build/results/NETLIST/CORNER/CELL.tcl``. ``make gates/NETLIST/CORNER``
holds its unit's s2 to the rings of every netlist of the kit at that corner,
so on a sky130 unit it also runs the other netlist's rings at that corner.

Processes
---------

A cell runs three ngspice processes at a unit and a ring runs one. Each of
the first two is one deck, so it loads the models once. The third runs one
deck, and then a deck a round of its ring arcs' refinement where a cell's
middle needs one (Method, Ring arcs, Final grid). An SG13G2 unit has no ring
yet, so its third process holds gate 4's middles and rounds alone.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Process
     - Make target
     - Points
   * - the cell's pins (``templates/charge.sp``, titled by ``pincap.sp``)
     - ``build/results/NETLIST/CORNER/CELL.tcl``
     - every pin's switching and hold runs at s1, s2 and s3, its probes, and its peer steps
   * - gate runs and ring arcs (``templates/charge.sp``, titled by ``gate.sp``)
     - ``build/gate/NETLIST/CORNER/CELL.tcl`` and ``build/arcs/NETLIST/CORNER/CELL.tcl``
     - gate 2's direct runs at the held-out slews of the final grids and at s2, and the
       cell's ring arcs
   * - a ring (``templates/ring.sp`` and ``templates/stages.sp``)
     - ``build/rings/NETLIST/CORNER/RING.tcl``
     - the whole ring, then each stage alone
   * - gate runs at the ring slews and between arc points, then gate 4 rounds
       (``templates/charge.sp``, titled by ``gate.sp``)
     - ``build/gate/NETLIST/CORNER/CELL.rings.tcl``,
       ``build/arcs/NETLIST/CORNER/CELL.between.tcl`` and ``CELL.final.tcl``
     - gate 2's direct runs at the slews that the rings gave the cell's pins, and the middle
       of every cell of each ring arc's base grid that can be written, with no deck where
       the cell has neither; then a deck a round: the grid points that the joined slews and
       loads add, and the middles of the cells they split

The order follows the data. The second process comes after the pins,
because the held-out slews need the final grids and ebufn_8's load index
needs Z's written capacitance. A ring runs after its unit's arcs, whose
base tables give its run length. The gate runs at the ring slews come after
the rings, and so do gate 4's middles, which need gate 1's verdict on the
corner (an arc of a corner left out is never written). The merge writes the library once every process of the unit's cells
has run, and the STA periods follow the merge. Each ring keeps a process of
its own, because ngspice evaluates every device at every step, so idle rings
in one deck would slow the active one by more than the model loads saved
(Design review, Departures from the plan). ``make -j`` spreads the targets
over the cores, and every ngspice run uses one thread.

The processes of a cell share one bench (``templates/charge.sp``), and
every point sets each series resistor, load, pull and integrator of it with
``alter`` (Method, Charge measurement). A point therefore runs on the same
circuit in whichever deck and after whichever point it runs, while it keeps
its own sources, stop time and maximum step.

Tools
-----

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Tool
     - Used for
   * - ngspice
     - every measurement, with OSDI for SG13G2's PSP 103 devices
   * - OpenSTA (``sta``)
     - the rings' STA periods, the library's load test, its pin capacitance read-back, the
       table lookup test and the stage hand check
   * - Yosys
     - the library's load test
   * - Magic 8.3 and netgen
     - the extracted netlists and their LVS
   * - tclsh 8.6 and make
     - the package and its job control
   * - patch and git
     - the planted faults that signoff applies, and ``make reports-current``
   * - signoff
     - the project's sign-off

The reports name the ngspice they were made with (``ngspice-45`` on this
machine). ``make check`` runs ``signoff run signoff/cinaudit-NETLIST.toml``
for each netlist (``plain``, ``extracted`` and ``sg13g2-plain``), and a
SIGNOFF FAIL or ERROR of any of the three fails the build. The plain
configuration simulates sky130's own SPICE, which equals
``netlists/plain/``, and the SG13G2 one simulates that kit's own SPICE, which
equals ``netlists/sg13g2-plain/``. The extracted configuration simulates
``netlists/extracted/CELL.spice`` as it is, the netlist that cinaudit
characterises. The last line of a run gives its result, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every open item stands in
``signoff/pending``, the one list of unmet figures, which CI prints.

Inputs
------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Holds
   * - ``corners.tcl``
     - the kits with their netlists (``define_kit``) and the corners (``define_corner``)
   * - ``cells.tcl``
     - one ``define_cell`` a cell, with any ``sensitise`` or ``define_pin_cap`` beside it,
       then one ``define_arc`` a ring arc, sky130's first and then SG13G2's
   * - ``rings.tcl``
     - one ``define_ring`` a ring
   * - ``netlists/plain/CELL.spice``, ``netlists/sg13g2-plain/CELL.spice``
     - each cell's ``.subckt``, cut from its kit's SPICE by ``make netlists`` (generated
       and committed, the first line naming the generator)
   * - ``netlists/extracted/CELL.spice``
     - each sky130 cell extracted from the kit's layout by ``make netlists`` (generated and
       committed, the first line naming the generator)
   * - ``signoff/pending``
     - the open items, read by the merge and the gates
   * - ``signoff/cinaudit-NETLIST.toml``
     - the signoff configurations, whose corners ``make gates`` reads

Voltage, temperature, thresholds and units are read from each corner's
shipped Liberty header and nowhere else. The supply pins come from the
cell's ``pg_pin`` groups, or from the kit's LEF where the header has no
``voltage_map`` (Method, The SG13G2 kit). Slews are given in the Liberty's
time unit (ns) and loads in its capacitance unit (pF).

Package commands
----------------

The inputs are Tcl scripts of the package's commands
(``package require cinaudit``). The table lists the commands that the
package exports.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Arguments
   * - ``define_kit NAME``
     - ``-library LIB -models FILE -spiceinit FILE -spice FILE -lef FILE -liberty_dir DIR
       -magicrc FILE -netgen FILE -netlists {NETLIST KIND ...} [-mag DIR] [-gds FILE]``,
       paths relative to ``$PDK_ROOT/NAME``
   * - ``define_corner NAME``
     - ``-kit KIT -liberty FILE -models SECTION -slews {s1 s2 s3} [-heldout {s ...}]``
   * - ``define_cell CELL``
     - ``[-kit KIT] [-netlist NETLIST] [-lef FILE] [-corner CORNER]``
   * - ``sensitise CELL PIN``
     - ``[-output OUT] [-switch {PIN VALUE ...}] [-hold {PIN VALUE ...}]``
   * - ``define_pin_cap CELL PIN``
     - ``[-slews {s1 s2 s3}] [-load C] [-pull R]``
   * - ``define_arc CELL PIN OUT``
     - ``[-points N] [-points_at {NETLIST/CORNER N ...}]``
   * - ``define_ring NAME``
     - ``-stages {CELL PIN ...} [-n N]``
   * - ``char_pin_cap CELL PIN``
     - ``-corner CORNER`` (one pin in a deck of its own, on the cell's bench)
   * - ``char_pins CELL PINS CORNER CMD``
     - positional arguments only (the pins in one deck, the cell's first process, with CMD
       naming the caller in errors)
   * - ``char_gate CELL``
     - ``-corner CORNER`` (gate runs and ring arcs, the second process)
   * - ``char_ring_gate CELL``
     - ``-corner CORNER`` (gate runs at the ring slews, gate 4's middles and the rounds of
       the ring arcs' final grids, the third process)
   * - ``char_ring NAME``
     - ``-corner CORNER``
   * - ``write_fragment CELL PIN FILE``
     - ``-corner CORNER``
   * - ``merge_library``
     - ``-corner CORNER [-o FILE]``
   * - ``write_findings FILE``
     - ``-corner CORNER``
   * - ``write_methods FILE``
     - ``-corner CORNER``

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``define_kit -netlists``
     - the kit's netlists as name and kind pairs, the kind ``plain`` (cut from the kit's
       SPICE) or ``extracted`` (extracted with Magic), each name owned by one kit
   * - ``define_kit -mag``, ``-gds``
     - the kit's layout, both optional. ``make netlists`` extracts sky130 from ``-mag``, and
       the SG13G2 kit names its GDS for an extraction that is not built yet.
   * - ``define_corner -kit``
     - the corner's kit, which then owns the corner's name
   * - ``define_corner -liberty``
     - the shipped Liberty of the corner, in the kit's ``-liberty_dir``
   * - ``define_corner -models``
     - the section of the kit's model library
   * - ``define_corner -slews``
     - the base grid, s2 being the reference slew of the scalars
   * - ``define_corner -heldout``
     - slews added to every pin's held-out slews, strictly inside [s1, s3] and never on a
       base slew or a probe
   * - ``define_cell -kit``
     - the cell's kit (by default the kit of the first corner, sky130A). A cell of a kit other
       than the current netlist's is only listed, and its ``sensitise``, ``define_pin_cap``
       and ``define_arc`` lines are skipped.
   * - ``define_cell -netlist``
     - the netlist whose ``CELL.spice`` is read (by default the current one)
   * - ``define_cell -lef``
     - another LEF for the cell's area (by default the kit's)
   * - ``define_cell -corner``
     - the corner whose Liberty gives the pins (by default the kit's first)
   * - ``sensitise -output``
     - the output to switch (by default the first output that the pin drives)
   * - ``sensitise -switch``, ``-hold``
     - a side-pin state, with every side pin given
   * - ``define_pin_cap -slews``
     - three slews that replace the corner's for this pin
   * - ``define_pin_cap -load``
     - the load on every output (default in Method, Charge measurement)
   * - ``define_pin_cap -pull``
     - the pull of a three-state output to ground, in the Liberty's
       ``pulling_resistance_unit`` (default in Method, Three-state pins)
   * - ``define_arc -points``, ``-points_at``
     - the count of index points of the arc, for every unit or for the units named
       (default and limit in Method, Ring arcs)
   * - ``define_ring -stages``
     - the stages' cells and pins, each pin with a ring arc, where a single pair is repeated
       N times
   * - ``define_ring -n``
     - the count of stages of a ring of one cell (default 7)

Every command takes its names as positional arguments and its settings as
keyword options, which ``cinaudit::parse_key_args`` (``cinaudit/args.tcl``)
reads against the keys that the command accepts. An unknown option is an
error that lists the known ones, and so is a key without a value. The count
of positional arguments, every number and every ``PIN VALUE`` list are
checked (``check_argc``, ``check_real`` and ``check_pin_values``), and each
error names the command and the argument. Procedures that the package does
not export, such as ``write_histogram``, ``char_cell``, ``sta_unit``,
``write_ring_report`` and ``run_gates``, are reached by their qualified names
(``cinaudit::write_histogram``), which is how ``bin/cinaudit`` calls them.

Command line
------------

``bin/cinaudit`` is what make calls. ``tclsh bin/cinaudit`` with no
arguments, or with an unknown subcommand, prints its subcommands and exits
with 2. A failed subcommand prints ``cinaudit SUB: message`` and exits with
1.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Subcommand
     - Does
   * - ``netlist [-netlist N] [-dir DIR] CELL ...``
     - cuts the cells from the kit's SPICE (plain) or extracts them with Magic (extracted)
       into ``netlists/N/`` or DIR
   * - ``lvs [-dir DIR] CELL ...``
     - netgen LVS of ``netlists/extracted/`` or DIR against the kit's SPICE, with the
       devices held to a fresh capacitor-free extraction
   * - ``char -cell CELL -corner CORNER``
     - the cell's pins, its first process
   * - ``gate-run -cell CELL -corner CORNER``
     - gate 2's direct runs and the ring arcs, the second process
   * - ``ring -ring NAME -corner CORNER``
     - the ring whole and each stage alone
   * - ``ring-gate-run -cell CELL -corner CORNER``
     - gate 2's direct runs at the ring slews, gate 4's middles of the base grids and the
       rounds of the final grids, the third process
   * - ``merge -corner CORNER``
     - the library of every characterised cell, and ``excluded.txt``
   * - ``sta -corner CORNER``
     - OpenSTA's ring periods on the written library and with the shipped pin capacitances
   * - ``ring-report -corner CORNER -o FILE``
     - the ring report
   * - ``findings``, ``histogram`` or ``methods`` with ``-corner CORNER -o FILE``
     - the findings, the error histogram, or the two methods side by side
   * - ``gates -corner CORNER``
     - the accuracy gates of the unit, written to ``reports/NETLIST/CORNER/gates.txt``
   * - ``ring-fault``
     - the ``ring_positive_unate`` faults of the sky130 signoff configurations against the
       written libraries
   * - ``side-by-side -o FILE``
     - the plain and extracted values of every pin, kind and corner
   * - ``list cells|corners|rings|netlists|make``
     - the cell, corner, ring or netlist names of every kit, one a line, read with no
       netlist, and ``list make`` prints the make variables of ``build/units.mk``. Every
       form checks each listed cell against its kit's Liberty and each ring stage's pin
       against its cell's inputs

Every subcommand but ``netlist`` and ``lvs`` takes ``-corners FILE``,
``-cells FILE`` and ``-rings FILE`` (the inputs, by default ``corners.tcl``,
``cells.tcl`` and ``rings.tcl``) and ``-netlist NETLIST`` (by default
``plain``). ``netlist`` and ``lvs`` take ``-corners FILE``.

A cell list of one's own (``-cells FILE``) may leave out the cells of
``rings.tcl``. A ring with a cell that no cell list names is then set aside.
It is not run, timed or listed to make, ``cinaudit list rings`` prints a
``# ring NAME set aside: no cell list names CELL, ...`` line for it, and a
command that asks for it says so. With ``mine.tcl`` holding the one line
``define_cell sky130_fd_sc_hd__inv_2``, inv_2 is characterised by::

    tclsh bin/cinaudit netlist -netlist plain sky130_fd_sc_hd__inv_2
    tclsh bin/cinaudit char -cells mine.tcl -corner tt -cell sky130_fd_sc_hd__inv_2

In a copy of the tree at commit f3d09e9 the two wrote the netlist and ran
inv_2's pins in ngspice in 7.2 s. The netlist is written into
``netlists/plain/``, where signoff's ``rebuilt`` finds one file more than the
fresh cut of the cells of ``cells.tcl`` and fails, so it must be removed
before ``make check``.

Outputs
-------

A ring file exists only for the units of a kit with rings.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - File
     - Holds
   * - ``build/units.mk``
     - the make variables of the units: ``NETLISTS``, and for each netlist its ``KIND_``,
       ``CORNERS_``, ``CELLS_`` and ``RINGS_``
   * - ``build/results/NETLIST/CORNER/CELL.tcl``
     - every figure of every pin, as a Tcl dict
   * - ``build/frag/NETLIST/CORNER/CELL/PIN.lib``
     - each pin's Liberty text, which the merge and gate 2 read
   * - ``build/gate/NETLIST/CORNER/CELL.tcl``, ``CELL.rings.tcl``
     - the direct runs of gate 2
   * - ``build/arcs/NETLIST/CORNER/CELL.tcl``
     - the ring arcs' base index, state and tables, as a Tcl dict, which the rings read
   * - ``build/arcs/NETLIST/CORNER/CELL.between.tcl``
     - the figures at the middle of every cell of each base grid
   * - ``build/arcs/NETLIST/CORNER/CELL.final.tcl``
     - the ring arcs on their final grids, the slews and loads that joined, the rounds, and
       gate 4's points, which the merge and the gates read
   * - ``build/rings/NETLIST/CORNER/RING.tcl``
     - the ring's period, each stage's delays and input slews in the ring, its delays alone
       from the ring's history and from the operating point with the ramps and intervals
       that drove them, and the estimate that set the run
   * - ``build/lib/NETLIST/CORNER/cinaudit.lib``
     - the written library, where gate 1 writes the corner
   * - ``build/lib/NETLIST/CORNER/excluded.txt``
     - the corner written or left out by gate 1 with its median, the cells left out by gate
       2, each with its worst row, and the ring arcs left out with their rows or their gate
       4 misses
   * - ``build/sta/NETLIST/CORNER/rings.tcl``
     - each ring's STA periods and stage edges on the written library and on the copy with
       the shipped capacitances (``shipped_caps.lib`` beside it, never committed), or why it
       has none
   * - ``build/run/NETLIST/CORNER/``
     - the run folders, with each deck, its ngspice log and the ``.spiceinit``
   * - ``liberty/NETLIST/cinaudit_CORNER.lib``
     - the committed sample of a written library (``make samples``), compared with the
       build by signoff's ``rebuilt``
   * - ``reports/NETLIST/CORNER/findings.txt``
     - the findings against the shipped Liberty (Method, Findings)
   * - ``reports/NETLIST/CORNER/histogram.txt``
     - the error of every (pin, kind) in bins of 5% from -50% to +50% with under- and
       overflow, one block a kind and one for all, each with its median, quartiles, median
       of \|e\| and worst and best pin, then the worst and best pin over every kind
   * - ``reports/NETLIST/CORNER/methods.txt``
     - for each pin, state and edge, R, t50, C_peer, C0_50, their difference d, C and the
       Miller part at s2, with the rows past the ``methods_disagree`` bound listed first,
       largest first
   * - ``reports/NETLIST/CORNER/gates.txt``
     - gate 1, each ring arc written or left out with its grid and the points that joined
       it, gate 4 for each ring arc, gate 3 for each ring, the s2 rule, each pin's grid, the
       pins whose worst probe is outside the refinement bound at the largest grid, each
       ring arc's worst gate 4 reading of each table and every gate 4 miss, and every gate 2
       row
   * - ``reports/NETLIST/CORNER/ring.txt``
     - for each ring, T_ngspice, T_summed and T_summed,op with their differences from it,
       T_STA and T_STA,shipped with their errors against T_ngspice, why an STA column is
       empty, the start state's part beside STA - ngspice, the stage that contributes most to
       each difference, then every stage's delays in the ring, alone from the ring's history
       and alone from the operating point, with its input slews and edges
   * - ``reports/netlists.txt``
     - sky130's plain and extracted values side by side for every pin, kind and corner,
       with the wiring share and its hand check (Method, Extracted netlists)

The first line of every report names the command that makes it, the unit
and the ngspice version, and every report but ``gates.txt`` carries the hash
of its inputs. A pin's error in the closing worst and best lines of the
histogram is its greatest \|e\| over its kinds. Every pick is keyed by cell
and pin, and a tie goes to the one that sorts first.

Deck cache
----------

Decks are rendered from the templates in ``templates/`` and cached in
``build/cache/SHA256.sp`` and ``SHA256.meas``, or in the folder that the
environment variable ``CINAUDIT_CACHE`` names. The key covers the rendered
deck, the netlist, every file of the model section's include closure, every
file that an ``osdi`` line of the run folder's ``.spiceinit`` loads (each by
its path below ``$PDK_ROOT``, or its whole path when it lies elsewhere, and
its bytes), that ``.spiceinit`` and ngspice's version. A kit update that
rebuilds the PSP 103 module therefore gives new keys, and an ``osdi`` line
whose file is missing or cannot be expanded is an error. A deck names no
path of the project, so a copy of the project reuses the cache. A cache file
without its closing count line is an error, and so is a cycle of ``.lib`` or
``.include`` lines in the closure.

A deck that ngspice stops with ``Timestep too small`` runs once more, in a
process of its own, with every step and maximum step times 0.8, and its
third line says why. The stop is kept as ``SHA256.stop``, so later runs go
to the second deck at once, and make prints a note. The retry reruns every
point of the deck, so a stop in one pin's points moves the figures of the
cell's other pins by the smaller step. A second stop, or any other failure,
is an error. The retry is tested on a stored deck of ebufn_8 Z at extracted
ss that ngspice stops (``deck-retry-real``).

Cost bench
----------

``make bench`` runs ``tools/bench.tcl`` on every unit with an empty deck
cache (``build/bench/cache``). It needs a tree with no build of the units (a
clean clone, or one after ``make clean``), because make leaves a built target
alone, and it fails when a unit ran no deck. It first builds the cells of
each kit's largest ring arcs at that kit's first unit (sky130's nand4b_4 B to
Y and ebufn_8 A to Z, and SG13G2's sg13g2_ebufn_8 A to Z), then every unit
with the rings of its kit, and then runs ``make check`` on the same cache.

The bench prints the decks, the model loads and the ngspice time split into
model loading and transient analysis, in all, for each unit and for each
kind of process. ``deck_kind`` reads the kind from each deck's first line,
also for a tree with one deck a pin. It prints the ngspice time of each
gate-and-arc process, of each third process (the ring slews, the middles and the rounds) and of each ring, and for each kit's largest arc the
transient analysis time, accepted timepoints, circuit equations and
transient rate of its pins deck and its gate-and-arc deck. Last come the
wall time and the CPU time of the units and of ``make check``, read from
bash's ``times``, as the cost of a whole CI run without the package
install. The figures are read from the ngspice log of each deck under
``build/run``, which holds a ``rusage everything`` block for every netlist
load, and one model load is counted for each ``Netlist loading time`` line.
A deck without its log, or a log with a load that lacks these figures, fails
the bench, and so does a log of the largest arc's two decks that lacks an
``Accepted timepoints`` or ``Circuit Equations`` line for any load. The
measured costs are in Results, make bench.

Scripts
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Script
     - Does
   * - ``tools/bench.tcl NETLIST/CORNER ...``
     - the run behind ``make bench``, which needs at least one unit, each a netlist at a corner
       of its own kit, and names each kit's largest ring arcs
   * - ``tools/slew_sweep.tcl -corner CORNER -candidates {{s1 s2 s3} ...} CELL ...``
     - for each candidate triple of rising slews, runs every pin of the cells at the three
       slews, at each interval's middle and at 90% of the last interval, and prints the worst
       error of the three-point model
   * - ``tools/ring_step.tcl -netlist NETLIST -corner CORNER -tmax SECONDS RING``
     - runs the ring whole at the maximum step given, with no stage alone, and prints each
       node's slews and the period beside the ring's results in ``build/rings``
   * - ``tools/pending_check.tcl FILE``
     - prints the rows of a pending list and fails when a row is not ``KEY REASON``, repeats
       a key, or has a key that names an accuracy gate (``median``, ``held-out``,
       ``held_out``, ``heldout``, ``unseen``, ``timed``, ``ring.*period``, ``between``, ``gate``)

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Folder
     - Holds
   * - ``cinaudit/``
     - the Tcl package, one file a part (below)
   * - ``bin/cinaudit``
     - the command line that make calls
   * - ``templates/``
     - the ngspice deck templates: ``charge.sp`` with the bench's deck and blocks,
       ``arc.sp`` with an arc point, ``pincap.sp`` and ``gate.sp`` with the title lines
       of a cell's two processes, ``ring.sp`` and ``stages.sp`` for a ring
   * - ``sta/``
     - the OpenSTA script of the rings' periods (``ring_period.tcl``)
   * - ``extract/``
     - the Magic script of the extraction (``extract.tcl``)
   * - ``netlists/``
     - the committed netlists, one folder a netlist
   * - ``liberty/``
     - the committed samples of the written libraries
   * - ``reports/``
     - the committed reports
   * - ``tests/``
     - the tcltest suite, its own cases in ``tests/cases/``, files from elsewhere in
       ``tests/fixtures/`` and the planted faults in ``tests/faults/``
   * - ``tools/``
     - the scripts above
   * - ``signoff/``
     - the three signoff configurations, the locked limits files (the SG13G2 extracted one
       for a later release) and ``signoff/pending``
   * - ``doc/``
     - this reference manual

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Package file
     - Holds
   * - ``cinaudit.tcl``, ``pkgIndex.tcl``
     - the package, its exports and the order in which its files are read
   * - ``args.tcl``
     - the argument checks that every command uses
   * - ``kit.tcl``, ``cell.tcl``, ``netlist.tcl``
     - ``define_kit``, ``define_corner`` and ``define_cell``, the LEF, and the cut of a
       cell from the kit's SPICE
   * - ``liberty.tcl``, ``logic.tcl``
     - the Liberty reader and the cells' Boolean functions
   * - ``sensitise.tcl``
     - the switching and hold states
   * - ``deck.tcl``
     - template rendering, the deck cache, ngspice runs and their cost
   * - ``pincap.tcl``
     - the charge and peer points of a pin and the cell's bench
   * - ``grid.tcl``, ``model.tcl``, ``stats.tcl``
     - the slew grid's refinement and held-out slews, the receiver model and interpolation,
       and the medians and picks
   * - ``arc.tcl``
     - the ring arcs, their tables and the arc rule
   * - ``ring.tcl``
     - the rings' decks, figures and s2 medians
   * - ``sta.tcl``
     - OpenSTA's ring periods, with ``sta_unit`` for a unit's rings
   * - ``fragment.tcl``
     - the cell's first process, the pin fragments and the merge
   * - ``gates.tcl``
     - gates 1 and 2, the gate runs, and ``s2_rule``
   * - ``gate3.tcl``
     - gate 3 and the ring statuses
   * - ``ring_report.tcl``
     - the ring report
   * - ``findings.tcl``, ``methods.tcl``, ``report.tcl``
     - the findings, the methods report, the histogram and ``reports/netlists.txt``
   * - ``release.tcl``
     - the signoff configurations' corners, the corner rule and ``ring_fault_problems``
   * - ``extract.tcl``
     - Magic's extraction and its edits, and LVS
