namespace eval cinaudit {
    variable error_kinds {capacitance rise_capacitance fall_capacitance}
}

# bin labels
proc cinaudit::histogram_labels {} {
    set out [list under]
    for {set lo -50} {$lo < 45} {incr lo 5} {
        lappend out [format {[%d, %d)} $lo [expr {$lo + 5}]]
    }
    lappend out {[45, 50]} over
    return $out
}

# round e*100 to 1e-9 before binning, because an edge computed a few ulp
# off (-25.000000000000007 for -0.25) would fall into the next bin down
proc cinaudit::histogram_bin {e} {
    check_real histogram_bin e $e
    set p [expr {round($e * 100.0 * 1e9) / 1e9}]
    if {$p < -50} { return under }
    if {$p > 50} { return over }
    set lo [expr {min(45, 5 * int(floor($p / 5.0)))}]
    if {$lo == 45} { return {[45, 50]} }
    return [format {[%d, %d)} $lo [expr {$lo + 5}]]
}

# check error rows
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

# worst and best pins
proc cinaudit::pin_worst_best {rows} {
    check_error_rows pin_worst_best $rows

    # largest |e| per pin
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
    lassign [report_args $cmd $args] file corner_name
    set c [corner $corner_name]
    set nl $current_netlist

    set rows [kit_errors $corner_name]
    set body [histogram_body $rows]

    set H {}
    lappend H "# histogram of cinaudit (make [file join reports $nl $corner_name histogram.txt]): corner $corner_name, $nl netlists, [ngspice_version]"
    lappend H "# shipped: [file tail [dict get $c liberty]]; [base_grid_words $corner_name]; inputs [inputs_hash $corner_name]"
    lappend H "# e = (measured - shipped) / shipped per (pin, kind), measured at s2; bins of 5% from -50% to +50% with under- and overflow"
    file mkdir [file dirname $file]
    write_atomic $file "[join $H \n]\n$body\n"
    return [llength $rows]
}

# side-by-side netlists report

namespace eval cinaudit {
    # wiring hand check tolerance (F)
    variable WIRING_TOL 0.05e-15
}

# net capacitors by far node
proc cinaudit::net_wiring {text net fixed} {
    set net [string tolower $net]
    set fixed [lmap n $fixed {string tolower $n}]
    set f 0.0
    set m 0.0
    foreach c [capacitor_lines $text] {
        lassign $c name a b v
        set a [string tolower $a]
        set b [string tolower $b]
        if {$a eq $net && $b eq $net} continue
        if {$a eq $net} { set far $b } elseif {$b eq $net} { set far $a } else continue
        if {$far in $fixed} { set f [expr {$f + $v}] } else { set m [expr {$m + $v}] }
    }
    set diff 0
    foreach l [device_lines "*\n$text"] {
        set w [regexp -all -inline {\S+} $l]
        if {![string match {[xXmM]*} [lindex $w 0]]} continue
        # drain and source nodes
        foreach t [list [lindex $w 1] [lindex $w 3]] {
            if {[string tolower $t] eq $net} { set diff 1 }
        }
    }
    return [dict create fixed $f moving $m diffusion $diff]
}

# bound the wiring share by fixed + (1 - 1/WINDOW) moving and
# fixed + (1 + 1/WINDOW) moving, because a capacitor to a node that moves by
# dV while the pin moves by WINDOW x VDD adds Cc (1 - dV / (WINDOW x VDD)),
# and |dV| is at most VDD within the rails
proc cinaudit::wiring_check {w fixed moving window} {
    variable WIRING_TOL
    foreach {n v} [list share $w fixed $fixed moving $moving window $window] {
        check_real wiring_check $n $v
    }
    if {$window <= 0 || $window > 1} {
        error "wiring_check: the window is a share of the swing in (0, 1], not $window"
    }
    set lo [expr {$fixed + (1 - 1 / $window) * $moving - $WIRING_TOL}]
    set hi [expr {$fixed + (1 + 1 / $window) * $moving + $WIRING_TOL}]
    return [list [expr {$w >= $lo && $w <= $hi}] $lo $hi]
}

# measuring window of a kind
proc cinaudit::kind_window {header kind} {
    set ws {}
    foreach e {rise fall} {
        lappend ws [expr {([dict get $header slew_upper_threshold_pct_$e] - [dict get $header slew_lower_threshold_pct_$e]) / 100.0}]
    }
    switch -- $kind {
        rise_capacitance { return [lindex $ws 0] }
        fall_capacitance { return [lindex $ws 1] }
        capacitance { return [tcl::mathfunc::min {*}$ws] }
    }
    error "kind_window: no kind '$kind'"
}

