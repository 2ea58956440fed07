namespace eval cinaudit {
    # over_bound |e| per netlist
    variable OVER_BOUND [dict create plain 0.25 extracted 0.10]
    # edge_order split, share of capacitance
    variable EDGE_ORDER_MIN 0.02
    # mean_mismatch share of mean
    variable MEAN_MISMATCH 0.01
    # slew_sensitive share of s2
    variable SLEW_SENSITIVE 0.10
    # miller_dominated share of switching value
    variable MILLER_DOMINATED 0.20
}

proc cinaudit::ff {x} { return [format %.4f [expr {$x * 1e15}]] }
proc cinaudit::pct {x} { return [format %+.2f [expr {$x * 100.0}]] }
proc cinaudit::share {x} { return "[format %g [expr {$x * 100.0}]]%" }

# shipped_fF and error_pct columns
proc cinaudit::shipped_columns {ship kind m own} {
    if {!$own || ![dict exists $ship $kind]} {
        return {n/a n/a}
    }
    set s [dict get $ship $kind]
    return [list [ff $s] [pct [expr {($m - $s) / $s}]]]
}

# shipped values in SI units
proc cinaudit::pin_findings {cellname pin ship r netlist} {
    variable OVER_BOUND
    variable EDGE_ORDER_MIN
    variable MEAN_MISMATCH
    variable SLEW_SENSITIVE
    variable MILLER_DOMINATED
    set w [dict get $r written]
    set out {}

    # over_bound
    set bound [dict get $OVER_BOUND [limit_kind $netlist]]
    foreach kind {capacitance rise_capacitance fall_capacitance} {
        if {![dict exists $ship $kind]} continue
        set s [dict get $ship $kind]
        set m [dict get $w $kind]
        set e [expr {($m - $s) / $s}]
        if {abs($e) > $bound} {
            lappend out [list $cellname $pin $kind [ff $s] [ff $m] [pct $e] over_bound \
                "|e| over [share $bound]: re-characterise the pin"]
        }
    }

    # edge_order and mean_mismatch
    if {[dict exists $ship rise_capacitance] && [dict exists $ship fall_capacitance]} {
        set sr [dict get $ship rise_capacitance]
        set sf [dict get $ship fall_capacitance]
        set sd [expr {$sr - $sf}]
        set md [expr {[dict get $w rise_capacitance] - [dict get $w fall_capacitance]}]
        set split [expr {$md / [dict get $w capacitance]}]
        if {$sd * $md < 0 && abs($split) > $EDGE_ORDER_MIN} {
            lappend out [list $cellname $pin rise_minus_fall [ff $sd] [ff $md] [pct [expr {($md - $sd) / abs($sd)}]] \
                edge_order "measured split [pct $split]% against the shipped sign: check rise and fall are not exchanged"]
        }
        if {[dict exists $ship capacitance]} {
            set mean [expr {($sr + $sf) / 2.0}]
            set mm [expr {([dict get $ship capacitance] - $mean) / $mean}]
            if {abs($mm) > $MEAN_MISMATCH} {
                set s [dict get $ship capacitance]
                lappend out [list $cellname $pin capacitance [ff $s] [ff [dict get $w capacitance]] \
                    [pct [expr {([dict get $w capacitance] - $s) / $s}]] mean_mismatch \
                    "shipped capacitance is [pct $mm]% off the mean of its rise and fall: check the shipped file"]
            }
        }
    }

    # slew_sensitive and miller_dominated
    foreach e {rise fall} {
        set kind ${e}_capacitance
        set edge ""
        if {[dict exists $w $kind]} {
            set m [dict get $w $kind]
        } else {
            # disabled driver, capacitance only
            set kind capacitance
            set edge "$e edge, the mean of its levels: "
            set m [dict get $r runs switch s2 $e c]
        }
        lassign [shipped_columns $ship $kind $m [expr {$edge eq ""}]] scol ecol
        lassign [dict get $r range $e] lo hi
        set rng [expr {($hi - $lo) / $m}]
        if {$rng > $SLEW_SENSITIVE} {
            lappend out [list $cellname $pin $kind $scol [ff $m] $ecol slew_sensitive \
                "${edge}range over s1..s3 is [pct $rng]% of the value at s2: use the receiver tables"]
        }
        set mil [expr {[dict exists $w miller_${e}_capacitance] ? [dict get $w miller_${e}_capacitance] : ""}]
        if {$mil ne "" && abs($mil) > $MILLER_DOMINATED * $m} {
            lappend out [list $cellname $pin $kind $scol [ff $m] $ecol miller_dominated \
                "Miller part [ff $mil] fF is [pct [expr {$mil / $m}]]% of the switching value: the load depends on the output's activity"]
        }
    }

    # methods_disagree
    foreach row [methods_rows $cellname $pin $r] {
        if {![methods_disagree [dict get $row d]]} continue
        set e [dict get $row edge]
        set kind [edge_kind $w $e]
        set m [dict get $w $kind]
        if {[dict get $row state] eq "switch"} {
            set run ""
        } else {
            set run "$e edge at [dict get $row state], C_edge [ff [dict get $row c_edge]] fF: "
        }
        lassign [shipped_columns $ship $kind $m 1] scol ecol
        lappend out [list $cellname $pin $kind $scol [ff $m] $ecol methods_disagree \
            "${run}C_peer [ff [dict get $row c_peer]] fF is [pct [dict get $row d]]% off C0_50 [ff [dict get $row c0_50]] fF over the same window: the load depends on the edge's shape, use the receiver tables"]
    }
    return $out
}

