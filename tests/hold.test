source [file join [file dirname [info script]] common.tcl]

define_test_cells cinaudit_test__held_bump cinaudit_test__held_slow cinaudit_test__lost_hold
set ::header [dict get [cinaudit::corner tcase] header]

# cases: {level samples windows vdd fails}
proc hold_cases {cases} {
    set bad {}
    foreach {level samples windows vdd want} $cases {
        set p [cinaudit::hold_problem $level $samples $windows $::header $vdd]
        if {($p ne "") != $want} {
            lappend bad "level $level samples {$samples} windows {$windows}: [expr {$p eq "" ? "passes" : $p}]"
        }
    }
    return $bad
}

test hold-crossing-high {a held 1 fails just below its 50% threshold, not just above} -body {
    hold_cases {
        1 {1.8 1.8 1.8} {{0.8999 1.9} {1.7 1.8}} 1.8 1
        1 {1.8 1.8 1.8} {{0.9001 1.9} {1.7 1.8}} 1.8 0
        1 {1.8 1.8 1.8} {{1.7 1.9} {0.8999 1.8}} 1.8 1
        1 {1.8 1.8 1.8} {{1.7 1.9} {0.9001 1.8}} 1.8 0
    }
} -result {}

test hold-crossing-low {a held 0 fails just above its 50% threshold, not just below} -body {
    hold_cases {
        0 {0 0 0} {{-0.1 0.9001} {0 0.1}} 1.8 1
        0 {0 0 0} {{-0.1 0.8999} {0 0.1}} 1.8 0
        0 {0 0 0} {{-0.1 0.1} {0 0.8001}} 1.6 1
        0 {0 0 0} {{-0.1 0.1} {0 0.7999}} 1.6 0
    }
} -result {}

test hold-settled {a held output more than 2% of VDD off its rail at the start or after an edge's settling fails} -body {
    set tol [expr {0.02 * 1.8}]
    set cases {}
    foreach k {0 1 2} {
        foreach {level dir} {1 -1 1 1 0 1 0 -1} {
            foreach {f want} {1.001 1 0.999 0} {
                set s [list [expr {$level * 1.8}] [expr {$level * 1.8}] [expr {$level * 1.8}]]
                lset s $k [expr {$level * 1.8 + $dir * $f * $tol}]
                set w [list [expr {$level * 1.8 - 0.3}] [expr {$level * 1.8 + 0.3}]]
                lappend cases $level $s [list $w $w] 1.8 $want
            }
        }
    }
    hold_cases $cases
} -result {}

test hold-peak-no-limit {a peak move of 45% of VDD that neither crosses nor stays is no error} -body {
    hold_cases {
        1 {1.8 1.8 1.8} {{0.99 2.61} {0.99 2.61}} 1.8 0
        0 {0 0 0} {{-0.81 0.81} {-0.81 0.81}} 1.8 0
    }
} -result {}

# held Y bumps up on one edge and down on the other at s1, which a
# peak-to-peak limit of 10% of VDD refused
test hold-o21ai2-a2 {o21ai_2 A2 characterises at tt, its held Y moving more than 10% of VDD peak to peak at s1} -setup {
    set cinaudit::netlist_root [file join $::root tests fixtures netlists]
    define_cell sky130_fd_sc_hd__o21ai_2 -corner tt
} -body {
    set r [char_pin_cap sky130_fd_sc_hd__o21ai_2 A2 -corner tt]
    set swing [expr {[dict get $r runs hold s1 rise peak Y] + [dict get $r runs hold s1 fall peak Y]}]
    list [dict get $r held] [expr {$swing > 0.1 * 1.8}] \
        [llength [dict keys [dict get $r runs hold]]]
} -cleanup {
    set cinaudit::netlist_root [file join $::casedir netlists]
} -result {Y 1 3}

test hold-override-switches {a -hold override in which the output switches fails with a message} -setup {
    set cinaudit::netlist_root [file join $::root tests fixtures netlists]
    define_cell sky130_fd_sc_hd__o21ai_2 -corner tt
} -body {
    sensitise sky130_fd_sc_hd__o21ai_2 A2 -hold {A1 0 B1 1}
} -cleanup {
    set cinaudit::netlist_root [file join $::casedir netlists]
} -returnCodes error -result {sensitise: -hold {A1 0 B1 1}: no output is held in that state}

test hold-lost {a netlist whose output follows the pin in the hold state fails the run} -body {
    char_pin_cap cinaudit_test__lost_hold A -corner tcase
} -returnCodes error -match glob -result {char_pin_cap cinaudit_test__lost_hold A (tcase, plain): point 18 (hold s1 1.5e-11 s): held output Y crossed its 50% threshold during the rise edge *: the state does not hold it}

test hold-slow {a held output that has not recovered when the settling ends fails the run} -body {
    char_pin_cap cinaudit_test__held_slow A -corner tcase
} -returnCodes error -match glob -result {char_pin_cap cinaudit_test__held_slow A (tcase, plain): point 18 (hold s1 1.5e-11 s): held output Y is at * V after the rise settled, not back within 2% of VDD of 1.8 V: the state does not hold it}

# hand value R*Cc*(VDD/tr)*(1 - exp(-tr/(R*(Cc + 5 fF)))) at the ramp's end, Y held at VDD
# through R = 10 kohm, Cc = 1 fF from A, tr the whole ramp (slew / 0.6 for 20..80%)
test hold-peak-hand {the recorded peak move equals the RC hand calculation within 2%, both edges, every slew} -body {
    set r [char_pin_cap cinaudit_test__held_bump A -corner tcase]
    set bad {}
    set vdd 1.8
    set rr 1e4
    set cc 1e-15
    set tau [expr {$rr * ($cc + 5e-15)}]
    foreach si {s1 s2 s3} s [dict get $r slews] {
        set tr [expr {$s / 0.6}]
        set want [expr {$rr * $cc * $vdd / $tr * (1 - exp(-$tr / $tau))}]
        foreach e {rise fall} {
            set got [dict get $r runs hold $si $e peak Y]
            if {![within $got $want 0.02]} {
                lappend bad [format "%s %s: peak %.5f V, hand %.5f V" $si $e $got $want]
            }
        }
    }
    set bad
} -result {}

cleanupTests
