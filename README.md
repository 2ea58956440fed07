# cinaudit

cinaudit measures the input capacitance of standard cells in ngspice and
holds it against the shipped Liberty. It covers two kits: the SkyWater
sky130_fd_sc_hd cells, on the kit's plain netlists and on netlists
re-extracted from the kit's layout with Magic 8.3, and the IHP SG13G2
sg13g2_stdcell cells, on that kit's plain netlists. Every input pin is
driven by a ramp with the corner's own thresholds, the charge drawn from the
driving source is integrated over the slew thresholds, and the capacitance
is that charge divided by the voltage swing. Rise and fall come from
separate edges. The measured values are written as a Liberty library that
OpenSTA and Yosys load, beside findings against the shipped library and the
reports of cinaudit's own accuracy gates. The library also carries NLDM
delay and transition tables of the ring arcs, the arcs through which the
shuttle team's ring oscillators run. The sky130 rings themselves are run
whole in ngspice, each stage is run alone, and OpenSTA times them on the
written library and with the shipped capacitances (`ring.txt`). A second
method times each pin through a resistor, and `methods.txt` sets the two
side by side. The method follows "Integrated Circuit Signal Delay" (Wiley
Encyclopedia of Electrical and Electronics Engineering, 1999), Definitions 1
and 3.

## Method

### Charge measurement

Each point of a pin is one transient: the pin rises and then falls at the
point's slew while every other input holds its level, and every output
carries the pin's load (5 fF unless `define_pin_cap -load` says otherwise).
The driving PWL source has vertices at 0%, at each slew threshold, at 50%
and at 100% of the swing, and its 0 to 100% length is the slew divided by
the span of the slew thresholds. More vertices on the same line are added
between these, so that none is more than 5% of the ramp from the next.
Every sky130_fd_sc_hd header and the three sg13g2_stdcell headers that
`corners.tcl` names have `slew_derate_from_library` 1.0, and the ramp is
wrong for any other value (Design review, case L7). The
source current is integrated by the simulator into a 1 fF capacitor, and
that node is read at the vertices. The charge over a window is the
difference of two readings.

| figure | window of the edge | value |
|---|---|---|
| C | first to second slew threshold | charge over the window divided by its voltage span |
| C1 | first slew threshold to 50% | as C, over its own window |
| C2 | 50% to the second slew threshold | as C, over its own window |
| C0_50 | 0% to 50% | as C, over its own window |

"First" is in time, so for a fall C1 covers the upper threshold to 50%, as
Liberty defines `receiver_capacitance1_fall`. Each edge is followed by a
settling time of three ramp lengths plus 0.3 ns plus five time constants of
50 kOhm into the load. Where a three-state output is pulled (see Three-state
pins), five time constants of the pull into the load plus 20 fF are added.
The maximum step is 25% of the shorter ramp. The vertices bound the step
within the ramp, where the charge is read, and the settling runs at the
larger step.

### Switching and hold states

A pin is measured in a switching state, in which an output follows it, and
where one exists in a hold state, in which the side pins keep that output
still. Both are derived from the shipped Liberty's `function` and
`three_state`, and a `sensitise` line in `cells.tcl` can give either.

| state | derived as |
|---|---|
| output | the first output, in Liberty pin order, that has a negative-unate state, else the first that follows the pin in some state |
| switching | the first negative-unate state of the side pins in ascending binary order (Liberty pin order, the first side pin most significant), else the first state in which the output follows the pin |
| hold | the first state that holds the switching output for both values of the pin, else the first state other than the switching state that holds any output the pin drives |

The written values use this state, and so will the rings. For fa_1 every pin
switches SUM (A at B = 0, CIN = 1). No state holds SUM, so the hold state
holds COUT only, and the Miller part is read against COUT. The fragment
says so in a comment. No state holds xor3_1's X, so its pins have no hold
run and their Miller part is n/a with that reason.

Every run checks its state, and a failed check is an error that names the
point.

| run | check |
|---|---|
| switching | the output is within 2% of VDD of its expected rail before the rise, after the rise and after the fall |
| hold | no held output crosses its output threshold during either edge, and each is back within 2% of VDD of its rail when the edge's settling ends |

The peak move of a held output, the Miller feed-through of a correctly held
node, is no limit. It is kept in the results file for each edge and slew,
and so is the switching output's level before and after each edge.
The Miller part of a pin is the switching value minus the hold value, with
its sign kept. A pin with no hold state, such as the input of an inverter or
a buffer, which has no side pins, gets its switching runs only, and its
Miller part is n/a with the reason.

### Three-state pins

Every run of a pin that drives a three-state output pulls that output to
the cell's ground through a resistor, 100 kOhm unless `define_pin_cap -pull`
gives another value (in the Liberty's `pulling_resistance_unit`). A
disabled output then reads 0, and the states are derived as above.

| pin of ebufn_8 | switching run | hold run |
|---|---|---|
| A | TE_B = 0, Z follows A (positive unate) | TE_B = 1, Z held low by the pull |
| TE_B | A = 1, Z falls through the pull when TE_B rises and is driven high when TE_B falls (negative unate) | A = 0, Z stays low |

The pull divides against the enabled driver's pull-up, so it must be weak.
The enabled Z level with A = 1 and the 100 kOhm pull is in the results
file of TE_B (the switching output's level before the rise), and the rail
check of the switching run stops a pull that leaves Z more than 2% of VDD
below its rail (`pull.test`, 20 kOhm on ebufn_1). ebufn_1's driver is
too weak for the default pull as well: with 100 kOhm its enabled Z sits at
1.651 V at tt, 8.3% below VDD, so its A and TE_B runs stop at the same
check (a run of `char_pin_cap` on the fixture, before and after the cell's
processes came in). ebufn_1 is not one of the characterised cells.

A three-state output is also measured as an input, with its driver
disabled. Z is driven by the ramp source with no load, TE_B = 1, and A at 0
and at 1 in turn, at every base slew and probe. Each figure of Z is the
mean of the two A levels, because a pin-level receiver model has no
condition. The results file keeps both levels. The grid is refined on the
mean, as for an input.

A three-state output gets `rise_capacitance` and `fall_capacitance` only
where the shipped pin has them, each the mean of the A = 0 and A = 1 runs of
that edge at s2. Z of sg13g2_ebufn_8 has both. Z of sky130's ebufn_8 has
neither and gets neither, so its only scalar is `capacitance`. Written
edges are compared with the shipped values by gate 1, the findings and the
histograms, and gate 2 reads them back. Gate 2 fails on a three-state pin
written without an edge that its shipped pin has, or with one that it
lacks.

### Peer method

The peer method times the pin instead of weighing its charge. An ideal
step of 1 ps drives the pin through a resistor R, with the other inputs in
the switching state and the outputs loaded as on the ramp. `t50` runs from
the step's crossing of the input threshold (50%) to the pin's, and

    C_peer = t50 / (R ln 2)

The factor is the t/RC at which 1 - exp(-t/RC) reaches the input threshold,
computed from the header (`rc_time`). The rounded 0.7RC that "Integrated
Circuit Signal Delay" gives for 0% to 50% of a lumped RC (Table 2, under
The Importance of Interconnections) is 0.99% off, past the 0.3% of the hand
check. R is chosen per pin
and edge so that the exponential's 20% to 80% time, RC ln 4, equals s2,
with C the edge's C at s2 from the same deck.

The peer steps run after the pin's other points, in its cell's deck, so
they add no model load. The s2 switching point computes R with `let` after its measures, and
each step sets it with `alter` on the pin's series resistor `rdrv`, which
is 1 mOhm under the ramps. R passes to `alter` through a `set` variable,
because `destroy all` clears the vectors, and that variable holds six
digits. The R that the step ran with is therefore read back from the
device, and it must lie within 0.01% of the computed one. Rise and fall are
separate transients, each from the operating point of its starting level,
run for six RC plus the output's settling time at a maximum step of 2% of
RC. The switching output must be at its starting rail before the step and
at the other rail at the end, and the pin within 2% of VDD of its rail. Z
of ebufn_8 gets a pair of steps at each A level.

C_peer weighs the pin's C(V) over 0% to 50% of an exponential, and C over
20% to 80% of a ramp, so a pin whose C depends on its voltage or on the
output's activity reads differently by definition. C_peer is compared with
C0_50 of the s2 ramp, which covers the same part of the swing, as d =
(C_peer - C0_50) / C0_50. For C(V) = C0 (1 + V/VDD) by hand, C_peer is
C0 (2 - 1/(2 ln 2)) rising and C0 (1 + 1/(2 ln 2)) falling, and C0_50 is
1.25 C0 and 1.75 C0, so d is +2.29% and -1.64% (`peer-cvar`).

### Slew grid

Every pin starts from its corner's three slews s1 < s2 < s3, its base grid.
The pin's points also hold fourteen probes, at every eighth of each base
interval, in the same ngspice process as every point of the cell. The grid then grows one probe at a
time. Each probe is read against the linear receiver model of the current
grid on both edges, and the probe that misses its direct run by the most,
as a share of max(2.5%, 0.025 fF), joins the grid. On a tie the lower slew
joins. The remaining probes are read again against the grown grid, and the
growth stops when every probe is within the bound or the grid has nine
slews.

A pin has three to nine grid slews. The hold runs are made at the base
slews only. The results file keeps every probe with its slew, its share of
the base interval, both edges' reading and direct run, whether it joined,
at which step and why. A joined probe's reading is the one against the
grid it joined. Every other probe's reading is against the final grid. A
pin whose probes are not all within the bound at nine slews is no error,
because gate 2 judges the pin. Its worst probe is kept in the results file
(`unmet`), printed by `make` as a note, and listed in `gates.txt`.

Probes finer than quarters are needed because a probe that joins splits
its interval, and a quarter rule never looks inside the halves it leaves.
With probes at a quarter, half and three quarters only, ebufn_8 Z fall
(tt, plain) joined 77.5 and 135 ps, and a direct run at 42 to 44 ps read
4.92% above the written model, where no probe had looked (Design review,
case 34).

Each corner's s2 is the median input slew of that corner's ring stages over
the rings of its kit's netlists (see Rings), rounded to 10 ps, because
OpenSTA loads a driver with the scalar capacitances, which are written at
s2. The rule does not change with what gate 1 then reads. s1 and s3 hold
every ring slew of the corner with margin, inside the corner's own index
(0.01 to 1.5 ns at tt and ff, 0.01 to 5 ns at ss). `make gates` holds s2 to
the rings of the build on every run and fails when the rounded median
differs. The SG13G2 corners have no ring yet, so their slews are a first
choice (see The SG13G2 kit), and the table below is sky130's.

| corner | s1 / s2 / s3 (ps) | median ring slew (164 stage edges) | ring slews |
|---|---|---|---|
| tt | 15 / 60 / 550 | 64.71 ps | 20.5 to 479.1 ps |
| ss | 20 / 90 / 800 | 93.40 ps | 29.2 to 716.7 ps |
| ff | 15 / 50 / 500 | 49.18 ps | 17.4 to 372.6 ps |

The ring run that set each s2 is `make all` at commit 6c5bf1b, the first
with the rings (`reports/NETLIST/CORNER/ring.txt`, the stage table's input
slews), and `make all` on this tree reads the same medians. Before
the rings ran, s2 was 250, 150 and 200 ps at tt, ss and ff, chosen with
`tools/slew_sweep.tcl` for the least three-point error, and s1 and s3 were
20 and 500 ps. The largest ring slew (716.7 ps, extracted ss, the mixed
ring) lay past the former s3, and the smallest (17.4 ps, plain ff, the
mixed ring) below the former s1.

### Written library

The library's header (units, thresholds, operating conditions and
`voltage_map`) is taken from the corner's shipped header, the cells' area
from the kit's LEF, and the pins and functions from the shipped Liberty.
Where the header has no `voltage_map`, the written `voltage_map` and
`pg_pin` groups come from the LEF's supply pins (see The SG13G2 kit).
Every capacitance comes from cinaudit's own ngspice runs.

