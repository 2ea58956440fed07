source [file join [file dirname [info script]] common.tcl]

define_test_cells cinaudit_test__cap2

set ::base {2e-11 2.5e-10 5e-10}
set ::spans {rise {0.3 0.3} fall {0.3 0.3}}
# base slews and probes in slew order
set ::order {s1 p1 p2 p3 p4 p5 p6 p7 s2 p8 p9 p10 p11 p12 p13 p14 s3}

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

# a flat 2 fF curve with VALUE at each LABEL
proc spikes {args} {
    set out {}
    foreach l $::order {
        set v 2.0
        foreach {label value} $args { if {$l eq $label} { set v $value } }
        lappend out $v
    }
    return $out
}

# straight in each base interval, through the three base values
proc lines {v1 v2 v3} {
    set out {}
    foreach {a b} [list $v1 $v2 $v2 $v3] k {0 1} {
        for {set i 0} {$i < 8} {incr i} { lappend out [expr {$a + ($b - $a) * $i / 8.0}] }
    }
    lappend out $v3
}

proc reversed {figs} {
    set out [dict create]
    foreach l [lreverse [dict keys $figs]] { dict set out $l [dict get $figs $l] }
    return $out
}

proc refined {figs} {
    dict get [cinaudit::refine_grid $::base $figs $::spans] grid
}

proc slew_of {} {
    set out [dict create s1 [lindex $::base 0] s2 [lindex $::base 1] s3 [lindex $::base 2]]
    foreach p [cinaudit::grid_probes $::base] { dict set out [lindex $p 0] [lindex $p 1] }
    return $out
}

# {label score} of PROBES read against GRID
proc scores {figs grid probes} {
    set so [slew_of]
    set prs [lmap l $probes {list $l [dict get $so $l]}]
    lmap r [cinaudit::probe_misses $grid $so $figs $::spans $prs] {list [lindex $r 0] [lindex $r 2]}
}

# the former rule, for comparison: middles against the base grid, then
# the quarters against the grown grid
proc quarter_rule {figs} {
    set grid {s1 s2 s3}
    foreach round {{p4 p11} {p2 p6 p9 p13}} {
        set join {}
        foreach r [scores $figs $grid $round] {
            if {[lindex $r 1] > 1.0} { lappend join [lindex $r 0] }
        }
        set so [slew_of]
        set grid [lmap p [lsort -real -index 1 [lmap l [concat $grid $join] {list $l [dict get $so $l]}]] {lindex $p 0}]
    }
    return $grid
}

# {probe step} of every probe that joined, in the order they joined
proc joined {figs} {
    set r [cinaudit::refine_grid $::base $figs $::spans]
    set out {}
    foreach d [dict get $r probes] {
        if {[dict get $d kept]} { lappend out [list [dict get $d probe] [dict get $d step]] }
    }
    lsort -integer -index 1 $out
}

test grid-probes {every eighth of each base interval, fourteen in slew order} -body {
    lmap p [cinaudit::grid_probes $::base] {list [lindex $p 0] [format %.6g [expr {[lindex $p 1] * 1e12}]] [lindex $p 2]}
} -result {{p1 48.75 1/8} {p2 77.5 2/8} {p3 106.25 3/8} {p4 135 4/8} {p5 163.75 5/8} {p6 192.5 6/8} {p7 221.25 7/8} {p8 281.25 1/8} {p9 312.5 2/8} {p10 343.75 3/8} {p11 375 4/8} {p12 406.25 5/8} {p13 437.5 6/8} {p14 468.75 7/8}}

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

test grid-probe-inside-outside {a probe 2.49% off the line stays out and 2.51% off joins, above and below it} -body {
    set out {}
    foreach x {0.0249 0.0251 -0.0249 -0.0251} {
        lappend out [refined [curve [spikes p5 [expr {2.0 / (1 - $x)}]] [spikes]]]
    }
    set out
} -result {{s1 s2 s3} {s1 p5 s2 s3} {s1 s2 s3} {s1 p5 s2 s3}}

