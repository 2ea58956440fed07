source [file join [file dirname [info script]] common.tcl]

define_test_cells cinaudit_test__cap2

set ::base {2e-11 2.5e-10 5e-10}
set ::spans {rise {0.3 0.3} fall {0.3 0.3}}
# base slews and probes in slew order
set ::order {s1 p1 p2 p3 s2 p4 p5 p6 s3}

# rise and fall in fF, one value a slew of ::order, with C1 and C2 equal to C
proc curve {rise fall} {
    set figs [dict create]
    foreach l $::order r $rise f $fall {
        foreach e {rise fall} v [list $r $f] {
            set c [expr {$v * 1e-15}]
            dict set figs $l $e [dict create c $c c1 $c c2 $c]
        }
    }
    return $figs
}

proc reversed {figs} {
    set out [dict create]
    foreach l [lreverse [dict keys $figs]] { dict set out $l [dict get $figs $l] }
    return $out
}

proc refined {figs} {
    dict get [cinaudit::refine_grid $::base $figs $::spans] grid
}

test grid-probes {a quarter, half and three quarters of each base interval, in slew order} -body {
    lmap p [cinaudit::grid_probes $::base] {list [lindex $p 0] [format %.4g [expr {[lindex $p 1] * 1e12}]] [lindex $p 2]}
} -result {{p1 77.5 quarter} {p2 135 middle} {p3 192.5 quarter} {p4 312.5 quarter} {p5 375 middle} {p6 437.5 quarter}}

test grid-bound-relative {a probe joins past 2.5% of the direct run, where that is over 0.025 fF, both signs} -body {
    set cases {
        {cinaudit::refine_ok 2e-15 [expr {2e-15 / (1 - 0.0249)}]} 1
        {cinaudit::refine_ok 2e-15 [expr {2e-15 / (1 - 0.0251)}]} 0
        {cinaudit::refine_ok 2e-15 [expr {2e-15 / (1 + 0.0249)}]} 1
        {cinaudit::refine_ok 2e-15 [expr {2e-15 / (1 + 0.0251)}]} 0
    }
    lmap {call want} $cases {expr {[eval $call] == $want ? [continue] : "$call: not $want"}}
} -result {}

test grid-bound-floor {a probe joins past 0.025 fF, where 2.5% is under it, both signs} -body {
    set cases {
        {cinaudit::refine_ok 0.5e-15 0.5249e-15} 1
        {cinaudit::refine_ok 0.5e-15 0.5251e-15} 0
        {cinaudit::refine_ok 0.5e-15 0.4751e-15} 1
        {cinaudit::refine_ok 0.5e-15 0.4749e-15} 0
    }
    lmap {call want} $cases {expr {[eval $call] == $want ? [continue] : "$call: not $want"}}
} -result {}

test grid-probe-inside-outside {a middle probe 2.49% off the line stays out, 2.51% off joins} -body {
    set flat {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0}
    set out {}
    foreach x {0.0249 0.0251} {
        set r [lreplace $flat 2 2 [expr {2.0 / (1 - $x)}]]
        lappend out [refined [curve $r $flat]]
    }
    set out
} -result {{s1 s2 s3} {s1 p2 s2 s3}}

test grid-all-pass {a pin whose probes all lie on its lines keeps three points (unequal edges and slopes)} -body {
    refined [curve {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8} {2.0 2.075 2.15 2.225 2.3 2.275 2.25 2.225 2.2}]
} -result {s1 s2 s3}

# a knee, steep below 135 ps and straight above s2
set ::knee {2.0 2.4 2.5 2.55 2.6 2.625 2.65 2.675 2.7}
set ::flat2 {2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0 2.0}

test grid-knee {the knee refines the first interval only: its middle, then its lower quarter} -body {
    set r [cinaudit::refine_grid $::base [curve $::knee $::flat2] $::spans]
    list [dict get $r grid] [lmap d [dict get $r probes] {list [dict get $d probe] [dict get $d kept]}]
} -result {{s1 p1 p2 s2 s3} {{p2 1} {p5 0} {p1 1} {p3 0} {p4 0} {p6 0}}}

