namespace eval cinaudit {
    variable error_kinds {capacitance rise_capacitance fall_capacitance}
}

# under, the 5% bins from -50% to +50%, over
proc cinaudit::histogram_labels {} {
    set out [list under]
    for {set lo -50} {$lo < 45} {incr lo 5} {
        lappend out [format {[%d, %d)} $lo [expr {$lo + 5}]]
    }
    lappend out {[45, 50]} over
    return $out
}

# round e*100 to 1e-9 before comparing, so an edge computed a few ulp off (-25.000000000000007 for -0.25) stays in its bin
proc cinaudit::histogram_bin {e} {
    check_real histogram_bin e $e
    set p [expr {round($e * 100.0 * 1e9) / 1e9}]
    if {$p < -50} { return under }
    if {$p > 50} { return over }
    set lo [expr {min(45, 5 * int(floor($p / 5.0)))}]
    if {$lo == 45} { return {[45, 50]} }
    return [format {[%d, %d)} $lo [expr {$lo + 5}]]
}

# rows as kit_errors writes them, none repeated
proc cinaudit::check_error_rows {cmd rows} {
    variable error_kinds
    if {![llength $rows]} {
        error "$cmd: no rows"
    }
    set seen [dict create]
    foreach r $rows {
        if {[llength $r] != 6} {
            error "$cmd: a row is {cell pin kind shipped measured e}, not '$r'"
        }
        lassign $r cellname pin kind
        if {$kind ni $error_kinds} {
            error "$cmd: row '$r' has no kind of [join $error_kinds {, }]"
        }
        check_real $cmd "e of $cellname $pin $kind" [lindex $r 5]
        if {[dict exists $seen "$cellname $pin $kind"]} {
            error "$cmd: two rows for $cellname $pin $kind"
        }
        dict set seen "$cellname $pin $kind" 1
    }
}

# {cell pin kind e} of the pin whose largest |e| over its kinds is greatest (worst) or least (best)
proc cinaudit::pin_worst_best {rows} {
    check_error_rows pin_worst_best $rows

    # each pin's largest |e|, a tie going to the kind that sorts first
    set of [dict create]
    foreach r [lsort -dictionary -index 2 $rows] {
        lassign $r cellname pin kind
        set e [lindex $r 5]
        set key "$cellname $pin"
        if {![dict exists $of $key] || abs($e) > abs([lindex [dict get $of $key] 3])} {
            dict set of $key [list $cellname $pin $kind $e]
        }
    }

    set items [dict map {key r} $of { lindex $r 3 }]
    return [dict create \
        worst [dict get $of [pick worst $items]] \
        best [dict get $of [pick best $items]]]
}

# KIND is one of the kinds, or all
proc cinaudit::histogram_block {kind rows} {
    variable error_kinds
    set cmd histogram_block
    if {$kind ni [concat $error_kinds all]} {
        error "$cmd: kind is one of [join $error_kinds {, }] or all, not '$kind'"
    }
    if {[llength $rows]} {
        check_error_rows $cmd $rows
    }
    if {$kind eq "all"} {
        set title "all kinds"
        set mine $rows
    } else {
        set title $kind
        set mine [lsearch -all -inline -exact -index 2 $rows $kind]
    }
    if {![llength $mine]} {
        error "$cmd: no rows of $title"
    }

    # counts
    set labels [histogram_labels]
    set count [dict create]
    foreach l $labels { dict set count $l 0 }
    set errs {}
    set items [dict create]
    foreach r $mine {
        lassign $r cellname pin k
        set e [lindex $r 5]
        dict incr count [histogram_bin $e]
        lappend errs $e
        if {$kind eq "all"} {
            dict set items "$cellname $pin $k" $e
        } else {
            dict set items "$cellname $pin" $e
        }
    }

    set out [list "$title (e in %)"]
    foreach l $labels {
        switch -- $l {
            under { set range "under < -50" }
            over { set range "over > 50" }
            default { set range $l }
        }
        set n [dict get $count $l]
        lappend out [string trimright [format "  %-12s %4d %s" $range $n [string repeat # $n]]]
    }

    # statistics
    lappend out "  n [llength $errs]"
    lappend out "  median [pct [median $errs]]%"
    lappend out "  quartiles [pct [quantile $errs 0.25]]% [pct [quantile $errs 0.75]]%"
    lappend out "  median |e| [format %.2f [expr {100.0 * [median [lmap e $errs {expr {abs($e)}}]]}]]%"
    foreach which {worst best} {
        set key [pick $which $items]
        lappend out "  $which $key [pct [dict get $items $key]]%"
    }
    return $out
}

proc cinaudit::histogram_body {rows} {
    variable error_kinds
    check_error_rows histogram_body $rows
    set out {}
    foreach kind $error_kinds {
        if {[lsearch -exact -index 2 $rows $kind] < 0} continue
        lappend out {*}[histogram_block $kind $rows] ""
    }
    lappend out {*}[histogram_block all $rows] ""
    set wb [pin_worst_best $rows]
    foreach which {worst best} {
        lassign [dict get $wb $which] cellname pin kind e
        lappend out "$which pin $cellname $pin $kind [pct $e]%"
    }
    return [join $out \n]
}

proc cinaudit::write_histogram {args} {
    variable current_netlist
    set cmd write_histogram
    lassign [report_args $cmd $args] file cn
    set c [corner $cn]
    set nl $current_netlist

    set rows [kit_errors $cn]
    set body [histogram_body $rows]

    set H {}
    lappend H "# histogram of cinaudit (make [file join reports $nl $cn histogram.txt]): corner $cn, $nl netlists, [ngspice_version]"
    lappend H "# shipped: [file tail [dict get $c liberty]]; [base_grid_words $cn]; inputs [inputs_hash $cn]"
    lappend H "# e = (measured - shipped) / shipped per (pin, kind), measured at s2; bins of 5% from -50% to +50% with under- and overflow"
    file mkdir [file dirname $file]
    write_atomic $file "[join $H \n]\n$body\n"
    return [llength $rows]
}
