#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require cinaudit
namespace eval :: { namespace import cinaudit::* }

# arguments
set usage "usage: tclsh tools/slew_sweep.tcl -corner CORNER -candidates {{s1 s2 s3} ...} CELL ..."
proc fail {message} {
    puts stderr "slew_sweep: $message\n$::usage"
    exit 2
}

proc rising_triple {cand} {
    if {[catch {llength $cand} n] || $n != 3} { return 0 }
    foreach s $cand {
        if {[catch {cinaudit::check_real slew_sweep -candidates $s}]} { return 0 }
    }
    lassign $cand s1 s2 s3
    return [expr {0 < $s1 && $s1 < $s2 && $s2 < $s3}]
}

if {[catch {cinaudit::parse_key_args slew_sweep argv keys {-corner -candidates} flags {}} message]} {
    puts stderr "$message\n$usage"
    exit 2
}
foreach key {-corner -candidates} {
    if {![info exists keys($key)]} { fail "$key is required" }
}
if {![llength $argv]} { fail "no cell given" }
if {[catch {llength $keys(-candidates)} count] || !$count} {
    fail "-candidates is not a list of slew triples: '$keys(-candidates)'"
}
foreach cand $keys(-candidates) {
    if {![rising_triple $cand]} {
        fail "candidate '$cand' is not three rising slews above 0"
    }
}

# corner and cells
source [file join $root corners.tcl]
source [file join $root cells.tcl]
set corner_name $keys(-corner)
if {[catch {
    cinaudit::corner $corner_name slew_sweep
    foreach cellname $argv { cinaudit::cell $cellname slew_sweep }
} message]} {
    puts stderr $message
    exit 1
}
set c [cinaudit::corner $corner_name]
set header [dict get $c header]
set tu [dict get $header time_s]

# candidates and their held-out slews
set cands {}
set all {}
foreach cand $keys(-candidates) {
    lassign [lmap x $cand {expr {$x * $tu}}] s1 s2 s3
    set held [list [expr {($s1 + $s2) / 2}] [expr {($s2 + $s3) / 2}] [expr {$s3 - 0.1 * ($s3 - $s2)}]]
    lappend cands [list $s1 $s2 $s3 $held]
    lappend all $s1 $s2 $s3 {*}$held
}
set all [lsort -real -unique $all]
set worst [lrepeat [llength $cands] {0 -}]
foreach cellname $argv {
    set cl [cinaudit::cell $cellname]
    foreach pin [dict get $cl inputs] {
        set p [cinaudit::plan $cellname $pin]

        # one deck a pin
        set points {}
        set id 0
        foreach s $all {
            lappend points [cinaudit::charge_point charge.sp [incr id] $cellname $pin switch \
                [dict get $p switch] [list [dict get $p output]] [dict get $p sense] $s \
                [dict get $p load] [dict get $p pull] $corner_name "sweep [cinaudit::num $s] s"]
        }
        set deck [cinaudit::charge_deck gate.sp $cellname $corner_name [lmap pt $points {dict get $pt text}] \
            [dict create generator slew_sweep what "slew sweep of $pin"]]
        set vals [cinaudit::run_deck $deck [dict get $cl netlist_file] $corner_name \
            [concat {*}[lmap pt $points {dict get $pt expect}]] [file join $root build sweep $cellname]]
        set figs [lmap pt $points {cinaudit::charge_figures $pt $vals $corner_name "slew_sweep $cellname $pin"}]
        set fig [dict create]
        foreach pt $points f $figs {
            dict set fig [dict get $pt slew] $f
        }

        # model against direct runs
        set k 0
        foreach cand $cands {
            lassign $cand s1 s2 s3 held
            foreach e {rise fall} {
                lassign [cinaudit::edge_spans $header $e] w1 w2
                set c1 [lmap s [list $s1 $s2 $s3] {dict get $fig $s $e c1}]
                set c2 [lmap s [list $s1 $s2 $s3] {dict get $fig $s $e c2}]
                foreach s $held {
                    set m [cinaudit::receiver_model [list $s1 $s2 $s3] $c1 $c2 $w1 $w2 $s]
                    set d [dict get $fig $s $e c]
                    set err [expr {abs($m - $d) / $d}]
                    if {$err > [lindex $worst $k 0]} {
                        lset worst $k [list $err "$cellname $pin $e [format %g [expr {$s / $tu}]]"]
                    }
                }
            }
            incr k
        }
    }
}
foreach cand $keys(-candidates) w $worst {
    puts [format "slews %s: worst held-out |error| %.2f%% (%s)" $cand [expr {100 * [lindex $w 0]}] [lindex $w 1]]
}
