source [file join [file dirname [info script]] common.tcl]

# rows {cell pin kind shipped_F measured_F e} with shipped 1 fF
proc row {cellname pin kind e} {
    return [list $cellname $pin $kind 1e-15 [expr {(1 + $e) * 1e-15}] $e]
}

# the bin of every error
proc bins {errors} {
    return [lmap e $errors {cinaudit::histogram_bin $e}]
}

# bins just past each limit

test histogram-bin-lower {-50% is in the first bin, just under it is underflow} -body {
    bins {-0.50001 -0.5 -0.49999}
} -result {under {[-50, -45)} {[-50, -45)}}

test histogram-bin-upper {+50% closes the last bin, just over it is overflow} -body {
    bins {0.49999 0.5 0.50001}
} -result {{[45, 50]} {[45, 50]} over}

test histogram-bin-inner {an inner edge belongs to the bin above it} -body {
    bins {-0.25 -0.250001 -0.249999 0 -0.000001 0.000001}
} -result {{[-25, -20)} {[-30, -25)} {[-25, -20)} {[0, 5)} {[-5, 0)} {[0, 5)}}

test histogram-bin-rounding {an edge computed a few ulp off lands in the bin of the exact edge} -body {
    # e*100 is -25.000000000000007 and 24.999999999999993
    bins [list [expr {(0.3 - 0.4) / 0.4}] [expr {(0.5 - 0.4) / 0.4}] [expr {(1.5 - 1.2) / 1.2}]]
} -result {{[-25, -20)} {[25, 30)} {[25, 30)}}

test histogram-bin-garbled {a value that is not a number fails naming it} -body {
    set out {}
    foreach v {0.1x "" nan -inf} {
        catch {cinaudit::histogram_bin $v} m
        lappend out $m
    }
    join $out \n
} -result "histogram_bin: e must be a number, got '0.1x'
histogram_bin: e must be a number, got ''
histogram_bin: e must be a number, got 'nan'
histogram_bin: e must be a number, got '-inf'"

test histogram-row-garbled {a row whose error is not a number fails naming the row} -body {
    cinaudit::histogram_body [list [row c1 A capacitance 0.1] {c1 B capacitance 1e-15 1e-15 x0.2}]
} -returnCodes error -result {histogram_body: e of c1 B capacitance must be a number, got 'x0.2'}

test histogram-row-short {a row without its six fields fails} -body {
    cinaudit::pin_worst_best {{c1 A capacitance 0.1}}
} -returnCodes error -result {pin_worst_best: a row is {cell pin kind shipped measured e}, not 'c1 A capacitance 0.1'}

test histogram-row-twice {two rows for the same (cell, pin, kind) fail} -body {
    cinaudit::pin_worst_best [list [row c1 A capacitance 0.1] [row c1 A capacitance 0.2]]
} -returnCodes error -result {pin_worst_best: two rows for c1 A capacitance}

# worst and best pin

# c1 and c2 share pin A: a pick keyed by the pin alone would give worst A and best c1 B
test histogram-pin-unequal {worst and best pin name their cell, in both orders} -body {
    set rows [list [row c1 A capacitance 0.30] [row c2 A capacitance -0.05] [row c1 B capacitance 0.10]]
    list [cinaudit::pin_worst_best $rows] [cinaudit::pin_worst_best [lreverse $rows]]
} -result {{worst {c1 A capacitance 0.30} best {c2 A capacitance -0.05}} {worst {c1 A capacitance 0.30} best {c2 A capacitance -0.05}}}

test histogram-pin-unequal-exchanged {the same rows with the two A errors exchanged pick the other cell, in both orders} -body {
    set rows [list [row c1 A capacitance -0.05] [row c2 A capacitance 0.30] [row c1 B capacitance 0.10]]
    list [cinaudit::pin_worst_best $rows] [cinaudit::pin_worst_best [lreverse $rows]]
} -result {{worst {c2 A capacitance 0.30} best {c1 A capacitance -0.05}} {worst {c2 A capacitance 0.30} best {c1 A capacitance -0.05}}}

