source [file join [file dirname [info script]] common.tcl]

define_sky130A
source [file join $::root cells.tcl]

# mux4_2 S0 at s2, plain netlists (make all), split = (rise - fall) / capacitance:
#   tt 250 ps: rise 2.7322 fF, fall 2.6740 fF, split +2.15%
#   ss 150 ps: rise 2.6136 fF, fall 2.3900 fF, split +8.93%
#   ff 200 ps: rise 2.7618 fF, fall 2.6859 fF, split +2.79%
# tests/faults/swap_rise_fall_mux4_s0.patch exchanges the two written
# scalars, and gate 2's read-back at s2 must miss both at every corner

proc s0_split {cn} {
    need_build build/results/plain/$cn/sky130_fd_sc_hd__mux4_2.tcl
    need_build build/gate/plain/$cn/sky130_fd_sc_hd__mux4_2.tcl
    set w [dict get [cinaudit::pin_results sky130_fd_sc_hd__mux4_2 S0 $cn] written]
    set s2 [corner_s2 $cn]
    lassign [cinaudit::gate_direct [cinaudit::gate_results sky130_fd_sc_hd__mux4_2 $cn] S0 switch $s2] dr df
    return [list [dict get $w rise_capacitance] [dict get $w fall_capacitance] $dr $df]
}

test swap-s0-split {mux4_2 S0's written rise and fall, exchanged, miss the direct runs at s2 by more than gate 2's 2% at tt, ss and ff; unexchanged they pass} -body {
    set out {}
    foreach cn {tt ss ff} {
        lassign [s0_split $cn] r f dr df
        lappend out [list $cn [cinaudit::scalar_ok $r $dr] [cinaudit::scalar_ok $f $df] \
            [cinaudit::scalar_ok $f $dr] [cinaudit::scalar_ok $r $df]]
    }
    set out
} -result {{tt 1 1 0 0} {ss 1 1 0 0} {ff 1 1 0 0}}

test swap-s0-split-recorded {the split of each corner is the one recorded above, within 0.5% of each value} -body {
    set want {tt {2.7322 2.6740} ss {2.6136 2.3900} ff {2.7618 2.6859}}
    set bad {}
    foreach cn {tt ss ff} {
        lassign [s0_split $cn] r f
        lassign [dict get $want $cn] wr wf
        if {![within $r [expr {$wr * 1e-15}] 0.005] || ![within $f [expr {$wf * 1e-15}] 0.005]} {
            lappend bad [format "%s: rise %.4f fall %.4f fF" $cn [expr {$r * 1e15}] [expr {$f * 1e15}]]
        }
    }
    join $bad \n
} -result {}

cleanupTests