test grid-all-pass {a pin whose probes all lie on its lines keeps three points (unequal edges and slopes)} -body {
    refined [curve [lines 1.0 1.4 1.8] [lines 2.0 2.3 2.2]]
} -result {s1 s2 s3}

# a knee at 48.75 ps, steep below it and straight from 77.5 ps up
set ::knee {1.6 2.2 2.3 2.35 2.4 2.45 2.5 2.55 2.6 2.63125 2.6625 2.69375 2.725 2.75625 2.7875 2.81875 2.85}

test grid-knee-quarters {the knee lies in an interval that a quarter probe split: the quarter rule stops with the 1/8 probe missed} -body {
    set f [curve $::knee [spikes]]
    set q [quarter_rule $f]
    list $q [lmap r [scores $f $q {p1}] {expr {[lindex $r 1] > 1.0}}]
} -result {{s1 p2 p4 s2 s3} 1}

test grid-knee-eighths {the eighth rule takes the knee's own probe first, and then the first interval reads within the bound} -body {
    set r [cinaudit::refine_grid $::base [curve $::knee [spikes]] $::spans]
    list [dict get $r grid] [dict get $r unmet] \
        [lmap d [dict get $r probes] {expr {[dict get $d kept] ? [list [dict get $d probe] [dict get $d step]] : [continue]}}]
} -result {{s1 p1 s2 s3} {} {{p1 1}}}

test grid-knee-fall {the same knee on the fall edge alone refines alike} -body {
    refined [curve [spikes] $::knee]
} -result {s1 p1 s2 s3}

test grid-knee-reasons {a joined probe gives its miss against the grid it joined, the others their reading against the final grid} -body {
    set r [cinaudit::refine_grid $::base [curve $::knee [spikes]] $::spans]
    lmap d [lrange [dict get $r probes] 0 1] {list [dict get $d probe] [dict get $d why]}
} -result {{p1 {the 3-slew grid misses it: rise reads 1.7250 fF against 2.2000 fF direct (-21.59%, bound 0.0550 fF)}} {p2 {the 4-slew grid reads both edges within max(2.5%, 0.025 fF)}}}

test grid-greatest-first {of two unequal misses the greater joins first, in both orders of the values and of the figures} -body {
    set out {}
    foreach pair {{2.3 2.4} {2.4 2.3}} {
        lassign $pair a b
        set f [curve [spikes p2 $a p10 $b] [spikes]]
        lappend out [lindex [joined $f] 0 0] [lindex [joined [reversed $f]] 0 0]
    }
    set out
} -result {p10 p10 p2 p2}

test grid-tie {two probes that miss by the same share: the lower slew joins first, in both orders} -body {
    set f [curve [spikes p2 2.3 p10 2.3] [spikes]]
    list [lrange [joined $f] 0 1] [lrange [joined [reversed $f]] 0 1]
} -result {{{p2 1} {p10 2}} {{p2 1} {p10 2}}}

# every probe off its neighbours' line, more than six joins could mend
set ::zigzag {2.0 2.5 2.0 2.6 2.0 2.4 2.0 2.7 2.0 2.45 2.0 2.55 2.0 2.35 2.0 2.65 2.0}

test grid-nine {the grid stops at nine slews, each probe joining as the greatest miss of the grid before it, the same in both orders} -body {
    set f [curve $::zigzag [spikes]]
    set r [cinaudit::refine_grid $::base $f $::spans]
    set bad {}
    set grid {s1 s2 s3}
    set so [slew_of]
    set left [lrange [lmap l $::order {expr {$l in {s1 s2 s3} ? [continue] : $l}}] 0 end]
    foreach j [joined $f] {
        lassign $j label step
        set best [lindex [lsort -real -decreasing -index 1 [scores $f $grid $left]] 0]
        if {[lindex $best 0] ne $label && [format %.6g [lindex $best 1]] ne [format %.6g [lindex [lsearch -inline -index 0 [scores $f $grid $left] $label] 1]]} {
            lappend bad "step $step: $label joined, $best misses more"
        }
        set left [lsearch -all -inline -not -exact $left $label]
        set grid [lmap p [lsort -real -index 1 [lmap l [concat $grid [list $label]] {list $l [dict get $so $l]}]] {lindex $p 0}]
    }
    if {$grid ne [dict get $r grid]} { lappend bad "replayed grid $grid, refined [dict get $r grid]" }
    list [llength [dict get $r grid]] [expr {[dict get $r grid] eq [refined [reversed $f]]}] [join $bad \n]
} -result {9 1 {}}