test grid-knee-fall {the same knee on the fall edge alone refines alike} -body {
    refined [curve $::flat2 $::knee]
} -result {s1 p1 p2 s2 s3}

test grid-knee-reasons {each probe's reason: the miss with its reading and bound, or within the bound} -body {
    set r [cinaudit::refine_grid $::base [curve $::knee $::flat2] $::spans]
    lmap d [dict get $r probes] {list [dict get $d probe] [dict get $d why]}
} -result {{p2 {the 3-slew grid misses it: rise reads 2.3000 fF against 2.5000 fF direct (-8.00%, bound 0.0625 fF)}} {p5 {the 3-slew grid reads both edges within max(2.5%, 0.025 fF)}} {p1 {the 4-slew grid misses it: rise reads 2.2500 fF against 2.4000 fF direct (-6.25%, bound 0.0600 fF)}} {p3 {the 4-slew grid reads both edges within max(2.5%, 0.025 fF)}} {p4 {the 4-slew grid reads both edges within max(2.5%, 0.025 fF)}} {p6 {the 4-slew grid reads both edges within max(2.5%, 0.025 fF)}}}

# both middles join, then p6 (4.8 bounds) and p1 (3.48) ahead of p4 (3.33) and p3 (2.0)
set ::zigzag {2.0 2.3 2.2 2.0 2.0 2.4 2.4 2.5 2.0}

test grid-seven {every probe misses: the grid stops at seven points, the greatest quarter misses first, in both orders} -body {
    set f [curve $::zigzag $::flat2]
    list [refined $f] [refined [reversed $f]]
} -result {{s1 p1 p2 s2 p5 p6 s3} {s1 p1 p2 s2 p5 p6 s3}}

test grid-seven-exchanged {p1 and p4 exchange rank (p1 1.82 bounds): p4 joins, in both orders} -body {
    set f [curve [lreplace $::zigzag 1 1 2.2] $::flat2]
    list [refined $f] [refined [reversed $f]]
} -result {{s1 p2 s2 p4 p5 p6 s3} {s1 p2 s2 p4 p5 p6 s3}}

test grid-seven-full-reason {a probe that misses a full grid says so} -body {
    set r [cinaudit::refine_grid $::base [curve $::zigzag $::flat2] $::spans]
    set d [lsearch -inline -index 1 [dict get $r probes] p4]
    list [dict get $d kept] [string match "*the grid is full at 7 slews: rise reads*" [dict get $d why]]
} -result {0 1}

test grid-seven-tie {p1 and p4 miss by the same share: the lower slew joins, in both orders} -body {
    set f [curve {2.0 2.3 2.2 2.0 2.0 2.3 2.2 2.5 2.0} $::flat2]
    list [refined $f] [refined [reversed $f]]
} -result {{s1 p1 p2 s2 p5 p6 s3} {s1 p1 p2 s2 p5 p6 s3}}

test grid-missing-figure {a probe without its figures fails naming it} -body {
    cinaudit::refine_grid $::base [dict remove [curve $::knee $::flat2] p4] $::spans
} -returnCodes error -result {refine_grid: no c of rise at p4 (3.125e-10 s)}

test grid-heldout-never-on-grid {for each of the 64 sets of joined probes: 0.3 and 0.8 of each interval, none on a grid slew or a probe} -body {
    set probes [cinaudit::grid_probes $::base]
    set ps [lmap p $probes {lindex $p 1}]
    set bad {}
    for {set m 0} {$m < 64} {incr m} {
        set grid $::base
        for {set k 0} {$k < 6} {incr k} {
            if {$m & (1 << $k)} { lappend grid [lindex $ps $k] }
        }
        set grid [lsort -real $grid]
        if {[catch {cinaudit::heldout_slews $grid $ps {}} held]} {
            lappend bad "grid $grid: $held"
            continue
        }
        if {[llength $held] != 2 * ([llength $grid] - 1)} {
            lappend bad "grid $grid: [llength $held] held-out slews"
        }
        foreach s $held {
            foreach g [concat $grid $ps] {
                if {abs($s - $g) <= 1e-3 * $g} { lappend bad "grid $grid: held-out $s near $g" }
            }
        }
    }
    join $bad \n
} -result {}