| attribute | level | value |
|---|---|---|
| `rise_capacitance`, `fall_capacitance` | pin | C of the switching state at s2 |
| `capacitance` | pin | the mean of the two above |
| `receiver_capacitance1_rise`, `..._fall` | pin | C1 at every slew of the pin's grid, with its own `index_1` |
| `receiver_capacitance2_rise`, `..._fall` | pin | C2, likewise |
| `miller_rise_capacitance`, `miller_fall_capacitance` | pin | the Miller part at s2 (defined attribute); where no hold state exists, a comment gives n/a and the reason |
| `capacitance`, `receiver_capacitance...` of a three-state output | pin | the mean over the data levels with the driver disabled, at s2 and on the pin's grid |
| `rise_capacitance`, `fall_capacitance` of a three-state output | pin | the mean over the data levels of that edge at s2, only where the shipped pin has the attribute |
| `cinaudit_pin_cap_load` | pin | the load on every output during the runs (defined attribute) |
| `cinaudit_reference_slew` | library | s2 (defined attribute) |
| `lu_table_template (cinaudit_receiver_3)` | library | the base grid |

No `rise_capacitance_range` or `fall_capacitance_range` is written, because
OpenSTA would take the range's bounds as the pin's load in place of the
scalars. The slew dependence is carried by the receiver tables, which
OpenSTA reads linearly in slew. The receiver model at slew s is
C(s) = (C1(s) w1 + C2(s) w2) / (w1 + w2), where w1 and w2 are the voltage
spans of C1 and C2.

### Ring arcs

Each ring stage is a cell driven at one pin with its side pins held at the
pin's switching state, the state that its written capacitances use. The
arc from that pin to the output carries `cell_rise`, `cell_fall`,
`rise_transition` and `fall_transition` over `input_net_transition` and
`total_output_net_capacitance`, measured by cinaudit's own ngspice runs.

| cell | arc | `when` and `sdf_cond` | `timing_sense` |
|---|---|---|---|
| a2111oi_1 | A1 to Y | `A2&!B1&!C1&!D1` | negative_unate |
| mux4_2 | S0 to X | `!A0&!A1&A2&!A3&S1` | negative_unate |
| fa_1 | A to SUM | `!B&CIN` | negative_unate |
| xor3_1 | A to X | `!B&C` | negative_unate |
| nand4b_4 | B to Y | `!A_N&C&D` | negative_unate |
| ebufn_8 | A to Z | `!TE_B` | positive_unate |

`define_arc CELL PIN OUT` in `cells.tcl` names each arc, and the pin's
switching state must drive that output. `when` names every side pin, so
the table is the delay of exactly one state, and `timing_sense` comes from
the cofactors of the output's function in that state. Each index has eight
points spaced evenly in log from the first to the last point of the
shipped table of the same arc and sense at that corner (10 ps to 1.5 ns at
tt and ff, 10 ps to 5 ns at ss). `define_arc -points N` and
`-points_at {NETLIST/CORNER N}` set another count, at most 12. OpenSTA adds
an output pin's own capacitance to its net, the pin's `rise_capacitance`
for a rising output and its `fall_capacitance` for a falling one where it
has them, else its `capacitance`. The load index of ebufn_8 A to Z
therefore counts Z's written capacitance of the output's edge. Its first
point is the larger of Z's rise and fall values plus 0.5 fF. The deck's
capacitor on Z is the index point less Z's rise value in the runs whose Z
rises (`cell_rise`, `rise_transition`) and less its fall value in those
whose Z falls. sky130's Z is written with `capacitance` alone, so both are
that value there. sg13g2_ebufn_8's Z has both (18.013 and 17.687 fF at
fast), and its first point moved from 18.35 to 18.51 fF at fast with this
rule.

The arcs run in their cell's second ngspice process (see Processes), on
the cell's bench: every input driven, the pin by its ramp and the others at
the ring's levels, the arc's output loaded, every other output unloaded, and
the charge integrators shunted (1 Ohm), because their capacitors in the
step control moved xor3_1 A-X's delay at its largest load by 0.2% (plain ss,
329 fF) against the arc's deck of its own. Every
grid point runs a `tran` for the input's rise and another for its fall,
each from its own operating point and with its own maximum step and stop
time. A `stop when` ends each run once the output is within 1% of VDD of
its far rail. A run that does not get there within the ramp, 10 ns and 20
output time constants lacks that measure and is an error. The delay runs
from the input ramp's 50% vertex to the output's 50% crossing (Definition 1
of the reference), and the transition between the output's 20% and 80%
crossings divided by `slew_derate_from_library` (Definition 3). The input
is the header's straight ramp. The output time constant is estimated from
the shipped index (its last slew over its last load) and sets the maximum
step, 2% of 20 ps plus that constant and no less than 0.2% of the ramp,
because a slow input still gives a fast output. On ebufn_8 A to Z at plain
tt these tables lie within 0.5% of a run with a maximum step of 0.05 ps at
the smallest load.

`cinaudit::interp2` reads a table as OpenSTA does, linearly in each index
between its neighbouring points. A point outside the index is an error,
never a clamp.

An arc goes into the written library with its cell, unless it stands in
`signoff/pending` as `brief:arc:CELL/PIN-OUT/CORNER/NETLIST` with its
measured error. An arc whose table misses signoff's `arcs` at 12 x 12, and
every ring arc of a corner and netlist whose signoff `reference` median
misses its bar (10% extracted, 25% plain), is left out so. The pins'
capacitances stay, because gates 1 and 2 judged them. `make gates` fails
when a written arc stands in the list, when a ring arc left out of a
written cell does not, and when an arc row names no ring arc or a cell or
corner that has no library.

signoff's `arcs` decks load Z of ebufn_8 with the whole index point, while
OpenSTA and the table add Z's own capacitance to the set load, so signoff
times each ebufn_8 point 11 to 17 fF heavier than the table means. The
same holds for sg13g2_ebufn_8, whose Z reads 16.5 fF at typ. The A to Z
items of both cells stand in `signoff/pending` under a `tool:` row each,
and `tests/stage.test` stands in: OpenSTA on the written library against an
isolated ngspice stage written by the test, at a grid point and between
points, in every unit that writes the arc, within 5% or 2 ps.

### Rings

