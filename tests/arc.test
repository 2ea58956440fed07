source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

set ::a2111 sky130_fd_sc_hd__a2111oi_1
set ::ebufn sky130_fd_sc_hd__ebufn_8
set ::mux4 sky130_fd_sc_hd__mux4_2

# index points

test arc-log-points {eight points from the kit's first to its last, equal ratios, rounded as written} -body {
    set p [cinaudit::log_points 0.01 1.5 8]
    set ratios {}
    for {set i 1} {$i < 8} {incr i} {
        lappend ratios [format %.4f [expr {[lindex $p $i] / [lindex $p [expr {$i - 1}]]}]]
    }
    list [lindex $p 0] [lindex $p end] [llength $p] [lsort -unique $ratios]
} -result {0.01 1.5 8 2.0458}

test arc-log-points-bad {a range that does not rise fails} -body {
    cinaudit::log_points 0.5 0.5 8
} -returnCodes error -result {log_points: needs 0 < 0.5 < 0.5}

# conditions

test arc-when-mux4 {mux4_2 S0's when names A0 to A3 and S1 at the ring's levels, in the Liberty's pin order} -body {
    dict get [cinaudit::arc_plan $::mux4 S0-X tt] when
} -result {!A0&!A1&A2&!A3&S1}

test arc-when-a2111 {a2111oi_1 A1 under A2 high and the rest low, negative unate} -body {
    set ap [cinaudit::arc_plan $::a2111 A1-Y tt]
    list [dict get $ap when] [dict get $ap sense]
} -result {A2&!B1&!C1&!D1 negative_unate}

test arc-when-ebufn {ebufn_8 A to Z with the driver enabled, positive unate} -body {
    set ap [cinaudit::arc_plan $::ebufn A-Z tt]
    list [dict get $ap when] [dict get $ap sense]
} -result {!TE_B positive_unate}

test arc-state-when-empty {a state that names no pin fails} -body {
    cinaudit::state_when $::a2111 {}
} -returnCodes error -result "state_when: $::a2111: the state names no pin"

# definitions

test arc-define-not-output {an arc into an input fails} -body {
    define_arc $::a2111 A1 B1
} -returnCodes error -match glob -result "define_arc: $::a2111 B1 is not an output*"

test arc-define-other-output {an arc into the output that the ring's state does not drive fails} -body {
    define_arc sky130_fd_sc_hd__fa_1 A COUT
} -returnCodes error -result {define_arc: sky130_fd_sc_hd__fa_1 A: its switching state drives SUM, not COUT}

test arc-define-points-limits {twelve points an axis are allowed, thirteen and one are not} -body {
    set out [list [define_arc $::a2111 A1 Y -points 12]]
    foreach n {13 1} {
        catch {define_arc $::a2111 A1 Y -points $n} m
        lappend out $m
    }
    define_arc $::a2111 A1 Y
    join $out \n
} -result [join [list A1-Y \
    "define_arc: $::a2111 A1-Y: 13 points an axis is outside 2 to 12" \
    "define_arc: $::a2111 A1-Y: 1 points an axis is outside 2 to 12"] \n]

test arc-define-points-at {-points_at sets one unit's grid and leaves the others} -body {
    define_arc $::a2111 A1 Y -points_at {plain/ff 10 extracted/tt 12}
    set out [list [cinaudit::arc_points $::a2111 A1-Y tt] [cinaudit::arc_points $::a2111 A1-Y ff]]
    define_arc $::a2111 A1 Y
    lappend out [cinaudit::arc_points $::a2111 A1-Y ff]
} -result {8 10 8}

test arc-define-points-at-bad {a unit that is not NETLIST/CORNER fails} -body {
    define_arc $::a2111 A1 Y -points_at {tt 10}
} -returnCodes error -result {define_arc: -points_at: 'tt' is not NETLIST/CORNER}

# index ranges

test arc-kit-range-none {a sense that the kit has no table for fails} -body {
    cinaudit::kit_arc_range $::a2111 A1 Y positive_unate tt
} -returnCodes error -match glob -result "*: $::a2111 has no positive_unate timing group from A1 to Y with a cell_rise table"

test arc-index-span {a2111oi_1 A1 to Y spans the kit's own index at ss, which differs from tt} -body {
    set tt [cinaudit::arc_plan $::a2111 A1-Y tt]
    set ss [cinaudit::arc_plan $::a2111 A1-Y ss]
    list [lindex [dict get $tt index_1_lib] end] [lindex [dict get $ss index_1_lib] end] \
        [lindex [dict get $tt index_2_lib] 0] [llength [dict get $ss index_2_lib]]
} -result {1.5 5 0.0005 8}

