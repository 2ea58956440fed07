Method
======

cinaudit measures the input capacitance of a standard cell's pins with
ngspice and holds it against the shipped Liberty. Each input pin is driven by
a ramp whose thresholds are those of the corner's shipped header, the charge
that the driving source delivers is integrated over a window of the edge,
and the capacitance is that charge divided by the window's voltage span. Rise
and fall come from separate edges. The pin is measured in a switching state,
in which an output follows it, and where one exists in a hold state, in which
the other inputs keep that output still. The difference of the two is the
pin's Miller part.

Each pin starts from three slews of its corner and grows a grid of up to nine
slews until a linear model in slew reads every probe between them within a
bound. The values are written as a Liberty library for OpenSTA and Yosys,
with the scalar capacitances at the corner's reference slew s2 and receiver
tables on the pin's grid. The library also carries NLDM tables of the ring
arcs, the arcs through which the ring oscillators run. The rings are run
whole in ngspice, each stage is run alone, and OpenSTA times them on the
written library. A second method times each pin through a resistor and is
compared with the charge. cinaudit's accuracy gates decide which corners,
cells and arcs are written.

The delay and slew measures follow "Integrated Circuit Signal Delay" (Wiley
Encyclopedia of Electrical and Electronics Engineering, 1999), Definitions 1
and 3. Two kits are covered: sky130_fd_sc_hd on the kit's plain netlists and
on netlists extracted from its layout, and sg13g2_stdcell on its plain
netlists.

Charge measurement
------------------

Each point of a pin is one transient. The pin rises and then falls at the
point's slew, every other input holds its level, and every output that no
source drives carries the pin's load. The deck runs at the voltage and
temperature of the header's default operating conditions, and the ramps swing
from 0 V to that voltage.

The driving source is a PWL with vertices at 0%, at each slew threshold, at
the input threshold (50%) and at 100% of the swing. The time between the
slew thresholds is the Liberty slew times the header's
``slew_derate_from_library``, as Liberty defines the slew, so the whole ramp
lasts that time divided by the span of the slew thresholds
(``edge_geometry``). Further vertices on the same line are added so that no
two are more than 5% of the ramp apart, because they keep the time step fine
within the ramp while the settling runs at the larger maximum step.

The source current is integrated by the simulator. A behavioural source
copies it into a 1 fF capacitor, and that node is read at the edge's 0%,
first threshold, 50% and second threshold vertices. The charge over a window
is the difference of two readings. ``meas ... integ`` is not used, because
the current steps at the 0% vertex and that measure loses half a time step
there.

.. list-table:: Figures of one edge
   :header-rows: 1
   :widths: 12 40 48

   * - Figure
     - Window, as shares of the edge from its start
     - Use
   * - C
     - first to second slew threshold
     - the written scalars and the gate comparisons
   * - C1
     - first slew threshold to 50%
     - ``receiver_capacitance1``
   * - C2
     - 50% to the second slew threshold
     - ``receiver_capacitance2``
   * - C0_50
     - 0% to 50%
     - the comparison with the peer method

Each figure is the charge over its window divided by the window's voltage
span. "First" is in time, so for a fall C1 covers the upper threshold to
50%, as Liberty defines ``receiver_capacitance1_fall``.

.. list-table:: Bench and run of a charge point
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Value
   * - Output load
     - 5 fF on each output that no source drives (``define_pin_cap -load``)
   * - Pull of a three-state output
     - 100 kOhm to the cell's ground (``define_pin_cap -pull``, see Three-state pins)
   * - Settling after each edge
     - three ramp lengths, plus 0.3 ns, plus five time constants of 50 kOhm into the
       load
   * - Settling added for a pulled output
     - five time constants of the pull into the load plus 20 fF
   * - Vertex spacing
     - at most 5% of the ramp
   * - Maximum step
     - 25% of the shorter of the two ramps, rounded to two digits
   * - Charge integrator
     - 1 fF, with a 10 TOhm leak
   * - Series resistor of the driven pin
     - 1 mOhm (``rdrv``), open on pins that the point does not drive

The maximum step is rounded to two digits because ngspice was seen to stop
with "timestep too small" at the stop time when the step divides the run
exactly.

Every input and three-state output of the cell has a source behind a
series resistor and integrator in one bench for the cell. Each point sets
every series resistor, load, pull and integrator leak of that bench with
``alter``, so that a point never takes a value from the point before it.

Switching and hold states
-------------------------

Both states are derived from the shipped Liberty's ``function`` and
``three_state``. A ``sensitise`` line in ``cells.tcl`` can give the output,
the switching state or the hold state instead. States of the side pins are
searched in ascending binary order, with the side pins in Liberty pin order
and the first side pin most significant.

.. list-table:: Derivation of the states
   :header-rows: 1
   :widths: 15 85

   * - Choice
     - Rule
   * - Output
     - the first output, in Liberty pin order, that has a negative-unate state, else
       the first output that follows the pin in some state
   * - Switching state
     - the first negative-unate state, else the first state in which the output
       follows the pin
   * - Hold state
     - the first state that holds the switching output at both levels of the pin,
       else the first state other than the switching state that holds any output
       the pin drives

The written values use the switching state, and so do the ring arcs and
rings. A negative-unate state is preferred because a ring of one cell's
stages oscillates only through an inverting arc (Design review, DR 2). A
three-state output reads as 0 in this derivation, because the runs pull it to
ground (see Three-state pins).

Where no state holds the switching output, the Miller part is read against
the outputs that the hold state holds, and the written pin says so in a
comment. For fa_1 each pin switches SUM (A at B = 0, CIN = 1), no state
holds SUM, and the hold state holds COUT. A pin with no hold state, such as
the input of an inverter, or any pin of xor3_1, gets its switching runs only,
and its Miller part is n/a with the reason.

