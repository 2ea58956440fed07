#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cores [string trim [exec nproc]]
set cache [file join $root build bench cache]
file delete -force [file join $root build bench]
file mkdir $cache
set env(CINAUDIT_CACHE) $cache

# full run of every unit
set targets {}
foreach unit $argv {
    lassign [split $unit /] nl cn
    lappend targets build/lib/$nl/$cn/cinaudit.lib reports/$nl/$cn/findings.txt
}
set t0 [clock milliseconds]
if {[catch {exec make -B -j$cores {*}$targets >@ stdout 2>@ stderr} msg]} {
    puts stderr "bench: the run failed: $msg"
    exit 1
}
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

# sum the deck figures
set decks 0
set loads 0
set el 0.0
set ld 0.0
set tr 0.0
foreach f [glob -nocomplain -directory $cache *.stats] {
    set fh [open $f]
    set d [string trim [read $fh]]
    close $fh
    incr decks
    if {![dict exists $d elapsed] || ![dict exists $d load] || ![dict exists $d tran]} {
        puts stderr "bench: $f lacks a figure: '$d'"
        exit 1
    }
    incr loads
    set el [expr {$el + [dict get $d elapsed]}]
    set ld [expr {$ld + [dict get $d load]}]
    set tr [expr {$tr + [dict get $d tran]}]
}

# a unit is one netlist and corner with the pins and gates of every cell,
# and its budget is 10 core-min
set units [llength $argv]
puts "bench (make bench): units [join $argv { }], cores $cores"
puts [format "decks %d, model loads %d" $decks $loads]
puts [format "ngspice time %.1f s (elapsed, one thread a run): model loading %.1f s (%.0f%%), transient analysis %.1f s (%.1f%%)" \
    $el $ld [expr {100 * $ld / $el}] $tr [expr {100 * $tr / $el}]]
puts [format "ngspice time per unit %.2f core-min (budget 10)" [expr {$el / 60.0 / $units}]]
puts [format "wall time %.1f s on %d cores" $wall $cores]