test arc-index-own-cap {ebufn_8 Z: the load index starts 0.5 fF above Z's written capacitance, and the deck's capacitor is the index less that capacitance} -setup {
    need_build build/results/plain/tt/$::ebufn.tcl
} -body {
    set ap [cinaudit::arc_plan $::ebufn A-Z tt]
    set cz [dict get [cinaudit::pin_results $::ebufn Z tt] written capacitance]
    set first [lindex [dict get $ap index_2] 0]
    set pt [cinaudit::arc_point arc.sp $ap 1 [lindex [dict get $ap index_1] 0] [lindex [dict get $ap index_2] 3] tt]
    set loads [regexp -all -inline {alter cload_z = (\S+)} [dict get $pt text]]
    list [expr {abs($first - $cz - 0.5e-15) < 1e-19}] [expr {$cz > 8e-15 && $cz < 14e-15}] [llength $loads] \
        [expr {abs([lindex $loads 1] - ([lindex [dict get $ap index_2] 3] - $cz)) < 1e-20}] \
        [expr {abs([lindex $loads 3] - ([lindex [dict get $ap index_2] 3] - $cz)) < 1e-20}] \
        [expr {abs([dict get $ap own_caps rise] - $cz) < 1e-19 && abs([dict get $ap own_caps fall] - $cz) < 1e-19}]
} -result {1 1 4 1 1 1}

# ebufn_8 Z's written values replaced by a rise and a fall that differ
proc arc_z_split {rise fall} {
    set r [cinaudit::pin_results $::ebufn Z tt]
    dict set r written rise_capacitance $rise
    dict set r written fall_capacitance $fall
    set cinaudit::results($::ebufn,Z,tt) $r
}

test arc-index-own-cap-by-edge {a three-state output with written rise and fall: the index starts 0.5 fF above the larger, the run whose output rises is loaded with the index less the rise value and the falling one with the index less the fall value, in either order} -setup {
    need_build build/results/plain/tt/$::ebufn.tcl
} -body {
    set out {}
    foreach {rise fall} {12e-15 10e-15 10e-15 12e-15} {
        arc_z_split $rise $fall
        set ap [cinaudit::arc_plan $::ebufn A-Z tt]
        set c [lindex [dict get $ap index_2] 2]
        set pt [cinaudit::arc_point arc.sp $ap 1 [lindex [dict get $ap index_1] 0] $c tt]
        set runs [lrange [split [dict get $pt text] "*"] 1 end]
        set row [format %.4g [expr {[lindex [dict get $ap index_2] 0] * 1e15}]]
        foreach run [lsearch -all -inline $runs { point 1: input*}] {
            regexp {input (rise|fall)} $run -> ie
            regexp {alter cload_z = (\S+)} $run -> load
            lappend row $ie [format %.4g [expr {($c - $load) * 1e15}]]
        }
        lappend out $row
    }
    unset cinaudit::results($::ebufn,Z,tt)
    set out
} -result {{12.5 rise 12 fall 10} {12.5 rise 10 fall 12}}

test arc-index-no-own-cap {an output with no written capacitance keeps the kit's first point and the whole index as its load} -body {
    set ap [cinaudit::arc_plan $::a2111 A1-Y tt]
    list [dict get $ap own_caps] [lindex [dict get $ap index_2_lib] 0]
} -result {{rise 0.0 fall 0.0} 0.0005}

# figures

# the measures of an inverting point: Y falls from 1.8 V after the input rises, and rises after it falls
proc arc_vals {id args} {
    set v [dict create a${id}_r_start 1.8 a${id}_f_start 0.0 \
        a${id}_r_hi 1.10e-10 a${id}_r_mid 1.20e-10 a${id}_r_lo 1.35e-10 a${id}_r_done 1.6e-10 \
        a${id}_f_lo 1.00e-10 a${id}_f_mid 1.02e-10 a${id}_f_hi 1.05e-10 a${id}_f_done 1.2e-10]
    return [dict merge $v $args]
}

proc arc_hand_point {} {
    set ap [cinaudit::arc_plan $::a2111 A1-Y tt]
    return [list $ap [cinaudit::arc_point arc.sp $ap 1 20e-12 1e-15 tt]]
}

