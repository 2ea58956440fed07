source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

set ::a2111 sky130_fd_sc_hd__a2111oi_1
set ::nand4b sky130_fd_sc_hd__nand4b_4
# ns and fF, as a header
set ::hdr [dict create time_s 1e-9 cap_f 1e-15]

# an arc on a grid in ns and fF, one table per kind
proc grid_arc {i1 i2 tables} {
    return [dict create cell X arc A-Y index_1_lib $i1 index_2_lib $i2 \
        index_1 [lmap s $i1 {expr {$s * 1e-9}}] index_2 [lmap c $i2 {expr {$c * 1e-15}}] tables $tables]
}

# the same table, in ps, for the four kinds
proc four {rows} {
    set t [lmap row $rows {lmap v $row {expr {$v * 1e-12}}}]
    return [dict create cell_rise $t cell_fall $t rise_transition $t fall_transition $t]
}

# figures in ps, the same for the four kinds
proc figs {ps} {
    set v [expr {$ps * 1e-12}]
    return [dict create cell_rise $v cell_fall $v rise_transition $v fall_transition $v]
}

# middles

test between-middles {the geometric middle of each interval, rounded as written} -body {
    cinaudit::index_middles {0.01 0.04 0.16 1.5}
} -result {0.02 0.08 0.4898979}

test between-middles-rounded-onto-end {an interval so narrow that its middle rounds onto an end fails} -body {
    cinaudit::index_middles {1 1.0000001}
} -returnCodes error -result {index_middles: the geometric middle of 1 and 1.0000001 rounds to 1, not between them}

test between-cells {a 3 x 2 grid has two cells, each keyed by its slew and load ends, and a middle of its own} -body {
    set cells [cinaudit::arc_cells {0.01 0.04 0.16} {1 4}]
    list $cells [lmap cl $cells {cinaudit::arc_cell_middle $cl}]
} -result {{{0.01 0.04 1 4} {0.04 0.16 1 4}} {{0.02 2} {0.08 2}}}

# bound

test between-bound-absolute {under 40 ps the bound is 2 ps: 2.01 ps off fails, 1.99 ps passes} -body {
    set r [grid_arc {1 2} {1 4} [four {{30 30} {30 30}}]]
    lmap d {31.99 32.01} {lindex [cinaudit::arc_between_rows $r [list [list 1.5 2 [figs $d]]] $::hdr] 0 9}
} -result {pass fail}

test between-bound-relative {over 40 ps the bound is 5%: at 100 ps direct, 5.01 ps off fails and 4.99 ps passes, in both senses} -body {
    set out {}
    foreach t {104.99 105.01 95.01 94.99} {
        set r [grid_arc {1 2} {1 4} [four [list [list $t $t] [list $t $t]]]]
        lappend out [lindex [cinaudit::arc_between_rows $r [list [list 1.5 2 [figs 100]]] $::hdr] 0 9]
    }
    set out
} -result {pass fail pass fail}

test between-bound-words {the report names the bound} -body {
    cinaudit::arc_bound_words
} -result {max(5%, 2 ps)}

# lookup between points

test between-lookup-last-interval {a 3 x 3 table whose corners all differ, read off the grid in both axes and in the last interval of each, as bilinear by hand} -body {
    # the cell 2..4 ns x 2..5 fF has the corners 27 and 41 at 2 ns, 55 and
    # 95 at 4 ns. At 3 fF, a third of the way along the load: 31.667 and
    # 68.333, and half way in slew 50. At 4 fF, two thirds: 36.333 and
    # 81.667, so 59
    set r [grid_arc {1 2 4} {1 2 5} [four {{10 13 20} {21 27 41} {33 55 95}}]]
    set row [lindex [cinaudit::arc_between_rows $r [list [list 3 3 [figs 50]]] $::hdr] 0]
    set row2 [lindex [cinaudit::arc_between_rows $r [list [list 3 4 [figs 50]]] $::hdr] 0]
    list [lindex $row 5] [lindex $row2 5]
} -result {50.00 59.00}

