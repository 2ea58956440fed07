Tests
=====

The tests are a tcltest suite in ``tests/``, one file a part of the method
or the build, and signoff's planted faults in ``tests/faults/``. A hand
check sets a circuit whose answer is known by hand, such as a linear
capacitor or a ring of behavioural inverters, through the product's own
code and compares the two. Many tests read the build, so ``make test`` runs
``make all`` first.

Running the tests
-----------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Command
     - Runs
   * - ``make test``
     - ``make all``, then ``tclsh tests/all.tcl``, every ``tests/*.test``
   * - ``tclsh tests/all.tcl FILE.test ...``
     - only the files named, on the build as it stands
   * - ``make test-miller``, ``make test-peer``, ``make test-findings``
     - ``miller.test``, ``peer.test`` or ``readback.test`` alone, the checks that signoff's
       faults name

``tests/all.tcl`` runs each file in a tclsh of its own. A file that exits
non-zero, prints no tcltest summary, skips a test, or whose counts do not
add up fails under its own name. The run prints one line a file and ends
with ``N passed, M failed``, and its exit code is 0 only when M is 0 and no
listed miss is stale.

``tests/misses.txt`` lists known misses, one a line as ``TESTNAME reason``,
the reason naming the product file at fault. A listed test that fails is
printed as a listed miss and does not fail the run. A listed test that
passes, or on a full run a line that names no test, fails the run until its
line is removed. A miss is mended in the product, never by loosening its
test.

Test files
----------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - File
     - Covers
   * - ``charge.test``
     - A hand check. A pin that carries only a linear 2 fF capacitor reads 2 fF within 0.1% in
       every figure, on both edges, at every slew and probe, in switching and hold runs, and so
       does the Z bench (both A levels, no load on Z).
   * - ``peer.test``
     - A hand check. A linear 2 fF through R reads 2 fF within 0.3% on both edges (with 0.7 in
       place of ln 2 it misses), so does Z's bench at both A levels, and C(V) = 2 fF (1 +
       V/VDD) reads its hand values on each edge. Also covered are the peer steps after the
       pin's points with R set after the bench, the R read-back, pin and output checks just
       past their limits, ``methods_disagree`` just past its bound on both sides, the listing
       order with unequal values in both orders, and garbled results. A ``methods_disagree``
       line of one A level of Z, with and without written rise and fall, gives the written
       value against the shipped one and names the run, and one pin of
       ``reports/plain/ff/methods.txt`` is read back.
   * - ``miller.test``
     - A hand check. Cg = 2 fF and Cc = 1 fF to an output driven at gain -1 gives a Miller part
       of +Cc within 1%, and at gain +1 one of -Cc. The written Miller part of a2111oi_1 A1
       (plain ff) equals switch minus hold of the gate deck at s2 within 1%.
   * - ``readback.test``
     - The findings columns. ``shipped_fF`` equals the kit's tt Liberty value within 0.1%, and
       ``measured_fF`` the gate deck's direct run at s2 within 2%.
   * - ``single.test``
     - inv_1 and buf_2 (one input, cut from the kit) get a switching run at every slew and no
       hold run, and ``miller_*`` is written as n/a with the reason.
   * - ``pull.test``
     - ebufn_1 (cut from the kit) with the default pull, the pull's settling time against a
       hand calculation, the load and pull that a point sets on a bench that leaves both open,
       and a 20 kOhm pull that stops at the rail check.
   * - ``tristate.test``
     - Z of sg13g2_ebufn_8, whose shipped pin has rise and fall, gets each written edge as the
       mean of its A = 0 and A = 1 runs at s2, worked from the levels, and both edges are among
       the errors that gate 1 and the histograms read and in gate 2's read-back at s2. Z of
       sky130's ebufn_8 has neither at every unit. Gate 2 fails on a three-state pin written
       without an edge that its shipped pin has, and with one that it lacks.
   * - ``swap.test``
     - mux4_2 S0's measured rise and fall are split at every corner of both sky130 netlists by
       enough that exchanged scalars miss gate 2's scalar read-back.
   * - ``histogram.test``
     - The bins just past each edge, the worst and best picks with unequal values in both
       orders and with ties over cells that share pin names, the median and quartiles, and
       garbled rows.
   * - ``corner_rule.test``
     - The signoff configuration's ``lib`` reader and the corner rule of ``make gates``, with
       garbled configurations.
   * - ``corner_gates.test``
     - ``make gates`` on a copy of the build as built, with a written corner still pending, a
       written corner with no ``lib``, a left-out corner not pending (and its six rings with
       it), a left-out corner's row that does not name one of its rings, a written ring arc
       that stands in the list, a ring arc cut from the library and not listed (and the two
       rings that use it), and the same arc listed under a row that names its rings.
   * - ``hold.test``
     - The state checks of held outputs, and the recorded peak move against an RC hand
       calculation.
   * - ``grid.test``
     - The probes, the refinement bound just past on both sides, and refinement on given curves
       (a knee that a quarter rule leaves unprobed, the greater miss first in both orders, a
       tie taken by the lower slew, the cap on the grid's size with its worst probe). The
       held-out slews are placed at 0.3 and 0.7 of every final interval of one to eight
       eighths at every corner, none on a grid slew or a probe, and a
       refined table is read back and loaded by OpenSTA and Yosys.
   * - ``arc.test``
     - The index points, ``when`` of mux4_2 S0, a2111oi_1 A1 and ebufn_8 A, the limits of
       ``define_arc -points`` just inside and past, and ebufn_8's load index and deck load,
       also with Z's rise and fall made unequal in both orders (the first point above the
       larger, each run's load less its own edge's value). Also covered are the figures of a
       point by hand, a start level just past its limit, crossings out of order, a run that
       never completes, garbled and missing results, and the arc rule of ``make gates`` in each
       case. Every written arc's ``when``, ``sdf_cond`` and sense is read back in both kits'
       libraries.
   * - ``between.test``
     - Gate 4 and the arcs' final grids: the geometric middles and the cells of a grid, an
       interval whose middle rounds onto an end, the bound just past 2 ps and just past 5%
       on both sides, a 3 x 3 table whose values all differ, read in its last cell and its
       first against bilinear values worked out in the test, a point outside the grid, the
       worst reading in both orders and on a tie, the cells past 90% of the bound worst
       first with ties to the lower slew and load, the joins with a full axis and at 12
       points, one round's grid points and new middles as worked out in the test,
       a missing, garbled or incomplete file of middles, and final tables without gate 4's
       points. Last, the written plain ff tables at the eleven points where the base grid
       missed are held to the ngspice figures of the repair that found them
       (``tests/fixtures/between_plain_ff.txt``).
   * - ``lookup.test``
     - ``interp2`` against OpenSTA's delay on a one-arc library, off the grid in both indices
       inside the first and the last intervals, on a grid point, off the grid in one index, at
       a point outside each end of each index, and on garbled tables.
   * - ``stage.test``
     - A hand check. OpenSTA's delay and slew of one ebufn_8 and one nand4b_4 stage (extracted,
       tt) at a table point equal those of an isolated ngspice stage written by the test. So do
       those of ebufn_8 at a grid point and between points of every unit that writes it, and
       likewise those of sg13g2_ebufn_8 at typ, fast and slow, each within the arc limits of
       the signoff configuration.
   * - ``ring.test``
     - A hand check. Eleven behavioural inverters (an ideal switch at VDD/2 into R and C) give
       the period 2N RC ln 2 within 1%, each stage RC ln 2 in the ring, alone from the ring's
       history and alone from the operating point, its input slew RC ln 4, and half the
       capacitance half the period. Eleven that pull up through 10 kOhm and down through 5 kOhm
       give every tpLH and tpHL its own R C ln 2 in all three. A run too short for its count of
       periods has not oscillated. The ring figures are checked on given measures (a three-
       stage ring by hand with both sums, which edge of which run gives each delay, three edges
       in flight, a stage against its arc's sense, crossings out of order, a stage alone off
       its rail as either ramp starts, a ring interval shorter than the ramps, a first edge
       still moving as the second starts, a missing measure named by ring, stage and measure, a
       garbled measure). Also covered are a results file without the operating-point sum, the
       start state's line by hand, ``ring_wrap``, ``ring_chain`` on linear tables by hand with
       the output's own capacitance of each edge in both orders and with a load outside the
       index, ``define_ring`` errors, the mixed ring's stages and deck levels, and one row of
       ``reports/extracted/tt/ring.txt`` read back.
   * - ``history.test``
     - In the a2111oi_1 ring (extracted, tt) the inner nodes of stage 4's pull-up stack as its
       stage-alone A1 fall starts equal the whole ring's at the same point of the edge within
       20 mV, while the operating point with A1 high leaves them more than 0.1 V lower.
   * - ``celllist.test``
     - A copy of the code with a cell list of inv_1 alone. ``list rings`` sets every ring aside
       with the cells it lacks, ``char`` characterises inv_1 from the command line, and a set-
       aside ring is named so when asked for. The default lists set no ring aside.
   * - ``sta.test``
     - A hand check. T_STA of the nand4b_4 ring and of the mixed ring equals ``ring_chain`` on
       the tables and capacitances read back from the same written library within 0.5%, and
       likewise on the shipped-capacitance copy. Also covered are every stage's STA edges
       against its sense, a library with a stage's sense or function changed, the shipped-
       capacitance copy (a shipped value within 0.1%, no receiver tables, loaded by OpenSTA and
       Yosys), a missing library, a ring arc cut, and garbled OpenSTA output.
   * - ``period.test``
     - Gate 3 just past its bound on both sides, an edge that differs, a stage that OpenSTA
       does not carry, the worst ring and the stage that contributes most with unequal values
       in both orders, a ring with no STA period at a written corner, and a left-out arc's row
       that names its ring or does not. Also covered are s2 by the rings' rule and the ring
       fault's corner (no unit in its build, no configuration, a unit of the other netlist, a
       patch that names no cell, a garbled configuration).
   * - ``written.test``
     - Gate 2 on the written library, a refined table cut back to the base slews, and Z written
       at s1 failing the three-state read-back.
   * - ``load.test``
     - Every written library of both kits loads in OpenSTA and Yosys with no warning or error
       and lists its kit's six cells, and so does sky130's ebufn_8 with Z's receiver tables at
       every corner. OpenSTA's min and max capacitance of every input pin are the written rise
       and fall scalars (of a Z written without them, its capacitance).
   * - ``process.test``
     - The cell's processes on ebufn_8 and fa_1. Every point of three pins runs in one deck
       with one model load, each point setting the whole bench, an A point and a Z point in one
       deck each run on their own bench, and Z's figures after A's points in one deck equal
       those of a deck of its own within 1 ppm. Gate 2's run at s2 has the same bench, sources
       and transient as the pin's s2 point. Also covered are an arc point's bench, benches
       refused (a driven pin without a source, a load on a driven or unknown output, a pull on
       an output that is not three-state, a garbled ``integrate``, an arc state short of a
       level), gate 2 reading both processes' files and failing on a missing one, a cell that
       no ring uses getting no ring-slew deck, the cell commands' argument errors, and ``make
       bench``'s deck kinds, with titles of no kind failing.
   * - ``deck.test``
     - A deck names no project path, the cache key covers the model section's include closure,
       a ``.lib`` or ``.include`` cycle in it is an error, and a model file has its key path.
       The retry of a deck that ngspice stops is run on a stored ebufn_8 Z point, beside a
       failure that is not retried.
   * - ``kit.test``
     - Supplies from the LEF (a macro with neither supply, one with no ground, a supply pin
       that is not a port) and their voltages (LEF pins at ``nom_voltage`` and 0 V, sky130's
       ``voltage_map``, sg13g2_nand4_1 at each corner), and a macro that ends at its own END
       where a later name begins with it (sg13g2_inv_1, sg13g2_inv_16). SG13G2's run folder
       ``.spiceinit`` holds its four ``osdi`` lines and no ``$PDK``, an ``osdi`` line whose
       file is missing or cannot be expanded is an error, and one byte flipped in a copied OSDI
       module gives a new deck key and the first key when flipped back. ``define_kit`` refuses
       an odd ``-netlists`` list, an unknown kind and another kit's netlist name and keeps no
       name when refused, and ``define_corner`` refuses another kit's corner name. An SG13G2
       cell is only listed with a sky130 netlist current, a ring of listed cells is only
       listed, and one that mixes the kits is refused.
   * - ``lvs.test``
     - ``make lvs`` on the committed a2111oi_1 and on its changed copies in
       ``tests/cases/lvs/`` (one device's L changed, two ports exchanged in the ``.subckt``
       order, the nets of two ports exchanged, a drain area changed). Also covered are netgen's
       reports read back (a match, a property error, a pin mismatch, a truncated and an empty
       report), Magic's SPICE edited (ports, ``#``, a name clash, a continuation line, no
       ``.ends``, no first line), a cell with no layout, and capacitor values.
   * - ``netlists.test``
     - The capacitors on a pin's net split by the far node against a hand sum, a source or
       drain on the net, the wiring hand check just past both limits and its bounds by hand, a
       garbled value, a missing extracted netlist, and one row of ``reports/netlists.txt`` read
       back against the written samples and the netlist's lines.
   * - ``tools.test``
     - ``tools/pending_check.tcl`` on rows with a gate word in the key and in the reason and on
       unreadable rows, and the usage errors of ``tools/bench.tcl``, ``tools/slew_sweep.tcl``
       and ``tools/ring_step.tcl``. ``tools/ring_step.tcl`` is run on an unknown ring and, at
       the ring run's own step, reads the a2111oi_1 ring's slews and period (plain tt) again.
       Also covered are a bench unit whose netlist no kit defines or whose corner is another
       kit's, the cost figures read from ngspice logs and bash's ``times``, and the transient
       rate by hand on logs of one and two loads, not read where it is not asked, and failing
       on a missing or garbled timepoint or equation count and on no timepoint or no transient
       time.
   * - ``messages.test``
     - Bad inputs and the messages they give, such as an unknown cell in a cell list, a
       corner of another kit, a cell with no netlist or of no kit, an error in
       ``rings.tcl`` and a ring pin that its cell lacks, through ``cinaudit list``, make and
       ``cinaudit ring``.
   * - ``units.test``
     - Argument parsing, every bound just past its limit, the findings rules, picks,
       interpolation, Liberty functions, ``sensitise`` (fa_1, xor3_1, ebufn_8 and the hold
       search that skips the switching state), ``-pull``, bad inputs, and the deck cache.

Planted faults
--------------

A planted fault is a patch in ``tests/faults/``, whose first lines say what
it plants and what catches it. signoff's fault run applies it to a copy of
the project, runs the build and the check that the configuration names, and
passes when the check fails as declared. Each build runs ``make
-j$(nproc)``, because a patch to the package remakes every target of its
unit. The faults are declared in
``signoff/cinaudit-plain.toml`` and ``signoff/cinaudit-extracted.toml``. The
SG13G2 configuration has none, because the patches name sky130 cells.

.. list-table::
   :header-rows: 1
   :widths: 22 33 15 30

   * - Patch
     - Plants
     - Configuration
     - Caught by
   * - ``swap_rise_fall_mux4_s0``
     - the fragment writer exchanges ``rise_capacitance`` and ``fall_capacitance`` of
       mux4_2 S0
     - plain (ff)
     - gate 2's scalar read-back at s2 (``make gates/plain/ff``), as ``swap.test`` records
   * - ``miller_reversed``
     - the Miller function returns hold minus switch
     - plain
     - the Miller hand check (``make test-miller``)
   * - ``peer_factor_07``
     - C_peer is t50 / (R x 0.7) in place of t50 / (R ln 2)
     - plain
     - the peer hand check (``make test-peer``)
   * - ``pf_as_ff``
     - the findings writer puts the measured value in pF into the ``measured_fF`` column
     - plain (tt)
     - the findings read-back (``make test-findings``)
   * - ``nand4b_4_b_long``
     - L doubled on every device gated by nand4b_4's B, in the committed plain and extracted
       netlists
     - plain
     - signoff's ``rebuilt`` (the committed netlist against a fresh cut)
   * - ``nand4b_4_b_long``
     - as above
     - extracted
     - ``make lvs`` (netgen's property check against the kit's SPICE)
   * - ``ring_positive_unate``
     - a2111oi_1's ring arc A1 to Y written ``positive_unate``
     - plain (ff), extracted (tt)
     - signoff's ``liberty`` check of the sense against the function, and gate 3's edge
       check (``make gates/NETLIST/CORNER``)
   * - ``arc_no_refine``
     - the ring arcs never gain a grid point, so each keeps its 8 x 8 base grid
     - plain (ff)
     - gate 4: the merge leaves out a2111oi_1 A1 to Y, whose base grid misses between its
       points at ff, and ``make gates/plain/ff`` finds it left out and not listed

``ring_positive_unate`` is declared at plain ff and at extracted tt, corners
whose ring arcs are written. ``make gates`` fails when the build of such a
fault does not remake a unit whose library holds the patched arc, or when no
configuration declares one.

``nand4b_4_b_long`` has a second catch in the plain configuration, signoff's
``arcs`` on B's capacitance, but no written plain library to judge it on. On
a patched copy B's larger capacitance lifts plain ff's kit median past gate
1's bar, so ff is left out as tt and ss are, and ``signoff/pending`` lists
that miss with its figure.