Every run checks its state, and a failed check is an error that names the
point.

.. list-table:: State checks
   :header-rows: 1
   :widths: 15 85

   * - Run
     - Check
   * - Switching
     - the output is within 2% of VDD of its expected rail before the rise, after
       the rise and after the fall
   * - Hold
     - no held output crosses its output threshold during either edge, and each is
       back within 2% of VDD of its rail when the edge's settling ends

The peak move of a held output, the Miller feed-through of a correctly held
node, is no limit. It is recorded in the results file for each edge and
slew, beside the switching output's level before and after each edge.

The Miller part of a pin is the switching value minus the hold value, with
its sign kept, at the same slew.

Slew grid
---------

Every pin starts from its corner's three slews s1 < s2 < s3, its base grid.
Its points also hold fourteen probes, at every eighth of each base interval,
in the same ngspice process as the cell's other points. The hold runs
are made at the base slews only.

The grid then grows one probe at a time. Each remaining probe is read against
the linear receiver model of the current grid on both edges, and its score is
its larger miss of its direct run as a share of max(2.5%, 0.025 fF). The
probe with the highest score above 1 joins the grid, the lower slew on a tie.
The remaining probes are read again against the grown grid. Growth stops when
every probe is within the bound or the grid has nine slews, so a pin has
three to nine grid slews.

Probes at every eighth are needed because a probe that joins splits its
interval, and a rule with quarters alone never looks inside the halves it
leaves (Design review, DR 34).

The results file keeps each probe with its slew, its share of the base
interval, both edges' reading and direct run, and whether, at which step and
why it joined. A joined probe's reading is the one against the grid it
joined, and the other probes' readings are against the final grid. A pin
whose probes are not all within the bound at nine slews is no error, because
gate 2 judges the pin. Its worst probe is kept in the results file as ``unmet``, printed by
``make`` as a note and listed in ``gates.txt``.

Each corner's s2 is the median input slew of that corner's ring stages over
the rings of both sky130 netlists, rounded to 10 ps. The rings set it
because OpenSTA loads a driver with the scalar capacitances, which are
written at s2. The rule does not change with what gate 1 then reads.
``make gates`` holds s2 to the rings of the build on each run and fails when
the rounded median differs. s1 and s3 hold every ring slew of the corner with
margin, inside the corner's index (0.01 to 1.5 ns at tt and ff, 0.01 to 5 ns
at ss).

.. list-table:: Base grids of the sky130 corners
   :header-rows: 1
   :widths: 10 22 34 34

   * - Corner
     - s1 / s2 / s3 (ps)
     - Median ring slew (164 stage edges)
     - Ring slews
   * - tt
     - 15 / 60 / 550
     - 64.71 ps
     - 20.5 to 479.1 ps
   * - ss
     - 20 / 90 / 800
     - 93.40 ps
     - 29.2 to 716.7 ps
   * - ff
     - 15 / 50 / 500
     - 49.18 ps
     - 17.4 to 372.6 ps

The ring run that set each s2 is ``make all`` at commit 6c5bf1b, the first
with the rings (the stage tables of ``reports/NETLIST/CORNER/ring.txt``).
``make all`` and ``make gates`` at commit 9769a1a give the same medians and
ranges, in the ring reports and in the s2 lines of ``gates.txt``. The SG13G2 corners have no ring yet, and their
slews are given under The SG13G2 kit.

Written library
---------------

The library's header (units, thresholds, operating conditions and
``voltage_map``) is taken from the corner's shipped header, each cell's area
from the kit's LEF, and the pins, functions and ``pg_pin`` groups from the
shipped Liberty. Every capacitance comes from cinaudit's ngspice runs.

.. list-table:: Written attributes
   :header-rows: 1
   :widths: 38 12 50

   * - Attribute
     - Level
     - Value
   * - ``rise_capacitance``, ``fall_capacitance`` of an input
     - pin
     - C of the switching state at s2
   * - ``capacitance`` of an input
     - pin
     - the mean of the two above
   * - ``receiver_capacitance1_rise``, ``..._fall``
     - pin
     - C1 at each slew of the pin's grid, with its own ``index_1``
   * - ``receiver_capacitance2_rise``, ``..._fall``
     - pin
     - C2, likewise
   * - ``miller_rise_capacitance``, ``miller_fall_capacitance``
     - pin
     - the Miller part at s2 (defined attribute), or a comment that gives n/a and
       the reason where no hold state exists
   * - ``cinaudit_pin_cap_load``
     - input pin
     - the load on the outputs during the runs (defined attribute)
   * - ``capacitance``, receiver tables of a three-state output
     - pin
     - the mean over the data levels with the driver disabled, at s2 and on the
       pin's grid
   * - ``rise_capacitance``, ``fall_capacitance`` of a three-state output
     - pin
     - the mean over the data levels on that edge at s2, only where the shipped pin
       has the attribute
   * - ``cinaudit_reference_slew``
     - library
     - s2 (defined attribute)
   * - ``lu_table_template (cinaudit_receiver_3)``
     - library
     - the base grid

No ``rise_capacitance_range`` or ``fall_capacitance_range`` is written,
because OpenSTA would take the range's bounds as the pin's load in place of
the scalars. The slew dependence is carried by the receiver tables, which
OpenSTA reads linearly in slew. The receiver model at slew s is

::

    C(s) = (C1(s) w1 + C2(s) w2) / (w1 + w2)

where w1 and w2 are the voltage spans of C1 and C2.

A cell's supply pins are its ``pg_pin`` groups in the shipped Liberty, each
held at the voltage that the header's ``voltage_map`` gives its
``voltage_name``. Only a cell with no ``pg_pin`` group under a header with no
``voltage_map`` takes its supply pins from its macro in the kit's LEF. There
a pin with ``USE POWER`` is held at the header's ``nom_voltage`` and one with
``USE GROUND`` at 0 V, and each pin is its own voltage name. These cases are
errors:

- A LEF macro without a ``USE POWER`` or a ``USE GROUND`` pin, or a LEF supply
  pin that is not a port of the netlist.
- A cell with ``pg_pin`` groups under a header without ``voltage_map``, because
  its voltage names have no voltage.
- A cell without ``pg_pin`` groups under a header with a ``voltage_map``,
  because its supply ports are then neither pins nor supply pins.

The written library copies the header's ``voltage_map``. Where the header has
none, it writes one entry for each LEF supply pin of the characterised cells,
at the voltage above. Each cell's ``pg_pin`` groups are written as they were
read, from the Liberty or from the LEF.

Three-state pins
----------------

Every run of a pin that drives a three-state output pulls that output to the
cell's ground through a resistor, 100 kOhm unless ``define_pin_cap -pull``
gives another value in the Liberty's ``pulling_resistance_unit``. A disabled
output then reads 0, and the states are derived as above.

.. list-table:: Pins of sky130_fd_sc_hd__ebufn_8
   :header-rows: 1
   :widths: 10 50 40

   * - Pin
     - Switching run
     - Hold run
   * - A
     - TE_B = 0, Z follows A (positive unate)
     - TE_B = 1, Z held low by the pull
   * - TE_B
     - A = 1, Z falls through the pull when TE_B rises and is driven high when TE_B
       falls (negative unate)
     - A = 0, Z stays low

The pull divides against the enabled driver's pull-up, so it must be weak.
The rail check of the switching run stops a pull that leaves the enabled
output more than 2% of VDD below its rail, as ``pull.test`` shows with
20 kOhm on ebufn_1. The enabled Z level with A = 1 is
recorded in the results file of TE_B as the switching output's level before
the rise. ebufn_1's driver is too weak for the default pull (Design review,
DR 28), and ebufn_1 is not a characterised cell.

A three-state output is also measured as an input, with its driver disabled.
Z is driven by the ramp source with no load and no pull, TE_B = 1, and A at 0
and at 1 in turn, at each base slew and probe. Each figure of Z is the mean
of the two A levels, because a pin-level receiver model has no condition.
The results file keeps both levels, and the grid is refined on the mean as
for an input.

A three-state output is written with ``rise_capacitance`` and
``fall_capacitance`` only where the shipped pin has them, each the mean of
the two levels on that edge at s2. Z of sg13g2_ebufn_8 has both. Z of
sky130_fd_sc_hd__ebufn_8 has neither, so its only scalar is ``capacitance``.
Written edge values are compared with the shipped ones by gate 1, the
findings and the histograms, and gate 2 reads them back. A three-state pin
written without an edge value that its shipped pin has, or with one that it
lacks, is an error of gate 2.

Peer method
-----------

The peer method times the pin instead of weighing its charge. A step of
1 ps drives the pin through a resistor R, with the other inputs in the
switching state and the outputs loaded as on the ramp. ``t50`` runs from the
step's crossing of the input threshold to the pin's, and

::

    C_peer = t50 / (R ln_mid)

where ``ln_mid`` is the t/RC at which 1 - exp(-t/RC) reaches the input
threshold (``rc_time``), ln 2 at 50%. The factor is computed from the header
and not rounded, because the 0.7RC that "Integrated Circuit Signal Delay"
gives for 0% to 50% of a lumped RC (Table 2, under The Importance of
Interconnections) is 0.99% above RC ln 2, past the 0.3% of the hand check.

R is chosen for each pin and edge so that the exponential's time between the
slew thresholds (RC ln 4 for 20% and 80%) equals s2 times the derate, with C
the edge's C at s2 from the same deck. The s2 switching point computes R
with ``let`` after its measures. Each step sets R on the pin's series
resistor ``rdrv`` with ``alter``, through a ``set`` variable, because
``destroy all`` clears the vectors after each point. That variable holds six
digits, so the R that the step ran with is read back from the device and
must lie within 0.01% of the computed one.

The peer steps run after the pin's other points in the cell's deck. Rise and
fall are separate transients, each from the operating point of its starting
level, run for six RC plus the output's settling time at a maximum step of
2% of RC. The switching output must be at its starting rail before the step
and at the other rail at the end, and the pin within 2% of VDD of its rail.
Z of ebufn_8 gets a pair of steps at each A level, with R from that level's
s2 run.

C_peer weighs the pin's C(V) over 0% to 50% of an exponential edge, so it is
compared with C0_50 of the s2 ramp, which covers the same part of the swing:

::

    d = (C_peer - C0_50) / C0_50

A pin whose C depends on its voltage or on the output's activity reads
differently by the two definitions. For C(V) = C0 (1 + V/VDD), C_peer is
C0 (2 - 1/(2 ln 2)) rising and C0 (1 + 1/(2 ln 2)) falling, while C0_50 is
1.25 C0 and 1.75 C0, so d is +2.29% and -1.64% (``peer-cvar``).

Ring arcs
---------

Each ring stage is a cell driven at one pin with its side pins held at the
pin's switching state, the state that its written capacitances use. The arc
from that pin to the output carries ``cell_rise``, ``cell_fall``,
``rise_transition`` and ``fall_transition`` over ``input_net_transition`` and
``total_output_net_capacitance``, measured in ngspice.

