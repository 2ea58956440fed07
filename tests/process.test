source [file join [file dirname [info script]] common.tcl]

# the cell's processes: its pins in one deck, then its gate runs and ring
# arcs in another, on one bench; the gate runs at the ring slews after the
# rings. ebufn_8's Z is measured with the driver disabled, in the same deck
# as its inputs. (ebufn_1 would be cheaper, but with the default pull of
# 100 kOhm its enabled Z reaches 1.651 V at tt, 8% below VDD, so its A and
# TE_B runs stop at the rail check.)
define_sky130A
set ::env(CINAUDIT_CACHE) [file join $::root build tests cache]
define_cell sky130_fd_sc_hd__ebufn_8 -corner tt
define_cell sky130_fd_sc_hd__fa_1 -corner tt
define_arc sky130_fd_sc_hd__fa_1 A SUM

set ::ebufn sky130_fd_sc_hd__ebufn_8

# lines of one point's text that set the bench
proc bench_lines {text} {
    regexp -all -inline -line {^alter (?:rdrv|cload|rpull)_\S+ = \S+$} $text
}

# a point's alters and run, ids and measure names taken out
proc run_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^(alter|tran) } $l]} { lappend out $l }
    }
    return $out
}

test process-one-deck {every point of ebufn_8's three pins is in one deck with one model load, and each point sets the whole bench} -body {
    set d [cinaudit::pins_deck $::ebufn [cinaudit::measured_pins $::ebufn] tt]
    set deck [dict get $d deck]
    set n 0
    set bad {}
    foreach part [dict get $d parts] {
        foreach pt [concat [dict get $part points] [dict get $part peers]] {
            incr n
            set b [bench_lines [dict get $pt text]]
            # three sources, Z's load and Z's pull
            if {[llength [lsearch -all -regexp $b {^alter rdrv_}]] < 3
                || [llength [lsearch -all -regexp $b {^alter cload_z }]] != 1
                || [llength [lsearch -all -regexp $b {^alter rpull_z }]] != 1} {
                lappend bad "[dict get $part pin] point [dict get $pt id]: $b"
            }
        }
    }
    list [lmap part [dict get $d parts] {dict get $part pin}] [regexp -all -line {^\.lib } $deck] \
        [regexp -all -line {^\.control$} $deck] [expr {[regexp -all -line {^tran } $deck] == $n}] $bad
} -result {{A TE_B Z} 1 1 1 {}}

test process-bench-by-pin {in one deck an A point loads Z and pulls it, a Z point drives Z with no load or pull, each as its own deck would} -body {
    set d [cinaudit::pins_deck $::ebufn {A Z} tt]
    lassign [dict get $d parts] a z
    list [bench_lines [dict get [lindex [dict get $a points] 0] text]] \
        [bench_lines [dict get [lindex [dict get $z points] 0] text]] \
        [lsort -unique [regexp -all -inline -line {^alter rchg_\S+ = \S+$} [dict get $d deck]]]
} -result {{{alter rdrv_a = 0.001} {alter rdrv_te_b = 0.001} {alter rdrv_z = 1e+15} {alter cload_z = 5e-15} {alter rpull_z = 100000}} {{alter rdrv_a = 0.001} {alter rdrv_te_b = 0.001} {alter rdrv_z = 0.001} {alter cload_z = 0} {alter rpull_z = 1e+15}} {{alter rchg_a = 1e+13} {alter rchg_te_b = 1e+13} {alter rchg_z = 1e+13}}}

test process-pins-alone {Z's figures after A's points in one deck equal those of a deck of its own, within 1 ppm} -body {
    set all [char_pins $::ebufn {A Z} tt test]
    set bad {}
    foreach pin {Z} {
        set alone [char_pin_cap $::ebufn $pin -corner tt]
        if {[dict get $alone grid_slews] ne [dict get $all $pin grid_slews]} {
            lappend bad "$pin grid [dict get $alone grid_slews] against [dict get $all $pin grid_slews]"
        }
        dict for {k v} [dict get $alone written] {
            foreach x $v y [dict get $all $pin written $k] {
                if {$x eq "" && $y eq ""} continue
                if {abs($x - $y) > 1e-6 * abs($x)} { lappend bad "$pin $k $x alone, $y in the cell's deck" }
            }
        }
    }
    set bad
} -result {}

