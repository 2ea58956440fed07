# Review table

Each row of the design review of the plan (DR 1 to DR 15), with the test or
run of this project that covers it now, or the part of the plan that will.
"Open" means nothing here covers it yet; the item stands in `signoff/pending`.
Stage: a2111oi_1 and nand4b_4 at tt on the plain netlists.

| DR | what the row asks | covered by | state |
|---|---|---|---|
| 1 | the model is the written receiver tables read back linearly in s; s1..s3 per corner; held-out points at each interval's middle and near the top of the last; a miss leaves the cell out | gate 2 in `cinaudit/gates.tcl` reads the tables back from `build/lib/plain/tt/cinaudit.lib` (`make gates`, rows in `reports/plain/tt/gates.txt`); `tests/units.test` (interpolation off the grid, last interval, outside the index); `merge_library` leaves a missing cell out and lists it in `excluded.txt`; `run_gates` fails if such a cell is not in `signoff/pending` | covered at tt, plain, two cells; the rings' slews join the held-out list with the ring issue |
| 2 | sensitisation per (pin, output, sense), first negative-unate state, hold states naming their outputs, switching equal to hold is an error | `sensitise` in `cinaudit/pincap.tcl`; `tests/units.test` (a2111oi_1 A1, nand4b_4 A_N, overrides that must fail); every run checks its own state (`charge_figures`) | covered for the two cells; xor3_1 and fa_1 (no hold of SUM / X) come with the next issue |
| 3 | Miller hand check +Cc at gain -1, -Cc at gain +1, through the product's Miller function; written `miller_*` of a real pin equals switch minus hold | `tests/miller.test`; the `miller_reversed` fault (`signoff run`, `[[fault]] command`) | covered; the read-back compares at s2, the slew the attribute is defined at (the plan's text says s3) |
| 4 | `swap_rise_fall_mux4_s0` caught by gate 2's scalar read-back at s2; S0's measured split recorded | scalar read-back rows in gate 2 (`reports/plain/tt/gates.txt`, kind `scalar`) | the read-back is built; mux4_2 and the fault come with the next issue (pending `brief:fault/swap_rise_fall_mux4_s0`) |
| 5 | findings read-back: `shipped_fF` is the Liberty value x 1000, `measured_fF` the gate's direct run at s2 | `tests/readback.test`; the `pf_as_ff` fault | covered |
| 6 | ebufn_8 Z measured with no load on the driven pin; 2 fF hand check on the Z bench | loads go on outputs only (`deck_loads`); `tests/charge.test` is the 2 fF hand check of the pin bench | the Z bench and its hand check come with ebufn_8 (pending `brief:method/ebufn_8-z-disabled`) |
| 7 | peer method in the pin deck's process; same-window pairs | `C0_50` is measured in every charge run now (results files) | open: the peer method is a later issue (pending `brief:method/peer`) |
| 8 | extracted configuration with `netlist =`; cinaudit's own LVS; the fault on both netlists | — | open: a later issue (pending `brief:netlist/extracted`) |
| 9 | one `tran` a point with its own stop time and maximum step; PWL vertices at the thresholds | `templates/charge.sp` (blocks `point`, `integrator`), `point_timing` in `cinaudit/pincap.tcl`; `tests/charge.test` (C, C1, C2 and C0_50 of 2 fF within 0.1% at every slew, both edges) | covered |
| 10 | arc decks one `tran` a grid point | — | open: the NLDM issue |
| 11 | about 250 model loads in a full run | one load a deck: `make bench` counts decks and loads | covered for this stage (see the bench figures in the issue's note); peer and rings later |
| 12 | decks name no project path; faults hit the cache in a copy | `tests/deck.test` (deck-paths-1); the netlist is copied into the run folder by `run_deck` | covered |
| 13 | unit budget (one corner and netlist, all cells, <= 8 core-min) | `make bench` (`tools/bench.tcl`) | measured for two cells at tt; the whole unit comes with all six cells |
| 14 | the cache key covers the model section's include closure, `.spiceinit` and ngspice's version | `run_deck` in `cinaudit/deck.tcl`; `tests/deck.test` (deck-closure-1, deck-spiceinit-1); `tests/units.test` (a truncated or garbled cache file fails) | covered |
| 15 | ring hand checks | — | open: the ring issues |

## Departures from the plan

- `nand4b_4_b_long` (plain): the plan expected signoff's `arcs` to catch it.
  The build refuses the patched netlist first: in B's hold run at s1 (20 ps)
  the held output Y moves 10.9% of VDD (6.1% on the kit's netlist), past the
  10% of section 2, so no library is written. The `[[fault]]` is therefore a
  `command` (`make build/lib/plain/tt/cinaudit.lib`) with `says` ("held
  output Y moved").
- The Miller read-back compares the written `miller_*` with switch minus hold
  at s2, the slew the attribute is defined at; the plan's text says s3.
- The charge is integrated by the simulator: a behavioural source copies the
  driving source's current into a 1 fF capacitor (its node is the charge in
  fC, O(1) V), read at the 0%, threshold and 50% vertices. `meas ... integ`
  on the source current read C0_50 of a 2 fF capacitor 0.5-1.5% low: the
  current steps at the 0% vertex and the integral loses half a time step
  there (found by `tests/charge.test`).
- For a fall, `receiver_capacitance1_fall` covers the first half of the edge in
  time (VDD to 50%), as Liberty defines it; the plan's "lower..50%" is the
  rise's first half.
- `define_cell` takes `-lef` (area of cells outside the kit's LEF, for the
  test cells) and `-corner` (the corner whose Liberty gives the pins).
