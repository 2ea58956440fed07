#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# units, checked before clearing
set usage "usage: tclsh tools/bench.tcl NETLIST/CORNER ..."
if {![llength $argv]} {
    puts stderr "bench: no unit given\n$usage"
    exit 2
}
foreach unit $argv {
    if {![regexp {^[^/\s]+/[^/\s]+$} $unit]} {
        puts stderr "bench: unit '$unit' is not NETLIST/CORNER\n$usage"
        exit 2
    }
}
if {[llength [lsort -unique $argv]] != [llength $argv]} {
    puts stderr "bench: a unit is given twice: $argv"
    exit 2
}

lappend auto_path $root
package require cinaudit

# name each kit's largest ring arc last, because its decks give the kit's
# transient rate
set largest {
    sky130A {sky130_fd_sc_hd__nand4b_4 sky130_fd_sc_hd__ebufn_8}
    ihp-sg13g2 {sg13g2_ebufn_8}
}

# kits, corners and rings
namespace eval :: { namespace import cinaudit::* }
set cinaudit::listing 1
foreach input {corners cells rings} {
    if {[catch {source [file join $root $input.tcl]} msg]} {
        puts stderr "bench: cannot read $input.tcl: $msg"
        exit 1
    }
}

# first unit of each kit
set first_unit [dict create]
set ringed {}
foreach unit $argv {
    lassign [split $unit /] nl corner_name
    if {[catch {cinaudit::netlist_kit $nl} kit]} {
        puts stderr "bench: unit $unit: $kit\n$usage"
        exit 2
    }
    if {$corner_name ni [cinaudit::kit_corners $kit]} {
        puts stderr "bench: unit $unit: $corner_name is not a corner of kit $kit (corners: [cinaudit::kit_corners $kit])\n$usage"
        exit 2
    }
    if {[dict exists $cinaudit::kit_rings $kit]} {
        lappend ringed $unit
    }
    if {[dict exists $first_unit $kit]} continue
    if {![dict exists $largest $kit]} {
        puts stderr "bench: kit $kit of unit $unit has no largest arcs named in tools/bench.tcl"
        exit 1
    }
    set cells [expr {[dict exists $cinaudit::kit_cells $kit] ? [dict get $cinaudit::kit_cells $kit] : {}}]
    foreach cell [dict get $largest $kit] {
        if {$cell ni $cells} {
            puts stderr "bench: kit $kit: $cell, named in tools/bench.tcl as one of its largest arcs, is not a cell of cells.tcl"
            exit 1
        }
    }
    dict set first_unit $kit $unit
}

# cpu seconds of a command
proc cpu_run {command} {
    set out [exec bash -c "$command 1>&2 || exit \$?; times" 2>@ stderr]
    return [cinaudit::times_cpu $out]
}

set cores [string trim [exec nproc]]
set cache [file join $root build bench cache]
file delete -force [file join $root build bench]
file mkdir $cache
set env(CINAUDIT_CACHE) $cache

# largest ring arcs first
set t0 [clock milliseconds]
set first {}
dict for {kit unit} $first_unit {
    foreach cell [dict get $largest $kit] {
        lappend first build/arcs/$unit/$cell.tcl
    }
}
if {[catch {cpu_run "make -B -j$cores [join $first { }]"} cpu_first]} {
    puts stderr "bench: the largest arcs failed: $cpu_first"
    exit 1
}

# every unit, same cache
set targets {}
foreach unit $argv {
    lassign [split $unit /] nl corner_name
    lappend targets build/lib/$nl/$corner_name/excluded.txt reports/$nl/$corner_name/findings.txt reports/$nl/$corner_name/histogram.txt
    if {$unit in $ringed} {
        lappend targets reports/$nl/$corner_name/ring.txt
    }
}
if {[catch {cpu_run "make -j$cores [join $targets { }]"} cpu_all]} {
    puts stderr "bench: the run failed: $cpu_all"
    exit 1
}
set cpu_all [expr {$cpu_all + $cpu_first}]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