.. list-table:: Ring arcs of sky130_fd_sc_hd
   :header-rows: 1
   :widths: 18 18 40 24

   * - Cell
     - Arc
     - ``when`` and ``sdf_cond``
     - ``timing_sense``
   * - a2111oi_1
     - A1 to Y
     - ``A2&!B1&!C1&!D1``
     - negative_unate
   * - mux4_2
     - S0 to X
     - ``!A0&!A1&A2&!A3&S1``
     - negative_unate
   * - fa_1
     - A to SUM
     - ``!B&CIN``
     - negative_unate
   * - xor3_1
     - A to X
     - ``!B&C``
     - negative_unate
   * - nand4b_4
     - B to Y
     - ``!A_N&C&D``
     - negative_unate
   * - ebufn_8
     - A to Z
     - ``!TE_B``
     - positive_unate

``define_arc CELL PIN OUT`` in ``cells.tcl`` names each arc, and the pin's
switching state must drive that output. ``when`` names every side pin, so the
table is the delay of exactly one state, and ``timing_sense`` comes from the
cofactors of the output's function in that state.

Each index starts with eight points, spaced evenly in log from the first to
the last point of the shipped table of the same arc and sense at that
corner: the base grid. ``define_arc -points N`` and ``-points_at
{NETLIST/CORNER N}`` set another base count, from 2 to 12. The grid then
gains points where the tables need them between points (see Final grid).

OpenSTA adds an output pin's own capacitance to its net. It takes the pin's
``rise_capacitance`` for a rising output and its ``fall_capacitance`` for a
falling one where the pin has them, else its ``capacitance``. The load index
of an arc into a three-state output therefore counts that output's written
capacitance (Design review, DR 29 and DR 49). Its first point is the larger
of the output's written rise and fall values plus 0.5 fF. The deck's
capacitor on the output is the index point less the written value of the
output's edge in that run. sky130's Z is written with ``capacitance`` alone,
so both edges subtract that value.

The base grid runs in its cell's second ngspice process, and the middles
and the rounds in its third (see Operation, Processes), all on the cell's
bench. Every input is driven, the pin by its ramp
and the others at the ring's levels, the arc's output is loaded, the other
outputs are unloaded, and no output is pulled. The charge integrators are
shunted by 1 Ohm, so that their capacitors take no part in the step control
(Design review, Departures from the plan).

.. list-table:: Run of an arc point
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Runs
     - one ``tran`` for the input's rise and one for its fall, each from its own
       operating point
   * - Input
     - the header's straight ramp at the index slew, starting at 20 ps
   * - Stop
     - ``stop when`` the output is within 1% of VDD of its far rail
   * - Limit
     - the ramp, plus 10 ns, plus 20 output time constants
   * - Output time constant
     - the shipped index's last slew over its last load, times the load
   * - Maximum step
     - 2% of (20 ps plus the output time constant), and no less than 0.2% of the
       ramp, rounded to two digits
   * - Delay
     - from the input ramp's 50% vertex to the output's crossing of its output
       threshold (Definition 1)
   * - Transition
     - the time between the output's slew-threshold crossings divided by
       ``slew_derate_from_library`` (Definition 3)

A run that has not stopped by its limit lacks that measure, which is an
error. The output must sit within 2% of VDD of its starting rail as the input
starts, and cross its thresholds in order. The step follows the output time
constant because a slow input still gives a fast output.

``cinaudit::interp2`` reads a table as OpenSTA does, linearly in each index
between its neighbouring points. A point outside the index is an error,
never a clamp.

Final grid
~~~~~~~~~~

A cell of the grid is the rectangle between two neighbouring slews and two
neighbouring loads. Its middle is the geometric middle of each side,
rounded to seven digits as the index is written, so it lies off the grid in
both axes. Each cell's middle runs as an arc point of its own, and the four
tables are read there as OpenSTA reads them. The bound is gate 4's,
max(5%, 2 ps) of the direct figure, the locked limits' ``arc_error_pct``
and ``arc_error_ps``. The middles and the rounds run only for an arc that
can be written: at a corner that gate 1 writes, for an arc that
``signoff/pending`` does not list. Any other arc keeps its base grid, and
``gates.txt`` says why gate 4 did not run on it.

.. list-table:: Refinement of an arc's grid
   :header-rows: 1
   :widths: 22 78

   * - Step
     - What runs
   * - Base
     - the base grid, in the cell's second process
   * - Middles
     - the middle of every base cell, in the cell's third process (after the
       rings, beside gate 2's runs at the ring slews)
   * - Round
     - in the same process, while a cell's middle reads past 90% of the bound
       in any table: every such cell,
       the worst first (the lower slew, then the lower load, on a tie), adds
       its middle's slew and load to the grid while the axis has fewer than
       12 points. A middle that lands on both new lines becomes that grid
       point's value (same bench, same index values). One deck then runs the
       grid points still missing and the middle of every cell that the new
       lines split. The cells are read again.
   * - End
     - no middle reads past 90% of the bound, or neither axis can take the
       point that a miss needs. The tables on the final grid are the arc's,
       and the middles of its final cells are gate 4's points

Where a table curves evenly across a cell, its reading errs most at the
cell's arithmetic middle, and the geometric middle of an interval whose ends
lie a factor r apart reads 4t(1 - t) of that, with t = 1/(1 + sqrt(r)): 97%
for sky130's base slews (r = 2.05) and 94% for the widest base loads (r =
2.73, nand4b_4 B to Y). A round therefore starts at 90% of the bound, so
that a cell which passes holds about 96% at its arithmetic middle. The pins'
grids grow at half of gate 2's bound; the arcs do not, for cost: in a build
of this change that started rounds at half of the bound, 19 of the 30 arcs
that can be written grew, 8 of them to 12 x 12, against 3 at 90% (a2111oi_1,
nand4b_4 and ebufn_8 at plain ff, whose rounds took 108 s of ngspice time).
Gate 4 reads one point a cell. Where the table curves one way along the slew
and the other way along the load, a cell's largest error can lie on its
edge, away from its middle, and gate 4 does not read it there.