test grid-nine-unmet {a pin still outside the bound at nine slews reports its worst probe against the final grid} -body {
    set f [curve $::zigzag [spikes]]
    set r [cinaudit::refine_grid $::base $f $::spans]
    set left [lmap d [dict get $r probes] {expr {[dict get $d kept] ? [continue] : [dict get $d probe]}}]
    set worst [lindex [lsort -real -decreasing -index 1 [scores $f [dict get $r grid] $left]] 0]
    set u [dict get $r unmet]
    list [expr {[dict get $u probe] eq [lindex $worst 0]}] [expr {[lindex $worst 1] > 1.0}] \
        [string match "the 9-slew grid misses it, but the grid is full at 9 slews: rise reads *" [dict get $u why]] \
        [string equal [dict get $u probe] [dict get [cinaudit::refine_grid $::base [reversed $f] $::spans] unmet probe]]
} -result {1 1 1 1}

test grid-missing-figure {a probe without its figures fails naming it} -body {
    cinaudit::refine_grid $::base [dict remove [curve $::knee [spikes]] p4] $::spans
} -returnCodes error -result {refine_grid: no c of rise at p4 (1.35e-10 s)}

test grid-heldout-every-interval {for every final interval of one to eight eighths in both base intervals of every corner: 0.3 and 0.7 of it, none on a grid slew or a probe} -body {
    set bad {}
    set n 0
    foreach corner_name {tt ss ff} {
        set corner_base [dict get [cinaudit::corner $corner_name] slews]
        set points [concat $corner_base [lmap p [cinaudit::grid_probes $corner_base] {lindex $p 1}]]
        foreach a [lrange $corner_base 0 end-1] b [lrange $corner_base 1 end] {
            for {set i 0} {$i < 8} {incr i} {
                for {set j [expr {$i + 1}]} {$j <= 8} {incr j} {
                    set lo [expr {$a + $i * ($b - $a) / 8.0}]
                    set hi [expr {$a + $j * ($b - $a) / 8.0}]
                    incr n
                    if {[catch {cinaudit::heldout_slews [list $lo $hi] $points {}} held]} {
                        lappend bad "$corner_name $i/8..$j/8 of [list $a $b]: $held"
                        continue
                    }
                    foreach s $held {
                        foreach g $points {
                            if {abs($s - $g) <= 1e-3 * $g} { lappend bad "$corner_name $i/8..$j/8 of [list $a $b]: held-out $s near $g" }
                        }
                    }
                }
            }
        }
    }
    list $n [join $bad \n]
} -result {216 {}}

test grid-heldout-five-eighths {the interval 106.25..250 ps (xor3_1 C rise, tt): 0.8 of it is the 7/8 probe, 0.3 and 0.7 are not} -body {
    set probes [lmap p [cinaudit::grid_probes $::base] {lindex $p 1}]
    set grid {2e-11 1.0625e-10 2.5e-10 5e-10}
    set old $cinaudit::HELDOUT_SHARES
    set cinaudit::HELDOUT_SHARES {0.3 0.8}
    set rc [catch {cinaudit::heldout_slews $grid $probes {}} msg]
    set cinaudit::HELDOUT_SHARES $old
    list $rc $msg [lmap s [cinaudit::heldout_slews $grid $probes {}] {format %.6g [expr {$s * 1e12}]}]
} -result {1 {held-out slew 2.2125e-10 s equals a grid slew or a probe (2.2125e-10 s)} {45.875 80.375 149.375 206.875 325 425}}