test process-gate-same-bench {gate 2's run of a pin at s2 sets the same bench and sources and runs the same transient as the pin's s2 point} -body {
    set bad {}
    foreach pin {A TE_B Z} {
        set id 0
        set part [cinaudit::pin_points $::ebufn $pin tt id]
        set pins [lsearch -all -inline -index 0 [lmap pt [dict get $part points] l [dict get $part labels] {list $l $pt}] s2]
        set id 0
        set gate [cinaudit::gate_points $::ebufn $pin tt [list [corner_s2 tt]] 1 id]
        # the pin's points at s2 and gate 2's at s2, kind for kind
        foreach lp $pins {
            set pt [lindex $lp 1]
            set g [lsearch -inline -exact -index 0 [lmap x $gate {list [dict get $x kind] $x}] [dict get $pt kind]]
            if {$g eq ""} { lappend bad "$pin: no gate run of kind [dict get $pt kind]"; continue }
            if {[run_lines [dict get $pt text]] ne [run_lines [dict get [lindex $g 1] text]]} {
                lappend bad "$pin [dict get $pt kind]: the two runs differ"
            }
        }
    }
    set bad
} -result {}

test process-arc-bench {an arc point drives every input, A by its ramp and B and CIN at the ring's levels (B 0, CIN 1), loads SUM, leaves COUT unloaded and shunts the integrators} -body {
    set ap [cinaudit::arc_plan sky130_fd_sc_hd__fa_1 A-SUM tt]
    set pt [cinaudit::arc_point arc.sp $ap 1 [lindex [dict get $ap index_1] 0] [lindex [dict get $ap index_2] 2] tt]
    set text [dict get $pt text]
    list [lsort -unique [bench_lines $text]] [dict get $ap state] \
        [lsort -unique [regexp -all -inline -line {^alter @v(?:b|cin)\[pwl\] = .*$} $text]] \
        [lsort -unique [regexp -all -inline -line {^alter rchg_\S+ = \S+$} $text]]
} -result {{{alter cload_cout = 0} {alter cload_sum = 2.578142e-15} {alter rdrv_a = 0.001} {alter rdrv_b = 0.001} {alter rdrv_cin = 0.001}} {B 0 CIN 1} {{alter @vb[pwl] = [ 0 0 1 0 ]} {alter @vcin[pwl] = [ 0 1.8 1 1.8 ]}} {{alter rchg_a = 1} {alter rchg_b = 1} {alter rchg_cin = 1}}}