A middle that starts a round lies on a new grid line after it, where it is a
grid value or is dropped, unless both of its axes are already full, and then
gate 4 reads it against the full bound. Any other middle that stays a gate 4
point decided no join, and the table it reads is the one written, since a
cell that no new line crosses keeps its four corners. The slew axis and the
load axis both grow, because both curve: at plain ff, nand4b_4 B to Y's
cell_fall at 1.2542 ns and 16.86 fF reads 4.70 ps below its direct run, 3.6
and 4.2 ps of that along the load (read at 1.0487 and 1.5 ns) and 0.6 and
1.1 ps along the slew (at 10.20 and 27.87 fF). Those figures come from a
one-off probe deck, not kept in the tree, run while this grid was built, on
the 11 x 8 tables of a first version that grew the slew axis alone.

An arc goes into the written library with its cell, unless gate 4 misses it
or it stands in ``signoff/pending`` as
``brief:arc:CELL/PIN-OUT/CORNER/NETLIST`` with its measured error. An arc
that gate 4 misses is left out by the merge and listed in ``excluded.txt``
with its worst reading, and ``make gates`` fails until it stands in
``signoff/pending``. An arc whose table misses signoff's ``arcs`` check at
12 x 12 points is left out so, and so is every ring arc of a corner and
netlist whose signoff ``reference`` median misses its bar
(``reference_extracted_pct`` 10, ``reference_plain_pct`` 25 in the locked
limits). The pins' capacitances stay, because gates 1 and 2 judged them.
``make gates`` fails when a written arc stands in the list, when a ring arc
left out of a written cell does not, and when an arc row names no ring arc
or a cell or corner that has no library.

signoff's ``arcs`` decks load Z of ebufn_8 with the whole index point, while
OpenSTA and the table add Z's written capacitance to the set load. The
A to Z items of sky130_fd_sc_hd__ebufn_8 and sg13g2_ebufn_8 therefore stand
in ``signoff/pending`` under a ``tool:`` row each, and ``tests/stage.test``
stands in for them. It compares OpenSTA on the written library with an
isolated ngspice stage written by the test, at a grid point and between
points, in each unit that writes the arc, within 5% or 2 ps, the locked
limits' ``arc_error_pct`` and ``arc_error_ps``.

Rings
-----

