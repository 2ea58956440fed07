Design review
=============

Each row is a case found against the plan or the landed tree, with its
severity, the fix or the reason for none, and the test or run that covers it
now. Severity is high where a wrong or missing figure would reach a written
library or report, medium where a check would miss or a build would stop on
a good cell, and low for a document or a message. A case marked open has
its item in ``signoff/pending`` or in a later repair.

Review of the plan (DR 1 to DR 15)
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 1
     - Three slews over the kit's whole range, read in ln(s), miss a2111oi_1 A1 by 5.2% at 600 ps,
       and OpenSTA reads receiver tables linearly in s, so the gate judged another model.
     - high
     - The model is the written receiver tables, read back from the Liberty linearly in s. Slews
       are set per corner. A cell that misses is left out and listed.
     - Gate 2 (``make gates``, ``reports/plain/tt/gates.txt``); ``units-interp1``,
       ``units-receiver-model``, ``units-interp-outside``.
   * - DR 2
     - The first state makes xor3_1 A and fa_1 A to SUM non-inverting, so their rings latch, and
       fa_1's hold state cannot hold SUM.
     - high
     - ``sensitise`` works per pin, output and sense. Written values and rings use the first
       negative-unate state. A hold state names the outputs it holds.
     - ``units-sensitise-*``; the state checks of every run (``tests/hold.test``). The rings of
       xor3_1 and fa_1 oscillate under that state at every corner of both netlists
       (``reports/NETLIST/CORNER/ring.txt``), and a ring stage that does not follow its arc's
       sense is an error (``ring-figures-wrong-sense``).
   * - DR 3
     - The Miller hand check expected +2Cc at gain -1, and ``miller_reversed`` touched nothing
       that a check read.
     - medium
     - Expect +Cc and -Cc within 1% through the product's Miller function.
     - ``tests/miller.test``; fault ``miller_reversed``.
   * - DR 4
     - ``swap_rise_fall_mux4_s0`` changes only the scalars at s2, which no gate compared.
     - medium
     - Gate 2 compares the written scalars with the direct run at s2, within 2% at first and
       within 0.1% since DR 35.
     - Gate 2 rows of kind ``scalar``; ``swap.test``; the signoff fault
       ``swap_rise_fall_mux4_s0``.
   * - DR 5
     - A value in pF in the ``measured_fF`` column passes every check.
     - medium
     - A read-back test compares one pin's columns with the Liberty and the direct run.
     - ``tests/readback.test``; fault ``pf_as_ff``.
   * - DR 6
     - ebufn_8 Z measured with the 5 fF load on the driven node reads +51%.
     - high
     - The driven pin carries only its source.
     - Loads go on outputs only (``deck_loads``). The Z bench and its 2 fF check are open
       (``brief:method/ebufn_8-z-disabled``).
   * - DR 7
     - The peer resistor needs C from the same deck, and the peer and charge figures average
       different windows.
     - medium
     - Charge run, ``let`` R, ``alter`` and peer run in one ``.control`` block; same-window
       pairs. The peer steps run at the end of the pin deck, R from the s2 switching point's
       charge, and ``methods.txt`` compares C_peer with ``C0_50`` (0 to 50%) and names each
       figure's window.
     - ``peer-deck``, ``peer-cap2``, ``peer-cap2-07``, ``peer-zcap2``, ``peer-cvar`` (rise and
       fall differ by hand), ``methods-report``; the signoff fault ``peer_factor_07``; the
       model loads of ``make bench`` (one a pin deck).
   * - DR 8
     - The extracted configuration re-simulated signoff's own extraction, so the fault on the
       netlist changed nothing there.
     - high
     - ``netlist =`` names cinaudit's extracted netlist, held to the kit by netgen LVS.
     - Open (``brief:netlist/extracted``).
   * - DR 9
     - One transient a deck makes every point pay the smallest step and the longest run.
     - medium
     - One ``tran`` a point with its own stop time and maximum step, PWL vertices at the
       thresholds.
     - ``templates/charge.sp``; ``tests/charge.test`` (2 fF within 0.1% at every slew).
   * - DR 10
     - NLDM arc decks with all points in one transient cost about 7 core-hours.
     - medium
     - One process an arc, corner and netlist; each grid point runs its own ``tran`` for each
       input edge, stopped once the output is near its far rail; at most 12 x 12.
     - ``templates/arc.sp``; ``arc-point-runs``, ``arc-unfinished-run``; ``make bench`` prints
       each arc's core-minutes.
   * - DR 11
     - Peer and summed-stage runs in decks of their own double the model loads.
     - low
     - Peer runs in the pin deck, stage runs in the ring deck.
     - ``make bench`` counts decks and loads; each ring's stage runs follow the whole ring in
       its one process (``templates/ring.sp``, ``templates/stages.sp``).
   * - DR 12
     - Decks that name the project's paths miss the cache in a fault's copy.
     - medium
     - Decks name no project path. The netlist is copied into the run folder.
     - ``deck-paths-1``.
   * - DR 13
     - CI grows with every corner and kit, and a 125 C corner has no shipped header.
     - low
     - A unit budget that every growth step must fit; the 125 C corner waits for a decision of
       the specification.
     - ``make bench``.
   * - DR 14
     - The cache key hashed only the model library's entry file.
     - high
     - The key covers the section's include closure, ``.spiceinit`` and ngspice's version.
     - ``deck-closure-1``, ``deck-spiceinit-1``; the truncated and garbled cache tests.
   * - DR 15
     - The ring hand check was an identity for a uniform ring.
     - medium
     - Behavioural inverters must give 2N RC ln 2 within 1%.
     - ``ring-hand-check`` (eleven behavioural inverters: 1524.78 ps against 2N RC ln 2 =
       1524.92 ps), ``ring-hand-check-stage``, ``ring-hand-check-factor-two``;
       ``stage-ebufn-opensta`` and ``stage-nand4b-opensta`` (OpenSTA's delay of one stage at a
       table point against an isolated ngspice stage).

Review at the first landing (DR 16 to DR 20)
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 16
     - o21ai_2 A2 stopped the build: its correctly held Y moved 0.208 V peak to peak at 20 ps,
       past a 10% limit. ``nand4b_4_b_long`` was caught only by that bump.
     - medium
     - A held output is an error when it crosses its output threshold or is not back within 2%
       of VDD of its rail when the edge's settling ends. Its peak move is recorded for each edge
       and slew, and is no limit.
     - ``hold-o21ai2-a2``, ``hold-crossing-high``, ``hold-crossing-low``, ``hold-settled``,
       ``hold-peak-no-limit``, ``hold-lost``, ``hold-slow``, ``hold-override-switches``;
       ``hold-peak-hand`` compares the recorded peak with an RC hand calculation.
   * - DR 17
     - With xnor2_1 beside nand4b_4, the worst gate 2 row read xnor2_1's B (-2.31%) and lost
       nand4b_4's B (-2.48%), because rows were keyed without the cell.
     - medium
     - Rows and picks are keyed by cell and pin, and the worst row names its cell. Two rows with
       one key are an error.
     - ``units-gate2-worst-shared-pin``, ``-reversed``, ``-tie``, ``units-gate2-worst-duplicate``.
   * - DR 18
     - OpenSTA took the written capacitance ranges as the pins' min and max load
       (a2111oi_1 A1 read as 2.080 fF, the rise at s3, against 1.858 fF written).
     - high
     - No capacitance range is written. The receiver tables carry the slew dependence.
     - ``load-opensta-pin-capacitance``.
   * - DR 19
     - The plan's mux4_2 S0 state followed from no single pin order.
     - low
     - The code's rule stands (Liberty pin order, first side pin most significant).
     - ``units-sensitise-mux4-s0``.
   * - DR 20
     - Pins that drive an internal inverter miss the three-point model by 5 to 9.5% near 135 ps
       (xor3_1 B rise -9.1%, mux4_2 S1 rise -7.4%).
     - high
     - Grid refinement by probes in the pin's deck. The first rule (the middle probes, then the
       quarters, at most seven slews, held-out slews at 0.3 and 0.8) gave way to probes at
       every eighth, a greedy growth to nine slews and held-out slews at 0.3 and 0.7 (DR 34,
       DR 37).
     - ``grid-knee-eighths``, ``grid-knee-fall``, ``grid-nine``, ``grid-greatest-first``,
       ``grid-tie``, ``grid-all-pass``, ``charge-probes``; the five-cell and kit-draw runs of
       case L6 were made under the first rule.

