source [file join [file dirname [info script]] common.tcl]

# pin A of cap2 is a linear 2 fF to VGND and nothing else
define_test_cells cinaudit_test__cap2

# run once for every test
proc cap2_result {} {
    if {![info exists ::cap2]} {
        set ::cap2 [char_pin_cap cinaudit_test__cap2 A -corner tcase]
    }
    return $::cap2
}

# misses of every run, edge and slew
proc off_2ff {keys} {
    set bad {}
    set runs [dict get [cap2_result] runs]
    foreach kind {switch hold} {
        if {![dict exists $runs $kind]} { lappend bad "no $kind run"; continue }
        foreach si {s1 s2 s3} {
            foreach e {rise fall} {
                foreach k $keys {
                    set v [dict get $runs $kind $si $e $k]
                    if {![within $v 2e-15 0.001]} {
                        lappend bad [format "%s %s %s %s = %.5f fF" $kind $si $e $k [expr {$v * 1e15}]]
                    }
                }
            }
        }
    }
    return [join $bad \n]
}

test charge-states {the sensitisation: B = 1 switches Y (negative_unate), B = 0 holds it} -body {
    set r [cap2_result]
    list [dict get $r sense] [dict get $r switch] [dict get $r hold] [dict get $r held]
} -result {negative_unate {B 1} {B 0} Y}

test charge-c {C (20%..80%) is 2 fF within 0.1%, rise and fall, every slew, switching and hold} -body {
    off_2ff c
} -result {}

test charge-c1-c2 {C1 (20%..50%) and C2 (50%..80%) are 2 fF within 0.1%} -body {
    off_2ff {c1 c2}
} -result {}

test charge-c0-50 {C0_50 (0%..50%) is 2 fF within 0.1%} -body {
    off_2ff c0_50
} -result {}

test charge-probes {the six probes read 2 fF within 0.1% on both edges, none joins: three grid slews} -body {
    set r [cap2_result]
    set bad {}
    foreach d [dict get $r probes] {
        foreach e {rise fall} {
            if {![within [dict get $d $e direct] 2e-15 0.001]} { lappend bad "[dict get $d probe] $e [dict get $d $e direct]" }
        }
        if {[dict get $d kept]} { lappend bad "[dict get $d probe] joined: [dict get $d why]" }
    }
    list [llength [dict get $r probes]] [dict get $r grid] [join $bad \n]
} -result {6 {s1 s2 s3} {}}

test charge-written {the written values of the pin are 2 fF within 0.1%, Miller part 0} -body {
    set w [dict get [cap2_result] written]
    set bad {}
    foreach k {capacitance rise_capacitance fall_capacitance} {
        if {![within [dict get $w $k] 2e-15 0.001]} { lappend bad "$k [dict get $w $k]" }
    }
    foreach k {miller_rise_capacitance miller_fall_capacitance} {
        if {abs([dict get $w $k]) > 0.001 * 2e-15} { lappend bad "$k [dict get $w $k]" }
    }
    join $bad \n
} -result {}

cleanupTests
