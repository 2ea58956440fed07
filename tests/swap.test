source [file join [file dirname [info script]] common.tcl]

define_sky130A

# mux4_2 S0 at s2 (make all), split = (rise - fall) / capacitance:
#   plain      tt 250 ps: rise 2.7322 fF, fall 2.6740 fF, split +2.15%
#   plain      ss 150 ps: rise 2.6136 fF, fall 2.3900 fF, split +8.94%
#   plain      ff 200 ps: rise 2.7618 fF, fall 2.6859 fF, split +2.79%
#   extracted  tt 250 ps: rise 6.9197 fF, fall 5.6189 fF, split +20.75%
#   extracted  ss 150 ps: rise 5.4504 fF, fall 5.0352 fF, split +7.92%
#   extracted  ff 200 ps: rise 7.4981 fF, fall 5.8965 fF, split +23.91%
# tests/faults/swap_rise_fall_mux4_s0.patch exchanges the two written
# scalars, and gate 2's read-back at s2 (0.1%) must miss both wherever the
# split is over 0.1%
set ::recorded {
    plain tt {2.7322 2.6740} plain ss {2.6136 2.3900} plain ff {2.7618 2.6859}
    extracted tt {6.9197 5.6189} extracted ss {5.4504 5.0352} extracted ff {7.4981 5.8965}
}

# written rise and fall, and the gate deck's direct runs at s2
proc s0_split {nl cn} {
    set cellname sky130_fd_sc_hd__mux4_2
    set r [cinaudit::read_dict_file [need_build build/results/$nl/$cn/$cellname.tcl] "results of $cellname"]
    set w [dict get $r S0 written]
    set gr [cinaudit::read_dict_file [need_build build/gate/$nl/$cn/$cellname.tcl] "gate runs of $cellname"]
    lassign [cinaudit::gate_direct $gr S0 switch [corner_s2 $cn]] dr df
    return [list [dict get $w rise_capacitance] [dict get $w fall_capacitance] $dr $df]
}

test swap-s0-split {mux4_2 S0's written rise and fall, exchanged, miss the direct runs at s2 by more than gate 2's 0.1% at every corner of both netlists; unexchanged they pass} -body {
    set out {}
    foreach {nl cn want} $::recorded {
        lassign [s0_split $nl $cn] r f dr df
        lappend out [list $nl $cn [cinaudit::scalar_ok $r $dr] [cinaudit::scalar_ok $f $df] \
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
    foreach {nl cn want} $::recorded {
        lassign [s0_split $nl $cn] r f
        lassign $want wr wf
        if {![within $r [expr {$wr * 1e-15}] 0.005] || ![within $f [expr {$wf * 1e-15}] 0.005]} {
            lappend bad [format "%s %s: rise %.4f fall %.4f fF" $nl $cn [expr {$r * 1e15}] [expr {$f * 1e15}]]
        }
    }
    join $bad \n
} -result {}

cleanupTests
