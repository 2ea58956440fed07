source [file join [file dirname [info script]] common.tcl]

define_sky130A

# mux4_2 S0 at s2 (make all), split = (rise - fall) / capacitance:
#   plain      tt 60 ps: rise 2.7418 fF, fall 2.4513 fF, split +11.19%
#   plain      ss 90 ps: rise 2.5286 fF, fall 2.3371 fF, split +7.87%
#   plain      ff 50 ps: rise 2.9361 fF, fall 2.5712 fF, split +13.25%
#   extracted  tt 60 ps: rise 5.4908 fF, fall 5.0588 fF, split +8.19%
#   extracted  ss 90 ps: rise 5.1867 fF, fall 4.9120 fF, split +5.44%
#   extracted  ff 50 ps: rise 5.8770 fF, fall 5.2226 fF, split +11.79%
# tests/faults/swap_rise_fall_mux4_s0.patch exchanges the two written
# scalars, and gate 2's read-back at s2 (0.1%) must miss both wherever the
# split is over 0.1%
set ::recorded {
    plain tt {2.7418 2.4513} plain ss {2.5286 2.3371} plain ff {2.9361 2.5712}
    extracted tt {5.4908 5.0588} extracted ss {5.1867 4.9120} extracted ff {5.8770 5.2226}
}

# written rise and fall, and the gate deck's direct runs at s2
proc s0_split {nl corner_name} {
    set cellname sky130_fd_sc_hd__mux4_2
    set r [cinaudit::read_dict_file [need_build build/results/$nl/$corner_name/$cellname.tcl] "results of $cellname"]
    set w [dict get $r S0 written]
    set gr [cinaudit::read_dict_file [need_build build/gate/$nl/$corner_name/$cellname.tcl] "gate runs of $cellname"]
    lassign [cinaudit::gate_direct $gr S0 switch [corner_s2 $corner_name]] dr df
    return [list [dict get $w rise_capacitance] [dict get $w fall_capacitance] $dr $df]
}

test swap-s0-split {mux4_2 S0's written rise and fall, exchanged, miss the direct runs at s2 by more than gate 2's 0.1% at every corner of both netlists; unexchanged they pass} -body {
    set out {}
    foreach {nl corner_name want} $::recorded {
        lassign [s0_split $nl $corner_name] r f dr df
        lappend out [list $nl $corner_name [cinaudit::scalar_ok $r $dr] [cinaudit::scalar_ok $f $df] \
            [cinaudit::scalar_ok $f $dr] [cinaudit::scalar_ok $r $df]]
    }
    join $out \n
} -result {plain tt 1 1 0 0
plain ss 1 1 0 0
plain ff 1 1 0 0
extracted tt 1 1 0 0
extracted ss 1 1 0 0
extracted ff 1 1 0 0}

test swap-s0-split-recorded {the split of each corner is the one recorded above, within 0.5% of each value} -body {
    set bad {}
    foreach {nl corner_name want} $::recorded {
        lassign [s0_split $nl $corner_name] r f
        lassign $want wr wf
        if {![within $r [expr {$wr * 1e-15}] 0.005] || ![within $f [expr {$wf * 1e-15}] 0.005]} {
            lappend bad [format "%s %s: rise %.4f fall %.4f fF" $nl $corner_name [expr {$r * 1e15}] [expr {$f * 1e15}]]
        }
    }
    join $bad \n
} -result {}

cleanupTests