`rings.tcl` defines the rings, one `define_ring` line each. SG13G2 has no
ring yet, and the stages of a ring must be cells of one kit. Every stage is
a cell's ring arc under its pin's switching state, so a stage drives the
next stage's pin through the arc whose tables the library carries, with the
side pins at the levels that the written capacitances use. Other outputs
(fa_1's COUT) are left open. The count of inverting stages must be odd.

| ring | stages |
|---|---|
| `sky130_fd_sc_hd__a2111oi_1` | 7 x a2111oi_1 A1 to Y |
| `sky130_fd_sc_hd__mux4_2` | 7 x mux4_2 S0 to X |
| `sky130_fd_sc_hd__fa_1` | 7 x fa_1 A to SUM |
| `sky130_fd_sc_hd__xor3_1` | 7 x xor3_1 A to X |
| `sky130_fd_sc_hd__nand4b_4` | 7 x nand4b_4 B to Y |
| `sky130_fd_sc_hd__ebufn_8_mixed` | ebufn_8 A to Z, a2111oi_1 A1 to Y, mux4_2 S0 to X, fa_1 A to SUM, xor3_1 A to X, nand4b_4 B to Y |

ebufn_8 A to Z does not invert, so it runs in the mixed ring with the five
inverting arcs. Stage k drives node nk (n0 is stage 1's input, and the last
stage drives n0).

One ngspice process a ring, corner and netlist (`templates/ring.sp` and
`templates/stages.sp`) runs the whole ring and then each stage alone.

1. The whole ring. n0 is held at 0 V through 1 Ohm until 1 ps and then let
   go, so one edge runs round the ring from the start. The operating point
   starts from the levels that n0 at 0 V gives every node (`.nodeset`),
   because xor3_1's ring fails ngspice's dynamic gmin stepping from the
   default guess. The first two periods are discarded, and T_ngspice is
   the mean of the next three, between n0's third and sixth rising 50%
   crossings. The run lasts 1.5 times the time at which the estimated
   period puts n0's sixth rising edge. A ring that has not made it by then
   has not oscillated, which is an error that names the estimate.
2. The stage figures come from the first timed period. Each stage's tpLH
   and tpHL run from its input's 50% crossing to its output's (Definition
   1 of the reference), and each node's slew is the time between the
   header's slew thresholds over `slew_derate_from_library`. The output
   edge nearest each input edge must be the one the arc's sense gives. The
   delays of one period add up to a whole number of periods, one when a
   single edge runs round the ring, and anything else is an error.
3. Each stage alone. Its input node is driven through 1 mOhm by straight
   ramps of the slews that node had in the ring, which breaks the ring
   there, and the rest of the ring is its load: the next stage's pin is the
   real gate, loaded in turn as in the ring. A run for each input edge
   starts from the operating point with the input at the level that edge
   leaves, ramps it to the other level and, the ring's own interval later
   (the time between the node's two 50% crossings in the ring), ramps it
   back with the edge timed. The first edge leaves the stage's inner nodes
   as the ring leaves them. The ramps' times are computed with `let` from
   the ring run's measures and passed to `alter`, in the same process. A
   run stops once its second edge has brought the output within 1% of VDD
   of its far rail, and the output must sit within 2% of VDD of its rail
   as each ramp starts. T_summed is the sum of every stage's tpLH and tpHL
   on the second edges, and T_summed,op the same on the first edges, which
   start from the operating point as the arc tables do.

T_summed - T_ngspice is the error of adding 50%-to-50% delays that
"Integrated Circuit Signal Delay" warns of (Delay Metrics, after
Definition 1). A stage alone sees a straight ramp, and in the ring it
sees the previous stage's real edge and loads it back through its own
input. T_summed,op - T_summed is the start state's part. In a series stack
the operating point is not the state that the ring leaves: a2111oi_1's
pull-up stack, after A1 has been high since the operating point, sits at
0.51 to 0.55 V, and after the ring's interval of A1 high at 0.90 to
0.97 V (`history-stack-nodes`, extracted tt), so its tpLH from the
operating point is 27.3 ps longer a stage. The run from the ring's history
puts the same nodes within 10 mV of the ring's.

The run length and the maximum step (2% of the mean stage delay) come from
an estimated period, the unit's own arc tables walked round the ring
(`cinaudit::ring_chain`): each stage loaded by the next stage's written
rise or fall capacitance and, for ebufn_8's Z, its own of the same edge,
with the slew at stage 1 followed round until it settles. The estimate sets
nothing else. A stage run may last three estimated periods, because its
second edge comes up to a period after its first. A ring's figures are in
`build/rings/NETLIST/CORNER/RING.tcl`.

The maximum step bounds the slews that the ring reports (and that set s2
and gate 2's ring slews) more than its period. `tools/ring_step.tcl` runs a
ring whole at another maximum step and sets each node's slews and the
period beside the ring's results. At extracted tt with 0.25 ps, against the
ring run's own step, it gave these figures on this tree.

| ring | ring run's maximum step | largest slew difference | period difference |
|---|---|---|---|
| a2111oi_1 | 4.6 ps | +0.11 ps (+0.10%), n4 fall | +0.0066% |
| mux4_2 | 9.4 ps | +0.59 ps (+0.88%), n0 rise | +0.0368% |
| fa_1 | 11 ps | +0.57 ps (+0.71%), n5 fall | +0.0300% |
| xor3_1 | 7.4 ps | +0.45 ps (+0.78%), n2 rise | +0.0298% |
| nand4b_4 | 1.7 ps | +0.02 ps (+0.03%), n0 fall | +0.0097% |
| ebufn_8_mixed | 6.3 ps | +0.41 ps (+0.73%), n4 rise | +0.0189% |

The ring run's slews read high by up to 0.6 ps (0.9%), each of the 82
node edges by 0.00 to +0.59 ps, and its periods by up to 0.04%. The step
is kept. Only extracted tt was run at the finer step. If the other units
read alike, a finer step would lower each corner's median ring slew
(64.71, 93.40 and 49.18 ps at tt, ss and ff) by under 1%, and none would
round to another s2, while it would multiply the ring run's time (mux4_2's
took 6.9 min at 0.25 ps).

OpenSTA times the same rings (`sta/ring_period.tcl`, through
`cinaudit::sta_ring`). Each ring is opened at stage 1 as a Verilog
netlist, with port `in` on stage 1's pin, port `out` on the last stage's
output and the side pins tied to constants. `out` is loaded with stage 1's
rise and fall capacitance read from the loaded library (`set_load -rise`
and `-fall`). The input slew follows the slew at `out`, a round at a time,
until the two differ by less than 0.1 ps (at most 30 rounds, else an
error). T_STA is the arrival at `out` after a rise at `in` plus the
arrival after a fall. The edge at every stage pin along both paths is
recorded. T_STA,shipped is the same on a copy of the written library whose
pin capacitances are the shipped ones and which has no receiver tables
(`build/sta/NETLIST/CORNER/shipped_caps.lib`, never committed and never a
cinaudit library). OpenSTA 3.1 evaluates a cell's function under the tied
pins and drops an arc whose `timing_sense` contradicts it, so such a stage
carries no edge at all. The periods are in
`build/sta/NETLIST/CORNER/rings.tcl`.

A ring has no STA period when its corner is left out by gate 1, when one of
its cells is left out by gate 2, or when one of its arcs is left out. It
then stands in `signoff/pending` under that corner's, cell's or arc's row,
whose reason names it, and `ring.txt` gives its ngspice and summed periods
and says why the STA columns are empty.

### Accuracy gates

The gates run on the written library (`make gates`), and their names never
stand in `signoff/pending`.

| gate | compares | bar |
|---|---|---|
| 1, kit median | the median of \|e\| over every (pin, kind) with a shipped value, e = (measured - shipped) / shipped, per corner and netlist | 25% on plain netlists, 10% on extracted |
| 2, held-out slews | the receiver model read from the library against a direct run at 0.3 and 0.7 of each interval of the pin's written grid, plus the corner's `-heldout` slews, plus, on a pin that a ring drives, the ring's input slews (rows of kind `ring`) | max(5%, 0.05 fF) |
| 2, scalar read-back | `rise_capacitance` and `fall_capacitance` against a direct run at s2 | 0.1% |
| 2, three-state read-back | a disabled driver's `capacitance` against the mean of its four direct runs at s2 (two levels, two edges), its `rise_capacitance` and `fall_capacitance` where the shipped pin has them against the mean of the two levels of that edge, and its tables against the mean of the two levels of each edge | 0.1%, and as held-out slews |
| 3, timed rings | T_STA against T_ngspice, for every ring of a written corner whose arcs are all in the library; and each stage's output edge after each input edge in OpenSTA against the ring's | 10% of T_ngspice; the edges equal |

The direct runs of gate 2 come from the cell's second process
(`cinaudit gate-run`) and, at the ring slews, from a third after the rings
(`cinaudit ring-gate-run`); the model never reads their results. A held-out slew never equals a grid
slew or a probe. Every final interval spans one to eight eighths of its
base interval, and 0.3 or 0.7 of a whole number of eighths below nine is
never a whole number of eighths, so no held-out slew can fall on a probe.
The direct run at s2 repeats the pin's own run on the same bench (each point
sets every element of the cell's bench, see Processes), so a written scalar
reads equal to it to the written value's rounding. The read-back's 0.1%
is that rounding with margin, and it shows an exchanged rise and fall
wherever the two differ by more than 0.1%.

Gate 1 writes a corner or leaves it out. A corner that misses has no
written library and no committed sample, and `excluded.txt` says so with
its median. `make gates` fails when a written corner stands in
`signoff/pending` or has no `lib` in the signoff configuration, and when a
corner left out does not stand there as `cinaudit-NETLIST:liberty:CORNER/present`
with its median (two decimals, as `make gates` prints it).

A ring's held-out slews are the mean input slew of the pin's stages in that
ring, one for each edge, rounded to four digits in the Liberty's time unit.
They are read from the rings of the same corner and netlist, so their runs
are the cell's third process, after the rings. They build no model value and decide no
refinement.

Gate 3 fails when a ring of a written corner with every arc in the library
has no STA period, OpenSTA having failed on it or carried no edge through
one of its stages (reported as edges that differ, with the stage). A ring
with no STA period for a listed reason must be named by the reason of each
row it stands under. `make gates` also holds s2 to the rings' rule (Slew
grid), and `make gates` of every unit checks the ring fault's corner (see
Tests).

A cell with a gate 2 miss is left out of the written library and listed in
`excluded.txt` with its worst row. The build then fails unless the cell
stands in `signoff/pending` as `cinaudit-NETLIST:liberty:CELL/CORNER/present`
with its measured error, and it also fails when a cell in the library still
stands there. Gate 2 runs at every corner, a corner left out included, and
reads a left-out corner's cells from their fragments.

### Findings

Each finding is one line: `cell pin kind shipped_fF measured_fF error_pct
rule action`. `error_pct` is (measured - shipped) / shipped of the line's
kind, and the rule's own figure is in the action. An `edge_order` line has
the kind `rise_minus_fall`, and its `error_pct` is the difference of the two
splits over the magnitude of the shipped split. A `slew_sensitive` line of a
three-state output written without rise and fall values (sky130's Z) has the
kind `capacitance`, no shipped value or error, and names its edge in the
action. A `methods_disagree` line gives the written value of the edge's
kind (its rise or fall value, or `capacitance` where the pin is written
without them) as `measured_fF`, with its shipped value and error, and both
peer and charge figures in the action. A row of one A level of Z names the
level and that run's own C at s2 in the action, because the written value
is the mean of both levels.

| rule | raised when |
|---|---|
| `over_bound` | \|e\| exceeds 25% on plain netlists or 10% on extracted |
| `edge_order` | the shipped and measured rise minus fall differ in sign, and the measured split exceeds 2% of the measured capacitance |
| `mean_mismatch` | the shipped `capacitance` is more than 1% off the mean of the shipped rise and fall |
| `slew_sensitive` | C ranges over s1..s3 by more than 10% of its value at s2 |
| `miller_dominated` | the Miller part at s2 exceeds 20% of the switching value |
| `methods_disagree` | C_peer and C0_50 of an edge differ by more than 5% of C0_50 |

### Extracted netlists

`make netlists` extracts each sky130 cell with Magic 8.3
(`extract/extract.tcl`) from a copy of the kit's `.mag` in `build/extract/`,
with the kit's `sky130A.magicrc`, so that nothing is written under
`$PDK_ROOT`. The view that cinaudit characterises is C-only with coupling:
Magic's default extractor options, `ext2spice lvs` and `ext2spice cthresh
0`, so every capacitor is kept, zero-valued ones included, and every device
keeps its `ad`, `as`, `pd` and `ps`. cinaudit then edits Magic's SPICE:

- the first line names the generator and Magic's version;
- the `.subckt` ports stand in the plain netlist's (the kit's) order;
- `#` in node names becomes `_n` (ngspice's control language reads `#` as
  a comment), and a renamed node that meets a name Magic gave is an error;
- the capacitors are sorted by their two nodes and numbered again, because
  Magic writes them in an order that changes from run to run.

`make lvs` holds each committed extracted netlist to the kit's SPICE of
that cell, and fails with the cell and the first difference:

1. the ports must stand in the kit's order, which netgen does not compare;
2. netgen (`netgen -batch lvs`, the kit's `sky130A_setup.tcl`) compares the
   netlist without its capacitor lines with the kit's `.subckt`: devices,
   sizes and nets. Anything but `Circuits match uniquely.` with nothing
   after it is a mismatch, property errors included. The capacitors are
   dropped because netgen counts them as devices, and with them a cell fails
   pin matching against the kit's SPICE;
3. the netlist without its first line and its capacitors must equal, line
   for line, a fresh capacitor-free extraction (`extract no capacitance`,
   `extract no coupling`), so that netgen judged what Magic gives. This
   catches a size netgen does not compare, such as a drain area, which the
   kit's SPICE does not carry.

signoff's `rebuilt` compares every line of the committed extracted
netlists, the capacitors included, with a fresh extraction into
`build/netlists/extracted/` (`make fresh-netlists`).

`reports/netlists.txt` sets the two sky130 netlists side by side for every
pin, kind and corner: the shipped value, the plain and the extracted value
with their errors, and the wiring share (extracted minus plain). Beside it
stand the extracted netlist's capacitors on the pin's net, split into
*fixed* (to the rails, the wells and the other inputs, which hold still
while the pin is measured) and *moving* (to every other node). The hand
check: a capacitor Cc to a node that moves by dV while the pin moves through
the measuring window W x VDD adds Cc (1 - dV / (W VDD)), so for nodes that
stay within the rails the wiring share lies in [fixed + (1 - 1/W) moving,
fixed + (1 + 1/W) moving], within 0.05 fF, W being 0.6 from the header's
slew thresholds. A net with a source or drain on it (ebufn_8's Z) is n/a:
its junction areas are in the extracted netlist only, so the difference is
not wiring alone.

### The SG13G2 kit

The second kit is IHP SG13G2 (`ihp-sg13g2`, library sg13g2_stdcell), whose
MOS devices are PSP 103 models that ngspice loads through OSDI. Its cells
are characterised on the kit's plain netlists only (`sg13g2-plain`). The
re-extracted SG13G2 netlists and the SG13G2 rings come later, and
`signoff/pending` lists them. Each SG13G2 cell stands for a sky130 cell or
pin and carries one ring arc, with the pin's switching state in `when` and
`sdf_cond`, as `reports/sg13g2-plain/CORNER/gates.txt` gives it.

| cell | stands for | ring arc | `when` and `sdf_cond` | `timing_sense` |
|---|---|---|---|---|
| sg13g2_a221oi_1 | a2111oi_1 | A1 to Y | `A2&!B1&!B2&!C1` | negative_unate |
| sg13g2_mux4_1 | mux4_2 | S0 to X | `!A0&!A1&A2&!A3&S1` | negative_unate |
| sg13g2_xor2_1 | xor3_1 | A to X | `B` | negative_unate |
| sg13g2_nand4_1 | nand4b_4's B | B to Y | `A&C&D` | negative_unate |
| sg13g2_nand3b_1 | an inverted input, as nand4b_4's A_N | B to Y | `!A_N&C` | negative_unate |
| sg13g2_ebufn_8 | ebufn_8 | A to Z | `!TE_B` | positive_unate |

fa_1 has no counterpart, because sg13g2_stdcell has no full adder.
nand3b_1's arc is B to Y and not A_N to Y, because A_N to Y does not invert
and the cell's own seven-stage ring needs an inverting arc to oscillate.
At every corner the arcs' slew index runs from 18.6 ps to 2.507 ns and
their load index from 1 to 300 fF, save ebufn_8's (see Ring arcs). Cell
names carry the kit's prefix, so they never meet sky130's.

The corners' model sections are in
`libs.tech/ngspice/models/cornerMOSlv.lib`.

| corner | shipped Liberty | model section | s1 / s2 / s3 (ps) |
|---|---|---|---|
| typ | `sg13g2_stdcell_typ_1p20V_25C.lib` | `mos_tt` | 20 / 60 / 550 |
| fast | `sg13g2_stdcell_fast_1p32V_m40C.lib` | `mos_ff` | 20 / 50 / 500 |
| slow | `sg13g2_stdcell_slow_1p08V_125C.lib` | `mos_ss` | 20 / 90 / 800 |

The kit names no model section for its Liberty corners, so the sections
follow the files' names. A wrong pick would show in gate 1 and in signoff's
`reference` median at that corner. Corner names belong to one kit, and
`define_corner` refuses a name that another kit already uses.

The slews are a first choice until the SG13G2 rings run. s1 is 20 ps,
because the kit's input-transition index starts at 18.6 ps, and s2 and s3
are those of sky130's like corner (tt, ff and ss). The s2 rule and gate 3
of `make gates` report that the kit has no ring yet, and so do the
`brief:ring/sg13g2_*` rows of `signoff/pending`. The probe of the design
review of the next release's plan read the shipped SG13G2 capacitances like a fast-edge
measurement. The charge method's median \|e\| at typ was 7.1% at 18.6 ps,
16.7% at 329 ps and 44.5% at 2.5 ns, on inv_1 and nand4_1 at 18.6 ps and
2.5 ns and on a221oi_1, mux4_1 and ebufn_8 at 329 ps. Gate 1's SG13G2
median therefore depends on s2, and no slew is chosen again to make it
pass.

The SG13G2 headers have no `voltage_map`, and the cells have no `pg_pin`
groups. Where a header has no `voltage_map`, the supply pins are read from
the cell's macro in the kit's LEF. A pin with `USE POWER` is held at the
header's `nom_voltage` and one with `USE GROUND` at 0 V. A header with a `voltage_map` keeps using it. A
macro without a `USE POWER` or a `USE GROUND` pin is an error, and so is a
LEF supply pin that is not a port of the netlist.

Every run folder's `.spiceinit` holds the kit's `set` and `osdi` lines and
`set num_threads=1`. The SG13G2 file has no `set` line (its `setcs
sourcepath` lines are not needed, because decks name the model files by
path), so its run folders get the four `osdi` lines and the thread count.
The file loads its four OSDI modules through `$PDK`, which a shell set up
for sky130 sets to `sky130A`, so cinaudit writes the kit's own name in its
place.

## Operation

Two commands do all set-up from the files in this repository and the kits
under `$PDK_ROOT` (`sky130A` and `ihp-sg13g2`).

    make          # the audit: characterise, write the libraries and reports
    make check    # every test, cinaudit's own accuracy gates, and signoff run

`.ci/run` installs the Debian packages the project uses (tcl, make, patch,
git, coreutils), checks the tools and both kits, runs `make -j` on every core
and then `make check`, and prints `signoff/pending` through
`tools/pending_check.tcl`. It fails when a pending row's key names an
accuracy gate or a row cannot be read. A reason may quote a measured error,
such as a left-out corner's median.

A unit is a netlist at one of its kit's corners. sky130A has the netlists
`plain` and `extracted` at tt, ss and ff, and ihp-sg13g2 has `sg13g2-plain`
at typ, fast and slow, so there are nine units.

| target | does |
|---|---|
| `make` | characterise every cell and ring arc at every unit of both kits, run the rings of the kits that have them, write the libraries, findings, histograms and methods of every unit, the ring reports of the sky130 units and `reports/netlists.txt` |
| `make check` | `make`, `make lvs`, the tests, the gates, the check that the committed reports match, and `signoff run` of the three configurations |
| `make test` | the tcltest suite (`tclsh tests/all.tcl`) |
| `make gates` | the accuracy gates on the written libraries of every unit, and the corner of the ring fault in both sky130 signoff configurations |
| `make gates/NETLIST/CORNER` | the accuracy gates of one unit, after its merge and, where its kit has rings, its STA periods and the rings of its corner |
| `make netlists` | cut each kit's cells from its SPICE into `netlists/plain/` and `netlists/sg13g2-plain/`, extract sky130's into `netlists/extracted/`, and the same into `build/netlists/` |
| `make fresh-netlists` | the cut and the extraction of every netlist into `build/netlists/NETLIST/` only, for signoff's `rebuilt` |
| `make lvs` | hold the committed sky130 extracted netlists to the kit's SPICE (port order, netgen, a fresh capacitor-free extraction) |
| `make samples` | copy the written libraries of every unit to the committed samples in `liberty/NETLIST/`, and remove the sample of a corner left out |
| `make bench` | a full run of every unit of both kits on an empty deck cache, then `make check`, with their cost |
| `make clean` | remove `build/` |

The Makefile takes the units from `build/units.mk`, which
`cinaudit list make` writes from `corners.tcl`, `cells.tcl` and `rings.tcl`
(see Outputs).

### Processes

A unit runs three ngspice processes a cell and one a ring, each a make
target and one deck, so each loads the models once. An SG13G2 unit has no
ring yet, so its cells run the first two only.

| process | make target | points |
|---|---|---|
| the cell's pins (`templates/pincap.sp`) | `build/results/NETLIST/CORNER/CELL.tcl` | every pin's switching and hold runs at s1, s2 and s3, its fourteen probes, and its peer steps |
| gate runs and ring arcs (`templates/gate.sp`) | `build/gate/NETLIST/CORNER/CELL.tcl` and `build/arcs/NETLIST/CORNER/CELL.tcl` | gate 2's direct runs at the final grids' held-out slews and at s2, and the cell's ring arcs; after the pins, because the held-out slews need the final grids and ebufn_8's load index needs Z's written capacitance |
| a ring (`templates/ring.sp`) | `build/rings/NETLIST/CORNER/RING.tcl` | the whole ring, then each stage alone; after the unit's arcs, whose tables give its run length |
| gate runs at the ring slews (`templates/gate.sp`) | `build/gate/NETLIST/CORNER/CELL.rings.tcl` | gate 2's direct runs at the slews the rings gave the cell's pins; after the rings; no deck where no ring uses the cell |

The processes share one bench a cell (`charge.sp`): each input and
three-state output has its source through a series resistor `rdrv` and its
charge integrator, each output its load and each three-state output its
pull. Each point sets every one of them with `alter`: `rdrv` 1 mOhm where
the point drives the pin, open (1e15 Ohm) with its source at 0 V where it
does not, and R in a peer step; the load on every output that no source
drives (none on a driven one); the pull where the pin's plan has one (open
elsewhere); the integrators reading, or shunted in an arc point. A point
therefore runs on the same circuit in whichever deck and after whichever
point it runs, and each keeps its own sources, stop time and maximum step.
Against the decks of one pin each (the committed samples and reports of
commit 438fead, and `make all` on the tree that brought the processes in),
no report figure moved past its last printed digit (the most, mux4_2 S1's
capacitance at plain tt, 2.0321 to 2.0322 fF), no ring figure moved, and
every written Liberty value moved by at most 1.7e-5 of itself, save four
Miller parts below 0.031 fF: the largest move is 0.26% of mux4_2 A1's
miller_fall_capacitance at extracted ss, 0.0004 fF, a change of 1e-6 fF in
the difference of two capacitances that each moved by less than 2e-5 of
themselves. Every scalar row of gate 2 still reads its direct run to
+-0.00%.

The plan had the six rings of a unit in one process. A ring circuit beside
five idle copies of itself ran its transient in 38.4 s against 4.5 s alone
(a2111oi_1, plain tt, on this machine, the active ring's period unchanged),
because ngspice evaluates every device at every step, so the five loads
saved (about 7 s each) would cost about 34 s a ring. Each ring keeps its
own process.

The STA periods follow the merge. `make -j` spreads the targets over the
cores. Every ngspice run uses one thread.

### Tools

| tool | used for |
|---|---|
| ngspice | every measurement, with OSDI for SG13G2's PSP 103 devices |
| OpenSTA (`sta`) | the rings' STA periods, the library's load test, its pin capacitance read-back, the table lookup test and the stage hand check |
| Yosys | the library's load test |
| Magic 8.3, netgen | the extracted netlists and their LVS |
| tclsh 8.6, make | the package and its job control |
| signoff | the project's sign-off |

signoff is the machine's sign-off command. `make check` runs
`signoff run signoff/cinaudit-NETLIST.toml` for each netlist (`plain`,
`extracted` and `sg13g2-plain`), and a SIGNOFF FAIL or ERROR of any of
the three fails the build. The plain configuration simulates sky130's own
SPICE, which equals `netlists/plain/`, and the SG13G2 one that kit's own
SPICE, which equals `netlists/sg13g2-plain/`. The extracted one simulates
`netlists/extracted/CELL.spice` as it is, the netlist that cinaudit
characterises. Only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that every open item stands in `signoff/pending`, which CI prints.

## Inputs

| file | holds |
|---|---|
| `corners.tcl` | the kits with their netlists (`define_kit`) and the corners (`define_corner`) |
| `cells.tcl` | one `define_cell` a cell, with any `sensitise` or `define_pin_cap` beside it, then one `define_arc` a ring arc, sky130's first and then SG13G2's |
| `rings.tcl` | one `define_ring` a ring |
| `netlists/plain/CELL.spice`, `netlists/sg13g2-plain/CELL.spice` | each cell's `.subckt`, cut from its kit's SPICE by `make netlists` (generated, committed, the first line names the generator) |
| `netlists/extracted/CELL.spice` | each cell extracted from the kit's layout by `make netlists` (see Extracted netlists; generated, committed, the first line names the generator) |

Voltage, temperature, thresholds and units are read from each corner's
shipped Liberty header and nowhere else. The supply pins come from the
cell's `pg_pin` groups, or from the kit's LEF where the header has no
`voltage_map` (see The SG13G2 kit). Slews are given in the Liberty's
time unit (ns) and loads in its capacitance unit (pF).

### Commands

The package (`package require cinaudit`) follows OpenSTA's Tcl style:
declared arguments, keyword options, and errors that name the command and
the argument.

| command | arguments |
|---|---|
| `define_kit NAME` | `-library LIB -models FILE -spiceinit FILE -spice FILE -lef FILE -liberty_dir DIR -magicrc FILE -netgen FILE -netlists {NETLIST KIND ...} [-mag DIR] [-gds FILE]`, paths relative to `$PDK_ROOT/NAME` |
| `define_corner NAME` | `-kit KIT -liberty FILE -models SECTION -slews {s1 s2 s3} [-heldout {s ...}]` |
| `define_cell CELL` | `[-kit KIT] [-netlist NETLIST] [-lef FILE] [-corner CORNER]` |
| `sensitise CELL PIN` | `[-output OUT] [-switch {PIN VALUE ...}] [-hold {PIN VALUE ...}]` |
| `define_pin_cap CELL PIN` | `[-slews {s1 s2 s3}] [-load C] [-pull R]` |
| `char_pin_cap CELL PIN` | `-corner CORNER` (one pin in a deck of its own, on the cell's bench) |
| `char_pins CELL PINS CORNER CMD` | the pins in one deck, the cell's first process |
| `char_gate CELL` | `-corner CORNER` (gate runs and ring arcs, the second process) |
| `char_ring_gate CELL` | `-corner CORNER` (gate runs at the ring slews, the third process) |
| `define_arc CELL PIN OUT` | `[-points N] [-points_at {NETLIST/CORNER N ...}]` |
| `define_ring NAME` | `-stages {CELL PIN ...} [-n N]` |
| `char_ring NAME` | `-corner CORNER` |
| `write_fragment CELL PIN FILE` | `-corner CORNER` |
| `merge_library` | `-corner CORNER [-o FILE]` |
| `write_findings FILE` | `-corner CORNER` |
| `write_histogram FILE` | `-corner CORNER` |
| `write_methods FILE` | `-corner CORNER` |

| option | meaning |
|---|---|
| `define_kit -netlists` | the kit's netlists as name and kind pairs, the kind `plain` (cut from the kit's SPICE) or `extracted` (extracted with Magic), each name owned by one kit |
| `define_kit -mag`, `-gds` | the kit's layout, both optional; `make netlists` extracts sky130 from `-mag`, and the SG13G2 row names its GDS for the extraction that is not built yet |
| `define_corner -kit` | the corner's kit, which then owns the corner's name |
| `define_corner -liberty` | the shipped Liberty of the corner, in the kit's `-liberty_dir` |
| `define_corner -models` | the section of the kit's model library |
| `define_corner -slews` | the base grid, s2 being the reference slew of the scalars |
| `define_corner -heldout` | slews added to every pin's held-out slews, strictly inside [s1, s3] and never on a base slew or a probe |
| `define_cell -kit` | the cell's kit (default the kit of the first corner, sky130A). A cell of another kit than the current netlist's is only listed, and its `sensitise`, `define_pin_cap` and `define_arc` lines are skipped |
| `define_cell -netlist` | the netlist whose `CELL.spice` is read (default the current one) |
| `define_cell -lef` | another LEF for the cell's area (default the kit's) |
| `define_cell -corner` | the corner whose Liberty gives the pins (default the kit's first) |
| `sensitise -output` | the output to switch (default the first output the pin drives) |
| `sensitise -switch`, `-hold` | a side-pin state, every side pin given |
| `define_pin_cap -slews` | three slews that replace the corner's for this pin |
| `define_pin_cap -load` | the load on every output (default 5 fF) |
| `define_pin_cap -pull` | the pull of a three-state output to ground, in the Liberty's `pulling_resistance_unit` (default 100 kOhm) |
| `define_ring -stages` | the stages' cells and pins, each pin with a ring arc; one pair is repeated N times |
| `define_ring -n` | the count of stages of a ring of one cell (default 7) |

The command line `bin/cinaudit` is what make calls. `tclsh bin/cinaudit`
with no arguments prints its subcommands. `cinaudit list cells`, `corners`,
`rings` and `netlists` print the cell, corner, ring or netlist names of
every kit, one a line, and read no netlist. `cinaudit list make` prints the
make variables of `build/units.mk`.

A user's own cell list (`-cells FILE`) can leave out the cells of
`rings.tcl`. A ring with a cell that no cell list names is set aside: it is
not run, timed or listed to make, `cinaudit list rings` prints a
`# ring NAME set aside: no cell list names CELL, ...` line for it, and a
command that asks for it says so. A list of inv_2 alone (`mine.tcl`, one
`define_cell` line) characterises with

    tclsh bin/cinaudit netlist -netlist plain sky130_fd_sc_hd__inv_2
    tclsh bin/cinaudit char -cells mine.tcl -corner tt -cell sky130_fd_sc_hd__inv_2

## Outputs

NETLIST is a netlist of either kit (`plain`, `extracted`, `sg13g2-plain`)
and CORNER a corner of its kit. The ring files exist only for the units of
a kit with rings.

| file | holds |
|---|---|
| `build/units.mk` | the make variables of the units: `NETLISTS`, and for each netlist its `KIND_`, `CORNERS_`, `CELLS_` and `RINGS_` (generated by `cinaudit list make`) |
| `build/lib/NETLIST/CORNER/cinaudit.lib` | the written library, where gate 1 writes the corner |
| `build/lib/NETLIST/CORNER/excluded.txt` | the corner written or left out by gate 1 with its median, the cells left out by gate 2, each with its worst row, and the ring arcs left out with their rows |
| `liberty/NETLIST/cinaudit_CORNER.lib` | the committed sample of a written library (`make samples`), compared with the build by signoff's `rebuilt` |
| `build/results/NETLIST/CORNER/CELL.tcl` | every figure of every pin, as a Tcl dict |
| `build/gate/NETLIST/CORNER/CELL.tcl` | the direct runs of gate 2 |
| `build/arcs/NETLIST/CORNER/CELL.tcl` | the ring arcs' index, state and tables, as a Tcl dict |
| `build/rings/NETLIST/CORNER/RING.tcl` | the ring's period, each stage's delays and input slews in the ring, its delays alone from the ring's history and from the operating point with the ramps and intervals that drove them, and the estimate that set the run |
| `build/sta/NETLIST/CORNER/rings.tcl` | each ring's STA periods and stage edges on the written library and on the shipped-capacitance copy, or why it has none |
| `reports/NETLIST/CORNER/ring.txt` | per ring: T_ngspice, T_summed and T_summed,op with their differences from it, T_STA and T_STA,shipped with their errors against T_ngspice, why an STA column is empty, the start state's part (T_summed,op - T_summed, by output edge a stage) beside STA - ngspice, the stage that contributes most to each difference, then every stage's delays in the ring, alone from the ring's history and alone from the operating point, its input slews and edges |
| `reports/NETLIST/CORNER/findings.txt` | the findings against the shipped Liberty |
| `reports/NETLIST/CORNER/histogram.txt` | the error of every (pin, kind) in 5% bins from -50% to +50% with under- and overflow, one block per kind and one for all, each with its median, quartiles, median of \|e\|, and worst and best pin; then the worst and best pin over every kind |
| `reports/NETLIST/CORNER/methods.txt` | per pin, state and edge: R, t50, C_peer, C0_50, their difference d, C and the Miller part at s2, with the rows where \|d\| exceeds 5% listed first, largest first (with the reason where a pin has no Miller part) |
| `reports/NETLIST/CORNER/gates.txt` | gate 1, each ring arc written or left out with its grid, gate 3 for each ring, the s2 rule, each pin's grid, the pins whose worst probe is outside the refinement bound at nine slews, and every gate 2 row |
| `reports/netlists.txt` | sky130's plain and extracted side by side for every pin, kind and corner, with the wiring share and its hand check (see Extracted netlists) |

A pin's error in the closing worst and best lines is its greatest \|e\|
over its kinds. Every pick is keyed by cell and pin, and a tie goes to the
one that sorts first.

`make bench` runs every unit on an empty deck cache (`build/bench/cache`).
It needs a tree with no build of the units (a clean clone, or after `make
clean`), because make leaves a built target alone, and it fails when a unit
ran no deck. It first builds the cells of each kit's largest ring arcs at
that kit's first unit (sky130's nand4b_4 B to Y, 34 devices, and ebufn_8 A
to Z, 38, and SG13G2's sg13g2_ebufn_8 A to Z), then every unit with the
rings of its kit, and prints the decks, the model loads, the ngspice time
split into model loading and transient analysis; for each unit its decks,
model loads, ngspice time and the shares of loading and transients, and the
same by process kind (`deck_kind` reads the kind from each deck's first
line, also for a tree with one deck a pin); the ngspice time of each
gate-and-arc process and each ring's; for each kit's largest arc, the
transient analysis time, accepted timepoints, circuit equations and
transient rate (ms a timepoint and us an equation-timepoint) of its pins
deck and its gate-and-arc deck; and the wall time. The figures are read from
the ngspice log of each deck under `build/run`, which holds a `rusage
everything` block for every netlist load, and one model load is counted for
each `Netlist loading time` line. A deck without its log, or a log with a
load that lacks these figures, fails the bench, and so does a log of the
largest arc's two decks that lacks an `Accepted timepoints` or `Circuit
Equations` line for any load. The bench then runs `make check` on the same
cache and prints the CPU time of both steps, read from bash's `times`, as
the cost of a whole CI run without the package install. The transient rates
of `make bench` on a clean clone of commit 456c530 are these.

| kit | deck of the largest arc (plain/tt, sg13g2-plain/typ) | transient analysis | accepted timepoints | circuit equations | ms a timepoint | us an equation-timepoint |
|---|---|---|---|---|---|---|
| sky130A | ebufn_8 pins | 40.41 s | 150967 | 215 | 0.268 | 1.25 |
| sky130A | ebufn_8 gate runs and ring arcs | 17.80 s | 56234 | 215 | 0.317 | 1.47 |
| ihp-sg13g2 | sg13g2_ebufn_8 pins | 19.79 s | 143805 | 45 | 0.138 | 3.06 |
| ihp-sg13g2 | sg13g2_ebufn_8 gate runs and ring arcs | 12.40 s | 65882 | 45 | 0.188 | 4.18 |

PSP 103 takes 0.51 to 0.59 of sky130's time a timepoint on these cells and
2.4 to 2.8 times its time an equation-timepoint. sg13g2_ebufn_8 has 8
devices with up to 8 fingers each (`ng=8`), where sky130's ebufn_8 has 38
devices, so its circuit has fewer equations.

| budget | bound |
|---|---|
| one unit (a corner and a netlist), every process, ngspice time | 16 core-minutes (6 for the pins and gates and 10 for the ring arcs and rings, which now share a process) |
| a whole CI run (every unit, the tests, the gates, the three signoff runs and their faults) | 120 core-minutes |

### Deck cache

Decks are rendered from the templates in `templates/` and cached in
`build/cache/SHA256.{sp,meas}`. The key covers the rendered deck, the
netlist, every file of the model section's include closure and every file
that an `osdi` line of the run folder's `.spiceinit` loads (each by its path
below `$PDK_ROOT`, or its whole path when it lies elsewhere, and its
bytes), that `.spiceinit` and ngspice's version. A kit update that
rebuilds the PSP 103 module therefore gives new keys, and an `osdi` line
whose file is missing or cannot be expanded is an error. A deck names
no path of the project, so a copy of the project reuses the cache. A cache
file without its closing count line is an error, and so is a cycle of
`.lib` or `.include` lines in the closure.

A deck that ngspice stops with `Timestep too small` runs once more, in a
process of its own, with every step and maximum step times 0.8; its third
line says why. The stop is kept as `SHA256.stop`, so later runs go to the
second deck at once, and make prints a note. The retry reruns every point
of the deck, so a stop in one pin's points moves the figures of the cell's
other pins by the smaller step. A second stop, or any other failure, is an
error. No deck of `make all` on this tree stops. Under the
earlier step rule (a maximum step of 5% of the ramp, no added vertices) the
gate deck of ebufn_8 Z at ss on the extracted netlist stopped at A = 1 and
the held-out slew of 29.75 ps, at the vertex that starts the fall, and ran
through with a maximum step of 2.4 or 2.6 ps instead of 2.5 ps. That point
is the retry's test case.

## Tests

`make test` runs `tclsh tests/all.tcl`, which runs every `tests/*.test` in a
tclsh of its own (`tclsh tests/all.tcl F.test ...` runs only those files).
A file that exits non-zero, prints no tcltest summary, skips a test or whose
counts do not add up fails under its own name. The last line is
`N passed, M failed`, and the exit code is 0 only when M is 0.

`tests/misses.txt` lists known misses, one a line as `TESTNAME reason`, the
reason naming the product file at fault. A listed test that fails is
printed as a listed miss and does not fail the run. A listed test that
passes, or on a full run a line that names no test, fails the run until
its line is removed. A miss is mended in the product, never by loosening its test.

| file | covers |
|---|---|
| `charge.test` | hand check: a pin that carries only a linear 2 fF capacitor reads 2 fF within 0.1% in every figure, both edges, every slew and probe, switching and hold runs; the same on the Z bench (both A levels, no load on Z) |
| `peer.test` | hand check: a linear 2 fF through R reads 2 fF within 0.3% on both edges (with 0.7 in place of ln 2 it misses), so does Z's bench at both A levels, and C(V) = 2 fF (1 + V/VDD) reads its hand values on each edge; the peer steps after the pin's points, R set after the bench; the R read-back, pin and output checks just past their limits; `methods_disagree` just past 5% on both sides; the listing order with unequal values in both orders; garbled results; a `methods_disagree` line of one A level of Z, with and without written rise and fall, giving the written value against the shipped one and naming the run; one pin of `reports/plain/ff/methods.txt` read back |
| `miller.test` | hand check: Cg = 2 fF and Cc = 1 fF to an output driven at gain -1 gives a Miller part of +Cc within 1%, at gain +1 -Cc, and the written Miller part of a2111oi_1 A1 (plain ff) equals switch minus hold of the gate deck at s2 within 1% |
| `readback.test` | the findings columns: `shipped_fF` equals the kit's tt Liberty value within 0.1%, `measured_fF` the gate deck's direct run at s2 within 2% |
| `single.test` | inv_1 and buf_2 (one input, cut from the kit): a switching run at every slew, no hold run, and `miller_*` written as n/a with the reason |
| `pull.test` | ebufn_1 (cut from the kit): the default pull, the pull's settle time against a hand calculation, the load and pull that a point sets on a bench that leaves both open, and a 20 kOhm pull that stops at the rail check |
| `tristate.test` | Z of sg13g2_ebufn_8, whose shipped pin has rise and fall: each written edge the mean of its A = 0 and A = 1 runs at s2, worked from the levels, and both edges among the errors that gate 1 and the histograms read and in gate 2's read-back at s2; Z of sky130's ebufn_8 with neither at every unit; gate 2 failing on a three-state pin written without an edge that its shipped pin has, and with one that it lacks |
| `swap.test` | mux4_2 S0's measured rise and fall split at every corner of both netlists, large enough that the exchanged scalars miss gate 2's 0.1% read-back |
| `histogram.test` | the bins just past each edge, the worst and best picks with unequal values in both orders and ties over cells that share pin names, median and quartiles, and garbled rows |
| `corner_rule.test` | the signoff configuration's `lib` reader and the corner rule of `make gates`, with garbled configurations |
| `corner_gates.test` | `make gates` on a copy of the build: as built, a written corner still pending, a written corner with no `lib`, a left-out corner not pending (and its six rings with it), a left-out corner's row that does not name one of its rings, a written ring arc that stands in the list, a ring arc cut from the library and not listed (and the two rings that use it), and the same arc listed under a row that names its rings |
| `hold.test` | the state checks of held outputs, and the recorded peak move against an RC hand calculation |
| `grid.test` | the fourteen probes, the refinement bound just past on both sides, refinement on given curves (a knee that the former quarter rule leaves unprobed, the greater miss first in both orders, a tie taken by the lower slew, the cap at nine with its worst probe), held-out slews at 0.3 and 0.7 of every final interval of one to eight eighths at every corner, and a refined table read back and loaded by OpenSTA and Yosys |
| `arc.test` | the index points, `when` of mux4_2 S0, a2111oi_1 A1 and ebufn_8 A, `define_arc` limits (12 points allowed, 13 and 1 not), ebufn_8's load index and deck load, and with Z's rise and fall made unequal in both orders the first point above the larger and each run's load less its own edge's value, the figures of a point by hand, a start level just past 2% of VDD, crossings out of order, a run that never completes, garbled and missing results, the arc rule of `make gates` in each case, and every written arc's `when`, `sdf_cond` and sense read back in both kits' libraries |
| `lookup.test` | `interp2` against OpenSTA's delay on a one-arc library, off the grid in both indices inside the first and the last intervals, on a grid point and off the grid in one index, a point outside each end of each index, and garbled tables |
| `stage.test` | hand check: OpenSTA's delay and slew of one ebufn_8 and one nand4b_4 stage (extracted, tt) at a table point equal an isolated ngspice stage written by the test within 5%, and the same for ebufn_8 at a grid point and between points of every unit that writes it (within 5% or 2 ps), likewise for sg13g2_ebufn_8 at typ, fast and slow |
| `ring.test` | hand check: eleven behavioural inverters (an ideal switch at VDD/2 into R and C) give the period 2N RC ln 2 within 1%, each stage RC ln 2 in the ring, alone from the ring's history and alone from the operating point, its input slew RC ln 4, and half the capacitance half the period; eleven that pull up through 10 kOhm and down through 5 kOhm give every tpLH and tpHL its own R C ln 2 in all three; a run too short for its count of periods, which has not oscillated; the ring figures on given measures (a three-stage ring by hand with both sums, which edge of which run gives each delay, three edges in flight, a stage against its arc's sense, crossings out of order, a stage alone off its rail as either ramp starts, a ring interval shorter than the ramps, a first edge still moving as the second starts, a missing measure named by ring, stage and measure, a garbled measure); a results file without the operating-point sum; the start state's line by hand; `ring_wrap`; `ring_chain` on linear tables by hand, with the output's own capacitance of each edge in both orders, and a load outside the index; `define_ring` errors; the mixed ring's stages and deck levels; one row of `reports/extracted/tt/ring.txt` read back |
| `history.test` | second simulation: in the a2111oi_1 ring (extracted, tt) the pull-up stack's inner nodes of stage 4 as its stage-alone A1 fall starts equal the whole ring's at the same point of the edge within 20 mV, while the operating point with A1 high leaves them more than 0.1 V lower |
| `celllist.test` | a copy of the code with a cell list of inv_1 alone: `list rings` sets every ring aside with the cells it lacks, `char` characterises inv_1 from the command line, and a set-aside ring is named so when asked for; the default lists set no ring aside |
| `sta.test` | hand check: T_STA of the nand4b_4 ring and of the mixed ring equals `ring_chain` on the tables and capacitances read back from the same written library within 0.5%, and on the shipped-capacitance copy likewise; every stage's STA edges against its sense; a library with a stage's sense or function changed; the shipped-capacitance copy (a shipped value within 0.1%, no receiver tables, OpenSTA and Yosys load it); a missing library, a ring arc cut, and garbled OpenSTA output |
| `period.test` | gate 3 just past 10% on both sides, an edge that differs, a stage that OpenSTA does not carry, the worst ring and the stage that contributes most with unequal values in both orders, a ring with no STA period at a written corner, a left-out arc's row that names its ring or does not; s2 by the rings' rule; the ring fault's corner (no unit in its build, no configuration, a unit of the other netlist, a patch that names no cell, a garbled configuration) |
| `written.test` | gate 2 on the written library, a refined table cut back to the base slews, and Z written at s1 failing the three-state read-back |
| `load.test` | every written library of both kits loads in OpenSTA and Yosys with no warning or error and lists its kit's six cells, so does sky130's ebufn_8 with Z's receiver tables at every corner, and OpenSTA's min and max capacitance of every input pin are the written rise and fall scalars (of a Z written without them, its capacitance) |
| `process.test` | the cell's processes on ebufn_8 and fa_1: every point of three pins in one deck with one model load, each point setting the whole bench; an A point and a Z point in one deck each on its own bench; Z's figures after A's points in one deck equal to those of a deck of its own within 1 ppm; gate 2's run at s2 with the same bench, sources and transient as the pin's s2 point; an arc point's bench; benches refused (a driven pin without a source, a load on a driven or unknown output, a pull on an output that is not three-state, a garbled `integrate`, an arc state short of a level); gate 2 reading both processes' files and failing on a missing one; a cell that no ring uses getting no ring-slew deck; the cell commands' argument errors; `make bench`'s deck kinds, and titles of no kind failing |
| `deck.test` | a deck names no project path, the cache key covers the model section's include closure, a `.lib` or `.include` cycle in it is an error, a model file's key path, and the retry of a deck that ngspice stops (the real ebufn_8 Z point, and a failure that is not retried) |
| `kit.test` | supplies from the LEF (a macro with neither supply, one with no ground, a supply pin that is not a port) and their voltages (LEF pins at `nom_voltage` and 0 V, sky130's `voltage_map`, sg13g2_nand4_1 at each corner); a macro that ends at its own END where a later name begins with it (sg13g2_inv_1, sg13g2_inv_16); SG13G2's run folder `.spiceinit` with its four `osdi` lines and no `$PDK`; an `osdi` line whose file is missing or cannot be expanded; one byte flipped in a copied OSDI module giving a new deck key and the first key when flipped back; `define_kit` refusing an odd `-netlists` list, an unknown kind and another kit's netlist name, and keeping no name when refused; `define_corner` refusing another kit's corner name; an SG13G2 cell only listed with a sky130 netlist current; a ring of listed cells only listed, and one that mixes the kits refused |
| `lvs.test` | `make lvs` on the committed a2111oi_1 and on its changed copies in `tests/cases/lvs/`: one device's L changed, two ports exchanged in the `.subckt` order, the nets of two ports exchanged, a drain area changed; netgen's reports read back (a match, a property error, a pin mismatch, a truncated and an empty report); Magic's SPICE edited (ports, `#`, a name clash, a continuation line, no `.ends`, no first line), a cell with no layout, and capacitor values |
| `netlists.test` | the capacitors on a pin's net split by the far node against a hand sum, a source or drain on the net, the wiring hand check just past both limits and its bounds by hand, a garbled value, a missing extracted netlist, and one row of `reports/netlists.txt` read back against the written samples and the netlist's lines |
| `tools.test` | `tools/pending_check.tcl` on rows with a gate word in the key and in the reason, and on unreadable rows; the usage errors of `tools/bench.tcl`, `tools/slew_sweep.tcl` and `tools/ring_step.tcl`, `tools/ring_step.tcl` on an unknown ring and, at the ring run's own step, reading the a2111oi_1 ring's slews and period (plain tt) again, and a bench unit whose netlist no kit defines or whose corner is another kit's; the cost figures read from ngspice logs and bash's `times`; the transient rate by hand on logs of one and two loads, not read where it is not asked, and failing on a missing or garbled timepoint or equation count and on no timepoint or no transient time |
| `units.test` | argument parsing, every bound just past its limit, the findings rules, picks, interpolation, Liberty functions, `sensitise` (fa_1, xor3_1, ebufn_8 and the hold search that skips the switching state), `-pull`, bad inputs, and the deck cache |

Planted faults are patches in `tests/faults/`, applied by signoff's fault run
to a copy of the project and listed in `signoff/cinaudit-plain.toml` and
`signoff/cinaudit-extracted.toml` with the check that must catch each. The
SG13G2 configuration has none, because the patches name sky130 cells.
`nand4b_4_b_long` patches both committed netlists: the plain configuration
catches it by `rebuilt`, the extracted one by `make lvs`. Its second catch
in the plain configuration, `arcs` on B's capacitance, has no library to
judge: on a patched copy B's larger capacitance lifts plain ff's kit median
from 24.67% to 26.60%, so gate 1 leaves ff out as it leaves tt and ss, and
`signoff/pending` lists that miss. `ring_positive_unate` writes
a2111oi_1's ring arc `positive_unate`. It is declared at extracted tt and
at plain ff, the written corners whose ring arcs are written, and signoff's
`liberty` check and gate 3 catch it there. `make gates` fails when the
build of such a fault does not remake a unit whose library holds the
patched arc, or when no configuration declares one.

## Scripts

| script | does |
|---|---|
| `tools/bench.tcl NETLIST/CORNER ...` | the run behind `make bench`, which needs at least one unit, each a netlist at a corner of its own kit, and names each kit's largest ring arcs |
| `tools/slew_sweep.tcl -corner CORNER -candidates {{s1 s2 s3} ...} CELL ...` | for each candidate triple of rising slews, runs every pin of the cells at the three slews, at each interval's middle and at 90% of the last interval, and prints the worst error of the three-point model |
| `tools/ring_step.tcl -netlist NETLIST -corner CORNER -tmax SECONDS RING` | runs the ring whole at the maximum step given, with no stage alone, and prints each node's slews and the period beside the ring's results in `build/rings` |
| `tools/pending_check.tcl FILE` | prints the rows of a pending list and fails when a row is not `KEY REASON`, repeats a key, or has a key that names an accuracy gate (`median`, `held-out`, `held_out`, `heldout`, `unseen`, `timed`, `ring.*period`, `gate`). `.ci/run` runs it on `signoff/pending` |

## Layout

| folder | holds |
|---|---|
| `cinaudit/` | the Tcl package |
| `bin/cinaudit` | the command line that make calls |
| `templates/` | the ngspice deck templates (`charge.sp` and `arc.sp` blocks, `pincap.sp`, `gate.sp`, `ring.sp`, `stages.sp`) |
| `sta/` | the OpenSTA script of the rings' periods |
| `extract/` | the Magic script of the extraction |
| `netlists/` | the committed netlists, one folder a netlist (`plain`, `extracted`, `sg13g2-plain`) |
| `tests/` | the tcltest suite, own cases in `tests/cases/`, files from elsewhere in `tests/fixtures/`, planted faults in `tests/faults/` |
| `signoff/` | the three signoff configurations, the locked limits files (the SG13G2 extracted one for a later issue) and the pending list |
| `doc/design_review.rst` | each design-review case with its fix and the test or run that covers it |

## Present stage

The six sky130 cells (a2111oi_1, mux4_2, fa_1, xor3_1, nand4b_4, ebufn_8)
are characterised at tt, ss and ff on the kit's plain netlists and on the
extracted ones, with s2 from the rings. All six extracted netlists pass
`make lvs`. Every cell passes gate 2 at every corner on both netlists.
Gate 1 writes every extracted corner and the plain ff, and leaves the
plain tt and ss out. The six SG13G2 cells are characterised at typ, fast
and slow on that kit's plain netlists (see SG13G2 below).

| netlist | corner | s1 / s2 / s3 (ps) | kit median of \|e\| | quartiles of e | worst pin | library |
|---|---|---|---|---|---|---|
| plain | tt | 15 / 60 / 550 | 26.49% | -32.20% / -18.28% | mux4_2 S0 rise -52.45% | left out, listed in `signoff/pending` |
| plain | ss | 20 / 90 / 800 | 29.28% | -34.61% / -21.68% | mux4_2 S0 rise -54.10% | left out, listed in `signoff/pending` |
| plain | ff | 15 / 50 / 500 | 24.67% | -31.30% / -15.47% | mux4_2 S0 fall -55.87% | written |
| extracted | tt | 15 / 60 / 550 | 4.00% | -4.88% / +0.11% | ebufn_8 Z +49.06% | written |
| extracted | ss | 20 / 90 / 800 | 5.43% | -8.09% / -2.56% | ebufn_8 Z +53.83% | written |
| extracted | ff | 15 / 50 / 500 | 3.07% | -3.92% / +1.43% | ebufn_8 Z +48.58% | written |

The figures are from `make all` on this tree (reports/NETLIST/CORNER).
Before s2 followed the rings (250, 150 and 200 ps) the medians were
21.45%, 27.77% and 17.66% on the plain netlists and 4.13%, 4.89% and 6.35%
on the extracted ones, with plain tt written. The plain scalars at the
rings' faster slews read lower against the shipped values. The extracted Z
carries the junction areas of its eight drivers' drains, which the plain
netlist lacks, so it stands 49% to 54% above the shipped value (9.75 fF
at tt).

`make all` and `make gates` on this tree leave no pin of the six sky130
units with a probe outside the refinement bound at its final grid. Each
pin's grid and gate 2's worst row are in reports/NETLIST/CORNER/gates.txt.

| netlist | corner | pins on 3 / 4 / 5 / 6 slews | gate 2's worst row |
|---|---|---|---|
| plain | tt | 8 / 10 / 4 / 2 | nand4b_4 B rise at 28.5 ps, -2.07% |
| plain | ss | 10 / 9 / 4 / 1 | a2111oi_1 A2 rise at 41 ps, -2.46% |
| plain | ff | 6 / 14 / 2 / 2 | mux4_2 S0 rise at 83.75 ps, -2.85% |
| extracted | tt | 13 / 9 / 1 / 1 | ebufn_8 Z fall at 115.1 ps, -2.49% |
| extracted | ss | 18 / 5 / 0 / 1 | nand4b_4 A_N rise at 303 ps, -2.21% |
| extracted | ff | 5 / 13 / 6 / 0 | ebufn_8 Z rise at 83.75 ps, -2.19% |

The peer method agrees with the charge method within 5% over the same
window on every row. The largest difference of each unit, from `make all`
on this tree (reports/NETLIST/CORNER/methods.txt), is ebufn_8 TE_B fall:
+2.72%, +2.06% and +3.94% on the plain netlists at tt, ss and ff, and
+2.20%, +1.69% and +3.13% on the extracted ones.

### Rings

The periods below are from `make all` on this tree
(reports/NETLIST/CORNER/ring.txt), in ps. T_summed sums the stages alone
from the ring's history and T_summed,op from the operating point, each with
its difference from T_ngspice. T_STA is OpenSTA on the written library and
T_STA,shipped the same with the shipped pin capacitances, each with its
error against T_ngspice. A dash is a period that the unit has no library
for: gate 1 leaves the plain tt and ss out, and the extracted ss and ff
ring arcs are left out by signoff's `reference` median (13.89% and 17.69%
against 10%, read with every ring arc of the corner written).

| netlist | corner | ring | T_ngspice | T_summed (summed - ngspice) | T_summed,op (op - ngspice) | T_STA | T_STA,shipped |
|---|---|---|---|---|---|---|---|
| plain | tt | a2111oi_1 | 1964.9 | 1972.2 (+0.37%) | 2097.1 (+6.73%) | - | - |
| plain | tt | mux4_2 | 3495.7 | 3474.3 (-0.61%) | 3523.7 (+0.80%) | - | - |
| plain | tt | fa_1 | 4537.0 | 4525.5 (-0.25%) | 4548.7 (+0.26%) | - | - |
| plain | tt | xor3_1 | 2782.9 | 2758.7 (-0.87%) | 2758.9 (-0.87%) | - | - |
| plain | tt | nand4b_4 | 933.8 | 862.3 (-7.65%) | 875.1 (-6.29%) | - | - |
| plain | tt | ebufn_8_mixed | 2226.4 | 2188.3 (-1.71%) | 2214.7 (-0.53%) | - | - |
| plain | ss | a2111oi_1 | 3100.3 | 3080.0 (-0.66%) | 3301.1 (+6.48%) | - | - |
| plain | ss | mux4_2 | 6074.0 | 6009.5 (-1.06%) | 6125.7 (+0.85%) | - | - |
| plain | ss | fa_1 | 7735.9 | 7712.1 (-0.31%) | 7756.9 (+0.27%) | - | - |
| plain | ss | xor3_1 | 4529.2 | 4474.6 (-1.21%) | 4474.5 (-1.21%) | - | - |
| plain | ss | nand4b_4 | 1534.6 | 1411.2 (-8.04%) | 1440.4 (-6.14%) | - | - |
| plain | ss | ebufn_8_mixed | 3691.9 | 3618.7 (-1.98%) | 3673.4 (-0.50%) | - | - |
| plain | ff | a2111oi_1 | 1412.2 | 1427.4 (+1.07%) | 1509.4 (+6.88%) | 1458.9 (+3.31%) | 1611.4 (+14.10%) |
| plain | ff | mux4_2 | 2314.6 | 2305.1 (-0.41%) | 2331.2 (+0.72%) | 2341.7 (+1.17%) | 2586.3 (+11.74%) |
| plain | ff | fa_1 | 3123.2 | 3116.4 (-0.22%) | 3131.1 (+0.26%) | 3143.0 (+0.63%) | 3436.7 (+10.04%) |
| plain | ff | xor3_1 | 1954.1 | 1943.0 (-0.57%) | 1943.0 (-0.56%) | 1948.2 (-0.30%) | 2027.1 (+3.74%) |
| plain | ff | nand4b_4 | 651.3 | 610.2 (-6.31%) | 616.1 (-5.40%) | 621.6 (-4.56%) | 651.8 (+0.08%) |
| plain | ff | ebufn_8_mixed | 1556.9 | 1537.7 (-1.24%) | 1552.3 (-0.30%) | 1557.5 (+0.04%) | 1714.8 (+10.14%) |
| extracted | tt | a2111oi_1 | 3072.2 | 3090.6 (+0.60%) | 3281.9 (+6.83%) | 3186.7 (+3.73%) | 3273.7 (+6.56%) |
| extracted | tt | mux4_2 | 6580.7 | 6528.8 (-0.79%) | 6592.7 (+0.18%) | 6586.8 (+0.09%) | 6606.2 (+0.39%) |
| extracted | tt | fa_1 | 7607.1 | 7584.3 (-0.30%) | 7622.3 (+0.20%) | 7627.6 (+0.27%) | 7602.8 (-0.06%) |
| extracted | tt | xor3_1 | 5206.3 | 5183.8 (-0.43%) | 5183.8 (-0.43%) | 5185.2 (-0.41%) | 5232.7 (+0.51%) |
| extracted | tt | nand4b_4 | 1295.9 | 1203.4 (-7.14%) | 1224.1 (-5.54%) | 1212.7 (-6.43%) | 1221.7 (-5.73%) |
| extracted | tt | ebufn_8_mixed | 3827.0 | 3762.9 (-1.68%) | 3800.1 (-0.70%) | 3787.1 (-1.04%) | 3783.3 (-1.14%) |
| extracted | ss | a2111oi_1 | 5000.2 | 4992.1 (-0.16%) | 5326.4 (+6.52%) | - | - |
| extracted | ss | mux4_2 | 11634.8 | 11478.1 (-1.35%) | 11643.8 (+0.08%) | - | - |
| extracted | ss | fa_1 | 13271.2 | 13220.5 (-0.38%) | 13294.6 (+0.18%) | - | - |
| extracted | ss | xor3_1 | 8712.0 | 8642.6 (-0.80%) | 8642.5 (-0.80%) | - | - |
| extracted | ss | nand4b_4 | 2156.9 | 1993.8 (-7.56%) | 2042.0 (-5.33%) | - | - |
| extracted | ss | ebufn_8_mixed | 6516.0 | 6395.3 (-1.85%) | 6472.6 (-0.67%) | - | - |
| extracted | ff | a2111oi_1 | 2143.8 | 2166.9 (+1.08%) | 2291.4 (+6.88%) | - | - |
| extracted | ff | mux4_2 | 4306.6 | 4279.8 (-0.62%) | 4309.4 (+0.06%) | - | - |
| extracted | ff | fa_1 | 5149.1 | 5134.8 (-0.28%) | 5156.8 (+0.15%) | - | - |
| extracted | ff | xor3_1 | 3566.4 | 3549.9 (-0.46%) | 3550.0 (-0.46%) | - | - |
| extracted | ff | nand4b_4 | 894.2 | 841.9 (-5.85%) | 850.8 (-4.86%) | - | - |
| extracted | ff | ebufn_8_mixed | 2616.8 | 2581.7 (-1.34%) | 2602.3 (-0.55%) | - | - |

Gate 3 passes on every timed ring, the worst being nand4b_4 at -4.56%
(plain ff) and -6.43% (extracted tt). From the ring's history the stages
alone add up to within 2% of the whole ring on every ring but nand4b_4's
(-5.85% to -8.04%). Its error sits in tpLH, which reads 84.7 ps alone
against 97.5 ps in the ring at extracted tt, while tpHL reads 87.2 against
87.7 ps. The stage alone sees a straight ramp where the ring gives it the
previous stage's real edge, and loads that edge back through its own
input. The a2111oi_1 ring, at +6.5% to +6.9% from the operating point, is
within -0.66% to +1.08% from the ring's history. The T_summed,op column
equals the T_summed of the former separate operating-point runs (commit
aef10a3) within 0.6 ps at every ring and unit.

The arc tables start each edge from the operating point, as signoff's
direct runs and the kit's tables do, so each STA period carries the start
state's part, T_summed,op - T_summed. On the timed rings it is this, beside
the STA error (ring.txt, "start state").

| netlist | corner | ring | start state | tpLH a stage | tpHL a stage | T_STA - T_ngspice |
|---|---|---|---|---|---|---|
| plain | ff | a2111oi_1 | +82.0 (+5.81%) | +11.6 | +0.1 | +46.7 |
| plain | ff | mux4_2 | +26.0 (+1.13%) | +1.3 | +2.4 | +27.2 |
| plain | ff | fa_1 | +14.8 (+0.47%) | +1.9 | +0.2 | +19.8 |
| plain | ff | xor3_1 | +0.1 (+0.00%) | +0.0 | +0.0 | -5.9 |
| plain | ff | nand4b_4 | +5.9 (+0.91%) | +0.0 | +0.8 | -29.7 |
| plain | ff | ebufn_8_mixed | +14.6 (+0.94%) | +2.1 | +0.3 | +0.6 |
| extracted | tt | a2111oi_1 | +191.3 (+6.23%) | +27.3 | +0.0 | +114.5 |
| extracted | tt | mux4_2 | +63.9 (+0.97%) | +3.9 | +5.2 | +6.0 |
| extracted | tt | fa_1 | +38.0 (+0.50%) | +3.9 | +1.5 | +20.5 |
| extracted | tt | xor3_1 | -0.0 (-0.00%) | +0.0 | -0.0 | -21.1 |
| extracted | tt | nand4b_4 | +20.7 (+1.60%) | +0.0 | +3.0 | -83.3 |
| extracted | tt | ebufn_8_mixed | +37.3 (+0.97%) | +5.3 | +0.9 | -39.9 |

At extracted tt the a2111oi_1 ring's start state (+191.3 ps, +27.3 ps on
each tpLH) is larger than its STA error (+114.5 ps). The rest is
additivity's part, T_summed - T_ngspice (+18.4 ps), and T_STA - T_summed,op
(-95.2 ps), the tables against the stages alone from the same start.
xor3_1's start state is within 0.2 ps of nil at every unit. The shipped
capacitances lengthen the plain ff periods by up to 14%, where the plain
netlists read the pins 15% to 31% below the shipped values (the quartiles
of e). On the extracted tt netlist they move them by -5.7% to +6.6%. With
the shipped capacitances the mixed ring's ebufn_8 stage at extracted tt
loads Z below its arc's index (12.1 against 15.03 fF), where OpenSTA
extrapolates the table, and `ring.txt` says so.

Every ring arc is characterised at every unit on 8 x 8 points, and no arc of
a written unit misses signoff's `arcs` at that grid but ebufn_8 A to Z,
whose items stand under the `tool:` row (see Ring arcs). The figures below
are from `signoff run` of both sky130 configurations on this tree. The
extracted ss and ff medians were read with every ring arc of the corner
written, and the unit's six ring arcs stand in `signoff/pending` as
`brief:arc` rows with that median.

| netlist | corner | `reference` median (bar) | ring arcs | largest `arcs` difference, ebufn_8 aside |
|---|---|---|---|---|
| plain | tt | no library (gate 1) | not written | |
| plain | ss | no library (gate 1) | not written | |
| plain | ff | 17.94% (25%) | written | a2111oi_1 A1 to Y, delay fall between points, -2.90% (57.5 against 59.2 ps) |
| extracted | tt | 7.41% (10%) | written | fa_1 A to SUM, delay rise, +2.08% (1046.4 against 1025.0 ps) |
| extracted | ss | 13.89% (10%) | left out, listed | |
| extracted | ff | 17.69% (10%) | left out, listed | |

### SG13G2

Gate 1 writes every SG13G2 corner, every cell passes gate 2 at every
corner, and every ring arc is written at every corner. The figures are from `make all` and
`make gates` on this tree (reports/sg13g2-plain/CORNER), over 69 (pin,
kind) pairs at each corner.

| corner | s1 / s2 / s3 (ps) | kit median of \|e\| | quartiles of e | worst pin | library |
|---|---|---|---|---|---|
| typ | 20 / 60 / 550 | 3.47% | -5.55% / +1.61% | ebufn_8 Z fall -42.26% | written |
| fast | 20 / 50 / 500 | 2.99% | -2.99% / +2.87% | ebufn_8 Z fall -38.80% | written |
| slow | 20 / 90 / 800 | 3.43% | -6.08% / +1.37% | ebufn_8 Z fall -43.38% | written |

Z of ebufn_8 reads 16.44 fF rising and 16.48 fF falling at typ
(capacitance 16.46 fF), where the shipped pin has 17.55 and 28.55 fF, so
its fall is the worst pin at every corner. No pin has a probe outside the
refinement bound at its final grid.

| corner | pins on 3 / 4 / 5 / 6 slews | gate 2's worst row |
|---|---|---|
| typ | 10 / 8 / 4 / 1 | mux4_1 S0 fall at 458.1 ps, +2.58% |
| fast | 0 / 12 / 8 / 3 | ebufn_8 TE_B rise at 263.7 ps, -2.48% |
| slow | 10 / 6 / 4 / 3 | xor2_1 A fall at 303 ps, -2.36% |

The peer method agrees with the charge method within 5% on every row but
two of ebufn_8 Z at each corner (reports/sg13g2-plain/CORNER/methods.txt).
The largest differences are -6.97% at typ (A = 0, fall), -9.79% at fast
(A = 1, rise) and -5.47% at slow (A = 0, fall).

`signoff run signoff/cinaudit-sg13g2-plain.toml` on this tree (in `make
bench` on a clean clone of commit 456c530) gives these figures for the ring
arcs. 194 of its 210 `arcs` items pass, and the 16 that fail are all
sg13g2_ebufn_8 A to Z, which stand under their `tool:` row (see Ring arcs).

| corner | `reference` median (bar) | largest `arcs` difference, ebufn_8 aside |
|---|---|---|
| typ | 3.13% (25%) | nand3b_1 B to Y, delay rise between points, -2.13% (99.86 against 102.03 ps) |
| fast | 3.58% (25%) | nand3b_1 B to Y, delay rise between points, -2.89% (115.06 against 118.48 ps) |
| slow | 2.53% (25%) | a221oi_1 A1 to Y, delay rise between points, -2.06% (422.73 against 431.61 ps) |

`tests/stage.test` stands in for them. In its run on this tree
(`stage-sg13g2-ebufn-every-unit`), OpenSTA on the written library and the
isolated ngspice stage agreed within 0.08% at a grid point and between
points at typ, fast and slow, after each edge's tables were indexed with
Z's own value of that edge (0.22% before). The `liberty` check passes all 66 items in
`.ci/run` on a clean clone of commit 1b42405.

### make bench

`make bench` ran on a clean clone of commit 438fead (one deck a pin, gate
decks, one process an arc) and then on one of commit 73300ba (the cell's
processes), both with this tree's `tools/bench.tcl` and `deck_kind` (copied
into the older clone), on the same 8 cores with nothing else running.

| figure | 438fead | 73300ba |
|---|---|---|
| decks and model loads, all six units | 258 (a unit: 24 pin, 7 gate, 6 arc and 6 ring decks) | 144 (a unit: 6 pins, 6 gate-and-arc, 6 ring-slew gate and 6 ring processes) |
| ngspice time (elapsed, one thread a run) | 3701.5 s | 3308.3 s |
| model loading | 1719.4 s (46%) | 1046.0 s (32%) |
| transient analysis | 1880.8 s (51%) | 2149.1 s (65%) |
| ngspice time a unit, against 16 | 9.65 to 10.83 core-min | 8.39 to 9.97 core-min |
| CPU time of the units, `make check`, in all, against 120 | 68.3, 15.5, 83.8 core-min | 59.9, 16.4, 76.3 core-min |
| wall time of the units and of `make check` | 610 s, 570 s | 552 s, 632 s |

A load took 6.4 to 7.6 s on average by kind of deck, not the 11.6 s of
the bench at commit 18f795b, so the loads saved weigh less than the plan
expected. The rings, the same decks in both runs, took 8% more ngspice time
in the second, which is the spread of elapsed times between runs on this
machine, and most of the rise in transient time. A run of one xor3_1 arc
point on an idle machine took 0.0800 s of transient analysis with no
integrators and 0.0807 s with them shunted. The largest single processes
were mux4_2's gate runs and ring arcs at extracted ss (0.75 core-min) and
nand4b_4's ring at extracted ff (0.73).

`make bench` on a clean clone of commit 456c530, which adds the three
SG13G2 units, gave the following figures.

| figure | 456c530 |
|---|---|
| decks and model loads, all nine units | 180 (a sky130 unit 24, an SG13G2 unit 12: 6 pins and 6 gate-and-arc processes) |
| ngspice time (elapsed, one thread a run) | 3451.2 s |
| model loading | 913.1 s (26%) |
| transient analysis | 2408.1 s (69.8%) |
| ngspice time a unit, against 16 | sky130 7.09 to 8.75 core-min, SG13G2 3.15 to 3.38 core-min (model loading 1%, transient analysis 93 to 94%) |
| CPU time of the units, `make check`, in all, against 120 | 68.0, 20.6, 88.6 core-min |
| wall time of the units and of `make check` | 582 s, 726 s |

An SG13G2 unit costs its transients, as the plan expected. Its 12 model
loads took 2.10 to 2.36 s in all at each corner, about 0.2 s a load.
`.ci/run` on a clean clone of commit 1b42405 with an empty HOME, held to
two cores of this machine (`taskset -c 0,1`, so `make -j2`), ended green
in 42 min 42 s (73.2 user-min, 4.6 sys-min), against CI's 60 minutes.