test grid-heldout-values {0.3 and 0.8 of each interval of a refined grid, with a listed slew} -body {
    set held [cinaudit::heldout_slews {2e-11 1.35e-10 2.5e-10 5e-10} {} {4e-10}]
    lmap s $held {format %.5g [expr {$s * 1e12}]}
} -result {54.5 112 169.5 227 325 400 450}

test grid-heldout-on-probe {a listed slew on a probe fails} -body {
    cinaudit::heldout_slews $::base [lmap p [cinaudit::grid_probes $::base] {lindex $p 1}] {1.35e-10}
} -returnCodes error -result {held-out slew 1.35e-10 s equals a grid slew or a probe (1.35e-10 s)}

test grid-heldout-outside {a listed slew outside the grid fails} -body {
    cinaudit::heldout_slews $::base {} {6e-10}
} -returnCodes error -result {held-out slew 6e-10 s lies outside the grid (2e-11..5e-10 s)}

test grid-corner-heldout-on-probe {define_corner refuses a -heldout slew on a probe} -body {
    define_corner tprobe -kit sky130A -liberty [file join $::casedir cinaudit_test.lib] \
        -models tt -slews {0.02 0.25 0.5} -heldout {0.375}
} -returnCodes error -result {define_corner: tprobe: -heldout slew 0.375 is a base slew or a probe of the grid}

# C1 and C2 lists in fF, one value a grid slew
proc refined_result {grid c1r c2r c1f c2f} {
    set f 1e-15
    set w [dict create capacitance 2e-15 rise_capacitance 2.1e-15 fall_capacitance 1.9e-15 \
        miller_rise_capacitance 0.1e-15 miller_fall_capacitance 0.1e-15 receiver_index $grid]
    foreach k {c1r c2r c1f c2f} n {receiver_c1_rise receiver_c2_rise receiver_c1_fall receiver_c2_fall} {
        dict set w $n [lmap v [set $k] {expr {$v * $f}}]
    }
    return [dict create bench input output Y hold {B 0} held Y hold_reason "" load 5e-15 written $w]
}

set ::grid5 {2e-11 7.75e-11 1.35e-10 2.5e-10 5e-10}
set ::r5 [refined_result $::grid5 {1.0 1.4 1.6 1.9 2.3} {1.2 1.5 1.9 2.1 2.6} {0.9 1.3 1.5 1.8 2.2} {1.1 1.45 1.75 2.0 2.5}]

test grid-readback {a refined table written and read back: its own index, and C off the grid in a refined and in the last interval (hand values)} -body {
    set cinaudit::results(cinaudit_test__cap2,A,tcase) $::r5
    set dir [scratch]
    set ff [write_fragment cinaudit_test__cap2 A [file join $dir A.lib] -corner tcase]
    set g [cinaudit::liberty_parse_cell_text "cell (x) \{\n[read_text $ff]\n\}" x]
    set h [dict get [cinaudit::corner tcase] header]
    set w [cinaudit::written_pin [lindex [cinaudit::lib_groups [lindex $g 3] pin] 0] $h]
    file delete -force $dir
    # hand values at 100 ps (0.391304 of 77.5..135 ps) and 400 ps (0.6 of 250..500 ps),
    # C the mean of C1 and C2 as both spans are 0.3
    set want {rise 100 1.567391 rise 400 2.27 fall 100 1.472826 fall 400 2.17}
    set bad {}
    foreach e {rise fall} {
        foreach k {index_1_ index_2_} {
            if {[lmap x [dict get $w $k$e] {format %.4g [expr {$x * 1e12}]}] ne {20 77.5 135 250 500}} {
                lappend bad "$k$e: [dict get $w $k$e]"
            }
        }
    }
    foreach {e ps c} $want {
        lassign [cinaudit::edge_spans $h $e] w1 w2
        set m [cinaudit::receiver_model [dict get $w index_1_$e] [dict get $w c1_$e] [dict get $w c2_$e] $w1 $w2 [expr {$ps * 1e-12}]]
        if {![within [expr {$m * 1e15}] $c 1e-6]} { lappend bad "$e at $ps ps: [expr {$m * 1e15}] fF, hand $c fF" }
    }
    join $bad \n
} -result {}