test between-lookup-other-interval {the same table in its first cell: 1.5 ns, 1.5 fF reads the mean of 10, 13, 21 and 27} -body {
    set r [grid_arc {1 2 4} {1 2 5} [four {{10 13 20} {21 27 41} {33 55 95}}]]
    lindex [cinaudit::arc_between_rows $r [list [list 1.5 1.5 [figs 17.75]]] $::hdr] 0 5
} -result {17.75}

test between-lookup-outside {a point outside the grid is an error, never a clamped reading} -body {
    set r [grid_arc {1 2} {1 4} [four {{30 30} {30 30}}]]
    cinaudit::arc_between_rows $r [list [list 2.5 2 [figs 30]]] $::hdr
} -returnCodes error -match glob -result {interp2: index_1: * is outside the index*}

# worst and misses

test between-worst-orders {the greatest share of the bound is the worst in either order, the first of a tie} -body {
    set a {X A-Y cell_rise 1 2 10 11 -1.00 2.00 pass 0.5}
    set b {X A-Y cell_fall 1 2 10 11.5 -1.50 2.00 pass 0.75}
    set c {X A-Y rise_transition 3 4 10 11.5 -1.50 2.00 pass 0.75}
    list [cinaudit::arc_between_worst [list $a $b]] [cinaudit::arc_between_worst [list $b $a]] \
        [cinaudit::arc_between_worst [list $c $b]] [cinaudit::arc_between_worst {}]
} -result [list {X A-Y cell_fall 1 2 10 11.5 -1.50 2.00 (75% of the bound)} \
    {X A-Y cell_fall 1 2 10 11.5 -1.50 2.00 (75% of the bound)} \
    {X A-Y rise_transition 3 4 10 11.5 -1.50 2.00 (75% of the bound)} {}]

# a 3 x 3 grid of 30 ps with one check a cell, each off by its own ps
proc checks_off {offs} {
    set checks [dict create]
    foreach cl [cinaudit::arc_cells {1 2 4} {1 2 4}] d $offs {
        dict set checks $cl [list {*}[cinaudit::arc_cell_middle $cl] [figs [expr {30 + $d}]]]
    }
    return $checks
}

test between-misses-share {a cell past the refinement share of the bound is split, one just inside is not: at 90%, 1.81 ps and 1.79 ps against 2 ps} -body {
    set r [grid_arc {1 2 4} {1 2 4} [four {{30 30 30} {30 30 30} {30 30 30}}]]
    list $cinaudit::ARC_REFINE_SHARE \
        [lmap m [cinaudit::arc_cell_misses $r [checks_off {1.79 1.81 0 0}] $::hdr $cinaudit::ARC_REFINE_SHARE] {lindex $m 0}]
} -result {0.9 {{1 2 2 4}}}

test between-misses-order {misses come worst first, and on a tie the lower slew, then the lower load} -body {
    set r [grid_arc {1 2 4} {1 2 4} [four {{30 30 30} {30 30 30} {30 30 30}}]]
    set a [lmap m [cinaudit::arc_cell_misses $r [checks_off {1.5 1.5 1.5 1.8}] $::hdr 0.5] {lindex $m 0}]
    set b [lmap m [cinaudit::arc_cell_misses $r [checks_off {1.8 1.5 1.5 1.5}] $::hdr 0.5] {lindex $m 0}]
    list $a $b
} -result {{{2 4 2 4} {1 2 1 2} {1 2 2 4} {2 4 1 2}} {{1 2 1 2} {1 2 2 4} {2 4 1 2} {2 4 2 4}}}

# refinement