test grid-heldout-values {0.3 and 0.7 of each interval of a refined grid, with a listed slew} -body {
    set held [cinaudit::heldout_slews {2e-11 1.35e-10 2.5e-10 5e-10} {} {4e-10}]
    lmap s $held {format %.5g [expr {$s * 1e12}]}
} -result {54.5 100.5 169.5 215.5 325 400 425}

test grid-heldout-on-probe {a listed slew on a probe fails} -body {
    cinaudit::heldout_slews $::base [lmap p [cinaudit::grid_probes $::base] {lindex $p 1}] {1.35e-10}
} -returnCodes error -result {held-out slew 1.35e-10 s equals a grid slew or a probe (1.35e-10 s)}

test grid-heldout-outside {a listed slew outside the grid fails} -body {
    cinaudit::heldout_slews $::base {} {6e-10}
} -returnCodes error -result {held-out slew 6e-10 s lies outside the grid (2e-11..5e-10 s)}

test grid-corner-heldout-on-probe {define_corner refuses a -heldout slew on a probe} -body {
    define_corner tprobe -kit sky130A -liberty [file join $::casedir cinaudit_test.lib] \
        -models tt -slews {0.02 0.25 0.5} -heldout {0.34375}
} -returnCodes error -result {define_corner: tprobe: -heldout slew 0.34375 is a base slew or a probe of the grid}

test grid-unmet-listed {gates.txt lists a pin whose worst probe misses at nine slews, with its probe, slew and reason, and no other pin} -body {
    set figs [curve $::zigzag [spikes]]
    set r [cinaudit::refine_grid $::base $figs $::spans]
    set cinaudit::results(cinaudit_test__cap2,A,tcase) [dict create unmet [dict get $r unmet]]
    set cinaudit::results(cinaudit_test__cap2,B,tcase) [dict create unmet ""]
    set lines [cinaudit::unmet_probes tcase [dict get [cinaudit::corner tcase] header]]
    unset cinaudit::results(cinaudit_test__cap2,A,tcase) cinaudit::results(cinaudit_test__cap2,B,tcase)
    set u [dict get $r unmet]
    list [llength $lines] [string equal [lindex $lines 0] \
        "cinaudit_test__cap2 A [dict get $u probe] [format %.4g [expr {[dict get $u slew] * 1e9}]] [dict get $u why]"]
} -result {1 1}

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
    set header [dict get [cinaudit::corner tcase] header]
    set w [cinaudit::written_pin [lindex [cinaudit::lib_groups [lindex $g 3] pin] 0] $header]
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
    foreach {e slew_ps c} $want {
        lassign [cinaudit::edge_spans $header $e] w1 w2
        set m [cinaudit::receiver_model [dict get $w index_1_$e] [dict get $w c1_$e] [dict get $w c2_$e] $w1 $w2 [expr {$slew_ps * 1e-12}]]
        if {![within [expr {$m * 1e15}] $c 1e-6]} { lappend bad "$e at $slew_ps ps: [expr {$m * 1e15}] fF, hand $c fF" }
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

test grid-refined-index-in-text {the written fragment carries each pin's own index_1, and the library's template the corner's base grid} -body {
    lassign [refined_library] dir lib
    set t [read_text $lib]
    file delete -force $dir
    list [regexp -all {index_1 \("0\.02, 0\.135, 0\.25, 0\.5"\)} $t] \
        [regexp -all {index_1 \("0\.02, 0\.0775, 0\.135, 0\.25, 0\.375, 0\.4375, 0\.5"\)} $t] \
        [regexp -all "index_1 \\(\"[string map {. \\.} [join [corner_slews tt] {, }]]\"\\)" $t]
} -result {4 4 1}

cleanupTests
