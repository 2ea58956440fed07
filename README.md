# cinaudit

Input-capacitance QA for the SkyWater sky130_fd_sc_hd standard cells. cinaudit
measures the load that each input pin of a cell presents, in ngspice, by the
charge method (the driving source's charge over the slew thresholds of a
ramp, rise and fall from separate edges, at each pin's slew grid), and holds
the result against the shipped Liberty. It writes:

- a Liberty library of its own measurements that OpenSTA and Yosys load:
  `capacitance`, `rise_capacitance`, `fall_capacitance` (switching state, at
  the reference slew s2), pin-level `receiver_capacitance` tables (C1, C2
  over `input_net_transition`, at the pin's own grid) and the Miller parts
  `miller_rise/fall_capacitance` (switching minus hold, sign kept) as defined
  attributes. No `rise/fall_capacitance_range` is written, because OpenSTA
  would take the range's bounds as the pin's load in place of the scalars;
- findings against the shipped Liberty, one line a finding;
- the reports of its own accuracy gates.

The plan is the project's architecture document; the method follows
"Integrated Circuit Signal Delay" (Wiley Encyclopedia of Electrical and
Electronics Engineering, 1999), Definitions 1 and 3.

## The two commands

    make          # the audit: characterise, write the libraries and reports
    make check    # every test, cinaudit's own accuracy gates, and signoff run

Both set up what they need from the files in this repository and the kit
under `$PDK_ROOT` (`sky130A`). `.ci/run` installs the Debian packages the
project uses (tcl, make, patch, git, coreutils), checks the tools and runs
`make check`.

## Tools it needs

ngspice (one thread a run), OpenSTA (`sta`), Yosys, Magic and Netgen (for the
extracted netlists, not built yet), tclsh 8.6, make, and **signoff**, the
machine's sign-off command. signoff is the project's sign-off: `make check`
runs `signoff run signoff/cinaudit-plain.toml`, and a SIGNOFF FAIL or ERROR
fails the build. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF
OPEN means every open item stands in `signoff/pending`, which CI prints.

## Inputs

- `corners.tcl`: the kit (`define_kit`) and the corners (`define_corner`:
  shipped Liberty, model section, slews s1 s2 s3 in the Liberty's time unit).
  Voltage, temperature, thresholds and units are read from each corner's
  shipped Liberty header, nowhere else.
- `cells.tcl`: one `define_cell` a cell; overrides (`sensitise`,
  `define_pin_cap`) beside it.
- `netlists/plain/CELL.spice`: each cell's `.subckt` cut from the kit's SPICE
  by `make netlists` (committed; the first line names the generator).
  `make netlists` and `make fresh-netlists` also write a fresh cut into
  `build/netlists/plain/`, which signoff's `rebuilt` compares with the
  committed copy.

## What is built (this stage)

sky130_fd_sc_hd__a2111oi_1 and sky130_fd_sc_hd__nand4b_4 at tt
(tt_025C_1v80), on the kit's plain netlists. Everything else of the
specification stands in `signoff/pending`.

## Slew grid

Every pin starts from its corner's three slews s1 < s2 < s3 (`corners.tcl`),
its base grid. The pin's deck also runs six probes, at a quarter, half and
three quarters of each base interval, in the same ngspice process.

| step | probes | read against | joins the grid when |
|---|---|---|---|
| 1 | the two middles | the base grid | the linear reading misses the probe by more than max(2.5%, 0.025 fF) on either edge |
| 2 | the four quarters | the grid after step 1 | the same, while the grid has fewer than seven slews; the greatest misses (share of the bound) first, the lower slew on a tie |

A pin has three to seven grid slews, and each of its receiver tables carries
its own `index_1` (the library's template `cinaudit_receiver_3` holds the
base grid). The results file keeps every probe under `probes`: its slew,
both edges' reading and direct run, whether it joined and why. Gate 2 runs
each pin at 0.3 and 0.8 of each interval of its written grid, plus any
slew the corner lists with `-heldout`; a held-out slew never equals a grid
slew or a probe, and none is used to build a value or to refine.

## Outputs

- `build/lib/plain/tt/cinaudit.lib`: the written library (make), with
  `build/lib/plain/tt/excluded.txt` naming any cell left out by gate 2;
  `liberty/plain/cinaudit_tt.lib` is its committed sample (`make samples`;
  signoff's `rebuilt` compares the two).
- `build/results/plain/tt/CELL.tcl`: every figure of every pin, a Tcl dict.
  Each run checks its own state. A switching output must settle at the
  opposite rail after each edge. A held output is an error when it crosses
  its output threshold, or when it is not back within 2% of VDD of its rail
  when the edge's settling ends. Its peak move from the rail, the Miller
  feed-through of a correctly held node, is no limit and is kept under
  `runs hold SLEW EDGE peak` (volts, per output).
- `reports/plain/tt/findings.txt`: `cell pin kind shipped_fF measured_fF
  error_pct rule action`; the rules and bounds are in `cinaudit/findings.tcl`.
- `reports/plain/tt/gates.txt`: gate 1 (kit median), each pin's grid and
  every gate 2 row (held-out slews and the scalar read-back at s2).
- `make bench` prints decks, model loads, the share of ngspice time in
  transient analysis and the wall time of a full run on an empty cache.

## Layout

    cinaudit/        the Tcl package (package require cinaudit)
    bin/cinaudit     the command line that make calls
    templates/       ngspice deck templates (charge.sp blocks, pincap.sp, gate.sp)
    tests/           tcltest suite (tclsh tests/all.tcl), own cases, planted faults
    signoff/         signoff configuration, locked limits, pending list
    doc/design_review.rst  each design-review case with its fix and the test or run that covers it

## Command set

Package `cinaudit`, in the style of OpenSTA's Tcl commands (declared
arguments, keyword parsing, errors naming the command and the argument):
`define_kit`, `define_corner`, `define_cell`, `define_pin_cap`, `sensitise`,
`char_pin_cap`, `char_gate`, `write_fragment`, `merge_library`,
`write_findings`. Options take the Liberty's units (ns, pF).

Decks are cached in `build/cache/SHA256.{sp,meas}`; the key covers the
rendered deck, the netlist, every file of the model section's include
closure, the run folder's `.spiceinit` and ngspice's version.