``rings.tcl`` defines the rings, one ``define_ring`` line each. Every stage
is a cell's ring arc under its pin's switching state, so a stage drives the
next stage's pin through the arc whose tables the library carries, with the
side pins at the levels that the written capacitances use. Other outputs
(fa_1's COUT) are left open. The count of inverting stages must be odd, and
the stages of a ring must be cells of one kit. A ring with a cell that no
cell list names is set aside. SG13G2 has no ring yet.

.. list-table:: Rings of sky130_fd_sc_hd
   :header-rows: 1
   :widths: 40 60

   * - Ring
     - Stages
   * - ``sky130_fd_sc_hd__a2111oi_1``
     - 7 x a2111oi_1 A1 to Y
   * - ``sky130_fd_sc_hd__mux4_2``
     - 7 x mux4_2 S0 to X
   * - ``sky130_fd_sc_hd__fa_1``
     - 7 x fa_1 A to SUM
   * - ``sky130_fd_sc_hd__xor3_1``
     - 7 x xor3_1 A to X
   * - ``sky130_fd_sc_hd__nand4b_4``
     - 7 x nand4b_4 B to Y
   * - ``sky130_fd_sc_hd__ebufn_8_mixed``
     - ebufn_8 A to Z, a2111oi_1 A1 to Y, mux4_2 S0 to X, fa_1 A to SUM, xor3_1 A
       to X, nand4b_4 B to Y

ebufn_8 A to Z does not invert, so it runs in the mixed ring with the five
inverting arcs. Stage k drives node nk. n0 is stage 1's input, and the last
stage drives n0.

Ngspice runs
~~~~~~~~~~~~

One ngspice process for each ring, corner and netlist (``templates/ring.sp``
and ``templates/stages.sp``) runs the whole ring and then each stage alone.

1. The whole ring. n0 is held at 0 V through 1 Ohm until 1 ps and then let
   go, so one edge runs round the ring from the start. The operating point
   starts from the levels that n0 at 0 V gives the nodes (``.nodeset``),
   because xor3_1's ring fails ngspice's dynamic gmin stepping from the
   default guess. The first two periods are discarded, and T_ngspice is the
   mean of the next three, between n0's third and sixth rising 50%
   crossings. The run lasts 1.5 times the time at which the estimated period
   puts n0's sixth rising edge. A ring that has not made that edge by then
   has not oscillated, which is an error that names the estimate.
2. The stage figures come from the first timed period. Each stage's tpLH and
   tpHL run from its input's 50% crossing to its output's (Definition 1),
   and each node's slew is the time between the header's slew thresholds
   divided by ``slew_derate_from_library``. The output edge nearest each
   input edge must be the one that the arc's sense gives. The delays of one
   period must add up to exactly one period, to the measures' rounding
   (1e-4 of the period), as they do when a single edge runs round the ring.
3. Each stage alone. Its input node is driven through 1 mOhm by straight
   ramps of the slews that node had in the ring, which breaks the ring
   there, and the rest of the ring is its load. The next stage's pin is the
   real gate, loaded in turn as in the ring. The run for each timed input
   edge starts from the operating point with the input at the level where
   that edge ends, ramps it to the other level and, the ring's interval
   later (the time between the node's two 50% crossings in the ring), ramps
   it back. The second ramp is the timed edge. The ramps' times are computed with ``let`` from
   the ring run's measures and passed to ``alter`` in the same process. A
   run stops once its second edge has brought the output within 1% of VDD
   of its far rail. The output must sit within 2% of VDD of its rail as each
   ramp starts, and must cross 50% after the first ramp before the second
   starts.

.. list-table:: Periods of a ring
   :header-rows: 1
   :widths: 20 80

   * - Period
     - Definition
   * - T_ngspice
     - the whole ring, the mean of three periods after two discarded
   * - T_summed
     - the sum of the stages' tpLH and tpHL alone, on the second edges, which
       start from the state that the ring leaves
   * - T_summed,op
     - the same sum on the first edges, which start from the operating point as
       the arc tables do
   * - T_STA
     - OpenSTA on the written library, the arrival at ``out`` after a rise at
       ``in`` plus the arrival after a fall
   * - T_STA,shipped
     - the same on a copy of the written library with the shipped pin
       capacitances

T_summed - T_ngspice is the error of adding 50% to 50% delays that
"Integrated Circuit Signal Delay" warns of (Delay Metrics, after
Definition 1). A stage alone sees a straight ramp, while in the ring it sees
the previous stage's real edge and loads it back through its own input.
T_summed,op - T_summed is the start state's part. In a series stack the
operating point is not the state that the ring leaves, which is why the
timed edge of a stage run follows the ring's interval (Design review,
DR 47).

The run length and the maximum step come from an estimated period, the
unit's arc tables walked round the ring (``cinaudit::ring_chain``). Each
stage is loaded by the next stage's written rise or fall capacitance and, for
a three-state output, by its written value of the same edge, and the
slew at stage 1 is followed round from s2 until it settles. The estimate sets
nothing else. A ring's figures are written to
``build/rings/NETLIST/CORNER/RING.tcl``.

.. list-table:: Run lengths and steps of a ring deck
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Value
   * - Maximum step
     - 2% of the estimated mean stage delay, rounded to two digits
   * - Whole ring
     - 1.5 times the estimated time of n0's sixth rising edge
   * - Stage run
     - 20 ps plus three estimated periods, because the second edge comes up to a
       period after the first

The maximum step bounds the slews that the ring reports, which set s2 and
gate 2's ring slews, more than it bounds the period. ``tools/ring_step.tcl``
runs a ring whole at another maximum step and sets each node's slews and the
period beside the ring's results (Design review, Q3).

OpenSTA periods
~~~~~~~~~~~~~~~

OpenSTA times the same rings (``sta/ring_period.tcl``, through
``cinaudit::sta_ring``). Each ring is opened at stage 1 as a Verilog netlist,
with port ``in`` on stage 1's pin, port ``out`` on the last stage's output
and the side pins tied to constants. ``out`` is loaded with stage 1's rise
and fall capacitance as the loaded library gives them (``set_load -rise`` and
``-fall``), and OpenSTA's load must equal the library's within 1e-5 of it. The
input slew follows the slew at ``out`` a round at a time, until the two
differ by less than 0.1 ps, and 30 rounds without that are an error. The edge
at each stage pin along both paths is recorded, and any message of OpenSTA
fails the run. The periods are written to
``build/sta/NETLIST/CORNER/rings.tcl``.

T_STA,shipped is taken on a copy of the written library whose pin
capacitances are the shipped ones and which has no receiver tables
(``build/sta/NETLIST/CORNER/shipped_caps.lib``). The copy is never committed
and never a cinaudit library. ``ring.txt`` lists each stage whose load with
the shipped capacitances lies outside its arc's load index, where OpenSTA
extrapolates the table.

OpenSTA 3.1 evaluates a cell's function under the tied pins and drops an arc
whose ``timing_sense`` contradicts it, so such a stage carries no edge at
all. Gate 3 reads that as edges that differ.

A ring has no STA period when its corner is left out by gate 1, when one of
its cells is left out by gate 2, or when one of its arcs is left out. It
then stands in ``signoff/pending`` under that corner's, cell's or arc's row,
whose reason names it, and ``ring.txt`` gives its ngspice and summed periods
and says why the STA columns are empty.

Accuracy gates
--------------

The gates run on the written library (``make gates``), and their names
never stand in ``signoff/pending``.

.. list-table:: Gates
   :header-rows: 1
   :widths: 18 52 30

   * - Gate
     - Compares
     - Bar
   * - 1, kit median
     - the median of \|e\| over every (pin, kind) with a shipped value,
       e = (measured - shipped) / shipped, for each corner and netlist
     - 25% on plain netlists, 10% on extracted
   * - 2, held-out slews
     - the receiver model read from the library against a direct run at 0.3 and
       0.7 of each interval of the pin's written grid, at the corner's
       ``-heldout`` slews, and on a pin that a ring drives at the ring's input
       slews (rows of kind ``ring``)
     - max(5%, 0.05 fF)
   * - 2, scalar read-back
     - ``rise_capacitance`` and ``fall_capacitance`` against a direct run at s2
     - 0.1%
   * - 2, three-state read-back
     - a disabled driver's ``capacitance`` against the mean of its four direct runs
       at s2 (two levels, two edges), its ``rise_capacitance`` and
       ``fall_capacitance`` where the shipped pin has them against the mean of the
       two levels on that edge, and its tables against the mean of the two levels
       on each edge
     - 0.1%, and as held-out slews
   * - 3, timed rings
     - T_STA against T_ngspice for each ring of a written corner whose arcs are
       all in the library, and each stage's output edge after each input edge in
       OpenSTA against the ring's
     - 10% of T_ngspice, and the edges equal
   * - 4, ring arcs between points
     - each of the four tables of a ring arc that can be written, read at the
       middle of every cell of its final grid, against a direct run there (see
       Ring arcs, Final grid)
     - max(5%, 2 ps)

The direct runs of gate 2 come from the cell's second process
(``cinaudit gate-run``) and, at the ring slews, from a third after the rings
(``cinaudit ring-gate-run``). The model never reads their results. A
held-out slew never equals a grid slew or a probe. Every final interval
spans one to eight eighths of its base interval, and 0.3 or 0.7 of a whole
number of eighths below nine is never a whole number of eighths, so no
held-out slew can fall on a probe. A corner's ``-heldout`` slews must lie
strictly inside s1 to s3 and off the base slews and probes.

A ring's held-out slews are the mean input slew of the pin's stages in that
ring, one for each edge, rounded to four digits in the Liberty's time unit.
They are read from the rings of the same corner and netlist, so their runs
are the cell's third process. They build no model value and decide no
refinement.

The direct run at s2 repeats the pin's run on the same bench, because
each point sets every element of the cell's bench. A written scalar therefore
reads equal to it to the written value's rounding. The read-back's 0.1% is
that rounding with margin, and it shows an exchanged rise and fall wherever
the two differ by more than 0.1%.

Gate 1 writes a corner or leaves it out. A corner that misses has no written
library and no committed sample, and ``excluded.txt`` says so with its
median. ``make gates`` checks the corner against ``signoff/pending`` and the
signoff configuration:

.. list-table:: Corner rule
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - ``make gates`` fails when
   * - Written
     - it stands in ``signoff/pending``, or its ``[[corner]]`` in
       ``signoff/cinaudit-NETLIST.toml`` has no ``lib`` holding
       ``build/lib/NETLIST/CORNER/cinaudit.lib``
   * - Left out
     - it does not stand in ``signoff/pending`` as
       ``cinaudit-NETLIST:liberty:CORNER/present`` with its median (two decimals, as
       ``make gates`` prints it), or its ``[[corner]]`` has a ``lib``

A cell with a gate 2 miss is left out of the written library and listed in
``excluded.txt`` with its worst row. The build then fails unless the cell
stands in ``signoff/pending`` as
``cinaudit-NETLIST:liberty:CELL/CORNER/present`` with its measured error, and
it also fails when a cell in the library still stands there. Gate 2 runs at
every corner, a corner left out included, and reads a left-out corner's
cells from their fragments.

Gate 4 fails when an arc in the library misses it. An arc that misses it is
left out by the merge and must stand in ``signoff/pending`` under its
``brief:arc`` row with its error; the arc rule above then holds. Gate 4 runs
on every arc that can be written (see Ring arcs, Final grid), and
``gates.txt`` gives each table's worst reading and every miss, and for the
other arcs why gate 4 did not run.

Gate 3 fails when a ring of a written corner with every arc in the library
has no STA period, OpenSTA having failed on it or carried no edge through
one of its stages (reported as edges that differ, with the stage). A ring
with no STA period for a listed reason must be named by the reason of each
row it stands under. ``make gates`` also holds s2 to the rings' rule (see
Slew grid), and ``make gates`` of each unit checks the ring fault's corner
(Tests, Planted faults).