test process-bench-refused {a bench that drives a pin without a source, loads a driven or unknown output, pulls an output that is not three-state or gives integrate no 0 or 1 fails} -body {
    set out {}
    foreach b [list {driven {A Y} loads {} pulls {}} {driven {A TE_B Z} loads {Z 5e-15} pulls {}} \
                   {driven {A TE_B} loads {Q 5e-15} pulls {}}] {
        lappend out [catch {cinaudit::bench_alters charge.sp $::ebufn $b} msg] $msg
    }
    lappend out [catch {cinaudit::bench_alters charge.sp sky130_fd_sc_hd__fa_1 {driven {A B CIN} loads {} pulls {SUM 1000}}} msg] $msg
    lappend out [catch {cinaudit::bench_alters charge.sp sky130_fd_sc_hd__fa_1 {driven {A B CIN} loads {} pulls {} integrate yes}} msg] $msg
    set ap [dict replace [cinaudit::arc_plan sky130_fd_sc_hd__fa_1 A-SUM tt] state {B 0}]
    lappend out [catch {cinaudit::arc_bench $ap 1e-15} msg] $msg
} -result {1 {bench of sky130_fd_sc_hd__ebufn_8: Y has no source (sources: A TE_B Z)} 1 {bench of sky130_fd_sc_hd__ebufn_8: Z is not an output that no source drives} 1 {bench of sky130_fd_sc_hd__ebufn_8: Q is not an output that no source drives} 1 {bench of sky130_fd_sc_hd__fa_1: SUM is not a three-state output, so it has no pull} 1 {bench of sky130_fd_sc_hd__fa_1: integrate is 'yes', not 0 or 1} 1 {arc sky130_fd_sc_hd__fa_1 A-SUM: the ring's state gives CIN no level}}

# the gate runs' two files

test process-gate-files {gate 2 reads the runs of both processes, and a missing file of the ring slews fails} -setup {
    define_test_cells cinaudit_test__cap2
    set g [cinaudit::build_path gate plain tcase cinaudit_test__cap2.tcl]
    set r [cinaudit::build_path gate plain tcase cinaudit_test__cap2.rings.tcl]
    file delete $g $r
} -body {
    cinaudit::write_dict_file $g {A {{switch 1e-11 2e-15 2.1e-15}} B {{switch 1e-11 3e-15 3.1e-15}}} test
    set missing [catch {cinaudit::gate_results cinaudit_test__cap2 tcase} msg]
    cinaudit::write_dict_file $r {A {{switch 2e-11 2.2e-15 2.3e-15}}} test
    list $missing [string match "*at the ring slews: no file *cinaudit_test__cap2.rings.tcl" $msg] \
        [cinaudit::gate_results cinaudit_test__cap2 tcase] \
        [cinaudit::gate_direct [cinaudit::gate_results cinaudit_test__cap2 tcase] A switch 2e-11]
} -cleanup {
    file delete $g $r
} -result {1 1 {A {{switch 1e-11 2e-15 2.1e-15} {switch 2e-11 2.2e-15 2.3e-15}} B {{switch 1e-11 3e-15 3.1e-15}}} {2.2e-15 2.3e-15}}

test process-ring-gate-none {a cell that no ring uses and that has no ring arc gets empty files of ring-slew runs, gate 4 middles and final arcs, and no deck} -setup {
    define_test_cells cinaudit_test__cap2
    set r [cinaudit::build_path gate plain tcase cinaudit_test__cap2.rings.tcl]
    set b [cinaudit::build_path arcs plain tcase cinaudit_test__cap2.between.tcl]
    set f [cinaudit::build_path arcs plain tcase cinaudit_test__cap2.final.tcl]
    file delete $r $b $f
    set before [llength [glob -nocomplain -directory $::env(CINAUDIT_CACHE) *.meas]]
} -body {
    list [char_ring_gate cinaudit_test__cap2 -corner tcase] [file exists $r] \
        [dict size [cinaudit::read_dict_file $b between]] [dict size [cinaudit::read_dict_file $f final]] \
        [expr {[llength [glob -nocomplain -directory $::env(CINAUDIT_CACHE) *.meas]] - $before}]
} -cleanup {
    file delete $r $b $f
} -result {{} 1 0 0 0}

test process-command-args {the cell commands refuse a missing -corner, an unknown corner or cell, and a second cell} -body {
    set out {}
    foreach a [list [list $::ebufn] [list $::ebufn -corner no_such_corner] [list no_such_cell -corner tt] \
                   [list $::ebufn sky130_fd_sc_hd__fa_1 -corner tt]] {
        lappend out [catch {char_ring_gate {*}$a} msg] [string range $msg 0 [string first : $msg]]
    }
    set out
} -result {1 char_ring_gate: 1 char_ring_gate: 1 char_ring_gate: 1 char_ring_gate:}

# make bench's deck kinds

test process-deck-kind {make bench names each deck's kind from its title, this tree's and the one-deck-a-pin tree's, and fails on any other} -body {
    set out {}
    foreach t {
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 pins A,B,CIN corner tt netlist plain template pincap.sp}
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 gate runs at the held-out slews and s2, ring arcs A-SUM corner tt netlist plain template gate.sp}
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 gate runs at the ring slews, ring arcs A-SUM between points corner tt netlist plain template gate.sp}
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 gate runs at the ring slews corner tt netlist plain template gate.sp}
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 ring arc A-SUM gate 4 round 2 corner tt netlist plain template gate.sp}
        {* cinaudit deck: ring sky130_fd_sc_hd__fa_1 corner tt netlist plain template ring.sp}
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 pin A corner tt netlist plain template pincap.sp}
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 pins A,B,CIN corner tt netlist plain template gate.sp}
        {* cinaudit deck: cell sky130_fd_sc_hd__fa_1 arc A-SUM corner tt netlist plain template arc.sp}
    } {
        lappend out [cinaudit::deck_kind $t]
    }
    foreach t {{* cinaudit deck: cell x pins A corner tt netlist plain template other.sp} {* a deck} {}} {
        lappend out [catch {cinaudit::deck_kind $t}]
    }
    set out
} -result {pins {gate runs and ring arcs} {gate runs at the ring slews and between arc points} {gate runs at the ring slews and between arc points} {gate 4 rounds} rings {pins, one deck a pin} {gate runs} {ring arcs} 1 1 1}

cleanupTests
