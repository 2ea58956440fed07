source [file join [file dirname [info script]] common.tcl]

# pin A of cap2 is a linear 2 fF to VGND and nothing else; so is Z of
# zcap2, on the bench of a disabled three-state driver
define_test_cells cinaudit_test__cap2 cinaudit_test__zcap2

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

test charge-probes {the fourteen probes read 2 fF within 0.1% on both edges, none joins: three grid slews} -body {
    set r [cap2_result]
    set bad {}
    foreach d [dict get $r probes] {
        foreach e {rise fall} {
            if {![within [dict get $d $e direct] 2e-15 0.001]} { lappend bad "[dict get $d probe] $e [dict get $d $e direct]" }
        }
        if {[dict get $d kept]} { lappend bad "[dict get $d probe] joined: [dict get $d why]" }
    }
    list [llength [dict get $r probes]] [dict get $r grid] [join $bad \n]
} -result {14 {s1 s2 s3} {}}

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

# the Z bench: Z driven, A at 0 and at 1, TE_B = 1, no load on Z
proc zcap2_result {} {
    if {![info exists ::zcap2]} {
        set ::zcap2 [char_pin_cap cinaudit_test__zcap2 Z -corner tcase]
    }
    return $::zcap2
}

test charge-z-bench {the Z bench with a 2 fF capacitor in place of the cell reads 2 fF within 0.1% in every figure, both edges, both A levels, every slew and probe} -body {
    set r [zcap2_result]
    set bad {}
    set labels [concat {s1 s2 s3} [lmap p [cinaudit::grid_probes [dict get $r slews]] {lindex $p 0}]]
    foreach level {A=0 A=1} {
        foreach label $labels {
            foreach e {rise fall} {
                foreach k {c c1 c2 c0_50} {
                    if {![dict exists $r runs levels $level $label $e $k]} {
                        lappend bad "no $k at $level $label $e"
                        continue
                    }
                    set v [dict get $r runs levels $level $label $e $k]
                    if {![within $v 2e-15 0.001]} {
                        lappend bad [format "%s %s %s %s = %.5f fF" $level $label $e $k [expr {$v * 1e15}]]
                    }
                }
            }
        }
    }
    join $bad \n
} -result {}

test charge-z-written {the Z bench writes capacitance 2 fF within 0.1% (the mean of four at s2), no rise or fall value, and tables of 2 fF} -body {
    set w [dict get [zcap2_result] written]
    set bad {}
    if {![within [dict get $w capacitance] 2e-15 0.001]} { lappend bad "capacitance [dict get $w capacitance]" }
    foreach k {rise_capacitance fall_capacitance} {
        if {[dict exists $w $k]} { lappend bad "$k written" }
    }
    foreach k {receiver_c1_rise receiver_c2_rise receiver_c1_fall receiver_c2_fall} {
        foreach v [dict get $w $k] {
            if {![within $v 2e-15 0.001]} { lappend bad "$k $v" }
        }
    }
    join $bad \n
} -result {}

test charge-z-deck {a Z point drives Z through rdrv, holds TE_B at VDD and A at 0 or at VDD, and takes Z's load and pull away} -body {
    set p [cinaudit::plan cinaudit_test__zcap2 Z]
    set pt [cinaudit::charge_point charge.sp 1 cinaudit_test__zcap2 Z A=1 [dict get $p levels A=1] {} "" \
        [corner_s2 tcase] [dict get $p load] [dict get $p pull] tcase "A=1 s2"]
    set deck [cinaudit::charge_deck pincap.sp cinaudit_test__zcap2 tcase [list [dict get $pt text]] [dict create pins Z]]
    list [regexp -line {^vz drv_z 0 pwl} $deck] [regexp -line {^rdrv_z drv_z z } $deck] \
        [regexp -line {^bchg_z } $deck] [regexp -line {^alter rdrv_z = 0\.001$} $deck] \
        [regexp -line {^alter cload_z = 0$} $deck] [regexp -line {^alter rpull_z = 1e\+15$} $deck] \
        [regexp -line {^alter @vte_b\[pwl\] = \[ 0 1\.8 1 1\.8 \]} $deck] \
        [regexp -line {^alter @va\[pwl\] = \[ 0 1\.8 1 1\.8 \]} $deck]
} -result {1 1 1 1 1 1 1 1}

# the driver's ramp vertices

test charge-ramp-vertices {a 20/50/80 ramp gets 20 pieces of 5%, keeps its own vertices, and stays on one line} -body {
    set times {1e-10 1.1e-10 1.25e-10 1.4e-10 1.5e-10}
    set volts {0 0.36 0.9 1.44 1.8}
    set pw [cinaudit::ramp_pwl $times $volts]
    set ts [lmap {t v} $pw {set t}]
    set bad {}
    foreach t $times { if {$t ni $ts} { lappend bad "vertex $t lost" } }
    foreach {t v} $pw {
        if {abs($v - 1.8 * ($t - 1e-10) / 5e-11) > 1e-9} { lappend bad "($t, $v) off the ramp" }
    }
    foreach a [lrange $ts 0 end-1] b [lrange $ts 1 end] {
        if {$b - $a > 0.05 * 5e-11 * (1 + 1e-9)} { lappend bad "gap $a to $b" }
    }
    list [expr {[llength $ts] - 1}] $bad
} -result {20 {}}

test charge-ramp-backward {a ramp whose times do not rise fails} -body {
    cinaudit::ramp_pwl {1e-10 0.9e-10 1.5e-10} {0 0.9 1.8}
} -returnCodes error -result {ramp_pwl: the ramp does not run forward in time: 1e-10 0.9e-10 1.5e-10}

cleanupTests