Findings
--------

Each finding is one line of ``findings.txt``:

::

    cell pin kind shipped_fF measured_fF error_pct rule action

``error_pct`` is (measured - shipped) / shipped of the line's kind, and the
rule's figure is in the action.

.. list-table:: Rules
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - Raised when
   * - ``over_bound``
     - \|e\| exceeds 25% on plain netlists or 10% on extracted
   * - ``edge_order``
     - the shipped and measured rise minus fall differ in sign, and the measured
       split exceeds 2% of the measured capacitance
   * - ``mean_mismatch``
     - the shipped ``capacitance`` is more than 1% off the mean of the shipped
       rise and fall
   * - ``slew_sensitive``
     - C ranges over s1, s2 and s3 by more than 10% of its value at s2
   * - ``miller_dominated``
     - the Miller part at s2 exceeds 20% of the switching value
   * - ``methods_disagree``
     - C_peer and C0_50 of an edge differ by more than 5% of C0_50

An ``edge_order`` line has the kind ``rise_minus_fall``, and its
``error_pct`` is the difference of the two splits over the magnitude of the
shipped split. A ``slew_sensitive`` line of a three-state output written
without rise and fall values (sky130's Z) has the kind ``capacitance``, no
shipped value and no error, and names its edge in the action. A
``methods_disagree`` line gives the written value of the edge's kind (its
rise or fall value, or ``capacitance`` where the pin is written without
them) as ``measured_fF``, with its shipped value and error, and both the peer
and the charge figures in the action. A line of one A level of Z names the
level and that run's C at s2 in the action, because the written value is the
mean of both levels.

Extracted netlists
------------------

``make netlists`` extracts each sky130 cell with Magic 8.3
(``extract/extract.tcl``) from a copy of the kit's ``.mag`` in
``build/extract/``, with the kit's ``sky130A.magicrc``, so that nothing is
written under ``$PDK_ROOT``. The view that cinaudit characterises is C-only
with coupling. It uses Magic's default extractor options, ``ext2spice lvs``
and ``ext2spice cthresh 0``, so every capacitor is kept, zero-valued ones
included, and each device keeps its ``ad``, ``as``, ``pd`` and ``ps``.
cinaudit then edits Magic's SPICE:

- The first line names the generator and Magic's version.
- The ``.subckt`` ports stand in the plain netlist's (the kit's) order.
- ``#`` in node names becomes ``_n``, because ngspice's control language
  reads ``#`` as a comment. A renamed node that meets a name Magic gave is an
  error.
- The capacitors are sorted by their two nodes and numbered again, because
  Magic writes them in an order that changes from run to run.

``make lvs`` holds each committed extracted netlist to the kit's SPICE of
that cell, and fails with the cell and the first difference:

