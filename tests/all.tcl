#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]

proc read_misses {file} {
    set m [dict create]
    if {![file readable $file]} { return $m }
    set f [open $file r]
    foreach l [split [read $f] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $l -> name reason
        dict set m $name $reason
    }
    close $f
    return $m
}

# a dict of passed names, failure messages by name, and seconds
proc run_file {file} {
    set t0 [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] $file -verbose {pass error} 2>@1} out opts]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    regsub {\nchild process exited abnormally$} $out "" out

    # read the verbose output
    set tail [file tail $file]
    set passed {}
    set failed [dict create]
    set cur ""
    set summary ""
    foreach l [split $out \n] {
        if {$cur ne ""} {
            if {$l eq "==== $cur FAILED"} {
                dict set failed $cur [string trim $msg]
                set cur ""
            } else {
                append msg $l \n
            }
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $l -> name]} {
            lappend passed $name
        } elseif {[regexp {^==== (\S+) (.*) FAILED$} $l -> name desc]} {
            set cur $name
            set msg "[string trim $desc]\n"
        } elseif {[regexp {:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $l -> tot np ns nf]} {
            set summary [list $tot $np $ns $nf]
        }
    }

    # failures of the file itself
    set last [join [lrange [split [string trim $out] \n] end-14 end] "\n"]
    set bad ""
    if {$cur ne ""} {
        dict set failed $cur "[string trim $msg]\n(the failure report of $cur has no end)"
    }
    if {$rc} {
        set bad "exited with [lrange [dict get $opts -errorcode] 0 2]"
    } elseif {$summary eq ""} {
        set bad "printed no tcltest summary"
    } else {
        lassign $summary tot np ns nf
        if {$ns > 0} {
            set bad "skipped $ns test(s); a test never skips"
        } elseif {$np != [llength $passed] || $nf != [dict size $failed] || $tot != $np + $nf} {
            set bad "counts do not add up (summary: $tot total, $np passed, $nf failed; read: [llength $passed] passed, [dict size $failed] failed)"
        }
    }
    if {$bad ne ""} {
        dict set failed $tail "$tail $bad; its last lines:\n$last"
    }
    return [dict create passed $passed failed $failed seconds $secs]
}

# misses and files to run
set misses [read_misses [file join $here misses.txt]]
if {[llength $argv]} {
    set files {}
    foreach a $argv {
        if {![file exists $a] && [file exists [file join $here $a]]} {
            set a [file join $here $a]
        }
        if {![file exists $a]} {
            puts "no test file $a"
            puts "0 passed, 1 failed"
            exit 1
        }
        lappend files [file normalize $a]
    }
} else {
    set files [lsort [glob -nocomplain -directory $here *.test]]
}

# run and tally
set npass 0
set nfail 0
set listed {}
set stale {}
set seen {}
set t0 [clock milliseconds]
foreach file $files {
    set r [run_file $file]
    set np [llength [dict get $r passed]]
    set nf [dict size [dict get $r failed]]
    puts [format "%-16s %3d passed, %d failed (%.1f s)" [file tail $file] $np $nf [dict get $r seconds]]
    foreach name [dict get $r passed] {
        lappend seen $name
        incr npass
        if {[dict exists $misses $name]} { lappend stale $name }
    }
    dict for {name msg} [dict get $r failed] {
        lappend seen $name
        if {[dict exists $misses $name]} {
            lappend listed $name
            continue
        }
        incr nfail
        puts "FAILED $name: [join [lrange [split $msg \n] 0 24] "\n    "]"
    }
}
set total [expr {([clock milliseconds] - $t0) / 1000.0}]

# a listed name that no test uses is stale, checked on a full run only
if {![llength $argv]} {
    foreach name [dict keys $misses] {
        if {$name ni $seen} {
            puts "listed miss names no test: remove $name from tests/misses.txt"
            lappend stale $name
        }
    }
}
foreach name $stale {
    if {$name in $seen} {
        puts "listed miss now passes: remove it from tests/misses.txt: $name"
    }
}
foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
puts [format "suite time %.1f s" $total]
puts "$npass passed, $nfail failed"
exit [expr {$nfail == 0 && ![llength $stale] ? 0 : 1}]
