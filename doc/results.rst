Results
=======

The six sky130 cells (a2111oi_1, mux4_2, fa_1, xor3_1, nand4b_4 and
ebufn_8) are characterised at tt, ss and ff on the kit's plain netlists and
on the extracted ones, with each corner's s2 taken from the rings. The six
SG13G2 cells are characterised at typ, fast and slow on that kit's plain
netlists, whose s2 is a first choice until the SG13G2 rings run (Method,
Slew grid). Every cell passes gate 2 at every unit. Gate 1 writes every
extracted corner, plain ff and every SG13G2 corner, and leaves plain tt and
ss out. Each unit's kit median and library stand in the table of the
README (cinaudit, Results).

Each table names the run that made it. Four kinds of run are used.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Made
   * - ``make all`` at commit 9769a1a
     - the reports committed at that commit, ``reports/NETLIST/CORNER/*.txt``, which
       ``make reports-current`` holds to the build
   * - a copy of the tree at commit f3d09e9, its build up to date under ``make all``
     - ``make lvs``, ``signoff run`` of each configuration, ``tclsh tests/stage.test``, and
       the one-cell and one-unit runs of the README
   * - ``make all`` and ``make gates`` at commit 484c038, and ``.ci/run`` on a clean clone
       of it
     - gate 4's figures, the plain ff ring periods that its grown tables move, the
       ``signoff run`` figures of each configuration (its ``build/signoff/NAME/report.json``)
       and the cost of a CI run on two cores
   * - ``make bench`` and ``.ci/run`` on clean clones of older commits
     - the costs in make bench, each naming its commit

On that copy ``make lvs`` matches all six extracted netlists to the kit's
SPICE.

Input capacitance
-----------------

The quartiles and the worst pin are read from the closing blocks of
``reports/NETLIST/CORNER/histogram.txt`` (``make all`` at 9769a1a), over 70
(pin, kind) pairs at each sky130 unit and 69 at each SG13G2 unit.

.. list-table::
   :header-rows: 1
   :widths: 18 12 25 45

   * - Netlist
     - Corner
     - Quartiles of e
     - Worst pin
   * - plain
     - tt
     - -32.20% / -18.28%
     - mux4_2 S0 rise -52.45%
   * - plain
     - ss
     - -34.61% / -21.68%
     - mux4_2 S0 rise -54.10%
   * - plain
     - ff
     - -31.30% / -15.47%
     - mux4_2 S0 fall -55.87%
   * - extracted
     - tt
     - -4.88% / +0.11%
     - ebufn_8 Z +49.06%
   * - extracted
     - ss
     - -8.09% / -2.56%
     - ebufn_8 Z +53.83%
   * - extracted
     - ff
     - -3.92% / +1.43%
     - ebufn_8 Z +48.58%
   * - sg13g2-plain
     - typ
     - -5.55% / +1.61%
     - ebufn_8 Z fall -42.26%
   * - sg13g2-plain
     - fast
     - -2.99% / +2.87%
     - ebufn_8 Z fall -38.80%
   * - sg13g2-plain
     - slow
     - -6.08% / +1.37%
     - ebufn_8 Z fall -43.38%

The plain netlists read the sky130 pins well below the shipped values. The
extracted Z of ebufn_8 carries the junction areas of its eight drivers'
drains, which the plain netlist lacks, so it is the worst pin of every
extracted unit (9.75 fF shipped at tt). Z of sg13g2_ebufn_8 reads 16.44 fF
rising and 16.48 fF falling at typ (capacitance 16.46 fF), where the shipped
pin has 17.55 and 28.55 fF, so its fall is the worst pin at every SG13G2
corner.

Slew grids and gate 2
---------------------

No pin of any unit has a probe outside the refinement bound at its final
grid. Each pin's grid and every gate 2 row are in
``reports/NETLIST/CORNER/gates.txt`` (``make all`` at 9769a1a). No pin needed
more than six slews.

.. list-table::
   :header-rows: 1
   :widths: 18 12 25 45

   * - Netlist
     - Corner
     - Pins on 3 / 4 / 5 / 6 slews
     - Gate 2's worst row
   * - plain
     - tt
     - 8 / 10 / 4 / 2
     - nand4b_4 B rise at 28.5 ps, -2.07%
   * - plain
     - ss
     - 10 / 9 / 4 / 1
     - a2111oi_1 A2 rise at 41 ps, -2.46%
   * - plain
     - ff
     - 6 / 14 / 2 / 2
     - mux4_2 S0 rise at 83.75 ps, -2.85%
   * - extracted
     - tt
     - 13 / 9 / 1 / 1
     - ebufn_8 Z fall at 115.1 ps, -2.49%
   * - extracted
     - ss
     - 18 / 5 / 0 / 1
     - nand4b_4 A_N rise at 303 ps, -2.21%
   * - extracted
     - ff
     - 5 / 13 / 6 / 0
     - ebufn_8 Z rise at 83.75 ps, -2.19%
   * - sg13g2-plain
     - typ
     - 10 / 8 / 4 / 1
     - mux4_1 S0 fall at 458.1 ps, +2.58%
   * - sg13g2-plain
     - fast
     - 0 / 12 / 8 / 3
     - ebufn_8 TE_B rise at 263.7 ps, -2.48%
   * - sg13g2-plain
     - slow
     - 10 / 6 / 4 / 3
     - xor2_1 A fall at 303 ps, -2.36%

Peer method
-----------

The largest difference d between C_peer and C0_50 of each unit is read from
``reports/NETLIST/CORNER/methods.txt`` (``make all`` at 9769a1a). Every sky130
row agrees within the ``methods_disagree`` bound. At each SG13G2 corner two
rows of Z, one at each A level, lie past it.

.. list-table::
   :header-rows: 1
   :widths: 18 12 40 30

   * - Netlist
     - Corner
     - Row of the largest \|d\|
     - d
   * - plain
     - tt
     - ebufn_8 TE_B switch fall
     - +2.72%
   * - plain
     - ss
     - ebufn_8 TE_B switch fall
     - +2.06%
   * - plain
     - ff
     - ebufn_8 TE_B switch fall
     - +3.94%
   * - extracted
     - tt
     - ebufn_8 TE_B switch fall
     - +2.20%
   * - extracted
     - ss
     - ebufn_8 TE_B switch fall
     - +1.69%
   * - extracted
     - ff
     - ebufn_8 TE_B switch fall
     - +3.13%
   * - sg13g2-plain
     - typ
     - ebufn_8 Z A = 0 fall
     - -6.97%
   * - sg13g2-plain
     - fast
     - ebufn_8 Z A = 1 rise
     - -9.79%
   * - sg13g2-plain
     - slow
     - ebufn_8 Z A = 0 fall
     - -5.47%

Rings
-----

The periods below, defined in Method, Rings, are read from
``reports/NETLIST/CORNER/ring.txt`` (``make all`` at 9769a1a; the STA columns
of plain ff from ``make all`` at 484c038, whose grown tables move them),
in ps.
T_summed and T_summed,op are given with their differences from T_ngspice,
and T_STA and T_STA,shipped with their errors against it. A dash stands
where the unit has no library to time the ring on. Gate 1 leaves plain tt and ss out, and the ring arcs of
extracted ss and ff are left out by signoff's ``reference`` median (Ring arcs
against signoff).

.. list-table::
   :header-rows: 1
   :widths: 10 7 16 10 15 15 13 14

   * - Netlist
     - Corner
     - Ring
     - T_ngspice
     - T_summed
     - T_summed,op
     - T_STA
     - T_STA,shipped
   * - plain
     - tt
     - a2111oi_1
     - 1964.9
     - 1972.2 (+0.37%)
     - 2097.1 (+6.73%)
     - \-
     - \-
   * - plain
     - tt
     - mux4_2
     - 3495.7
     - 3474.3 (-0.61%)
     - 3523.7 (+0.80%)
     - \-
     - \-
   * - plain
     - tt
     - fa_1
     - 4537.0
     - 4525.5 (-0.25%)
     - 4548.7 (+0.26%)
     - \-
     - \-
   * - plain
     - tt
     - xor3_1
     - 2782.9
     - 2758.7 (-0.87%)
     - 2758.9 (-0.87%)
     - \-
     - \-
   * - plain
     - tt
     - nand4b_4
     - 933.8
     - 862.3 (-7.65%)
     - 875.1 (-6.29%)
     - \-
     - \-
   * - plain
     - tt
     - ebufn_8_mixed
     - 2226.4
     - 2188.3 (-1.71%)
     - 2214.7 (-0.53%)
     - \-
     - \-
   * - plain
     - ss
     - a2111oi_1
     - 3100.3
     - 3080.0 (-0.66%)
     - 3301.1 (+6.48%)
     - \-
     - \-
   * - plain
     - ss
     - mux4_2
     - 6074.0
     - 6009.5 (-1.06%)
     - 6125.7 (+0.85%)
     - \-
     - \-
   * - plain
     - ss
     - fa_1
     - 7735.9
     - 7712.1 (-0.31%)
     - 7756.9 (+0.27%)
     - \-
     - \-
   * - plain
     - ss
     - xor3_1
     - 4529.2
     - 4474.6 (-1.21%)
     - 4474.5 (-1.21%)
     - \-
     - \-
   * - plain
     - ss
     - nand4b_4
     - 1534.6
     - 1411.2 (-8.04%)
     - 1440.4 (-6.14%)
     - \-
     - \-
   * - plain
     - ss
     - ebufn_8_mixed
     - 3691.9
     - 3618.7 (-1.98%)
     - 3673.4 (-0.50%)
     - \-
     - \-
   * - plain
     - ff
     - a2111oi_1
     - 1412.2
     - 1427.4 (+1.07%)
     - 1509.4 (+6.88%)
     - 1458.9 (+3.31%)
     - 1612.9 (+14.21%)
   * - plain
     - ff
     - mux4_2
     - 2314.6
     - 2305.1 (-0.41%)
     - 2331.2 (+0.72%)
     - 2341.7 (+1.17%)
     - 2586.3 (+11.74%)
   * - plain
     - ff
     - fa_1
     - 3123.2
     - 3116.4 (-0.22%)
     - 3131.1 (+0.26%)
     - 3143.0 (+0.63%)
     - 3436.7 (+10.04%)
   * - plain
     - ff
     - xor3_1
     - 1954.1
     - 1943.0 (-0.57%)
     - 1943.0 (-0.56%)
     - 1948.2 (-0.30%)
     - 2027.1 (+3.74%)
   * - plain
     - ff
     - nand4b_4
     - 651.3
     - 610.2 (-6.31%)
     - 616.1 (-5.40%)
     - 622.6 (-4.41%)
     - 652.5 (+0.19%)
   * - plain
     - ff
     - ebufn_8_mixed
     - 1556.9
     - 1537.7 (-1.24%)
     - 1552.3 (-0.30%)
     - 1558.0 (+0.07%)
     - 1715.6 (+10.19%)
   * - extracted
     - tt
     - a2111oi_1
     - 3072.2
     - 3090.6 (+0.60%)
     - 3281.9 (+6.83%)
     - 3186.7 (+3.73%)
     - 3273.7 (+6.56%)
   * - extracted
     - tt
     - mux4_2
     - 6580.7
     - 6528.8 (-0.79%)
     - 6592.7 (+0.18%)
     - 6586.8 (+0.09%)
     - 6606.2 (+0.39%)
   * - extracted
     - tt
     - fa_1
     - 7607.1
     - 7584.3 (-0.30%)
     - 7622.3 (+0.20%)
     - 7627.6 (+0.27%)
     - 7602.8 (-0.06%)
   * - extracted
     - tt
     - xor3_1
     - 5206.3
     - 5183.8 (-0.43%)
     - 5183.8 (-0.43%)
     - 5185.2 (-0.41%)
     - 5232.7 (+0.51%)
   * - extracted
     - tt
     - nand4b_4
     - 1295.9
     - 1203.4 (-7.14%)
     - 1224.1 (-5.54%)
     - 1212.7 (-6.43%)
     - 1221.7 (-5.73%)
   * - extracted
     - tt
     - ebufn_8_mixed
     - 3827.0
     - 3762.9 (-1.68%)
     - 3800.1 (-0.70%)
     - 3787.1 (-1.04%)
     - 3783.3 (-1.14%)
   * - extracted
     - ss
     - a2111oi_1
     - 5000.2
     - 4992.1 (-0.16%)
     - 5326.4 (+6.52%)
     - \-
     - \-
   * - extracted
     - ss
     - mux4_2
     - 11634.8
     - 11478.1 (-1.35%)
     - 11643.8 (+0.08%)
     - \-
     - \-
   * - extracted
     - ss
     - fa_1
     - 13271.2
     - 13220.5 (-0.38%)
     - 13294.6 (+0.18%)
     - \-
     - \-
   * - extracted
     - ss
     - xor3_1
     - 8712.0
     - 8642.6 (-0.80%)
     - 8642.5 (-0.80%)
     - \-
     - \-
   * - extracted
     - ss
     - nand4b_4
     - 2156.9
     - 1993.8 (-7.56%)
     - 2042.0 (-5.33%)
     - \-
     - \-
   * - extracted
     - ss
     - ebufn_8_mixed
     - 6516.0
     - 6395.3 (-1.85%)
     - 6472.6 (-0.67%)
     - \-
     - \-
   * - extracted
     - ff
     - a2111oi_1
     - 2143.8
     - 2166.9 (+1.08%)
     - 2291.4 (+6.88%)
     - \-
     - \-
   * - extracted
     - ff
     - mux4_2
     - 4306.6
     - 4279.8 (-0.62%)
     - 4309.4 (+0.06%)
     - \-
     - \-
   * - extracted
     - ff
     - fa_1
     - 5149.1
     - 5134.8 (-0.28%)
     - 5156.8 (+0.15%)
     - \-
     - \-
   * - extracted
     - ff
     - xor3_1
     - 3566.4
     - 3549.9 (-0.46%)
     - 3550.0 (-0.46%)
     - \-
     - \-
   * - extracted
     - ff
     - nand4b_4
     - 894.2
     - 841.9 (-5.85%)
     - 850.8 (-4.86%)
     - \-
     - \-
   * - extracted
     - ff
     - ebufn_8_mixed
     - 2616.8
     - 2581.7 (-1.34%)
     - 2602.3 (-0.55%)
     - \-
     - \-

Gate 3 passes on every timed ring, and the worst ring of each timed unit is
nand4b_4 (T_STA above). From the ring's history the stages alone add up to
within 2% of the whole ring on every ring but nand4b_4's. Its error sits in
tpLH, which reads 84.7 ps alone against 97.5 ps in the ring at extracted tt,
while tpHL reads 87.2 against 87.7 ps (Method, Rings). The a2111oi_1 ring's stages sum well
above the whole ring from the operating point, and close to it from the
ring's history.

The arc tables start each edge from the operating point, as signoff's direct
runs and the kit's tables do, so each STA period carries the start state's
part. On the timed rings it is the following, in ps,
beside the STA error (``ring.txt``, "start state").

.. list-table::
   :header-rows: 1
   :widths: 12 8 18 18 12 12 20

   * - Netlist
     - Corner
     - Ring
     - Start state
     - tpLH a stage
     - tpHL a stage
     - T_STA - T_ngspice
   * - plain
     - ff
     - a2111oi_1
     - +82.0 (+5.81%)
     - +11.6
     - +0.1
     - +46.7
   * - plain
     - ff
     - mux4_2
     - +26.0 (+1.13%)
     - +1.3
     - +2.4
     - +27.2
   * - plain
     - ff
     - fa_1
     - +14.8 (+0.47%)
     - +1.9
     - +0.2
     - +19.8
   * - plain
     - ff
     - xor3_1
     - +0.1 (+0.00%)
     - +0.0
     - +0.0
     - -5.9
   * - plain
     - ff
     - nand4b_4
     - +5.9 (+0.91%)
     - +0.0
     - +0.8
     - -28.7
   * - plain
     - ff
     - ebufn_8_mixed
     - +14.6 (+0.94%)
     - +2.1
     - +0.3
     - +1.1
   * - extracted
     - tt
     - a2111oi_1
     - +191.3 (+6.23%)
     - +27.3
     - +0.0
     - +114.5
   * - extracted
     - tt
     - mux4_2
     - +63.9 (+0.97%)
     - +3.9
     - +5.2
     - +6.0
   * - extracted
     - tt
     - fa_1
     - +38.0 (+0.50%)
     - +3.9
     - +1.5
     - +20.5
   * - extracted
     - tt
     - xor3_1
     - -0.0 (-0.00%)
     - +0.0
     - -0.0
     - -21.1
   * - extracted
     - tt
     - nand4b_4
     - +20.7 (+1.60%)
     - +0.0
     - +3.0
     - -83.3
   * - extracted
     - tt
     - ebufn_8_mixed
     - +37.3 (+0.97%)
     - +5.3
     - +0.9
     - -39.9

At extracted tt the a2111oi_1 ring's start state is larger than its STA
error. The rest is additivity's part, T_summed - T_ngspice (+18.4 ps), and
T_STA - T_summed,op (-95.2 ps), which compares the tables with the stages
alone from the same start. xor3_1's start state is within 0.2 ps of nil at
every unit.

The shipped capacitances lengthen the plain ff periods, because the plain
netlists read the pins well below the shipped values (Input capacitance). On
the extracted tt netlist they move the periods both ways. With the shipped
capacitances the mixed ring's ebufn_8 stage at extracted tt loads Z below its
arc's index (12.1 fF against 15.03 fF), where OpenSTA extrapolates the table,
and ``ring.txt`` says so.

Ring arcs between points
------------------------

Gate 4 (Method, Ring arcs, Final grid) reads every ring arc that can be
written at the middle of every cell of its final grid. The figures below
are from ``make all`` and ``make gates`` at commit 484c038, as
its ``reports/NETLIST/CORNER/gates.txt`` record them; errors are table minus
direct run, and the share is of the bound max(5%, 2 ps). The other units'
arcs are not written (plain tt and ss: the corner is left out; extracted ss
and ff: the arcs stand in ``signoff/pending``), so gate 4 does not run on
them.

.. list-table::
   :header-rows: 1
   :widths: 14 8 30 48

   * - Netlist
     - Corner
     - Grids grown from 8 x 8
     - Worst reading
   * - plain
     - ff
     - a2111oi_1 A1 to Y 10 x 12, nand4b_4 B to Y 10 x 12, ebufn_8 A to Z 9 x 9
     - nand4b_4 B to Y cell_fall at 0.2506 ns and 2.258 fF, 41.68 against 43.03 ps
       (-1.35 ps, 63%)
   * - extracted
     - tt
     - none
     - nand4b_4 B to Y cell_fall at 1.0487 ns and 34.61 fF, 321.95 against 335.68 ps
       (-13.72 ps, 82%)
   * - sg13g2-plain
     - typ
     - none
     - nand3b_1 B to Y cell_rise at 1.7665 ns and 88.37 fF, 867.57 against 903.90 ps
       (-36.33 ps, 80%)
   * - sg13g2-plain
     - fast
     - none
     - nand4_1 B to Y cell_rise at 1.7665 ns and 88.37 fF, 616.57 against 643.43 ps
       (-26.86 ps, 83%)
   * - sg13g2-plain
     - slow
     - none
     - nand3b_1 B to Y cell_rise at 1.7665 ns and 39.12 fF, 797.92 against 829.47 ps
       (-31.55 ps, 76%)

Every one of the 30 arcs passes. Before the rounds, the middles of the
plain ff base grids read a2111oi_1 A1 to Y at 175% of the bound and
nand4b_4 B to Y at 158%, with ebufn_8 A to Z at 99.9%, which started a round
at 90%. The eleven readings of the repair issue that missed (Design review,
G1) now fall on grid points of the grown tables, and ``between-issue-points``
holds the written tables there to the issue's ngspice figures.

Ring arcs against signoff
-------------------------

Every ring arc is characterised at every unit. signoff's ``reference``
check compares the written tables with the kit's, and its
``arcs`` check times the tables against its own ngspice decks. The figures
below are from ``signoff run`` of each configuration in ``.ci/run`` on a
clean clone of commit 484c038, the extracted and SG13G2 ones equal to those
of the copy of the tree at f3d09e9, whose tables are the same. That run
does not compare extracted ss and ff, whose ring arcs
are left out. Their medians were read by ``signoff run --only reference``
with every ring arc of the corner written, and the six ring arcs of each
stand in ``signoff/pending`` as ``brief:arc`` rows with that median.

.. list-table::
   :header-rows: 1
   :widths: 13 8 14 14 51

   * - Netlist
     - Corner
     - ``reference`` median
     - Ring arcs
     - Largest ``arcs`` difference, ebufn_8 aside
   * - plain
     - tt
     - no library
     - not written
     - 
   * - plain
     - ss
     - no library
     - not written
     - 
   * - plain
     - ff
     - 16.77%
     - written
     - fa_1 A to SUM, slew rise between points, -2.20% (31.13 against 31.83 ps)
   * - extracted
     - tt
     - 7.41%
     - written
     - fa_1 A to SUM, delay rise, +2.08% (1046.37 against 1025.01 ps)
   * - extracted
     - ss
     - in ``signoff/pending``
     - left out
     - 
   * - extracted
     - ff
     - in ``signoff/pending``
     - left out
     - 
   * - sg13g2-plain
     - typ
     - 3.13%
     - written
     - nand3b_1 B to Y, delay rise between points, -2.13% (99.86 against 102.03 ps)
   * - sg13g2-plain
     - fast
     - 3.57%
     - written
     - nand3b_1 B to Y, delay rise between points, -2.89% (115.06 against 118.48 ps)
   * - sg13g2-plain
     - slow
     - 2.53%
     - written
     - a221oi_1 A1 to Y, delay rise between points, -2.06% (422.73 against 431.61 ps)

Every median of a written unit is within its bar. The ``arcs`` check passed
64 of its 71 items in the plain configuration, 111 of 117 in the extracted
one and 194 of 210 in the SG13G2 one, and every item that failed belongs to
ebufn_8 A to Z or sg13g2_ebufn_8 A to Z. The differences are computed from
the table and ngspice values in ``build/signoff/NAME/report.json``.

The items of ebufn_8 A to Z and sg13g2_ebufn_8 A to Z that fail ``arcs``
stand in ``signoff/pending`` under a ``tool:`` row each (Method, Ring arcs),
and ``stage.test`` stands in for them. In its run on the build of commit
484c038 (``tclsh tests/stage.test``),
OpenSTA on the written library and the isolated ngspice stage agreed within
0.38% for ebufn_8 A to Z at every unit that writes it (the worst a fall
transition at plain ff, 53.19 against 52.99 ps), and within 0.08% for
sg13g2_ebufn_8 A to Z at typ, fast and slow. plain ff's grown ebufn_8 grid
moved the points that ``arcs`` draws, so 7 of its items there fail under the
``tool:`` row, against 3 before.

Sign-off
--------

The last line of each ``signoff run`` in ``.ci/run`` on a clean clone of
commit 484c038 is SIGNOFF OPEN, so no configuration is signed off yet. Every open item stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Configuration
     - Last line
     - Open checks
   * - ``cinaudit-plain``
     - SIGNOFF OPEN
     - ``liberty`` (no library at tt, ss and ss_n40C) and ``arcs`` (ebufn_8 A to Z), with
       all 8 planted faults caught
   * - ``cinaudit-extracted``
     - SIGNOFF OPEN
     - ``liberty`` (no library at ss_n40C) and ``arcs`` (ebufn_8 A to Z), with all 3
       planted faults caught
   * - ``cinaudit-sg13g2-plain``
     - SIGNOFF OPEN
     - ``arcs`` (sg13g2_ebufn_8 A to Z)

Every other check of the three runs passes or does not apply
(``rebuilt``, ``reference`` and ``logic``, and ``liberty`` in the SG13G2
configuration; ``lock`` does not apply in a clone outside the folder that
holds the lock, and ``signoff lock`` in the working tree passes).

make bench
----------

``make bench`` on a clean clone of commit 456c530, which added the three
SG13G2 units, gave these figures on 8 cores with nothing else running.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Figure
     - 456c530
   * - decks and model loads, all nine units
     - 180 (a sky130 unit 24, an SG13G2 unit 12: 6 pins and 6 gate-and-arc processes)
   * - ngspice time (elapsed, one thread a run)
     - 3451.2 s
   * - model loading
     - 913.1 s (26%)
   * - transient analysis
     - 2408.1 s (69.8%)
   * - ngspice time a unit
     - sky130 7.09 to 8.75 core-min, SG13G2 3.15 to 3.38 core-min (model loading 1%,
       transient analysis 93 to 94%)
   * - CPU time of the units, of ``make check``, in all
     - 68.0, 20.6 and 88.6 core-min
   * - wall time of the units and of ``make check``
     - 582 s and 726 s

An SG13G2 unit's cost is its transients. Its 12 model loads took 2.10 to
2.36 s in all at each corner, about 0.2 s a load. The transient rates of the
same bench are these.

.. list-table::
   :header-rows: 1
   :widths: 12 30 12 12 10 12 12

   * - Kit
     - Deck of the largest arc (plain/tt, sg13g2-plain/typ)
     - Transient analysis
     - Accepted timepoints
     - Circuit equations
     - ms a timepoint
     - us an equation-timepoint
   * - sky130A
     - ebufn_8 pins
     - 40.41 s
     - 150967
     - 215
     - 0.268
     - 1.25
   * - sky130A
     - ebufn_8 gate runs and ring arcs
     - 17.80 s
     - 56234
     - 215
     - 0.317
     - 1.47
   * - ihp-sg13g2
     - sg13g2_ebufn_8 pins
     - 19.79 s
     - 143805
     - 45
     - 0.138
     - 3.06
   * - ihp-sg13g2
     - sg13g2_ebufn_8 gate runs and ring arcs
     - 12.40 s
     - 65882
     - 45
     - 0.188
     - 4.18

PSP 103 takes 0.51 to 0.59 of sky130's time a timepoint on these cells and
2.4 to 2.8 times its time an equation-timepoint. sg13g2_ebufn_8 has 8
devices with up to 8 fingers each (``ng=8``), where sky130's ebufn_8 has 38
devices, so its circuit has fewer equations.

The bench holds its figures to these budgets, and the bench of 456c530 met
both.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Budget
     - Bound
   * - one unit, every process, ngspice time
     - 16 core-min (6 for the pins and gates, 10 for the ring arcs and rings)
   * - a whole CI run (every unit, the tests, the gates, the three signoff runs and their
       faults)
     - 120 core-min

``.ci/run`` on a clean clone of commit 1b42405 with an empty HOME, held to
two cores of this machine (``taskset -c 0,1``, so ``make -j2``), ended green
in 42 min 42 s (73.2 user-min and 4.6 sys-min), within CI's 60 minutes.
The same run of commit 484c038, which added gate 4's middles and rounds,
ended with exit 0 in 61 min 17 s, past the 60 minutes. Commit 1623545 reads
``corners.tcl`` and ``cells.tcl`` in about 0.75 s a process in place of
3.6 s (Design review, Departures from the plan), and its run on two cores
ended green in 58 min 21 s: ``make all`` 46 min, the tests 4 min and the
three signoff runs 9 min, of which the plain configuration's 8 faults took
252 s. Each fault's build has since run ``make -j$(nproc)`` in signoff's
copy, in place of one job.