Review of the changed plan (DR 21 to DR 25)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 21
     - Tables written at s1, s2 and s3 only, so a refined grid never reached the library.
     - high
     - Tables are written at the pin's final grid, each with its own ``index_1``.
     - ``grid-readback``, ``grid-refined-index-in-text``, ``grid-load-opensta``,
       ``grid-load-yosys``, ``written-index-is-grid``, ``written-refined-cut-back``.
   * - DR 22
     - With the hold limit gone and the plain tt library left out by gate 1, nothing would catch
       ``nand4b_4_b_long``.
     - high
     - signoff's ``rebuilt`` compares the committed plain netlists with a fresh cut from the
       kit's SPICE. ``arcs`` catches the characterised copy.
     - Faults ``nand4b_4_b_long_rebuilt`` and ``nand4b_4_b_long_arcs`` (``signoff run
       signoff/cinaudit-plain.toml``).
   * - DR 23
     - Refinement by second decks broke the model-load and unit budgets.
     - medium
     - Probes run in the pin's own deck.
     - ``make bench``: one deck a pin, 26 decks and 26 model loads for five cells both before and
       after the probes; 2.20 core-min a unit of five cells, budget 10 (case L6).
   * - DR 24
     - "2.5% or 0.025 fF" read as either limit refines nearly every pin.
     - low
     - The trigger is max(2.5%, 0.025 fF).
     - ``grid-bound-relative``, ``grid-bound-floor``, ``grid-probe-inside-outside``.
   * - DR 25
     - The Miller read-back compared at s3, while the attribute is defined at s2.
     - low
     - Compare at s2.
     - ``miller-written-real-pin``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - A stale or capacitor-less committed extracted netlist passes LVS, ``arcs`` and gates 2
       and 3. fa_1 at -42% leaves the median near 5%, and the library would ship fa_1 low.
     - high
     - CI re-extracts every cell and compares every capacitor with the committed netlist. LVS
       runs on the capacitor-free extraction.
     - Not built yet. The rule stands in ``brief:netlist/extracted``.
   * - R2.2
     - OpenSTA loads the pin with the range's bounds, not the written scalar.
     - high
     - As DR 18.
     - ``load-opensta-pin-capacitance``.
   * - R2.3
     - Three-point receiver tables miss 5% at tt, plain, for 20/100/500 ps (a2111oi_1 D1 rise)
       and 50/200/700 ps (nand4b_4 B rise).
     - high
     - As DR 20. Any number of grid slews per pin, s2 kept as the reference slew of the
       scalars, the 5% gate kept.
     - As DR 20.

Cases run against the landed tree
---------------------------------