test histogram-pin-largest-kind {a pin's error is its largest |e| over its kinds} -body {
    # c1 A has the least capacitance error but the greatest rise error
    set rows [list [row c1 A capacitance 0.01] [row c1 A rise_capacitance -0.40] \
        [row c2 A capacitance 0.20] [row c2 A fall_capacitance 0.15]]
    list [cinaudit::pin_worst_best $rows] [cinaudit::pin_worst_best [lreverse $rows]]
} -result {{worst {c1 A rise_capacitance -0.40} best {c2 A capacitance 0.20}} {worst {c1 A rise_capacitance -0.40} best {c2 A capacitance 0.20}}}

test histogram-pin-tie {a tie between cells on one pin name goes to the cell that sorts first, in both orders} -body {
    set rows [list [row sky130_fd_sc_hd__nand2_10 A capacitance -0.30] [row sky130_fd_sc_hd__nand2_2 A capacitance 0.30] \
        [row sky130_fd_sc_hd__xor2_1 B capacitance 0.02] [row sky130_fd_sc_hd__inv_1 A capacitance -0.02]]
    list [cinaudit::pin_worst_best $rows] [cinaudit::pin_worst_best [lreverse $rows]]
} -result {{worst {sky130_fd_sc_hd__nand2_2 A capacitance 0.30} best {sky130_fd_sc_hd__inv_1 A capacitance -0.02}} {worst {sky130_fd_sc_hd__nand2_2 A capacitance 0.30} best {sky130_fd_sc_hd__inv_1 A capacitance -0.02}}}

test histogram-pin-tie-pin {a tie between two pins of one cell goes to the pin that sorts first, in both orders} -body {
    set rows [list [row c1 B capacitance 0.10] [row c1 A capacitance -0.10]]
    list [dict get [cinaudit::pin_worst_best $rows] worst] [dict get [cinaudit::pin_worst_best [lreverse $rows]] worst] \
        [dict get [cinaudit::pin_worst_best $rows] best] [dict get [cinaudit::pin_worst_best [lreverse $rows]] best]
} -result {{c1 A capacitance -0.10} {c1 A capacitance -0.10} {c1 A capacitance -0.10} {c1 A capacitance -0.10}}

test histogram-pin-tie-kind {a tie between kinds of one pin goes to the kind that sorts first, in both orders} -body {
    set rows [list [row c1 A rise_capacitance 0.20] [row c1 A fall_capacitance -0.20] [row c1 A capacitance 0.05]]
    list [dict get [cinaudit::pin_worst_best $rows] worst] [dict get [cinaudit::pin_worst_best [lreverse $rows]] worst]
} -result {{c1 A fall_capacitance -0.20} {c1 A fall_capacitance -0.20}}

test histogram-pin-empty {no rows fail} -body {
    cinaudit::pin_worst_best {}
} -returnCodes error -result {pin_worst_best: no rows}

# blocks

# the block's lines after the 22 bins
proc block_stats {kind rows} {
    return [join [lrange [cinaudit::histogram_block $kind $rows] 23 end] \n]
}

test histogram-block-stats {n, median, quartiles and median |e| of a hand set} -body {
    # sorted -10 2 6 30: median 4, q1 at 0.75 is -1, q3 at 2.25 is 12; |e| sorted 2 6 10 30, median 8
    set rows [list [row c1 A capacitance 0.02] [row c2 A capacitance 0.30] [row c1 B capacitance -0.10] \
        [row c2 B capacitance 0.06] [row c1 A rise_capacitance 0.45]]
    block_stats capacitance $rows
} -result {  n 4
  median +4.00%
  quartiles -1.00% +12.00%
  median |e| 8.00%
  worst c2 A +30.00%
  best c1 A +2.00%}

test histogram-block-stats-odd {an odd count takes the middle value, and one row is its own quartiles} -body {
    set rows [list [row c1 A fall_capacitance -0.03] [row c1 B fall_capacitance 0.01] [row c2 A fall_capacitance -0.02]]
    list [lrange [cinaudit::histogram_block fall_capacitance $rows] 23 26] \
        [lrange [cinaudit::histogram_block fall_capacitance [lrange $rows 1 1]] 23 26]
} -result {{{  n 3} {  median -2.00%} {  quartiles -2.50% -0.50%} {  median |e| 2.00%}} {{  n 1} {  median +1.00%} {  quartiles +1.00% +1.00%} {  median |e| 1.00%}}}