# rows by pin, kind, corner
proc cinaudit::netlists_rows {} {
    variable cell_order
    set rows {}
    foreach cellname $cell_order {
        set cl [cell $cellname]
        if {[dict get $cl netlist] ne "plain"} {
            error "netlists report: $cellname is defined on the [dict get $cl netlist] netlist; the report reads the cells as plain"
        }
        set xfile [netlist_file $cellname extracted]
        if {![file readable $xfile]} {
            error "netlists report: $cellname: no extracted netlist $xfile (make netlists writes it)"
        }
        set text [read_file_text $xfile]
        set fixed {}
        foreach p [dict get $cl pg_pins] { lappend fixed [dict get $p name] }
        set xall [dict create]
        foreach corner_name [kit_corners [dict get $cl kit]] {
            dict set xall $corner_name [read_dict_file [build_path results extracted $corner_name $cellname.tcl] "extracted results of $cellname"]
        }
        foreach pin [measured_pins $cellname] {
            set wire [net_wiring $text $pin [concat $fixed [lsearch -all -inline -not -exact [dict get $cl inputs] $pin]]]
            foreach corner_name [kit_corners [dict get $cl kit]] {
                set header [dict get [corner $corner_name] header]
                set pr [dict get [pin_results $cellname $pin $corner_name] written]
                if {![dict exists $xall $corner_name $pin]} {
                    error "extracted results of $cellname at $corner_name: no pin $pin"
                }
                set xr [dict get $xall $corner_name $pin written]
                dict for {kind sv} [shipped_caps $corner_name $cellname $pin] {
                    set p [dict get $pr $kind]
                    set x [dict get $xr $kind]
                    set w [expr {$x - $p}]
                    lassign [wiring_check $w [dict get $wire fixed] [dict get $wire moving] [kind_window $header $kind]] ok lo hi
                    lappend rows [list $cellname $pin $kind $corner_name $sv $p $x $w \
                        [dict get $wire fixed] [dict get $wire moving] [dict get $wire diffusion] $ok $lo $hi]
                }
            }
        }
    }
    return $rows
}

proc cinaudit::write_netlists_report {args} {
    variable cell_order
    variable current_netlist
    variable root
    variable WIRING_TOL
    set cmd write_netlists_report
    check_argc $cmd $args 1 FILE
    set file [lindex $args 0]
    set rows [netlists_rows]
    set corner_order [kit_corners [netlist_kit $current_netlist]]

    set L {}
    set outside {}
    set na {}
    foreach r $rows {
        lassign $r cellname pin kind corner_name sv p x w fixed moving diff ok lo hi
        if {$diff} {
            set hand "n/a (source or drain on the net)"
            lappend na "$cellname $pin"
        } elseif {$ok} {
            set hand holds
        } else {
            set hand "outside \[[ff $lo], [ff $hi]\]"
            lappend outside "$cellname $pin $kind $corner_name: wiring [ff $w] fF, fixed [ff $fixed] fF, moving [ff $moving] fF"
        }
        lappend L [join [list $cellname $pin $kind $corner_name [ff $sv] [ff $p] [pct [expr {($p - $sv) / $sv}]] \
                              [ff $x] [pct [expr {($x - $sv) / $sv}]] [ff $w] [ff $fixed] [ff $moving] $hand] " "]
    }

    # medians by netlist, corner
    set S {}
    foreach corner_name $corner_order {
        set sel [lsearch -all -inline -exact -index 3 $rows $corner_name]
        set mp [median [lmap r $sel {expr {abs(([lindex $r 5] - [lindex $r 4]) / [lindex $r 4])}}]]
        set mx [median [lmap r $sel {expr {abs(([lindex $r 6] - [lindex $r 4]) / [lindex $r 4])}}]]
        set mw [median [lmap r $sel {lindex $r 7}]]
        lappend S "# $corner_name: median |e| plain [format %.2f [expr {100 * $mp}]]%, extracted [format %.2f [expr {100 * $mx}]]% over [llength $sel] (pin, kind); median wiring share [ff $mw] fF"
    }
    set held [expr {[llength $rows] - [llength $outside] - [llength $na]}]

    set parts {}
    foreach f [list [file join $root corners.tcl] [file join $root cells.tcl]] { lappend parts [sha256_file $f] }
    foreach cellname $cell_order {
        lappend parts [sha256_file [netlist_file $cellname extracted]]
        foreach corner_name $corner_order {
            foreach nl {plain extracted} { lappend parts [sha256_file [build_path results $nl $corner_name $cellname.tcl]] }
        }
    }

    set H {}
    lappend H "# plain and extracted side by side, cinaudit (make reports/netlists.txt): corners [join $corner_order { }], [ngspice_version]; inputs [string range [sha256_text [join $parts \n]] 0 15]"
    lappend H "# e = (measured - shipped) / shipped, measured at each corner's s2; wiring = extracted - plain"
    lappend H "# fixed: the extracted netlist's capacitors from the pin's net to the rails, the wells and the other inputs (held still while the pin is measured);"
    lappend H "# moving: those to every other node. Hand check: a capacitor to a node that moves by dV while the pin moves through the measuring window"
    lappend H "# W x VDD adds Cc (1 - dV / (W VDD)), so the wiring share lies in \[fixed + (1 - 1/W) moving, fixed + (1 + 1/W) moving\] within [ff $WIRING_TOL] fF"
    set ws [lsort -unique [lmap corner_name $corner_order {format %g [kind_window [dict get [corner $corner_name] header] capacitance]}]]
    lappend H "# (W from the header's slew thresholds: [join $ws {, }]); a net with a source or drain on it is n/a, its junction areas being in the extracted netlist only."
    lappend H {*}$S
    lappend H "# hand check: holds on $held of [llength $rows] rows, outside on [llength $outside], n/a on [llength $na] ([join [lsort -unique $na] {, }])"
    foreach o $outside { lappend H "#   outside: $o" }
    lappend H "# cell pin kind corner shipped_fF plain_fF plain_e_pct extracted_fF extracted_e_pct wiring_fF fixed_fF moving_fF hand_check"
    file mkdir [file dirname $file]
    write_atomic $file "[join [concat $H $L] \n]\n"
    return [llength $rows]
}