1. The ports must stand in the kit's order, which netgen does not compare.
2. netgen (``netgen -batch lvs`` with the kit's ``sky130A_setup.tcl``)
   compares the netlist without its capacitor lines with the kit's
   ``.subckt`` for devices, sizes and nets. Anything but
   ``Circuits match uniquely.`` with nothing after it is a mismatch, property
   errors included. The capacitors are dropped because netgen counts them as
   devices, and with them a cell fails pin matching against the kit's SPICE.
3. The netlist without its first line and its capacitors must equal, line for
   line, a fresh capacitor-free extraction (``extract no capacitance``,
   ``extract no coupling``), so that netgen judged what Magic gives. This
   catches a size that netgen does not compare, such as a drain area, which
   the kit's SPICE does not carry.

signoff's ``rebuilt`` compares every line of the committed extracted
netlists, the capacitors included, with a fresh extraction into
``build/netlists/extracted/`` (``make fresh-netlists``).

``reports/netlists.txt`` sets the two sky130 netlists side by side for each
pin, kind and corner: the shipped value, the plain and the extracted value
with their errors, and the wiring share (extracted minus plain). Beside them
stand the extracted netlist's capacitors on the pin's net, split into
*fixed* ones (to the rails, the wells and the other inputs, which hold still
while the pin is measured) and *moving* ones (to all other nodes).

A capacitor Cc to a node that moves by dV while the pin moves through the
measuring window W x VDD adds Cc (1 - dV / (W VDD)). For nodes that stay
within the rails, the wiring share therefore lies in

::

    [fixed + (1 - 1/W) moving, fixed + (1 + 1/W) moving]

within 0.05 fF, with W from the header's slew thresholds (0.6). A net with a
source or drain on it (ebufn_8's Z) is n/a, because its junction areas are in
the extracted netlist only and the difference is not wiring alone.

The SG13G2 kit
--------------

The second kit is IHP SG13G2 (``ihp-sg13g2``, library sg13g2_stdcell), whose
MOS devices are PSP 103 models that ngspice loads through OSDI. Its cells are
characterised on the kit's plain netlists only (``sg13g2-plain``). The
re-extracted SG13G2 netlists and the SG13G2 rings are not built yet, and
``signoff/pending`` lists them. Each SG13G2 cell stands for a sky130 cell or
pin and carries one ring arc, with the pin's switching state in ``when`` and
``sdf_cond``.

.. list-table:: Cells and ring arcs of sg13g2_stdcell
   :header-rows: 1
   :widths: 18 24 12 26 20

   * - Cell
     - Stands for
     - Ring arc
     - ``when`` and ``sdf_cond``
     - ``timing_sense``
   * - sg13g2_a221oi_1
     - a2111oi_1
     - A1 to Y
     - ``A2&!B1&!B2&!C1``
     - negative_unate
   * - sg13g2_mux4_1
     - mux4_2
     - S0 to X
     - ``!A0&!A1&A2&!A3&S1``
     - negative_unate
   * - sg13g2_xor2_1
     - xor3_1
     - A to X
     - ``B``
     - negative_unate
   * - sg13g2_nand4_1
     - nand4b_4's B
     - B to Y
     - ``A&C&D``
     - negative_unate
   * - sg13g2_nand3b_1
     - an inverted input, as nand4b_4's A_N
     - B to Y
     - ``!A_N&C``
     - negative_unate
   * - sg13g2_ebufn_8
     - ebufn_8
     - A to Z
     - ``!TE_B``
     - positive_unate

fa_1 has no counterpart, because sg13g2_stdcell has no full adder.
nand3b_1's arc is B to Y and not A_N to Y, because A_N to Y does not invert
and the cell's seven-stage ring will need an inverting arc to oscillate.
At each corner the arcs' slew index runs from 18.6 ps to 2.507 ns and their
load index from 1 to 300 fF, as in the shipped tables, save ebufn_8's, whose
load index starts at Z's written capacitance plus 0.5 fF (see Ring arcs).
Cell names carry the kit's prefix, so they never meet sky130's.

.. list-table:: Corners of sg13g2_stdcell
   :header-rows: 1
   :widths: 10 42 18 30

   * - Corner
     - Shipped Liberty
     - Model section
     - s1 / s2 / s3 (ps)
   * - typ
     - ``sg13g2_stdcell_typ_1p20V_25C.lib``
     - ``mos_tt``
     - 20 / 60 / 550
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``
     - ``mos_ff``
     - 20 / 50 / 500
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
     - ``mos_ss``
     - 20 / 90 / 800

The model sections are in ``libs.tech/ngspice/models/cornerMOSlv.lib``. The
kit names no model section for its Liberty corners, so the sections follow
the files' names. A wrong pick would show in gate 1 and in signoff's
``reference`` median at that corner. Corner names belong to one kit, and
``define_corner`` refuses a name that another kit already uses.

The slews are a first choice until the SG13G2 rings run. s1 is 20 ps, because
the kit's input-transition index starts at 18.6 ps, and s2 and s3 are those of
sky130's like corner (tt, ff and ss). The s2 rule and gate 3 of
``make gates`` report that the kit has no ring yet, and so do the
``brief:ring/sg13g2_*`` rows of ``signoff/pending``. Gate 1's SG13G2 median
depends on s2, because the shipped SG13G2 capacitances read like a fast-edge
measurement (Design review, Review of the next release's plan), and no slew
is chosen again to make it pass.

The SG13G2 headers have no ``voltage_map`` and the cells have no ``pg_pin``
groups, so the supply pins and the written ``voltage_map`` come from the
kit's LEF (see Written library).

Every run folder's ``.spiceinit`` holds the kit's ``set`` and ``osdi`` lines
and ``set num_threads=1``. The SG13G2 file has no ``set`` line (its
``setcs sourcepath`` lines are not needed, because decks name the model files
by path), so its run folders get the four ``osdi`` lines and the thread
count. The file loads its OSDI modules through ``$PDK``, which a shell set up
for sky130 sets to ``sky130A``, so cinaudit writes the kit's name in its
place.