# rule bounds for the header
proc cinaudit::findings_rules {netlist} {
    variable OVER_BOUND
    variable EDGE_ORDER_MIN
    variable MEAN_MISMATCH
    variable SLEW_SENSITIVE
    variable MILLER_DOMINATED
    variable METHODS_DISAGREE
    return "over_bound |e| > [share [dict get $OVER_BOUND [limit_kind $netlist]]]; edge_order sign differs and |measured split| > [share $EDGE_ORDER_MIN]; mean_mismatch > [share $MEAN_MISMATCH]; slew_sensitive > [share $SLEW_SENSITIVE]; miller_dominated > [share $MILLER_DOMINATED]; methods_disagree |C_peer - C0_50| > [share $METHODS_DISAGREE] of C0_50"
}

proc cinaudit::report_args {cmd argv} {
    parse_key_args $cmd argv keys {-corner} flags {}
    check_argc $cmd $argv 1 FILE
    if {![info exists keys(-corner)]} { error "$cmd: -corner is required" }
    corner $keys(-corner) $cmd
    return [list [lindex $argv 0] $keys(-corner)]
}

# base slews for report headers
proc cinaudit::base_grid_words {corner_name} {
    set c [corner $corner_name]
    set tu [dict get $c header time_s]
    return "base grid s1 s2 s3 = [join [lmap x [dict get $c slews] {format %g [expr {$x / $tu}]}] { }] ns"
}

proc cinaudit::write_findings {args} {
    variable cell_order
    variable current_netlist
    set cmd write_findings
    lassign [report_args $cmd $args] file corner_name
    set c [corner $corner_name]
    set nl $current_netlist

    set lines {}
    foreach cellname $cell_order {
        foreach pin [measured_pins $cellname] {
            set sp [shipped_caps $corner_name $cellname $pin]
            foreach l [pin_findings $cellname $pin $sp [pin_results $cellname $pin $corner_name] $nl] {
                lappend lines [join $l " "]
            }
        }
    }

    set H {}
    lappend H "# findings of cinaudit (make [file join reports $nl $corner_name findings.txt]): corner $corner_name, $nl netlists, [ngspice_version]"
    lappend H "# shipped: [file tail [dict get $c liberty]]; [base_grid_words $corner_name] (s2 the reference slew; each pin's grid in gates.txt); inputs [inputs_hash $corner_name]"
    lappend H "# rules: [findings_rules $nl]"
    lappend H "# cell pin kind shipped_fF measured_fF error_pct rule action"
    file mkdir [file dirname $file]
    write_atomic $file "[join [concat $H $lines] \n]\n"
    return [llength $lines]
}

# hash of the inputs
proc cinaudit::inputs_hash {corner_name} {
    variable cell_order
    variable root
    variable current_netlist
    set parts {}
    foreach f [list [file join $root corners.tcl] [file join $root cells.tcl]] {
        lappend parts [sha256_file $f]
    }
    foreach cellname $cell_order {
        lappend parts [sha256_file [build_path results $current_netlist $corner_name $cellname.tcl]]
    }
    return [string range [sha256_text [join $parts \n]] 0 15]
}
