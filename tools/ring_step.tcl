#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require cinaudit
namespace eval :: { namespace import cinaudit::* }

set usage "usage: tclsh tools/ring_step.tcl -netlist NETLIST -corner CORNER -tmax SECONDS RING"
proc fail {message} {
    puts stderr "ring_step: $message\n$::usage"
    exit 2
}

if {[catch {cinaudit::parse_key_args ring_step argv keys {-netlist -corner -tmax} flags {}} message]} {
    puts stderr "$message\n$usage"
    exit 2
}
foreach key {-netlist -corner -tmax} {
    if {![info exists keys($key)]} { fail "$key is required" }
}
if {[llength $argv] != 1} { fail "one ring is needed, got [llength $argv]" }
set tmax $keys(-tmax)
if {![string is double -strict $tmax] || !($tmax > 0)} { fail "-tmax '$tmax' is not a time above 0" }
set name [lindex $argv 0]
set corner_name $keys(-corner)

# whole ring at the step
if {[catch {
    set cinaudit::current_netlist $keys(-netlist)
    foreach f {corners.tcl cells.tcl rings.tcl} { source [file join $root $f] }
    cinaudit::ring $name ring_step
    set r [cinaudit::ring_results $name $corner_name]
    set d [cinaudit::ring_deck $name $corner_name $tmax]
    set rp [dict get $d plan]
    set where "ring_step $name ($corner_name, $keys(-netlist), maximum step [cinaudit::num $tmax] s)"
    set vals [cinaudit::ring_run [dict get $d deck] [dict get $d files] $corner_name [dict get $d expect] \
        [file join $root build run $keys(-netlist) $corner_name ring_step $name] $rp $where]
    set period [expr {([dict get $vals ring_last] - [dict get $vals ring_first]) / double([dict get $rp count])}]
    lassign [cinaudit::ring_node_edges $rp $vals $where] mid slew
} message]} {
    puts stderr "ring_step: $message"
    exit 1
}

puts [format "# %s at %s, %s netlists: maximum step %s ps against the ring run's %s ps" $name $corner_name $keys(-netlist) \
    [format %g [expr {$tmax * 1e12}]] [format %g [expr {[dict get $r tmax] * 1e12}]]]
puts "# node edge slew_ps slew_fine_ps difference_ps difference_pct"
set worst {0 ""}
set n [dict get $rp n]
for {set k 1} {$k <= $n} {incr k} {
    set node [expr {$k - 1}]
    foreach e {rise fall} {
        set a [dict get [lindex [dict get $r stages] [expr {$k - 1}]] slew_in_$e]
        set b [dict get $slew $node $e]
        set diff [expr {$a - $b}]
        puts [format "n%d %s %.2f %.2f %+.2f %+.2f" $node $e [expr {$a * 1e12}] [expr {$b * 1e12}] [expr {$diff * 1e12}] [expr {100 * $diff / $b}]]
        if {abs($diff) > abs([lindex $worst 0])} { set worst [list $diff "n$node $e, [format %+.2f%% [expr {100 * $diff / $b}]]"] }
    }
}
puts [format "largest slew difference %+.2f ps (%s); period %.2f ps against %.2f ps, %+.4f%%" \
    [expr {[lindex $worst 0] * 1e12}] [lindex $worst 1] [expr {[dict get $r period] * 1e12}] [expr {$period * 1e12}] \
    [expr {100 * ([dict get $r period] - $period) / $period}]]