test arc-figures-hand {an inverting point by hand: delays from each input 50% vertex, transitions between the slew thresholds} -body {
    lassign [arc_hand_point] ap pt
    set f [cinaudit::arc_figures $ap $pt [arc_vals 1] tt here]
    set rin [lindex [dict get $pt timing rise times] 2]
    set fin [lindex [dict get $pt timing fall times] 2]
    list [expr {abs([dict get $f cell_fall] - (1.20e-10 - $rin)) < 1e-18}] \
        [expr {abs([dict get $f fall_transition] - 0.25e-10) < 1e-18}] \
        [expr {abs([dict get $f cell_rise] - (1.02e-10 - $fin)) < 1e-18}] \
        [expr {abs([dict get $f rise_transition] - 0.05e-10) < 1e-18}] \
        [format %.4g [expr {$rin - 20e-12}]]
} -result {1 1 1 1 1.667e-11}

test arc-point-runs {each input edge runs on its own, stops near the far rail and starts from its own level} -body {
    lassign [arc_hand_point] ap pt
    set text [dict get $pt text]
    list [regexp -all {\ntran } "\n$text"] [regexp -all {stop when v\(y\) < 0.018\n} $text] \
        [regexp -all {stop when v\(y\) > 1.782\n} $text] [regexp -all {delete all} $text] \
        [regexp {alter @va1\[pwl\] = \[ 0 1.8 2e-11 1.8 } $text]
} -result {2 1 1 2 1}

test arc-figures-not-started {an output that is not at its rail as the input starts is an error} -body {
    lassign [arc_hand_point] ap pt
    cinaudit::arc_figures $ap $pt [arc_vals 1 a1_r_start 1.763] tt here
} -returnCodes error -match glob -result {here: point 1 (input rise, *): Y is at 1.763 V as the input starts to rise, not within 2% of VDD of 1.8 V}

test arc-figures-started-limit {1.765 V is inside 2% of 1.8 V} -body {
    lassign [arc_hand_point] ap pt
    dict size [cinaudit::arc_figures $ap $pt [arc_vals 1 a1_r_start 1.765] tt here]
} -result 4

test arc-figures-out-of-order {crossings out of order are an error} -body {
    lassign [arc_hand_point] ap pt
    cinaudit::arc_figures $ap $pt [arc_vals 1 a1_r_mid 1.4e-10] tt here
} -returnCodes error -match glob -result {here: point 1 (input rise): Y fall crosses its thresholds out of order*}

test arc-figures-done-before-threshold {an output that reaches the rail before its last threshold is an error} -body {
    lassign [arc_hand_point] ap pt
    cinaudit::arc_figures $ap $pt [arc_vals 1 a1_f_done 1.04e-10] tt here
} -returnCodes error -match glob -result {here: point 1 (input fall): Y rise crosses its thresholds out of order*}

test arc-unfinished-run {a point whose output never completes its transition is an error with no number} -setup {
    set keep [array get ::env CINAUDIT_CACHE]
    set ::env(CINAUDIT_CACHE) [file join [scratch] cache]
    set keepstep $cinaudit::ARC_LIMIT_FIXED
    set keeptaus $cinaudit::ARC_LIMIT_TAUS
} -body {
    # a run limit far shorter than the cell's delay
    set cinaudit::ARC_LIMIT_FIXED 1e-12
    set cinaudit::ARC_LIMIT_TAUS 0
    set ap [cinaudit::arc_plan $::a2111 A1-Y tt]
    set tpl arc.sp
    set pt [cinaudit::arc_point $tpl $ap 1 20e-12 [lindex [dict get $ap index_2] end] tt]
    set deck [cinaudit::charge_deck gate.sp $::a2111 tt [list [dict get $pt text]] \
        [dict create generator test what "one arc point"]]
    cinaudit::run_deck $deck [dict get [cinaudit::cell $::a2111] netlist_file] tt [dict get $pt expect] [file join [scratch] run]
} -cleanup {
    set cinaudit::ARC_LIMIT_FIXED $keepstep
    set cinaudit::ARC_LIMIT_TAUS $keeptaus
    unset ::env(CINAUDIT_CACHE)
    array set ::env $keep
} -returnCodes error -match glob -result {*measure*}

test arc-garbled-results {a results file with a table missing, or that is not a dict, fails} -body {
    set dir [scratch]
    set f [file join $dir arcs.tcl]
    cinaudit::write_dict_file $f [dict create A1-Y [dict create tables \
        [dict create cell_rise {{1}} cell_fall {{1}} rise_transition {{1}}]]] test
    catch {cinaudit::arc_results $::a2111 tt $f} m1
    write_text $f "# test\n\{A1-Y"
    catch {cinaudit::arc_results $::a2111 tt $f} m2
    list $m1 [string match "arc results of $::a2111: $f is not a Tcl dict" $m2]
} -result [list "arc results of $::a2111 at tt (plain): A1-Y has no fall_transition table" 1]

test arc-missing-results {no results file fails, naming it} -body {
    cinaudit::arc_results $::a2111 tt /nonexistent/arcs.tcl
} -returnCodes error -result "arc results of $::a2111: no file /nonexistent/arcs.tcl"

# written arcs against signoff/pending

proc arc_cell {cell pins} {
    set body {}
    foreach {out rel} $pins {
        append body "pin (\"$out\") \{ direction : output; timing () \{ related_pin : \"$rel\"; \} \}\n"
    }
    return [cinaudit::liberty_parse_cell_text "cell (\"$cell\") \{\n$body\}" $cell]
}

proc six_present {args} {
    set p [dict create]
    foreach {cell out rel} {
        sky130_fd_sc_hd__a2111oi_1 Y A1 sky130_fd_sc_hd__mux4_2 X S0 sky130_fd_sc_hd__fa_1 SUM A
        sky130_fd_sc_hd__xor3_1 X A sky130_fd_sc_hd__nand4b_4 Y B sky130_fd_sc_hd__ebufn_8 Z A
    } {
        if {$cell in $args} {
            dict set p $cell [arc_cell $cell {}]
        } else {
            dict set p $cell [arc_cell $cell [list $out $rel]]
        }
    }
    return $p
}

test arc-rule-all-written {every arc written, none listed: no problem, six lines} -body {
    lassign [cinaudit::arc_rule_problems extracted tt 1 [six_present] {}] problems lines
    list [llength $problems] [llength $lines]
} -result {0 6}

test arc-rule-written-and-listed {a written arc that stands in the list fails} -body {
    lindex [cinaudit::arc_rule_problems extracted tt 1 [six_present] \
        [dict create brief:arc:$::mux4/S0-X/tt/extracted "median 12%"]] 0
} -result [list "brief:arc:$::mux4/S0-X/tt/extracted stands in signoff/pending but the arc is in the library: remove the row or leave the arc out"]

test arc-rule-left-out-not-listed {an arc left out of a written cell and not listed fails} -body {
    lindex [cinaudit::arc_rule_problems extracted tt 1 [six_present $::mux4] {}] 0
} -result [list "$::mux4 S0-X is left out of the library and not listed as brief:arc:$::mux4/S0-X/tt/extracted in signoff/pending"]

test arc-rule-left-out-listed {an arc left out and listed passes, with its row} -body {
    cinaudit::arc_rule_problems extracted tt 1 [six_present $::mux4] \
        [dict create brief:arc:$::mux4/S0-X/tt/extracted "arcs 6.1%"]
} -result [list {} [list "$::a2111 A1-Y: written" "$::mux4 S0-X: left out, listed: arcs 6.1%" \
    "sky130_fd_sc_hd__fa_1 A-SUM: written" "sky130_fd_sc_hd__xor3_1 A-X: written" \
    "sky130_fd_sc_hd__nand4b_4 B-Y: written" "$::ebufn A-Z: written"]]

test arc-rule-corner-left-out {an arc row of a corner that gate 1 leaves out fails, since the corner's row covers it} -body {
    lindex [cinaudit::arc_rule_problems plain ss 0 [six_present] [dict create brief:arc:$::mux4/S0-X/ss/plain x]] 0
} -result [list "brief:arc:$::mux4/S0-X/ss/plain stands in signoff/pending, but the corner is left out and its own row covers the arc: remove the arc's row"]

test arc-rule-cell-left-out {an arc row of a cell that gate 2 leaves out fails} -body {
    set p [six_present]
    dict unset p $::mux4
    lindex [cinaudit::arc_rule_problems plain tt 1 $p [dict create brief:arc:$::mux4/S0-X/tt/plain x]] 0
} -result [list "brief:arc:$::mux4/S0-X/tt/plain stands in signoff/pending, but $::mux4 is left out of the library and its own row covers the arc: remove the arc's row"]

test arc-rule-unknown-arc {a row that names no ring arc fails; another unit's row is not this unit's} -body {
    lindex [cinaudit::arc_rule_problems plain tt 1 [six_present] \
        [dict create brief:arc:$::mux4/S1-X/tt/plain x brief:arc:$::mux4/S1-X/ff/plain y]] 0
} -result [list "brief:arc:$::mux4/S1-X/tt/plain stands in signoff/pending but names no ring arc (define_arc): remove the row"]

# the written libraries

proc written_timing {text cell} {
    set g [lindex [cinaudit::lib_groups [lindex [lindex [cinaudit::lib_groups [cinaudit::lib_parse $text lib] library] 0] 3] cell] 0]
    foreach c [cinaudit::lib_groups [lindex [lindex [cinaudit::lib_groups [cinaudit::lib_parse $text lib] library] 0] 3] cell] {
        if {[lindex $c 2 0] eq $cell} { set g $c }
    }
    set out {}
    foreach pg [cinaudit::lib_groups [lindex $g 3] pin] {
        foreach tg [cinaudit::lib_groups [lindex $pg 3] timing] {
            lappend out [lindex $pg 2 0] [lindex $tg 3]
        }
    }
    return $out
}

# problems of the written arcs' when, sdf_cond and timing_sense in one
# library, and the count of arcs read
proc when_problems {nl corner_name cells} {
    set bad {}
    set n 0
    set f [file join $::root build lib $nl $corner_name cinaudit.lib]
    if {![file exists $f]} { return [list $bad $n] }
    set text [read_text $f]
    foreach cell $cells {
        foreach {out st} [written_timing $text $cell] {
            incr n
            set pin [cinaudit::lib_attr $st related_pin]
            set when [cinaudit::lib_attr $st when]
            set terms [split $when &]
            set want [dict get [cinaudit::plan $cell $pin] switch]
            foreach side [cinaudit::side_pins $cell $pin] {
                set term [expr {[dict get $want $side] ? $side : "!$side"}]
                if {$term ni $terms} { lappend bad "$nl $corner_name $cell $pin-$out: when '$when' lacks $term" }
            }
            if {[llength $terms] != [llength [cinaudit::side_pins $cell $pin]]} {
                lappend bad "$nl $corner_name $cell $pin-$out: when '$when' has [llength $terms] terms"
            }
            if {[cinaudit::lib_attr $st sdf_cond ""] ne $when} {
                lappend bad "$nl $corner_name $cell $pin-$out: sdf_cond differs from when"
            }
            if {[cinaudit::lib_attr $st timing_sense] ne [cinaudit::state_sense $cell $pin $out $want]} {
                lappend bad "$nl $corner_name $cell $pin-$out: timing_sense [cinaudit::lib_attr $st timing_sense]"
            }
        }
    }
    return [list $bad $n]
}

test arc-written-when {every written arc's when names every side pin at the ring's switching level, and sdf_cond equals it} -body {
    set bad {}
    set n 0
    foreach nl {plain extracted} {
        foreach corner_name [cinaudit::kit_corners sky130A] {
            lassign [when_problems $nl $corner_name [dict get $cinaudit::kit_cells sky130A]] b k
            lappend bad {*}$b
            incr n $k
        }
    }
    if {!$n} { error "no written arc in build/lib: run make all first" }
    join $bad \n
} -result {}

test arc-written-when-sg13g2 {the same for the SG13G2 libraries, each cell's one ring arc at every corner} -setup {
    set cinaudit::current_netlist sg13g2-plain
    set cells [dict get $cinaudit::kit_cells ihp-sg13g2]
    foreach cell $cells { define_cell $cell -kit ihp-sg13g2 }
} -body {
    set bad {}
    set n 0
    foreach corner_name [cinaudit::kit_corners ihp-sg13g2] {
        lassign [when_problems sg13g2-plain $corner_name $cells] b k
        lappend bad {*}$b
        incr n $k
    }
    list $n [join $bad \n]
} -cleanup {
    set cinaudit::current_netlist plain
} -result {18 {}}

test arc-written-ebufn-index {the written ebufn_8 A to Z table starts its load index 0.0005 pF above Z's written capacitance} -body {
    set f [need_build build/lib/extracted/tt/cinaudit.lib]
    set text [read_text $f]
    set cz [lib_pin_attr $text $::ebufn Z capacitance]
    foreach {out st} [written_timing $text $::ebufn] {
        set t [lindex [cinaudit::lib_groups $st cell_rise] 0]
        set i2 [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes [lindex $t 3] index_2] 0]]
    }
    list $out [format %.7f [expr {[lindex $i2 0] - $cz}]]
} -result {Z 0.0005000}

cleanupTests