Each case was run on this tree at tt on the plain netlists (20/250/500 ps,
5 fF). The five-cell figures come from ``make all gates`` with a cell file
of a2111oi_1, nand4b_4, mux4_2, fa_1 and xor3_1 in a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The hold check refused o21ai_2 A2. Without that refusal, no check of the design caught
       ``nand4b_4_b_long``.
     - medium
     - As DR 16 and DR 22.
     - As DR 16 and DR 22.
   * - L2
     - The worst gate 2 row lost rows across cells that share a pin name.
     - medium
     - As DR 17.
     - As DR 17.
   * - L3
     - OpenSTA loaded the range, not the written scalar.
     - high
     - As DR 18.
     - As DR 18.
   * - L4
     - The review record was kept outside ``doc/`` and as Markdown.
     - low
     - The record is this document, in reStructuredText with the reference manual.
     - None needed.
   * - L5
     - Five cells: mux4_2 is left out by gate 2 (S1 rise -7.43% at 135 ps), xor3_1 too (B rise
       -9.06% at 135 ps), fa_1 passes (worst B rise -2.27% at 375 ps). Gate 1 reads 25.78% over
       63 values, past the 25% bar, because the plain netlists carry no wiring. ebufn_8 stops
       in ``sensitise`` ("no state makes Z follow TE_B").
     - high
     - No slew, load or state is changed to move the median. mux4_2 and xor3_1 waited for the
       grid refinement (case L6), ebufn_8 waits for the ``-pull`` benches of TE_B.
     - Gates 1 and 2 (``make gates``). The cells stand in ``brief:cell/*``.
   * - L6
     - After the grid refinement, the same five cells and the review's five kit cells (and3b_2,
       or4b_4, and4bb_4, o21ba_1, mux2_2), each run with a cell file of its own: every pin
       passes gate 2. The three-point readings at 135 ps repeat the review's figures to the
       digit (xor3_1 B rise -9.06%, mux4_2 S1 -7.43%, and3b_2 A_N -9.52%, or4b_4 D_N -8.49%,
       and4bb_4 A_N -7.04%, o21ba_1 B1_N -6.98%, mux2_2 S -5.07%), and xor3_1 C rise (-6.62%)
       misses too. The worst gate 2 row is xor3_1 C rise -2.48% at 54.5 ps. Gate 1 still reads
       25.78% for the five cells.
     - high
     - As DR 20.
     - Gate 2 (``make gates``); mux4_2 and xor3_1 are among the six cells of
       ``cells.tcl``.

Cases found by reading the code
-------------------------------

These cases were found by reading the code. None changes a figure of either
kit, because every shipped header that ``corners.tcl`` names has
``slew_derate_from_library`` 1.0, no shipped function mixes ``^`` with ``&``
(sky130_fd_sc_hd uses no ``^``, and the XOR and XNOR functions of
sg13g2_stdcell use ``^`` alone), and no cell has a bus pin.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L7
     - ``edge_geometry`` divides the Liberty slew by ``slew_derate_from_library``. Liberty
       multiplies it to get the time between the slew thresholds, so a header with a derate d
       below 1 would get a ramp 1/d\ :sup:`2` times too long.
     - medium
     - The ramp's threshold-to-threshold time is the slew times the derate.
     - ``units-ramp-derate`` (0.5 gives a ramp half as long as 1.0).
   * - L8
     - The function parser binds ``^`` looser than ``&``. The Liberty reference manual binds
       XOR tighter than AND, so ``A^B&C`` would read as ``A^(B&C)``.
     - medium
     - ``^`` binds tighter than ``&``, and ``&`` tighter than ``|``.
     - ``units-logic-xor-before-and``.
   * - L9
     - When no state holds the switching output, the fallback search for a state that holds
       any output does not skip the switching state, so a cell with two outputs can stop with
       "the switching state equals the hold state" while another state would hold.
     - medium
     - The fallback search skips the switching state. fa_1 A switched at B = CIN = 0 now
       holds COUT at B = CIN = 1, and the same state given as ``-hold`` still fails.
     - ``units-sensitise-fa-equal-states``.
   * - L10
     - ``logic_eval`` substituted a pin name into an array index, so a bus bit such as ``A[0]``
       ran ``0`` as a Tcl command, and ``A[cmd]`` would run ``cmd``.
     - medium
     - A pin's brackets are mapped out of the array key; the pin evaluates as itself.
     - ``units-logic-bus-bit``.
   * - L11
     - ``lib_match_brace`` counted braces inside quoted strings and comments, so a cell with
       ``"}"`` in an attribute closed early.
     - medium
     - Strings and comments are stepped over.
     - ``units-liberty-brace-in-string``, ``units-liberty-unclosed``.
   * - L12
     - A ``.lib`` cycle in the model closure recursed without end, stopping at Tcl's nesting
       limit or at a path too long to read, and an ``.include`` cycle passed unnoticed.
     - low
     - Either cycle is an error that names its files and sections. Paths are taken lexically
       out of ``.`` and ``..`` first, so one file reached by two routes is one entry.
     - ``deck-closure-lib-cycle``, ``deck-closure-include-cycle``, ``deck-closure-diamond``,
       ``deck-path-lexical``.
   * - L13
     - The cache key cut every model path at the length of ``$PDK_ROOT``, so a model file
       elsewhere got a garbled name in the key.
     - low
     - A file below ``$PDK_ROOT`` is keyed by its path there, any other by its whole path.
     - ``deck-key-path``.
   * - L14
     - The findings header typed the rule bounds (2%, 1%, 10%, 20%) instead of reading the
       variables that the rules use.
     - low
     - The header line is built from those variables.
     - ``units-findings-rules-header``, ``units-findings-rules-written``.
   * - L15
     - ``tools/bench.tcl`` with no unit ran a full build and then divided by zero, and it
       counted one model load a deck instead of reading the logs. ``tools/slew_sweep.tcl``
       stopped with a Tcl error on a missing key.
     - low
     - Both scripts refuse a missing argument with their usage. Bench counts the netlist
       loads that each ngspice log reports.
     - ``tests/tools.test``.
   * - L16
     - The tests typed the tt slews (20, 250 and 500 ps) for the test corner and for s2.
     - low
     - They read them from ``corners.tcl``.
     - ``charge.test``, ``hold.test``, ``miller.test``, ``readback.test``.
   * - L17
     - The pending check in ``.ci/run`` searched whole rows for gate words, so a left-out
       corner could not stand in ``signoff/pending`` with its measured median in the reason.
     - medium
     - The check reads each row's key. A key that names an accuracy gate fails CI, and a
       reason may give a measured error.
     - ``tests/tools.test``.

Review at the third landing (DR 26 to DR 28)
--------------------------------------------

These cases were found by running the landed tree on a seeded draw of twelve
kit cells at tt on the plain netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 26
     - inv_12 and buf_2 stopped with "incomplete or empty netlist". A cell with one input has
       an empty side state, and the pin runner skipped a kind whose state was the empty
       string, so the deck held no point. Every inverter and buffer of the kit was affected.
     - high
     - A hold state is absent only where no state holds an output, and the reason is kept. A
       single-input cell gets its switching runs, no hold run, and ``miller_*`` written as
       n/a with the reason.
     - ``single.test`` (inv_1 and buf_2 cut from the kit).
   * - DR 27
     - ebufn_8 Z with the driver disabled: on the edge toward the held data level the charge
       at 20 ps is about half that at 250 ps, so a scalar-only Z misses gate 2 by up to 45% at
       fast held-out slews and ebufn_8 would be left out of every library.
     - high
     - Z carries ``receiver_capacitance1/2_rise/fall`` on its own refined grid, each edge the
       mean of the A = 0 and A = 1 runs, beside ``capacitance``, the mean of the four runs at
       s2. The results file keeps both levels. ``make all`` at tt reads A = 1 Z rise 5.64 and
       12.02 fF at 20 and 250 ps, A = 0 Z fall 5.87 and 10.08 fF, and Z's grid gains 77.5
       and 135 ps. Z passes gate 2 at every corner (worst -4.56%, tt, fall at 37.25 ps).
     - ``charge-z-bench``, ``charge-z-written``, ``charge-z-deck`` (2 fF in place of the
       cell), ``load-z-group`` (OpenSTA and Yosys at every corner, no warning),
       ``load-opensta-pin-capacitance``.
   * - DR 28
     - The TE_B switching run with Z pulled to VGND by 20 kohm: the enabled driver leaves Z
       5.4% below VDD at tt and 7.3% at ss, past the 2% rail check, so TE_B stopped at every
       corner.
     - medium
     - The pull defaults to 100 kohm (``define_pin_cap -pull`` in the Liberty's
       ``pulling_resistance_unit``). A pulled output's settle time adds five time constants of
       the pull into its load plus 20 fF. A pin whose output is three-state reads a disabled
       output as 0 when its states are derived. ebufn_1's driver is too weak even for
       100 kohm. Its enabled Z sits at 1.651 V at tt, 8.3% below VDD, so its A and TE_B runs
       stop at the same check (``char_pin_cap`` on the ebufn_1 fixture of ``pull.test`` at
       commit 9769a1a). ebufn_1 is not a characterised cell.
     - ``pull-20k-rail`` (ebufn_1 cut from the kit stops at the rail check), ``pull-settle``
       (hand calculation), ``pull-deck``, ``units-pull-option``.

Review of the changed plan (DR 29 to DR 33)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 29
     - OpenSTA adds the driver pin's own ``capacitance`` (ebufn_8 Z, about 11 fF) to its
       net's load, while an arc deck indexed by its external capacitor already holds Z's
       capacitance in the netlist, so the mixed ring's ebufn_8 stage would be timed at the
       external load plus twice Z.
     - high
     - The arc's load index includes the written Z capacitance, and its first point is that
       capacitance plus 0.5 fF. The deck's capacitor is the index point less that capacitance.
       signoff ``arcs`` loads Z with the whole index point, so its ebufn_8 A to Z items stand
       in ``signoff/pending`` under a ``tool:`` row, and ``tests/stage.test`` stands in.
     - ``arc-index-own-cap``, ``arc-written-ebufn-index``; ``stage-ebufn-opensta`` (extracted
       tt, 41.85 ps and 26.57 fF: OpenSTA 114.16 ps rise and 146.28 ps fall against the isolated
       ngspice stage's 114.16 and 146.28 ps) and ``stage-ebufn-every-unit``.
   * - DR 30
     - With s2 at the rings' slews every plain corner may miss gate 1, so
       ``ring_positive_unate`` declared in the plain configuration would have no library to
       judge.
     - medium
     - The fault is declared in the extracted configuration, and in the plain one only for a
       written plain corner.
     - ``ring_positive_unate`` in ``signoff/cinaudit-extracted.toml`` at tt and in
       ``signoff/cinaudit-plain.toml`` at ff, the written corners whose ring arcs are written,
       caught by signoff ``liberty`` and gate 3; ``make gates`` checks that corner
       (``ring-fault-*``).
   * - DR 31
     - A plain corner that passes gate 1 but has no ``lib`` in the signoff configuration, or
       still stands in ``signoff/pending``, is never read by signoff, and CI stays green.
     - high
     - ``make gates`` fails when a written corner stands in ``signoff/pending`` or has no
       ``lib``, and when a corner left out does not stand there with its median. With s2 from
       the rings, ff (24.67%) is written and tt (26.49%) and ss (29.28%) are left out on the
       plain netlists, and every extracted corner is written (tt 4.00%, ss 5.43%, ff 3.07%).
       Before the rings, at 250, 150 and 200 ps, tt (21.45%) and ff (17.66%) were written and
       ss (27.77%) left out.
     - ``corner-gates-written-pending``, ``corner-gates-written-no-lib``,
       ``corner-gates-left-out-not-pending``, ``corner_rule.test``.
   * - DR 32
     - Recounted from the cost model, pins and gates would cost 12.7 core-min a unit, and
       CI 151 core-min.
     - medium
     - Pins and gates are held to 6 core-min a unit of ngspice time, and a whole CI run to
       120 core-min. ``make bench`` prints both from measurement.
     - ``make bench``: 4.42 to 5.18 core-min a unit of ngspice time for the six cells, and
       45.0 core-min for the six units and ``make check`` (8 cores, the tree of that review).
       With the eighth probes of DR 34, on a machine whose model loads take about 9.9 s,
       6.50 to 7.00 core-min a unit (6.08 to 6.44 before the probes on the same machine),
       over the 6 of the budget, and 61.5 core-min in all.
   * - DR 33
     - Z has no rise or fall value, so gate 2's read-back at s2 skipped it, and Z written at
       s1 passed every gate and signoff's factor of 1.35.
     - high
     - Where a pin has no rise or fall value, gate 2 holds its ``capacitance`` to the mean of
       its four direct runs at s2, within 2% at first and within 0.1% since DR 35.
     - ``written-z-at-s1``.

Cases found while the extracted netlists were built (X1 to X5)
--------------------------------------------------------------

These cases were found while the extracted netlists were built, by running
``make netlists``, ``make lvs``, ``make all`` and ``signoff run`` on this
tree, and by the LVS tests.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - Magic 8.3.629 writes an extraction's capacitors in an order that changes from run to
       run (three extractions of a2111oi_1 gave three files with the same capacitors), so
       signoff's ``rebuilt`` failed on all six extracted netlists.
     - high
     - The edit sorts the capacitors by their two nodes, each pair in order, and numbers them
       again. Three extractions now give the same bytes.
     - signoff ``rebuilt`` of ``netlists/extracted/*.spice``; ``extract-edit``.
   * - X2
     - netgen matches pins by name, so a ``.subckt`` line with two ports exchanged passes
       netgen, while the decks and signoff connect the ports by position.
     - high
     - ``make lvs`` first holds the port order to the kit's ``.subckt``.
     - ``lvs-ports-order``; the nets of two ports exchanged fail netgen's pin matching
       (``lvs-ports-nets``).
   * - X3
     - The kit's SPICE has no ``ad``, ``as``, ``pd`` or ``ps``, so netgen passes a committed
       netlist whose drain area was changed, and the characterised netlist would differ from
       what LVS judged.
     - medium
     - ``make lvs`` also holds the netlist, without its first line and its capacitors, line
       for line to a fresh capacitor-free extraction.
     - ``lvs-ad-changed``.
   * - X4
     - ngspice-45 stops the gate deck of ebufn_8 Z at ss on the extracted netlist (A = 1,
       held-out slew 29.75 ps) with 'Timestep too small' at the vertex that starts the fall:
       the step is cut there below ngspice's least step. A maximum step of 2.4 or 2.6 ps
       instead of 2.5 ps runs through. ``.option method=gear`` also runs through, but at the
       decks' step of the time (5% of the ramp) it reads xor3_1 C fall (ff, plain, s2) 1.19% below a run at a tenth of
       the step, where trapezoidal integration is 0.35% below. ``reltol=1e-4`` runs through
       too, at a tighter tolerance for every deck; ``trtol``, ``itl4``, ``abstol``, ``gmin``
       and a linear current-controlled integrator did not help.
     - high
     - A deck that ngspice stops with 'Timestep too small' runs once more with every step and
       maximum step times 0.8, and says so on its third line; the stop is kept in the cache
       and make prints a note. A second stop, or any other failure, is an error.
     - ``deck-retry-real`` (the point on the netlist it stopped on), ``deck-retry-text``,
       ``deck-retry-other-failure``.
   * - X5
     - The plan's cost model says the charge integral is unchanged within 0.05% from 0.1 ps
       to 100 ps of maximum step. With a maximum step of 5% of the ramp and vertices only at
       0%, the thresholds, 50% and 100%, xor3_1 C at ff (plain, s2 = 200 ps) read its fall
       0.35% below a run at a tenth of the step, and a half-window 0.67% below. The same step
       held through the settling made ebufn_8 A (extracted, tt, Z pulled by 100 kohm) spend
       17.9 s in transient analysis, and ``make bench`` put every unit at 6.1 to 6.9
       core-min, past the budget of 6.
     - medium
     - The driver's ramp gets a vertex at least every 5% of its length and the maximum step
       is 25% of the ramp. Against the tenth-step runs, xor3_1 C's worst window is now 0.17%
       low and ebufn_8 A's 0.09% (transient analysis 0.70 s and 4.9 s), and the peak of a
       held or pulled output moves by 2.5 mV at most.
     - ``charge-ramp-vertices``; the charge hand check (``charge.test``); ``make bench``
       (Results, make bench).

Review after the extracted netlists landed (DR 34 to DR 39)
-----------------------------------------------------------

These cases were found by running the landed tree from a clean clone and
probing it with direct runs at slews of the review's choice. DR 38 was fixed
when the rings were built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 34
     - Probes at the quarters and middles of the base intervals only. Once a probe has split an
       interval, nothing looks inside the parts. ebufn_8 Z fall (tt, plain, mean of both A
       levels) joined 77.5 and 135 ps, and the written model read 4.78% below a direct run at
       43 ps, inside gate 2's 5% by a thin margin (extracted ff 4.29% below at 36 ps).
     - medium
     - Fourteen probes a pin, at every eighth of each base interval, in the pin's own deck. The
       probe that misses most, as a share of max(2.5%, 0.025 fF), joins, the lower slew on a
       tie, and the rest are read again, until every probe is within the bound or the grid
       has nine slews. A pin still outside at nine is listed with its worst probe in
       ``gates.txt`` and the results file. Z's plain tt grid is now 20, 48.75, 77.5, 135, 250
       and 500 ps, and the model reads 1.12% below the direct run at 43 ps (extracted ff 1.30%
       at 36 ps). No pin of the six units is outside the bound at its final grid.
     - ``grid-knee-quarters``, ``grid-knee-eighths``, ``grid-probe-inside-outside``,
       ``grid-greatest-first``, ``grid-tie``, ``grid-nine``, ``grid-nine-unmet``,
       ``grid-unmet-listed``; ``make gates`` on every unit.
   * - DR 35
     - Gate 2's scalar read-back allowed 2%, while every scalar row equals its direct run to
       four digits, so ``swap_rise_fall_mux4_s0`` was caught by 0.15% of margin (mux4_2 S0
       split +2.15% at tt, plain).
     - medium
     - The read-back bound is 0.1%, the written value's rounding with margin. Over the 282
       scalar rows of the six units the largest difference between the written value and its
       direct run is 4.2e-7 of the direct run (mux4_2 A3 fall, tt, plain), before and after
       the change. The smallest S0 split is +2.15% (tt, plain).
     - ``units-bound-scalar``; ``swap-s0-split`` and ``swap-s0-split-recorded`` at every
       corner of both netlists; the signoff fault ``swap_rise_fall_mux4_s0``.
   * - DR 36
     - A ring arc's ``when`` that leaves a side pin free is timed by signoff ``arcs`` at the
       slowest state it allows, and an arc that misses ``arcs`` or a ``reference`` median
       would leave out its whole cell.
     - high
     - ``when`` and ``sdf_cond`` name every side pin. An arc that misses ``arcs`` at 12 x 12,
       and every ring arc of a unit whose ``reference`` median misses, is left out and listed
       as ``brief:arc:CELL/PIN-OUT/CORNER/NETLIST``, and the pins' capacitances stay.
     - ``arc-when-mux4``, ``arc-written-when`` (every written arc read back), ``arc-rule-*``
       and ``make gates``. signoff ``reference``: plain tt 23.89% and ff 17.99% (bar 25%),
       extracted tt 7.41% (bar 10%), written; extracted ss 13.91% and ff 17.80%, left out and
       listed.
   * - DR 37
     - With eighth probes, 0.8 of a final interval of five eighths is a probe (106.25 to 250 ps
       puts it on 221.25 ps), and the held-out check stops the build on a good cell.
     - medium
     - Held-out slews at 0.3 and 0.7 of each final interval. Neither share of one to eight
       eighths is a whole number of eighths.
     - ``grid-heldout-every-interval`` (all 36 intervals of each base interval at every
       corner), ``grid-heldout-five-eighths``, ``grid-heldout-values``.
   * - DR 38
     - A written corner with one ring arc left out has a ring with no STA period, and gate 3
       would fail CI though every rule was followed. ``ring_positive_unate`` may find no
       written arc to patch.
     - medium
     - Gate 3 judges every ring of a written corner whose arcs are all written, and a ring
       with no STA period must be named by the row of its left-out corner, cell or arc. The
       fault is declared only where its arc is written.
     - ``gate3-no-period``, ``gate3-arc-left-out``, ``corner-gates-arc-left-out-not-listed``,
       ``corner-gates-arc-left-out-listed``, ``corner-gates-left-out-ring-not-named``;
       ``ring-fault-*``.
   * - DR 39
     - The review's arc probe, scaled by devices, put the ring arcs at 23 core-min a unit and
       CI at 187 core-min. In one process an arc costs about 7 s of model load and 31 s of
       transients, so a unit's arcs take about 9 core-min.
     - medium
     - One process an arc, and ``make bench`` measures the largest arcs (nand4b_4 B,
       ebufn_8 A) before every unit is built.
     - ``make bench`` on commit 18f795b: the two largest arcs first (nand4b_4 B 0.59 and
       ebufn_8 A 0.47 core-min at plain tt), the six arcs of a unit 2.88 to 3.63 core-min, and
       the whole run with ``make check`` 89.8 core-min against 120.

Cases found while the rings were built (R1 to R7)
-------------------------------------------------

These cases were found while the rings and their STA periods were built, by
running the ring decks, ``make all``, ``make gates`` and ``signoff run`` on
this tree, by the ring and STA tests, and by a patched copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The operating point of xor3_1's ring (and of mux4_2's and fa_1's on the extracted
       netlists) fails ngspice's dynamic gmin stepping from the default guess, and the
       warning voids the run, although true gmin stepping then converges.
     - medium
     - The ring deck starts the operating point from the levels that n0 held at 0 V gives
       the ring (``.nodeset``). The figures of the xor3_1 ring are unchanged by it.
     - Every ring deck of ``make all``; ``ring-deck-levels``.
   * - R2
     - Seven behavioural inverters read 68.5 ps a stage against RC ln 2 = 69.3 ps (-1.1%),
       because half a period (4.9 RC) leaves each node 0.8% short of its rail when it
       switches back, and 2N RC ln 2 assumes a settled node.
     - low
     - The hand check runs eleven stages (7.6 RC a half period).
     - ``ring-hand-check``, ``ring-hand-check-stage``.
   * - R3
     - A check that the stage delays of one period add up to it within 0.5% cannot be tested
       just past its bound: the delays, each taken within half a period of its input, add up
       to a whole number of periods, and only several edges in flight give another number.
     - low
     - The check asks for exactly one period, to the measures' rounding, and names the count.
     - ``ring-figures-three-waves``.
   * - R4
     - The rings' slews leave the former base grid: 17.4 ps (plain ff, the mixed ring) below
       s1 = 20 ps and 716.7 ps (extracted ss, the mixed ring) above s3 = 500 ps, where gate 2
       cannot read the model. The former s2 was 250, 150 and 200 ps at tt, ss and ff, chosen
       with ``tools/slew_sweep.tcl`` for the least three-point error.
     - medium
     - s1 and s3 hold every ring slew with margin: 15 / 550 ps at tt, 20 / 800 ps at ss,
       15 / 500 ps at ff.
     - Gate 2's ``ring`` rows; ``heldout_slews`` fails a held-out slew outside the grid.
   * - R5
     - OpenSTA 3.1 evaluates a cell's function under the tied side pins and drops an arc
       whose ``timing_sense`` contradicts it, so ``ring_positive_unate`` gives no path through
       the patched stage rather than an edge of the other sense.
     - medium
     - Gate 3 reads a stage that OpenSTA carries no edge through as edges that differ, naming
       the stage.
     - ``gate3-sta-no-edge``, ``sta-sense-against-function``; the signoff faults
       ``ring_positive_unate_gate3``.
   * - R6
     - With the shipped capacitances, the mixed ring's ebufn_8 stage (extracted tt) loads Z
       with 12.1 fF, below its arc's index, which starts at the written Z capacitance plus
       0.5 fF (15.03 fF), so OpenSTA extrapolates that stage's table.
     - low
     - ``ring.txt`` lists every stage whose load with the shipped capacitances lies outside
       its arc's index.
     - ``ring-shipped-outside``.
   * - R7
     - ``nand4b_4_b_long`` planted in a copy lifts plain ff's kit median from 24.67% to 26.60%,
       so gate 1 leaves ff out as it leaves tt and ss, and signoff ``arcs`` has no plain
       library in which to find B's capacitance.
     - medium
     - None within the rules: no corner is written to catch a fault. The miss stands in
       ``signoff/pending`` (``brief:fault/nand4b_4_b_long``), and ``rebuilt`` (plain) and
       ``make lvs`` (extracted) still catch the patch.
     - The signoff faults ``nand4b_4_b_long_rebuilt`` and ``nand4b_4_b_long_lvs``.

Review of the next release's plan (DR 40 to DR 46)
--------------------------------------------------

The review after the ring arcs landed gave DR 40 to DR 46. The first half of
DR 45, the model loads of a sky130 unit, is recorded here. Its second half
(CI's fixed sample) and the other cases are not recorded here.

The review's probe of the SG13G2 kit found that the shipped sg13g2_stdcell
capacitances read like a fast-edge measurement. The charge method's median
\|e\| at typ was 7.1% at 18.6 ps, 16.7% at 329 ps and 44.5% at 2.5 ns, on
inv_1 and nand4_1 at 18.6 ps and 2.5 ns and on a221oi_1, mux4_1 and ebufn_8
at 329 ps (recorded with commit 1b42405). Gate 1's SG13G2 median therefore
depends on s2, and no slew is chosen again to make it pass.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 45
     - A sky130 unit took 43 model loads with the rings (one deck a pin, gate decks, one
       process an arc and a ring), and a load of sky130's combined library dominated the
       pins' and gates' ngspice time, so the next release's units would pass the 120
       core-min of a CI run.
     - high
     - Three processes a cell and unit and one a ring: every pin's points in one deck;
       gate 2's runs at the final grids' held-out slews and s2 with the cell's ring arcs in a
       second; gate 2's runs at the ring slews in a third after the rings. One bench a cell,
       which every point sets whole. ``make bench`` on clean clones: 258 decks and
       model loads before (commit 438fead), 144 after (commit 73300ba, 24 a unit);
       loading 46% of 3701.5 s of ngspice time before and 32% of 3308.3 s after; a unit
       9.65 to 10.83 core-min before and 8.39 to 9.97 after; CPU time of the units and
       ``make check`` 83.8 core-min before and 76.3 after, against 120.
     - ``process-one-deck``, ``process-bench-by-pin``, ``process-pins-alone``,
       ``process-gate-same-bench``, ``process-arc-bench``, ``process-bench-refused``,
       ``process-gate-files``, ``process-ring-gate-none``, ``process-deck-kind``; ``make
       bench`` on clean clones before and after; gate 2's scalar rows on every unit.

Review after the rings and SG13G2's plain netlists landed (DR 47 to DR 49)
--------------------------------------------------------------------------

These cases were found by rebuilding every ring of three units with the
review's own decks and OpenSTA netlists, and by trying the tool as a new user
would. DR 50, the wait before a three-state Z's fall, comes with a later
repair.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR 47
     - The stage-alone runs started each edge from the operating point. In a series stack
       that is not the state the ring leaves: a2111oi_1's pull-up stack at extracted tt sat
       at 0.51 to 0.55 V after A1 high since the operating point and at 0.90 to 0.97 V after
       the ring's interval of A1 high, and tpLH read 336.8 against 309.5 ps. ring.txt's
       +6.83% of summed against whole ring credited the reference's 50% additivity with an
       effect of the bench.
     - medium
     - Each stage-alone run ramps the input to the other level from the operating point
       and times the edge the ring's own interval later (between the node's 50% crossings
       in the ring), so T_summed starts from the ring's history. The first edge of each run
       starts from the operating point, and T_summed,op sums those, so the report gives the
       start state's part beside additivity's, per ring and per stage. The NLDM arcs keep
       the operating-point start of signoff's direct runs and the kit's tables, and
       ring.txt sets the start state's part beside each STA error (a2111oi_1 at extracted
       tt: +191.3 ps, tpLH +27.3 ps a stage, against an STA error of +114.5 ps). No run
       count was added: the first edge is the operating-point run that the deck had.
     - ``history-stack-nodes`` (the stack nodes within 10 mV of the ring's, 0.39 to 0.41 V
       above the operating point's); ``ring-hand-check-edges``, ``ring-figures-edges``,
       ``ring-start-line``; every ring of ``make all`` (reports/NETLIST/CORNER/ring.txt),
       whose T_summed,op equals the former T_summed of separate operating-point runs within 0.6 ps.
   * - DR 48
     - With the rings file read by default, ``cinaudit char -cells FILE`` on a list of
       inv_2 alone stopped at ``define_ring: no cell 'sky130_fd_sc_hd__a2111oi_1'
       defined``.
     - medium
     - A ring with a cell that no cell list names is set aside. ``cinaudit list rings``
       prints a line for each, and a command that asks for it says so.
     - ``celllist-list-rings``, ``celllist-char``, ``celllist-ring-aside``,
       ``celllist-default``.
   * - DR 49
     - OpenSTA adds sg13g2_ebufn_8 Z's rise capacitance to the set load for a rising Z and
       its fall capacitance for a falling one (18.013 and 17.687 fF at fast), while the arc
       decks subtracted the written 17.850 fF from every index point.
     - low
     - The deck's capacitor is the index point less Z's rise value in the runs whose Z
       rises and less its fall value in those whose Z falls. The first index point is the
       larger plus 0.5 fF, so the first point at fast moved from 18.35 to 18.51 fF.
       ``ring_chain`` adds the output's value of each edge, and so does the
       shipped-capacitance check of the ring report.
     - ``arc-index-own-cap-by-edge``, ``ring-chain-own-cap``; ``stage-sg13g2-ebufn-every-unit``.

The same review found three smaller cases.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A ``methods_disagree`` line gave 13.6486 fF as sg13g2_ebufn_8 Z's measured value,
       the A = 0 fall run, under the kind ``capacitance`` with no shipped value, where the
       written fall is 16.4840 fF.
     - low
     - The line gives the written value of the edge's kind with its shipped value and
       error, and names the level's run with its own C in the action.
     - ``methods-finding-level``; reports/sg13g2-plain/CORNER/findings.txt.
   * - Q2
     - A missing ring measure gave Tcl's own ``key "r2f_hi" not known in dictionary``.
     - low
     - Each ring measure is read with a message that names the ring, the stage and the
       measure, and a measure that is not a number fails likewise.
     - ``ring-figures-missing``, ``ring-figures-garbled``.
   * - Q3
     - With a maximum step of 2% of a stage delay (9.4 ps for mux4_2 at extracted tt) the
       ring's fast edges read their slews up to 0.6 ps (0.9%) high against a 0.25 ps step.
     - low
     - The step stays, because the slews feed s2 through a median rounded to 10 ps and
       the periods move by hundredths of a percent. ``tools/ring_step.tcl`` measures the
       bound (the table below).
     - ``tools-step-own-step``, ``tools-step-usage``; the run of ``tools/ring_step.tcl``
       at extracted tt below.

The bound of Q3 comes from ``tools/ring_step.tcl -netlist extracted -corner tt
-tmax 0.25e-12`` on each ring at commit 9769a1a, which runs the ring whole at
0.25 ps and sets each node's slews and the period beside the ring's results.

.. list-table:: Ring runs at 0.25 ps against their own maximum step (extracted, tt)
   :header-rows: 1
   :widths: 22 22 34 22

   * - Ring
     - Ring run's maximum step
     - Largest slew difference
     - Period difference
   * - a2111oi_1
     - 4.6 ps
     - +0.11 ps (+0.10%), n4 fall
     - +0.0066%
   * - mux4_2
     - 9.4 ps
     - +0.59 ps (+0.88%), n0 rise
     - +0.0368%
   * - fa_1
     - 11 ps
     - +0.57 ps (+0.71%), n5 fall
     - +0.0300%
   * - xor3_1
     - 7.4 ps
     - +0.45 ps (+0.78%), n2 rise
     - +0.0298%
   * - nand4b_4
     - 1.7 ps
     - +0.02 ps (+0.03%), n0 fall
     - +0.0097%
   * - ebufn_8_mixed
     - 6.3 ps
     - +0.41 ps (+0.73%), n4 rise
     - +0.0189%

Each of the 82 node edges reads its slew 0.00 to +0.59 ps high at the ring
run's step. Only extracted tt was run at the finer step. If the other units
read alike, a finer step would lower each corner's median ring slew (64.71,
93.40 and 49.18 ps at tt, ss and ff) by under 1%, and none would round to
another s2, while it would multiply the ring run's time (mux4_2's took
6.9 min at 0.25 ps, as recorded with commit ff3b439).

Repair of the ring arcs between their points (G1 and G2)
--------------------------------------------------------

These cases come from the repair issue "Repair: plain ff ring-arc tables
miss 5% or 2 ps between their slew points", whose own runs read every
plain ff ring arc at the geometric middle of every interval of both indexes
against direct runs on the arc's bench, and from this tree's ``make all``
and ``make gates`` after the repair.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The committed plain ff library missed max(5%, 2 ps) between its points on three of
       six ring arcs: 11 of 1176 readings, every one a delay of a rising input in the two
       slowest slew intervals (0.358 to 0.733 and 0.733 to 1.5 ns). The worst was
       a2111oi_1 A1 to Y at 1.0487 ns and 1.32 fF, 32.39 ps against 35.87 ps. Eight slews
       spaced evenly in log leave the last intervals a factor of two wide, and at ff the
       delay of a rising input curves there. signoff's ``arcs`` reads each table at one
       point between points and ``stage.test`` read only ebufn_8 A to Z there, so no check
       read the other intervals. In this tree's build the middles of the base grids read
       a2111oi_1 at 175% of the bound, nand4b_4 at 158% and ebufn_8 at 99.9% at plain
       ff.
     - high
     - Gate 4 reads each of the four tables of every ring arc that can be written at the
       geometric middle of every cell of its final grid, against a direct run there, and an
       arc that misses is left out and must be listed. The grid grows from the base 8 x 8:
       a cell whose middle reads past 90% of the bound adds its middle's slew and load, up
       to 12 an axis, and the new cells get middles of their own (Method, Ring arcs, Final
       grid). At plain ff a2111oi_1 A1 to Y grows to 10 x 12, nand4b_4 B to Y to 10 x 12
       and ebufn_8 A to Z to 9 x 9; the 30 arcs that can be written pass, the worst at 83%
       of the bound (sg13g2_nand4_1 and sg13g2_nand3b_1 B to Y at fast).
     - ``between.test`` (bounds, lookup, picks, rounds, files, and the written tables at
       the eleven points within the bound of the issue's ngspice figures); the planted
       fault ``arc_no_refine`` at plain ff; gate 4 in every unit's ``gates.txt``.
   * - G2
     - Refining the slew axis alone (a first version of this repair) left nand4b_4 B to Y
       at plain ff missing: cell_fall at 1.2542 ns and 16.86 fF read 4.70 ps below its
       direct run, of which 3.6 to 4.2 ps lay along the load, whose base points are 2.73
       times apart.
     - medium
     - A round adds the missed middle's load as well as its slew.
     - ``between-step``, ``between-step-full``; nand4b_4 B to Y's final grid at plain ff.

Gate 4 does not run on the arcs that cannot be written: those of plain tt
and ss, which gate 1 leaves out, and those of extracted ss and ff, which
stand in ``signoff/pending`` for signoff's ``reference`` median. Their base
grids would miss it in places: the middles of this tree's build, before
that restriction, read nand4b_4 B to Y at 123% of the bound at plain ss,
110% at extracted ss and 113% at extracted ff, and a2111oi_1 A1 to Y at
116% at extracted ff. Their rounds run once such an arc can be written.

Departures from the plan
------------------------

- The charge is integrated by the simulator. A behavioural source copies the
  driving source's current into a 1 fF capacitor, whose node is read at the
  0%, threshold and 50% vertices. ``meas ... integ`` on the source current
  read ``C0_50`` of a 2 fF capacitor 0.5 to 1.5% low, because the current
  steps at the 0% vertex and the integral loses half a time step there
  (found by ``tests/charge.test``).
- For a fall, ``receiver_capacitance1_fall`` covers the first half of the
  edge in time (VDD to 50%), as Liberty defines it. The plan's "lower..50%"
  is the rise's first half.
- ``define_cell`` takes ``-lef`` (the area of cells outside the kit's LEF,
  for the test cells) and ``-corner`` (the corner whose Liberty gives the
  pins).
- The peak move of a held output is recorded per edge, as its greatest
  distance from its rail over that edge and its settling. The figures of
  DR 16 (o21ai_2 A2 11.5%, nand4b_4 B 6.1% of VDD) were peak to peak over
  both edges. Per edge they are 5.8% and 3.1% at s1 (20 ps), from
  ``hold-o21ai2-a2`` and ``make all`` on this tree.
- ``signoff/cinaudit-plain.toml`` gives a ``lib`` only to the corners that
  gate 1 writes (ff). The left-out tt and ss stand in ``signoff/pending``
  with their medians, as the corner rule of DR 31 requires.
- The unit budget is the plan's 6 core-min of ngspice time for the pins
  and gates of one corner and netlist. It replaces the earlier 10 and 8
  core-min figures.
- ``build/lib/NETLIST/CORNER/excluded.txt`` is the merge's make target,
  because a corner left out by gate 1 has no ``cinaudit.lib``.
- Gate 2 runs for a corner left out by gate 1 too, on the cells'
  fragments, so that every pin of every corner is judged.
- LVS runs on the committed netlist without its capacitor lines, and that
  text must equal a fresh capacitor-free extraction line for line (the
  plan's "the characterised netlist must equal it line for line once its
  capacitor lines are dropped"). The comparison of every capacitor with a
  fresh extraction is signoff's ``rebuilt``, not a check of cinaudit's.
- ``reports/netlists.txt`` bounds the wiring share by the capacitors to
  fixed nodes and to moving ones, with the factor 1 - dV / (W VDD) of a
  capacitor to a node that moves by dV, because a plain sum of the
  capacitors on the net ignores the Miller effect of the moving ones.
- The measured pin's source drives it through a series resistor ``rdrv``,
  1 mOhm under the ramps and R under the peer steps, because ``alter``
  cannot put a resistor into a source's path. Against the committed
  samples before the change, no written value moved by more than
  1.1e-4 fF (an ebufn_8 Z receiver value of 15.896 fF, extracted, ss).
- R reaches ``alter`` through a ``set`` variable, because ``destroy all``
  after each point clears the vectors, and ngspice writes that variable
  with six digits. The R of each peer step is read back from the device,
  used in C_peer, and must lie within 0.01% of the computed one.
- Z of ebufn_8 has a pair of peer steps at each A level, and each level's
  rows are judged on their own, because each level has its own R.
- A left-out ring arc stands in ``signoff/pending`` as
  ``brief:arc:CELL/PIN-OUT/CORNER/NETLIST``, not as the plan's
  ``arc:NETLIST/CORNER/CELL/PIN-OUT``, because the locked pending list
  admits arc rows only under ``brief:arc:*`` and ``signoff lock`` fails the
  other form.
- Each grid point of an arc runs two ``tran`` analyses, one for each input
  edge, each from its own operating point and stopped by ``stop when`` once
  the output is within 1% of VDD of its far rail. With a fixed window for
  each edge (1 ns and five output time constants past the ramp) ebufn_8 A
  to Z took 53 s at plain tt, and with the stop 24.6 s. Both read within
  0.5% of a reference run whose maximum step at the smallest load was
  0.05 ps against their 0.4 ps.
- The cases found while the extracted netlists were built were numbered
  DR 34 to DR 38 here until the plan's review after that landing took
  those numbers. They are X1 to X5 now.
- The rings are defined in ``rings.tcl`` (the plan names that file for the
  measured periods), and the mixed ring is ``sky130_fd_sc_hd__ebufn_8_mixed``.
- A stage run alone is driven at its input node inside the ring, through
  1 mOhm, so the rest of the ring is its load: the next stage's pin is the
  real gate, loaded in turn as in the ring, and no second copy of the cells
  sits in the deck. Extra benches would have been simulated in every step
  of the whole ring.
- The whole ring starts from n0 held at 0 V by a behavioural source that a
  PWL switches off at 1 ps, not from ``.ic``, because ``.ic`` would hold
  the ring's nodes in the operating point of every stage run after it.
- The run length and maximum step come from the period that the unit's
  own arc tables give, so a ring runs after its unit's arcs. The count of
  periods (two discarded, three timed) is fixed.
- A ring's held-out slews for gate 2 are the mean input slew of the pin's
  stages in that ring, one for each edge, rounded to four digits in ns, so
  a ring of seven equal stages adds two slews and not fourteen.
- ``swap_rise_fall_mux4_s0`` is declared at plain ff, the written plain
  corner; at tt and ss, which gate 1 leaves out, gate 2 still reads the
  fragments and ``swap.test`` records the split at every corner.
- ``nand4b_4_b_long_arcs`` is no longer declared (R7).
- The plan has three accuracy gates. Gate 4, the ring arcs between their
  points, is the check that the plan's "a grid fine enough that every point
  between grid points is within 5%" needs (G1), and like the others it never
  stands in ``signoff/pending``.
- The arcs' grids start refinement at 90% of gate 4's bound, not at half of
  it as the pins' grids do, and gate 4's middles and rounds run only on the
  arcs that can be written, both for CI's time (Method, Ring arcs, Final
  grid).
- A corner's model include closure, which only a deck's cache key uses, is
  walked on first use, and a cell's LEF macro is found by one search of the
  LEF's text in place of a scan line by line. Each cinaudit process spent
  3.6 s reading ``corners.tcl`` and ``cells.tcl``, about 1.7 s of it walking sky130's
  model files (about 0.6 s a corner) and 1.2 s scanning the LEF (0.3 s for
  xor3_1, near its end). It now spends about 0.75 s, and the macro's lines
  are the same for all 529 macros of the two kits' LEFs and the test LEF.
  ``define_corner`` checks only that the model library's top file names the
  section.
- The shipped-capacitance copy of the library is made by editing the lines
  that ``merge_library`` writes, and it is never committed.
- The plan had two processes a cell and one for a unit's six rings. The
  ring slews that gate 2 holds out exist only after the rings,
  and the rings need the arc tables of the cell's second process, so gate
  2's runs at the ring slews are a third process a cell. The six rings keep
  a process each: a2111oi_1's ring at plain tt beside five idle copies of
  itself ran its transient in 38.4 s against 4.5 s alone (its period
  unchanged), because ngspice evaluates every device at every step, while
  a model load takes about 7 s. A unit thus loads the models 24 times, not
  13.
- Every input and three-state output has its source through ``rdrv``, and
  each point sets every ``rdrv``, load, pull and integrator leak of the
  cell's bench with ``alter``, so that a point runs on the same circuit in
  either process and after any other point. In an arc point the
  integrators are shunted by 1 Ohm: with their capacitors in the step
  control, xor3_1 A-X's delay at its largest load (329 fF, plain ss) moved
  by 0.2% against the arc's deck of its own. Shunted, the arc tables equal
  the old ones within 2.6e-5. A probe of that point at a tenth of the
  maximum step (100 ps) read the rise's 50% crossing at 2.0818 ns, against
  2.0759 ns in the old bench and 2.0798 ns with the integrators reading, and
  the fall's 10.9 ps earlier: at the largest loads the arc tables carry a
  step error of a few tenths of a percent, which this change neither adds
  nor mends.

Figures of earlier trees
------------------------

These figures were measured on earlier trees and are kept for the changes
they compare. Each names the commit or run that made it.

Processes against one deck a pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Against the decks of one pin each (the committed samples and reports of
commit 438fead, and ``make all`` on the tree that brought the processes in),
no report figure moved past its last printed digit (the most, mux4_2 S1's
capacitance at plain tt, 2.0321 to 2.0322 fF), no ring figure moved, and
every written Liberty value moved by at most 1.7e-5 of itself, save four
Miller parts below 0.031 fF. The largest move is 0.26% of mux4_2 A1's
``miller_fall_capacitance`` at extracted ss, 0.0004 fF, a change of 1e-6 fF
in the difference of two capacitances that each moved by less than 2e-5 of
themselves. Every scalar row of gate 2 still read its direct run to
+-0.00%.

The retry case
~~~~~~~~~~~~~~

Under the earlier step rule (a maximum step of 5% of the ramp, no added
vertices) the gate deck of ebufn_8 Z at ss on the extracted netlist stopped
at A = 1 and the held-out slew of 29.75 ps, at the vertex that starts the
fall, and ran through with a maximum step of 2.4 or 2.6 ps instead of
2.5 ps. That deck is kept in ``tests/cases/retry/`` as the retry's test case
(``deck-retry-real``).

Kit medians before s2 followed the rings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before s2 followed the rings (250, 150 and 200 ps at tt, ss and ff) the kit
medians were 21.45%, 27.77% and 17.66% on the plain netlists and 4.13%,
4.89% and 6.35% on the extracted ones, with plain tt written. The plain
scalars at the rings' faster slews read lower against the shipped values.

Operating-point runs of the rings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The T_summed,op column equals the T_summed of the former separate
operating-point runs (commit aef10a3) within 0.6 ps at every ring and unit.

SG13G2 figures of earlier trees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ``stage.test``'s run on the tree of that time
(``stage-sg13g2-ebufn-every-unit``), OpenSTA on the written library and the
isolated ngspice stage agreed within 0.08% at a grid point and between
points at typ, fast and slow, after each edge's tables were indexed with Z's
own value of that edge, against 0.22% before.

The ``liberty`` check passed all 66 items in ``.ci/run`` on a clean clone
of commit 1b42405.

``signoff run signoff/cinaudit-sg13g2-plain.toml`` in ``make bench`` on a
clean clone of commit 456c530 gave a ``reference`` median of 3.13% at typ,
3.58% at fast and 2.53% at slow, and 194 of its 210 ``arcs`` items passed,
the 16 that failed all being sg13g2_ebufn_8 A to Z. The largest ``arcs``
differences, ebufn_8 aside, were nand3b_1 B to Y delay rise between points,
-2.13% (99.86 against 102.03 ps) at typ and -2.89% (115.06 against
118.48 ps) at fast, and a221oi_1 A1 to Y delay rise between points, -2.06%
(422.73 against 431.61 ps) at slow.

make bench at 438fead and 73300ba
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make bench`` ran on a clean clone of commit 438fead (one deck a pin, gate
decks, one process an arc) and then on one of commit 73300ba (the cell's
processes), both with the ``tools/bench.tcl`` and ``deck_kind`` of the tree
of that time copied into the older clone, on the same 8 cores with nothing
else running.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 438fead
     - 73300ba
   * - decks and model loads, all six units
     - 258 (a unit: 24 pin, 7 gate, 6 arc and 6 ring decks)
     - 144 (a unit: 6 pins, 6 gate-and-arc, 6 ring-slew gate and 6 ring processes)
   * - ngspice time (elapsed, one thread a run)
     - 3701.5 s
     - 3308.3 s
   * - model loading
     - 1719.4 s (46%)
     - 1046.0 s (32%)
   * - transient analysis
     - 1880.8 s (51%)
     - 2149.1 s (65%)
   * - ngspice time a unit, against 16
     - 9.65 to 10.83 core-min
     - 8.39 to 9.97 core-min
   * - CPU time of the units, ``make check``, in all, against 120
     - 68.3, 15.5, 83.8 core-min
     - 59.9, 16.4, 76.3 core-min
   * - wall time of the units and of ``make check``
     - 610 s, 570 s
     - 552 s, 632 s

A load took 6.4 to 7.6 s on average by kind of deck, not the 11.6 s of the
bench at commit 18f795b, so the loads saved weighed less than the plan
expected. The rings, the same decks in both runs, took 8% more ngspice time
in the second, which is the spread of elapsed times between runs on this
machine, and most of the rise in transient time. A run of one xor3_1 arc
point on an idle machine took 0.0800 s of transient analysis with no
integrators and 0.0807 s with them shunted. The largest single processes
were mux4_2's gate runs and ring arcs at extracted ss (0.75 core-min) and
nand4b_4's ring at extracted ff (0.73).

An SG13G2 unit costs its transients, as the plan expected (``make bench`` on
a clean clone of 456c530).

The unit budget before 73300ba
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit budget read "6 for the pins and gates and 10 for the ring arcs and
rings, which now share a process", the ring arcs having had processes of
their own before commit 73300ba.
