#!/usr/bin/env tclsh

set usage "usage: tclsh tools/pending_check.tcl FILE"
if {[llength $argv] != 1} {
    puts stderr "pending_check: expected one file\n$usage"
    exit 2
}
set file [lindex $argv 0]
if {![file isfile $file] || ![file readable $file]} {
    puts stderr "pending_check: no readable file $file"
    exit 1
}
set f [open $file r]
set text [read $f]
close $f

# match the accuracy-gate words against the key only, because a reason may
# quote a measured median or held-out error
set gate_words {median held-out held_out heldout unseen timed ring.*period between gate}
set gate_re "([join $gate_words |])"

# rows
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require cinaudit
lassign [cinaudit::pending_parse $text $file] rows problems
foreach row $rows {
    lassign $row number key reason line
    puts $line
    if {[regexp -nocase $gate_re $key -> word]} {
        lappend problems "$file:$number: key $key names an accuracy gate ($word), and a gate fails CI instead of standing here: $line"
    }
}

foreach problem $problems {
    puts stderr "pending_check: $problem"
}
exit [expr {[llength $problems] ? 1 : 0}]