test between-joins-most {a full axis gains nothing, the other gains each missed middle once; twelve points an axis is full} -body {
    set misses [list {{1 2 1 2} 2.0} {{1 2 2 4} 1.5}]
    set eleven {1 2 4 8 16 32 64 128 256 512 1024}
    list [cinaudit::arc_joins {1 2 4} {1 2 4} $misses 12] [cinaudit::arc_joins {1 2 4} {1 2 4} $misses 3] \
        [cinaudit::arc_joins {1 2 4} {1 2 4} $misses 4] \
        [cinaudit::arc_joins $eleven {1 2 4} $misses $cinaudit::ARC_POINTS_MAX] \
        [cinaudit::arc_joins [concat $eleven 2048] {1 2 4} $misses $cinaudit::ARC_POINTS_MAX]
} -result {{1.414214 {1.414214 2.828427}} {{} {}} {1.414214 1.414214} {1.414214 {1.414214 2.828427}} {{} {1.414214 2.828427}}}

test between-step {one missed cell: its middle's slew and load join, its own middle becomes a grid value, the cells it touched get new middles, the others keep theirs} -body {
    set values [dict create]
    foreach s {1 2 4} {
        foreach c {1 2 4} { dict set values [list $s $c] [figs 30] }
    }
    set checks [checks_off {2 0 0 0}]
    set st [cinaudit::arc_refine_step {1 2 4} {1 2 4} $values $checks [list {{1 2 1 2} 1.0}] 12]
    list [dict get $st index_1] [dict get $st index_2] \
        [dict exists $st values {1.414214 1.414214}] [llength [dict get $st pairs]] \
        [dict keys [dict get $st checks]] [llength [dict get $st fresh]]
} -result {{1 1.414214 2 4} {1 1.414214 2 4} 1 6 {{2 4 2 4}} 8}

test between-step-full {with the slew axis full, only the load joins, and the missed middle, off the grid's slews, is dropped} -body {
    set values [dict create]
    foreach s {1 2 4} {
        foreach c {1 2 4} { dict set values [list $s $c] [figs 30] }
    }
    set st [cinaudit::arc_refine_step {1 2 4} {1 2 4} $values [checks_off {2 0 0 0}] [list {{1 2 1 2} 1.0}] 3]
    list [dict get $st index_1] [dict get $st index_2] [dict exists $st values {1.414214 1.414214}] \
        [dict get $st pairs] [llength [dict get $st fresh]]
} -result {{1 2 4} {1 2 4} 0 {} 0}

# results

test between-results-missing {no file of gate 4 runs fails, naming it} -body {
    cinaudit::arc_between_results $::a2111 ff /nonexistent/between.tcl
} -returnCodes error -result "gate 4 runs of $::a2111: no file /nonexistent/between.tcl"