# count each deck that ngspice stopped (KEY.stop) as well as each finished
# one (KEY.meas), because run_deck ran the stopped deck again
set decks 0
set loads 0
set elapsed 0.0
set load 0.0
set tran 0.0
# cost by unit and kind
set per_unit [dict create]
# largest processes
set per_process [dict create]
# transient rate by kit
set rates [dict create]
set rate_decks [dict create]
dict for {kit unit} $first_unit {
    dict set rate_decks $unit [list $kit [lindex [dict get $largest $kit] end]]
}
foreach meas [lsort [glob -nocomplain -directory $cache *.meas *.stop]] {
    set key [file rootname [file tail $meas]]
    set logs [glob -nocomplain -directory [file join $root build run] */*/*/$key.log */*/rings/*/$key.log]
    if {[llength $logs] != 1} {
        puts stderr "bench: deck $key has [llength $logs] logs under build/run, not one: $logs"
        exit 1
    }
    set log [lindex $logs 0]
    if {[file mtime $log] < $t0 / 1000} {
        puts stderr "bench: deck $key: its log $log is older than this run"
        exit 1
    }
    set f [open $log r]
    set text [read $f]
    close $f
    if {[catch {cinaudit::log_cost $text "deck $key (log $log)"} cost]} {
        puts stderr "bench: $cost"
        exit 1
    }
    set f [open [file rootname $log].sp r]
    set title [gets $f]
    close $f
    if {[catch {cinaudit::deck_kind $title} kind]} {
        puts stderr "bench: deck $key (log $log): $kind"
        exit 1
    }
    incr decks
    # build/run/NETLIST/CORNER/CELL/KEY.log or build/run/NETLIST/CORNER/rings/RING/KEY.log
    set parts [file split $log]
    set unit [join [expr {[lindex $parts end-2] eq "rings" ? [lrange $parts end-4 end-3] : [lrange $parts end-3 end-2]}] /]
    set sum [expr {[dict exists $per_unit $unit $kind] ? [dict get $per_unit $unit $kind] : {0 0 0.0 0.0 0.0}}]
    lassign $sum d l e ld tr
    dict set per_unit $unit $kind [list [incr d] [expr {$l + [dict get $cost loads]}] \
        [expr {$e + [dict get $cost elapsed]}] [expr {$ld + [dict get $cost load]}] [expr {$tr + [dict get $cost tran]}]]
    regexp {^\* cinaudit deck: (?:cell|ring) (\S+)} $title -> name
    if {$kind in {"gate runs and ring arcs" "ring arcs" "rings" "gate runs at the ring slews and between arc points" "gate 4 rounds"}} {
        dict set per_process "$unit [string map {sky130_fd_sc_hd__ ""} $name] ($kind)" [dict get $cost elapsed]
    }
    # a stopped deck ends early, so only its rerun gives the rate
    if {[file extension $meas] eq ".meas" && $kind in {pins "gate runs and ring arcs"}
        && [dict exists $rate_decks $unit] && $name eq [lindex [dict get $rate_decks $unit] 1]} {
        set kit [lindex [dict get $rate_decks $unit] 0]
        if {[dict exists $rates $kit $kind]} {
            puts stderr "bench: deck $key (log $log): a second $kind deck of $name at $unit"
            exit 1
        }
        if {[catch {cinaudit::log_cost $text "deck $key (log $log)" 1} rate]} {
            puts stderr "bench: $rate"
            exit 1
        }
        dict set rates $kit $kind $rate
    }

    incr loads [dict get $cost loads]
    set elapsed [expr {$elapsed + [dict get $cost elapsed]}]
    set load [expr {$load + [dict get $cost load]}]
    set tran [expr {$tran + [dict get $cost tran]}]
}
if {!$decks || $elapsed <= 0} {
    puts stderr "bench: no deck ran into $cache ($decks decks, $elapsed s of ngspice time)"
    exit 1
}
dict for {kit unit} $first_unit {
    foreach kind {pins "gate runs and ring arcs"} {
        if {![dict exists $rates $kit $kind]} {
            puts stderr "bench: no finished $kind deck of [lindex [dict get $largest $kit] end] at $unit, so kit $kit has no transient rate"
            exit 1
        }
    }
}