# {dir lib} of a library with cap2 A on 4 slews and B on 7 under the 3-point template
proc refined_library {} {
    set grid4 {2e-11 1.35e-10 2.5e-10 5e-10}
    set grid7 {2e-11 7.75e-11 1.35e-10 2.5e-10 3.75e-10 4.375e-10 5e-10}
    set cinaudit::results(cinaudit_test__cap2,A,tcase) [refined_result $grid4 \
        {1.0 1.6 1.9 2.3} {1.2 1.9 2.1 2.6} {0.9 1.5 1.8 2.2} {1.1 1.75 2.0 2.5}]
    set cinaudit::results(cinaudit_test__cap2,B,tcase) [refined_result $grid7 \
        {1.0 1.4 1.6 1.9 2.0 2.2 2.3} {1.2 1.5 1.9 2.1 2.3 2.4 2.6} {0.9 1.3 1.5 1.8 1.9 2.1 2.2} {1.1 1.45 1.75 2.0 2.2 2.3 2.5}]
    foreach pin {A B} {
        write_fragment cinaudit_test__cap2 $pin [cinaudit::build_path frag plain tcase cinaudit_test__cap2 $pin.lib] -corner tcase
    }
    set dir [scratch]
    set lib [file join $dir refined.lib]
    write_text $lib "[cinaudit::library_header tcase plain]\n[cinaudit::cell_text cinaudit_test__cap2 tcase]\n\}\n"
    return [list $dir $lib]
}

proc noisy_lines {out} {
    join [lmap l [split $out \n] {expr {[regexp -nocase {warning|error} $l] ? $l : [continue]}}] \n
}

test grid-load-opensta {OpenSTA reads tables of 4 and 7 points under a 3-point template with no warning} -body {
    lassign [refined_library] dir lib
    write_text [file join $dir load.tcl] "read_liberty {$lib}\nputs \"cells \[llength \[get_lib_cells */*\]\]\"\n"
    set rc [catch {exec sta -no_init -no_splash -exit [file join $dir load.tcl] 2>@1} out]
    file delete -force $dir
    list $rc [noisy_lines $out] [regexp {cells 1} $out]
} -result {0 {} 1}

test grid-load-yosys {Yosys reads tables of 4 and 7 points under a 3-point template with no warning} -body {
    lassign [refined_library] dir lib
    set rc [catch {exec yosys -p "read_liberty -lib $lib; ls =*" 2>@1} out]
    file delete -force $dir
    list $rc [noisy_lines $out] [regexp {cinaudit_test__cap2} $out]
} -result {0 {} 1}

test grid-refined-index-in-text {the written fragment carries each pin's own index_1} -body {
    lassign [refined_library] dir lib
    set t [read_text $lib]
    file delete -force $dir
    list [regexp -all {index_1 \("0\.02, 0\.135, 0\.25, 0\.5"\)} $t] \
        [regexp -all {index_1 \("0\.02, 0\.0775, 0\.135, 0\.25, 0\.375, 0\.4375, 0\.5"\)} $t] \
        [regexp -all {index_1 \("0\.02, 0\.25, 0\.5"\)} $t]
} -result {4 4 1}

cleanupTests