test histogram-block-all {the all kinds block counts every row and names the kind of its worst and best} -body {
    set rows [list [row c1 A capacitance 0.02] [row c1 A rise_capacitance -0.45] [row c2 A fall_capacitance 0.01]]
    list [lindex [cinaudit::histogram_block all $rows] 0] {*}[lrange [cinaudit::histogram_block all $rows] 23 23] \
        {*}[lrange [cinaudit::histogram_block all $rows] end-1 end]
} -result {{all kinds (e in %)} {  n 3} {  worst c1 A rise_capacitance -45.00%} {  best c2 A fall_capacitance +1.00%}}

test histogram-block-counts {counts and bars per bin of a hand set; rows of other kinds are left out} -body {
    set rows {}
    set n 0
    foreach e {-0.70 -0.50 -0.30 -0.25 -0.01 0.0 0.03 0.03 0.5 0.51} {
        lappend rows [row c[incr n] A capacitance $e]
    }
    lappend rows [row c1 A rise_capacitance 0.20]
    join [lrange [cinaudit::histogram_block capacitance $rows] 0 22] \n
} -result {capacitance (e in %)
  under < -50     1 #
  [-50, -45)      1 #
  [-45, -40)      0
  [-40, -35)      0
  [-35, -30)      0
  [-30, -25)      1 #
  [-25, -20)      1 #
  [-20, -15)      0
  [-15, -10)      0
  [-10, -5)       0
  [-5, 0)         1 #
  [0, 5)          3 ###
  [5, 10)         0
  [10, 15)        0
  [15, 20)        0
  [20, 25)        0
  [25, 30)        0
  [30, 35)        0
  [35, 40)        0
  [40, 45)        0
  [45, 50]        1 #
  over > 50       1 #}

test histogram-block-no-kind {a kind with no rows fails} -body {
    cinaudit::histogram_block capacitance [list [row c1 A rise_capacitance 0.1]]
} -returnCodes error -result {histogram_block: no rows of capacitance}

test histogram-block-empty {no rows fail} -body {
    cinaudit::histogram_block all {}
} -returnCodes error -result {histogram_block: no rows of all kinds}

test histogram-block-bad-kind {an unknown kind fails naming it} -body {
    cinaudit::histogram_block max_capacitance [list [row c1 A capacitance 0.1]]
} -returnCodes error -result {histogram_block: kind is one of capacitance, rise_capacitance, fall_capacitance or all, not 'max_capacitance'}

# body

test histogram-body-order {blocks in kind order, a missing kind skipped, then all kinds and the pin lines} -body {
    set rows [list [row c2 A fall_capacitance -0.08] [row c1 A capacitance 0.02] [row c1 B fall_capacitance 0.01] \
        [row c1 B capacitance -0.03]]
    set out {}
    foreach l [split [cinaudit::histogram_body $rows] \n] {
        if {$l ne "" && [string index $l 0] ne " "} { lappend out $l }
    }
    join $out \n
} -result {capacitance (e in %)
fall_capacitance (e in %)
all kinds (e in %)
worst pin c2 A fall_capacitance -8.00%
best pin c1 A capacitance +2.00%}

test histogram-body-empty {no rows fail} -body {
    cinaudit::histogram_body {}
} -returnCodes error -result {histogram_body: no rows}

# arguments

test histogram-write-args {write_histogram refuses an unknown option, a missing corner and a missing file} -body {
    set out {}
    catch {cinaudit::write_histogram out.txt -zap 1} m; lappend out $m
    catch {cinaudit::write_histogram out.txt} m; lappend out $m
    catch {cinaudit::write_histogram -corner tt} m; lappend out $m
    join $out \n
} -match glob -result "write_histogram: unknown option -zap *\nwrite_histogram: -corner is required\nwrite_histogram: expected FILE, got 0 positional argument(s): "

cleanupTests