# rest of a CI run
set t1 [clock milliseconds]
if {[catch {cpu_run "make check"} cpu_check]} {
    puts stderr "bench: make check failed: $cpu_check"
    exit 1
}
set wall_check [expr {([clock milliseconds] - $t1) / 1000.0}]

# the report
set units [llength $argv]
puts "bench (make bench): units [join $argv { }], cores $cores"
puts [format "decks %d, model loads %d" $decks $loads]
puts [format "ngspice time %.1f s (elapsed, one thread a run): model loading %.1f s (%.0f%%), transient analysis %.1f s (%.1f%%)" \
    $elapsed $load [expr {100 * $load / $elapsed}] $tran [expr {100 * $tran / $elapsed}]]
puts [format "ngspice time per unit %.2f core-min (budget 16: 6 for pins and gates, 10 for ring arcs and rings)" [expr {$elapsed / 60.0 / $units}]]
foreach unit $argv {
    if {![dict exists $per_unit $unit]} {
        puts stderr "bench: no deck of unit $unit ran"
        exit 1
    }
    set ud 0
    set ul 0
    set ue 0.0
    set uload 0.0
    set utran 0.0
    set kinds {}
    dict for {kind sum} [dict get $per_unit $unit] {
        lassign $sum d l e ld tr
        incr ud $d
        incr ul $l
        set ue [expr {$ue + $e}]
        set uload [expr {$uload + $ld}]
        set utran [expr {$utran + $tr}]
        lappend kinds [format "%s %d decks, %d loads, %.2f core-min" $kind $d $l [expr {$e / 60.0}]]
    }
    puts [format "  unit %s: %d decks, %d model loads, %.2f core-min of ngspice, %s; model loading %.0f%%, transient analysis %.0f%%" \
        $unit $ud $ul [expr {$ue / 60.0}] [expr {$ue / 60.0 <= 16 ? "within 16" : "OVER the budget of 16"}] \
        [expr {100 * $uload / $ue}] [expr {100 * $utran / $ue}]]
    foreach k [lsort $kinds] { puts "    $k" }
}
set ahead {}
dict for {kit unit} $first_unit {
    set short [lmap cell [dict get $largest $kit] {string map {sky130_fd_sc_hd__ ""} $cell}]
    lappend ahead "the [join $short { and }] ring arcs of $unit"
}
puts "the largest processes (ngspice time; [join $ahead {, }] ran before every unit was built):"
foreach key [lsort [dict keys $per_process]] {
    puts [format "  %s: %.2f core-min" $key [expr {[dict get $per_process $key] / 60.0}]]
}
puts "transient rate of each kit's largest arc at its first unit (transient analysis time, accepted timepoints, circuit equations):"
dict for {kit unit} $first_unit {
    set parts {}
    foreach kind {pins "gate runs and ring arcs"} {
        set r [dict get $rates $kit $kind]
        lappend parts [format "%s %.2f s, %d timepoints, %d equations, %.4f ms a timepoint (%.2f us an equation-timepoint)" \
            $kind [dict get $r tran] [dict get $r timepoints] [dict get $r equations] \
            [dict get $r ms_per_timepoint] [dict get $r us_per_equation_timepoint]]
    }
    puts "  $kit $unit [lindex [dict get $largest $kit] end]: [join $parts {; }]"
}
puts [format "wall time %.1f s on %d cores" $wall $cores]
puts [format "CPU time: the units %.1f core-min, make check %.1f core-min (%.1f s wall), in all %.1f core-min (budget 120 for a whole CI run; the package install is not counted)" \
    [expr {$cpu_all / 60.0}] [expr {$cpu_check / 60.0}] $wall_check [expr {($cpu_all + $cpu_check) / 60.0}]]
