# cinaudit

cinaudit measures the input capacitance of standard cells in ngspice and
holds it against the shipped Liberty. It covers the SkyWater
sky130_fd_sc_hd cells, on the kit's plain netlists and on netlists
re-extracted from its layout with Magic 8.3, and the IHP sg13g2_stdcell
cells on that kit's plain netlists. Each input pin is driven by ramps, and
its capacitance is the charge drawn from the source between the slew
thresholds divided by their voltage span. The values are written as a
Liberty library that OpenSTA and Yosys load, together with NLDM tables of
the arcs through which the ring oscillators run. Findings against the
shipped library and the reports of cinaudit's own accuracy gates stand
beside it, and the sky130 rings are run in ngspice and timed by OpenSTA.

## Requirements

cinaudit runs ngspice (with OSDI), OpenSTA (`sta`), Yosys, Magic 8.3,
netgen, tclsh 8.6, make, patch and git, and `signoff`, the project's
sign-off command. The last line of a `signoff run` gives its result, and
only SIGNOFF PASS is signed off. `PDK_ROOT` must name a folder that holds
the kits `sky130A` and `ihp-sg13g2`.

## One cell and one unit

A unit is one netlist (`plain`, `extracted` or `sg13g2-plain`) at one
corner of its kit. One cell's pins at one unit run in one ngspice process:

    make build/results/plain/tt/sky130_fd_sc_hd__a2111oi_1.tcl

The target runs `tclsh bin/cinaudit char -netlist plain -corner tt -cell
sky130_fd_sc_hd__a2111oi_1`, which writes every figure of every pin as a
Tcl dict. A deck that has run before comes back from the deck cache in
`build/cache`. One unit, up to its library and its accuracy gates:

    make -j2 gates/sg13g2-plain/typ

In a copy of the tree at commit f3d09e9, its build up to date under `make
all`, the cell came back from the cache in 2.9 s, and the unit, its build
removed, in 20 s.
A sky130 unit also runs the rings of the kit's other netlist at its corner,
because s2 follows the rings of both (Operation, Make targets).

## The audit and the tests

| command | does |
|---|---|
| `make -j$(nproc) all` | the audit, which characterises every cell, ring arc and ring of the nine units and writes their libraries and reports |
| `make check` | LVS, the tests, the accuracy gates, the committed reports against the build, and `signoff run` of the three configurations |

`.ci/run` runs the two in turn and then checks `signoff/pending`. A bare
`make` runs `make all`.

## Inputs

`corners.tcl` defines the kits, their netlists and their corners,
`cells.tcl` the cells and their ring arcs, and `rings.tcl` the rings. The
netlists in `netlists/` are cut from each kit's SPICE, or extracted from
sky130's layout, by `make netlists` and committed. The commands of these
files are listed in Operation, Package commands.

## Outputs

Each unit's library is written to `build/lib/NETLIST/CORNER/cinaudit.lib`
where gate 1 writes the corner, and `make samples` copies it to the
committed `liberty/NETLIST/cinaudit_CORNER.lib`. The findings, histogram,
methods and gates reports of a unit, and the ring report of a sky130 unit,
are committed in `reports/NETLIST/CORNER/`, and `reports/netlists.txt`
sets sky130's two netlists side by side. Every file is listed in
Operation, Outputs.

## Results

| unit | kit median of \|e\| | library | rings timed by OpenSTA |
|---|---|---|---|
| plain/tt | 26.49% | left out by gate 1 | none |
| plain/ss | 29.28% | left out by gate 1 | none |
| plain/ff | 24.67% | written | 6 of 6 |
| extracted/tt | 4.00% | written | 6 of 6 |
| extracted/ss | 5.43% | written, ring arcs left out | none |
| extracted/ff | 3.07% | written, ring arcs left out | none |
| sg13g2-plain/typ | 3.47% | written | no ring yet |
| sg13g2-plain/fast | 2.99% | written | no ring yet |
| sg13g2-plain/slow | 3.43% | written | no ring yet |

The medians are gate 1's, read from `reports/NETLIST/CORNER/gates.txt` as
committed at commit 9769a1a and made by `make all`. Every cell passes gate
2 at every unit, gate 3 passes on every timed ring, and gate 4 passes on
each of the 30 ring arcs that the libraries write, read between their grid
points (`make gates` at commit 484c038). The `signoff run`
of each of the three configurations, on a copy of the tree at commit
f3d09e9, ends in SIGNOFF OPEN, so none is signed off yet.
`signoff/pending` is the one list of unmet figures. The measured figures
and costs are in Results.

## Reference manual

- [Method](doc/method.rst) covers the charge measurement, the written library, the ring arcs and rings, and the accuracy gates.
- [Operation](doc/operation.rst) covers the make targets, processes, tools, inputs, commands, outputs and deck cache.
- [Tests](doc/tests.rst) covers the tcltest suite and the planted faults.
- [Results](doc/results.rst) gives the figures of every unit, the rings, signoff and `make bench`.
- [Design review](doc/design_review.rst) gives each design-review case with its fix and the test or run that covers it.