test between-results-garbled {a file that is not a dict, one with a cell missing, one whose point sits off the cell's middle and one with a figure missing all fail} -body {
    need_build build/arcs/plain/ff/$::a2111.tcl
    set good [cinaudit::read_dict_file [need_build build/arcs/plain/ff/$::a2111.between.tcl] good]
    set cells [dict get $good A1-Y cells]
    set f [file join [scratch] between.tcl]
    set out {}
    write_text $f "# test\n\{A1-Y"
    catch {cinaudit::arc_between_results $::a2111 ff $f} m
    lappend out [string match "*is not a Tcl dict" $m]
    set cl [lindex [dict keys $cells] 0]
    set p [dict get $cells $cl]
    foreach bad [list [dict remove $cells $cl] \
                     [dict replace $cells $cl [lreplace $p 0 0 1]] \
                     [dict replace $cells $cl [lreplace $p 2 2 [dict remove [lindex $p 2] cell_fall]]]] {
        cinaudit::write_dict_file $f [dict create A1-Y [dict create not_run "" cells $bad]] test
        catch {cinaudit::arc_between_results $::a2111 ff $f} m
        lappend out [string map [list $f FILE] [regsub {: '1 .*$} $m ""]]
    }
    cinaudit::write_dict_file $f [dict create A1-Y [dict create not_run "the corner is left out by gate 1" cells $cells]] test
    catch {cinaudit::arc_between_results $::a2111 ff $f} m
    lappend out [string map [list $f FILE] $m]
    join $out \n
} -result [join [list 1 \
    "gate 4 runs of $::a2111 at ff (plain): A1-Y: no point in the cell 0.01 0.02045833 0.0005 0.0009559841 of the base grid (FILE)" \
    "gate 4 runs of $::a2111 at ff (plain): A1-Y: the point of cell 0.01 0.02045833 0.0005 0.0009559841 is not \{0.01430326 0.0006913697 figures\}" \
    "gate 4 runs of $::a2111 at ff (plain): A1-Y: the point of cell 0.01 0.02045833 0.0005 0.0009559841 has no cell_fall" \
    "gate 4 runs of $::a2111 at ff (plain): A1-Y is not run (the corner is left out by gate 1) but has points in FILE"] \n]

test between-final-missing-checks {final arc results without gate 4's points fail} -body {
    set r [dict get [cinaudit::arc_base_results $::a2111 ff] A1-Y]
    set f [file join [scratch] final.tcl]
    cinaudit::write_dict_file $f [dict create A1-Y $r] test
    cinaudit::arc_results $::a2111 ff $f
} -returnCodes error -match glob -result "arc results of $::a2111 at ff (plain): A1-Y has no checks in its final tables (*)"

# the repair's figures: the written plain ff tables at the points of the
# issue's table, against its own ngspice runs

# a written table as {index_1 index_2 rows}, in the library's units
proc written_table {lib cell arc table} {
    lassign [split $arc -] pin out
    set cells [cinaudit::lib_cells $lib]
    if {![dict exists $cells $cell]} { error "no cell $cell in the library" }
    foreach pg [cinaudit::lib_groups [lindex [dict get $cells $cell] 3] pin] {
        if {[lindex $pg 2 0] ne $out} continue
        foreach tg [cinaudit::lib_groups [lindex $pg 3] timing] {
            if {[cinaudit::lib_attr [lindex $tg 3] related_pin ""] ne $pin} continue
            set t [lindex [cinaudit::lib_groups [lindex $tg 3] $table] 0]
            set body [lindex $t 3]
            set i1 [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes $body index_1] 0]]
            set i2 [cinaudit::lib_numbers [lindex [cinaudit::lib_complexes $body index_2] 0]]
            set rows [lmap row [lindex [cinaudit::lib_complexes $body values] 0] {cinaudit::lib_numbers [list $row]}]
            return [list $i1 $i2 $rows]
        }
    }
    error "$cell has no $arc $table in the library"
}

test between-issue-points {at the eleven points where the plain ff tables missed, the written tables now read within 5% or 2 ps of the issue's ngspice runs} -body {
    set lib [cinaudit::lib_read_library [need_build build/lib/plain/ff/cinaudit.lib] fresh]
    set text [read_text [file join $::root tests fixtures between_plain_ff.txt]]
    set out {}
    set n 0
    foreach line [split $text \n] {
        if {$line eq "" || [string match #* $line]} continue
        lassign $line cell arc table slew_ns load_fF ngspice_ps
        set t [written_table $lib $cell $arc $table]
        set v [expr {[cinaudit::interp2 {*}$t $slew_ns [expr {$load_fF / 1000.0}]] * 1000}]
        set b [expr {max(0.05 * $ngspice_ps, 2.0)}]
        incr n
        if {abs($v - $ngspice_ps) > $b} {
            lappend out [format "%s %s %s %s ns %s fF: table %.2f ps, ngspice %.2f ps, bound %.2f ps" \
                $cell $arc $table $slew_ns $load_fF $v $ngspice_ps $b]
        }
    }
    list $n [join $out \n]
} -result {11 {}}

cleanupTests
